# Carotor

Carotor is a magnet-free three-port circulator for 30 to 390 MHz on IHP SG13G2. It is built from
commutated switched capacitors: eight layers, each a shunt capacitor of 3.0 pF, revolve across the three
ports at a 400 MHz rate divided by eight from an external 3.2 GHz differential sine. A layer is charged
from one port during one slot of 312.5 ps and, three slots later, gives most of that charge to the next
port in the rotation, so a wave entering port 1 leaves at port 2 while only the residue reaches port 3.
The technique is that of "Ultra Compact, Ultra Wideband, DC-1GHz CMOS Circulator Based on
Quasi-Electrostatic Wave Propagation in Commutated Switched Capacitor Networks" (Nagulu, Tymchenko, Alù
and Krishnaswamy), section III. A static pin (DIR) reverses the rotation.

```
 CLKP,CLKN ─► clkbuf ─CK─► johnson ─PH0..7─► nonoverlap ─PULSE0..7─► swdrv x24 ─G<p>_<k>─► sc_core ─► P1 P2 P3
 3.2 GHz sine          3.2 GHz       400 MHz, 45 deg   DIR, EN       one slot each              bond wire 4 nH, 50 ohm
```

## Results

All figures below come from the schematic (the five blocks as transistors with estimated wire loads;
no block is drawn yet), simulated by `signoff sim signoff/carotor.toml BENCH --corner CORNER` on the
benches named. The limits are the specification's. Rows not met are listed in `signoff/pending`.

| figure | limit | tt | ss_hot | ss_cold | ff_cold | sf_cold | bench |
|---|---|---|---|---|---|---|---|
| insertion loss 1 to 2, 30 / 210 / 390 MHz (dB) | at most 5.0 | 3.76 / 3.90 / 3.97 | 5.34 / 5.74 / 5.42 | 12.1 / 12.9 / 13.5 | 4.47 / 4.58 / 4.55 | 4.62 / 4.81 / 4.68 | sp_fwd_p1 |
| isolation 1 to 3, 30 / 210 / 390 MHz (dB) | at least 15 | 19.3 / 19.3 / 19.1 | 16.2 / 16.5 / 16.1 | 55.6 / 54.2 / 43.5 | 19.5 / 19.5 / 19.2 | 17.8 / 17.9 / 17.5 | sp_fwd_p1 |
| S11, 30 / 210 / 390 MHz (dB) | at most -10 | -12.4 / -13.5 / -12.2 | -10.5 / -13.3 / -11.1 | -2.5 / -2.5 / -2.7 | -10.6 / -11.7 / -10.9 | -11.0 / -12.9 / -11.4 | sp_fwd_p1 |
| \|S21\| over \|S31\| at 210 MHz (dB) | at least 10 | 15.4 | 10.8 | 41.3 | 14.9 | 13.1 | sp_fwd_p1 |
| reversed: loss 1 to 3, 30 / 210 / 390 MHz (dB) | at most 5.0 | 4.74 / 4.95 / 4.81 | | | | | sp_rev_p1 |
| reversed: isolation 1 to 2, 30 / 210 / 390 MHz (dB) | at least 15 | 17.6 / 17.8 / 17.4 | | | | | sp_rev_p1 |
| reversed: S11, 30 / 210 / 390 MHz (dB) | at most -10 | -10.9 / -12.8 / -11.3 | | | | | sp_rev_p1 |
| reversed: least gap at the gates, 8 mismatch samples (ps) | at least 15 | 16.8 | | | | | gap_rev |
| supply power, forward / reversed (mW) | at most 20 | 15.05 / 15.05 | | | | | power |
| start-up from a wrong counter state (ns) | at most 200 | runs not finished | | | | | startup |
| loop phase margin of the input inverters (deg) | at least 45 | 86.7 | 86.3 | 81.5 | 88.0 | 86.6 | stability |
| switch on-resistance (ohm) | budget 3.5 tt, 5 ss_hot | 3.29 | 4.93 | 3.81 | 2.65 | 2.63 | make ron |
| layer node capacitance (pF) | 3.0 at tt | 2.99 | | | | | make layer_cap |

