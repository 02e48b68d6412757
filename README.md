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

Every figure below comes from the schematic: the five blocks as transistors with estimated wire loads,
since no block is drawn yet. They are from one whole CI run (`.ci/run` on a clean clone, `signoff run
signoff/carotor.toml`) of commit 59ef1f8 on 2026-12-20, whose circuits and benches are those of this
commit. `python3 doc/results_table.py` prints the table from that run's `spec/values.csv`. Each cell is
the worst value over the ports, paths or mismatch samples that the row covers, and **miss** marks a
value outside the specification's limit. Misses are listed in `signoff/pending`.

| figure | limit | tt | ss_hot | ss_cold | ff_cold | sf_cold | bench |
|---|---|---|---|---|---|---|---|
| insertion loss, worst path, 30 / 210 / 390 MHz (dB) | at most 5 | 4.54 / 4.74 / 4.63 | 5.00 / **5.35 miss** / **5.10 miss** | **6.66 miss** / **7.32 miss** / **6.63 miss** | 4.32 / 4.43 / 4.42 | 4.43 / 4.61 / 4.51 | sp_fwd_p1..p3 |
| isolation, worst path, 30 / 210 / 390 MHz (dB) | at least 15 | 17.80 / 17.89 / 17.55 | 16.35 / 16.68 / 16.22 | 15.90 / 16.51 / 15.64 | 19.65 / 19.64 / 19.35 | 17.95 / 17.98 / 17.61 | sp_fwd_p1..p3 |
| return coefficient, worst port, 30 / 210 / 390 MHz (dB) | at most -10 | -11.18 / -13.00 / -11.54 | -11.02 / -13.78 / -11.60 | **-8.66 miss** / -11.59 / **-9.17 miss** | -10.85 / -11.90 / -11.03 | -11.35 / -13.09 / -11.64 | sp_fwd_p1..p3 |
| reversed: insertion loss, worst path (dB) | at most 5 | 4.54 / 4.74 / 4.63 |  |  |  |  | sp_rev_p1..p3 |
| reversed: isolation, worst path (dB) | at least 15 | 17.80 / 17.91 / 17.55 |  |  |  |  | sp_rev_p1..p3 |
| reversed: return coefficient, worst port (dB) | at most -10 | -11.18 / -13.00 / -11.54 |  |  |  |  | sp_rev_p1..p3 |
| \|S21\| over \|S31\| at 210 MHz (dB) | at least 10 | 13.21 | 11.33 | **9.19 miss** | 15.24 | 13.39 | sp_fwd_p1 |
| least gap at the gates, 8 mismatch samples (ps) | at least 15 |  |  |  |  |  | gap_fwd |
| overlap at the gates, 8 mismatch samples (ps) | at most 0 |  |  |  |  |  | gap_fwd |
| reversed: least gap, 8 mismatch samples (ps) | at least 15 | **10.85 miss** |  |  |  |  | gap_rev |
| reversed: overlap, 8 mismatch samples (ps) | at most 0 | 0.00 |  |  |  |  | gap_rev |
| supply power, forward (mW) | at most 20 | 14.99 |  |  |  |  | power |
| supply power, reversed (mW) | at most 20 | 14.99 |  |  |  |  | power |
| start-up, worst of nine runs (ns) | at most 200 | 9.11 | 18.21 | 18.23 | 6.36 | 8.96 | startup |
| loop phase margin of the input inverters (deg) | at least 45 | 86.70 | 86.32 | 81.50 | 87.99 | 86.60 | stability |
| input P1dB, port 1 to 2, stretch (dBm) | at least 0 | **-1.60 miss** |  |  |  |  | p1db |

The gap and overlap rows ended in an error in that run, because two ss_cold samples of gap_fwd lost
gate pulses (14 or 15 rising edges of 16 on one port), so the table above has no value for them. The
samples that did give values, read from the run's post logs:

| gap_fwd, 8 mismatch samples | tt | ss_hot | ss_cold | ff_cold | sf_cold |
|---|---|---|---|---|---|
| least gap (ps), limit at least 15 | **12.27 miss** | **6.86 miss** | 39.73 (6 samples) | **13.80 miss** | 18.11 |
| largest gap (ps) | 39.55 | 61.75 | 121.6 | 32.13 | 39.99 |
| overlap (ps), limit at most 0 | 0 | 0 | 0 (6 samples) | 0 | 0 |
| largest rising / falling gate edge, 10 to 90 % (ps) | 45.8 / 37.4 | 63.2 / 55.6 | 57.3 / 49.1 | 34.0 / 28.5 | 36.0 / 31.4 |

