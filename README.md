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

RESULTS_TABLE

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

Simulate the typical S-parameters of all six sp benches and print their table (about 6 CPU-minutes each,
run side by side):

    make -j6 sparam

Run the tests, the measurement tests and `signoff run` on every configuration in `signoff/`, as CI does:

    make test

`make ron` prints the switch's on-resistance at every corner, `make layer_cap` each layer node's total
capacitance at tt, and `make blocks` runs the block testbenches at tt.

CPU_TABLE