The tt S-parameters come from a 130 ns run with a 30 ns start, made before the start was shortened to
15 ns. The ss_hot and ss_cold figures come from the first whole sign-off run, in which the tt, ff_cold
and sf_cold runs of sp_fwd_p1 were stopped by the 30-minute run limit (since raised). The ff_cold and
sf_cold figures, the reversed ones and the power come from single-bench runs of the present circuit.
The start-up runs were stopped unfinished, after 30 CPU-minutes each, at the end of the session. Port 2 driven gave
the same figures within 0.01 dB at ss_hot and ss_cold. At tt the design circulates with 3.9 dB of loss
and 19 dB of isolation, close to the hand calculation (4.2 dB and 18 dB). At ss_hot the loss misses 5 dB
by up to 0.74 dB, and at ss_cold switch pulses go missing in the whole circuit (cause not found), so the ports are
connected only part of the time. The reversed rotation loses about 0.9 dB more than the forward one at
tt, with only 0.05 dB of margin at 210 MHz, because its gaps at the gates are uneven (17 to 53 ps over
8 mismatch samples in gap_rev, against about 27 ps forward at tt without mismatch).

## Pins

| pin | direction | function |
|---|---|---|
| P1, P2, P3 | inout | RF ports, DC at VSS, to the package through a bond wire |
| CLKP, CLKN | input | 3.2 GHz differential sine, 100 ohm differential termination, AC coupled |
| DIR | input | 0 rotates 1 to 2 to 3 to 1, 1 rotates 1 to 3 to 2 to 1 |
| EN | input | 1 circulates, 0 opens every switch |
| VDD, VSS | supply | 1.2 V nominal, 1.08 to 1.32 V |

## Files

| path | contents |
|---|---|
| circuit/ | one hand-written subcircuit a block, and the top level carotor.sp |
| benches/ | the sign-off benches (plain ngspice decks) and their Python post scripts |
| benches/blocks/ | block testbenches and design runs, with their own configuration |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | tests of the measurement code |
| doc/ | review findings and design failures |

## Commands

The project needs `signoff`, the sign-off command installed on this machine, with ngspice and the
IHP SG13G2 kit under `$PDK_ROOT`. Only a run of `signoff run` whose last line is SIGNOFF PASS is signed
off. SIGNOFF OPEN means that every failure is on the list in `signoff/pending`, which CI prints.

Simulate the typical S-parameters of all six sp benches and print their table (about 20 CPU-minutes each,
run side by side):

    make -j6 sparam

Run the tests, the measurement tests and `signoff run` on every configuration in `signoff/`, as CI does:

    make test

`make ron` prints the switch's on-resistance at every corner, `make layer_cap` each layer node's total
capacitance at tt, and `make blocks` runs the block testbenches at tt.

## Run time

CPU time of one run of each bench at tt, on one thread of this machine, from the runs above.

| bench | CPU time at tt | budget |
|---|---|---|
| sp_fwd_p1 (130 ns, before the start was shortened) | 20.5 min | 6 min |
| gap_fwd, each mismatch sample | about 1.9 min | 1 min |
| power (two 30 ns runs) | about 9.5 min | 1 min |
| startup | over 30 min, not finished | 6 min |
| stability | 2.5 s | 0.2 min |
| p1db | not run yet | 10 min |

The whole CI run was not completed in this session. The first one was stopped after 45 minutes, with
four of its 18 S-parameter runs done and four more stopped by the run limit while other simulations
shared the machine. From the run times above, the benches at their corners and samples come to about
750 CPU-minutes, or 80 to 95 minutes on 8 cores, over the 60 minutes aimed at. The S-parameter run is
the longest, because the kit's PSP transistors cost about 15 us an evaluation and the circuit has about
600 of them.