Design runs outside sign-off, on the schematic (`make ron` and `make layer_cap`, 2026-12-20):

| figure | budget | tt | ss_hot | ss_cold | ff_cold | sf_cold |
|---|---|---|---|---|---|---|
| switch on-resistance (ohm) | 3.5 at tt, 5 at ss_hot | 3.29 | 4.93 | 3.81 | 2.65 | 2.63 |
| layer node capacitance (pF) | 3.0 at tt | 2.99 | | | | |

At tt the circulator works in both rotations with 4.54 to 4.74 dB of loss, 17.5 dB or more of isolation
and S11 of -11.2 dB or better, close to the hand calculation in the Budgets section of "Carotor
architecture" (4.2 dB, 18 dB and -12 dB). The reversed rotation gives the same figures within 0.02 dB,
as it should, since the reversal only permutes equal loads. The slow corners miss. At ss_hot the loss
reaches 5.35 dB, because the gate edges slow to 63 ps and the gap spreads. At ss_cold the loss is 6.6 to
7.3 dB and S11 -8.7 dB, and some even slot pulses come out short or go missing (see the failure notes).
The gap between adjacent gate pulses spreads from 6.9 to 122 ps over corners, boundaries and samples, so
it misses its 15 ps floor at tt, ss_hot and ff_cold in the worst samples. ff_cold and sf_cold meet every
S-parameter row.

## Pins

| pin | direction | function |
|---|---|---|
| P1, P2, P3 | inout | RF ports, DC at VSS, to the package through a bond wire |
| CLKP, CLKN | input | 3.2 GHz differential sine, 100 ohm differential termination, AC coupled, 0.3 to 0.6 V peak at each pin |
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
| doc/ | review findings, design failures and the generator of the results table |

## Commands

The project needs `signoff`, the sign-off command installed on this machine, with ngspice and the
IHP SG13G2 kit under `$PDK_ROOT`. Only a run of `signoff run` whose last line is SIGNOFF PASS is signed
off. SIGNOFF OPEN means that every failure is on the list in `signoff/pending`, which CI prints. Both
commands below install the Python packages of the post scripts first (`make setup`).

Simulate the typical S-parameters of all six sp benches and print their table (about 10 CPU-minutes
each, run side by side):

    make -j6 sparam

Run the tests, the measurement tests and `signoff run` on every configuration in `signoff/`, as CI does:

    make test

`make ron` prints the switch's on-resistance at every corner, `make layer_cap` each layer node's total
capacitance at tt, `make blocks` runs the block testbenches at tt, and `make cputime` tabulates the CPU
time of every run left in `build/signoff`.

## Run time

CPU time of each bench on one thread, from the CI run named above (`make cputime`), which ran the
benches eight at a time on the 8 cores of this machine. Each deck prints ngspice's own analysis time.

| bench | CPU-min at tt | largest at any corner | budget |
|---|---|---|---|
| sp_fwd_p1..p3, sp_rev_p1..p3, each | 9.5 to 9.8 | 13.3 (ff_cold) | 6 |
| gap_fwd, gap_rev, each mismatch sample | 2.1 | 2.1 | 1 |
| power (two 12.5 ns runs) | 2.0 | | 2 |
| startup (nine runs) | 4.8 | 5.3 | 6 |
| stability | under 0.1 | under 0.1 | 0.2 |
| p1db | 9.5 | | 15 |

All runs of that CI run took 307 CPU-minutes. Its sign-off step took 44.5 minutes of wall time (2,670 s),
and the whole CI run about 45 minutes. The S-parameter and gap runs miss their budgets, so they stand in
`signoff/pending`. Loosening `reltol` from 1e-4 to 1e-3 cut the S-parameter run from about 20 to about 8 CPU-minutes and moved no figure by
more than 0.04 dB (sp_fwd_p1 at tt), and the gap run keeps its 5 ps step cap and 15 ns of settling
because its figures move by up to 1.9 ps without them. The kit's PSP transistors cost about 12 us an
evaluation and the circuit has about 660 of them, so fewer devices are the next lever.
