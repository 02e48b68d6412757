# Carotor

Carotor is a magnet-free three-port circulator for 30 to 390 MHz on IHP SG13G2. It is built from
commutated switched capacitors: eight layers, each a shunt capacitor of 3.2 pF, revolve across the three
ports at a 400 MHz rate divided by eight from an external 3.2 GHz differential sine. A layer is charged
from one port during one slot of 312.5 ps and, three slots later, gives most of that charge to the next
port in the rotation, so a wave entering port 1 leaves at port 2 while only the residue reaches port 3.
The technique is that of "Ultra Compact, Ultra Wideband, DC-1GHz CMOS Circulator Based on
Quasi-Electrostatic Wave Propagation in Commutated Switched Capacitor Networks" (Nagulu, Tymchenko, Alù
and Krishnaswamy), section III. A static pin (DIR) reverses the rotation.

```
 CLKP,CLKN ─► clkbuf ─CK─► johnson ─PH0..7─► nonoverlap ─PULSE0..7─► swdrv x24 ─G<p>_<k>─► sc_core ─► P1 P2 P3
 3.2 GHz sine          3.2 GHz       400 MHz,  │   ▲ RUN, DIR_SEL   one slot each              bond wire 4 nH, 50 ohm
                                     45 deg    ▼   │
                                     DIR, EN ─► ctrl (rtl/ctrl.sv, clocked by PH0)
```

The datasheet is `doc/datasheet.rst`.

## Results

The figures below come from one whole CI run (`.ci/run` on a clean clone with an empty HOME, which
runs `signoff run` on `signoff/carotor.toml` and `signoff/sc_core.toml`) of commit d01a68d, started on
2026-12-21, whose circuits, logic and layout are those of this commit. The later commits add a
CPU-time print to the tone_level deck and tidy its post script, which read the same figures from a run
of that deck alone at ff_hot, and change comments and documents. Every whole-circuit bench simulates
the drawn core as extracted in the same run (capacitance only, with the drawn wire resistance at its
pins), with the clock buffer, counter, pulse generator and drivers as schematics and the control logic
co-simulated from its RTL. The stability bench simulates the clock buffer's schematic alone, the model
bench compares the model with a run of the whole circuit, core_sp drives the extracted core alone
through the counter, pulse generator and drivers, and the logic and flow rows judge the RTL and its
routed layout. The S-parameters are small-signal figures from three tones of -30 dBm available power
on the driven port, referred to the outer end of the bond wires (datasheet, Performance). `python3
doc/results_table.py VALUES [CORE_VALUES]` prints the table from the run's `spec/values.csv` files.
Each cell is the worst value over the ports, paths or mismatch samples that the row covers, and
**miss** marks a value outside the specification's limit. Misses are listed in `signoff/pending`. The
three planted circuit and logic faults and the layout fault were each caught in the same run.

| figure | limit | tt | ss_hot | ss_cold | ff_cold | sf_cold | ff_hot | bench | view |
|---|---|---|---|---|---|---|---|---|---|
| insertion loss, worst path, 30 / 210 / 390 MHz (dB) | at most 5 | 4.06 / 4.28 / 4.27 | 4.62 / **5.01 miss** / 4.80 | 4.92 / **5.36 miss** / **5.07 miss** | 4.04 / 4.18 / 4.25 | 3.97 / 4.18 / 4.18 | 4.50 / 4.72 / 4.84 | sp_fwd_p1..p3 | extracted core |
| isolation, worst path, 30 / 210 / 390 MHz (dB) | at least 15 | 16.90 / 17.69 / 17.12 | 15.47 / 16.31 / 15.59 | 15.39 / 16.28 / 15.38 | 18.42 / 19.41 / 18.70 | 16.99 / 17.82 / 17.22 | 17.68 / 18.96 / 19.09 | sp_fwd_p1..p3 | extracted core |
| return coefficient, worst port, 30 / 210 / 390 MHz (dB) | at most -10 | -12.84 / -14.73 / -12.41 | -12.42 / -15.70 / -12.45 | -11.79 / -15.14 / -11.89 | -12.03 / -13.02 / -11.50 | -13.01 / -14.79 / -12.49 | -11.31 / -12.61 / -11.32 | sp_fwd_p1..p3 | extracted core |
| reversed: insertion loss, worst path (dB) | at most 5 | 4.07 / 4.28 / 4.26 |  |  |  |  |  | sp_rev_p1..p3 | extracted core |
| reversed: isolation, worst path (dB) | at least 15 | 16.91 / 17.71 / 17.11 |  |  |  |  |  | sp_rev_p1..p3 | extracted core |
| reversed: return coefficient, worst port (dB) | at most -10 | -12.83 / -14.71 / -12.40 |  |  |  |  |  | sp_rev_p1..p3 | extracted core |
| \|S21\| over \|S31\| at 210 MHz (dB) | at least 10 | 13.69 | 11.47 | 11.14 | 15.60 | 13.87 | 14.76 | sp_fwd_p1 | extracted core |
| least gap at the gates, 8 mismatch samples (ps) | at least 15 | **12.65 miss** | **11.40 miss** | 22.25 | 17.63 | 17.23 | **13.69 miss** | gap_fwd | extracted core |
| overlap at the gates, 8 mismatch samples (ps) | at most 0 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | gap_fwd | extracted core |
| reversed: least gap, 8 mismatch samples (ps) | at least 15 | **11.60 miss** |  |  |  |  |  | gap_rev | extracted core |
| reversed: overlap, 8 mismatch samples (ps) | at most 0 | 0.00 |  |  |  |  |  | gap_rev | extracted core |
| change of loss 1 to 2 with tones 10 dB lower (dB) | at most 0.03 |  |  |  |  |  | 0.015 | tone_level | extracted core |
| supply power, forward (mW) | at most 20 | 16.47 |  |  |  |  |  | power | extracted core |
| supply power, reversed (mW) | at most 20 | 16.46 |  |  |  |  |  | power | extracted core |
| start-up, worst of nine runs (ns) | at most 200 | 12.44 | 20.91 | 21.85 | 9.41 | 12.31 | 10.26 | startup | extracted core |
| loop phase margin of the input inverters (deg) | at least 45 | 85.25 | 84.99 | 82.20 | 86.99 | 85.14 | 88.48 | stability | schematic |
| input P1dB, port 1 to 2, stretch (dBm) | at least 0 | **-0.61 miss** |  |  |  |  |  | p1db | extracted core |
| supply ripple after start-up, peak to peak (mV) | at most 30 | 11.81 |  |  |  |  |  | power | extracted core |
| model against transistors, \|S21\| at 210 MHz (dB) | at most 0.5 | 0.03 |  |  |  |  |  | model | model and extracted core |
| noise figure estimate less insertion loss, 2 to 3, stretch (dB) | at most 1 | 0.17 |  |  |  |  |  | model | model and extracted core |
| switches on together on a port or layer, mode changes (ps) | at most 0 | 0.00 |  |  |  |  |  | mode | extracted core |
| control logic: testbench failures | at most 0 | 0.00 |  |  |  |  |  | logic | RTL (Icarus) |
| control logic: unknown outputs after reset | at most 0 | 0.00 |  |  |  |  |  | logic | RTL (Icarus) |
| control logic: setup / hold slack, slow corner (ns) | at least 0 | 1.55 / 0.23 |  |  |  |  |  | flow | routed logic (OpenSTA) |
| control logic: setup / hold slack, fast corner (ns) | at least 0 | 2.08 / 0.07 |  |  |  |  |  | flow | routed logic (OpenSTA) |
| control logic: routing violations | at most 0 | 0.00 |  |  |  |  |  | flow | routed logic (OpenSTA) |
| drawn core alone: insertion loss 1 to 2 at 210 MHz (dB) | at most 5 | 4.22 | 4.94 | **5.26 miss** | 4.16 | 4.11 |  | core_sp | extracted core |

Gate timing in the same run, read from gap_fwd's post logs (8 mismatch samples, 48 boundaries each):

| gap_fwd, 8 mismatch samples | tt | ss_hot | ss_cold | ff_cold | sf_cold | ff_hot |
|---|---|---|---|---|---|---|
| least gap (ps), limit at least 15 | **12.7 miss** | **11.4 miss** | 22.2 | 17.6 | 17.2 | **13.7 miss** |
| largest gap (ps), plan 20 to 24 | 39.5 | 47.5 | 57.5 | 36.8 | 37.2 | 45.0 |
| sigma of the gap (ps), plan 1.4 at tt and 2.0 at ss | 4.6 | | 6.4 | | | |
| sigma of the gap, block testbench, 32 samples of seed 6101 (ps) | **4.71 miss** | | **6.99 miss** | | | |
| largest rising / falling gate edge, 10 to 90 % (ps), plan 42 / 26 at ss | 39.6 / 22.3 | 56.3 / 32.5 | 49.7 / 28.4 | 29.1 / 17.0 | 30.9 / 18.4 | 43.1 / 26.5 |

The first sigma row comes from gap_fwd (extracted core) probed stage by stage over the same 8 sign-off
samples in the review of the complete circuit. The second is `make gap_sigma`: nonoverlap_tb (the
counter, the slot pulse generator and 24 loaded drivers, schematic, 2026-12-21) over 32 mismatch
samples of seed 6101, not sign-off's, with 16 gate gaps a sample. Its gaps had a mean of 22.5 ps and a
least of 8.9 ps at tt, and 36.5 and 14.3 ps at ss_cold; a nominal gap of 15 ps plus 3.6 sigma would
be 32 and 40 ps. The core change of commit d01a68d left the drivers and the pulse generator as they
were and moved every least gap by 0.2 ps or less, so neither sigma run was repeated.

At tt, ff_cold, sf_cold and ff_hot the circulator meets every S-parameter row, with 4.0 to 4.8 dB of
loss, 16.9 dB or more of isolation and S11 of -11.3 dB or better, and at tt it does so in both
rotations, whose worst paths agree within 0.01 dB since the reversal only permutes equal loads. At
ss_hot the loss reaches 5.01 dB from port 2 to port 3 at 210 MHz and at ss_cold 5.02 to 5.36 dB at
210 and 390 MHz, while isolation, S11 and circulation hold at every corner. The least isolation,
15.38 dB at ss_cold, and the loss at ff_hot are the two ends of the layer value (design failures,
Loss at ff_hot). The remaining loss is the dead time around each slot: the gates still rise in 50 to
56 ps at the slow corners, and the gap spreads over boundaries and samples (Slot timing below).

The model's S21 at 210 MHz lies 0.03 dB from the transistors' (model -4.27 dB, whole circuit
-4.24 dB), and its noise figure estimate from port 2 to port 3 is 4.12 dB against its 4.29 dB of loss
on that path. The control logic passes its testbench with no failure and no unknown output, and the
routed block has no violation and 0.07 ns or more of slack. Through every mode change of the mode
bench no two switches on one port or one layer were on together, the rotation select never moved
while the switches ran, and no gate stayed on in standby with the clock stopped. In standby at 0 dBm,
beyond the -10 dBm that standby is specified for, S11 is -2.8 dB and each other port sees -25.9 dB.
The power bench averages two revolutions from 18.8 ns forward and 49.7 ns reversed, at least 10 ns
after each rotation's first gate pulse, and prints a ripple of 11.8 mV on the supply. It finds G2_0
three slots after G1_0 forward and five slots after it reversed, in one run that passes through
standby. The first gate pulse comes at 6.3 to 6.6 ns at tt, ff_cold, sf_cold and ff_hot, 8.5 ns at
ss_hot and 11.6 ns at ss_cold. Both input inverters' loops of the clock buffer are broken at once, in
common and differential mode, and the least margin over every 0 dB crossing is 82.2 to 88.5 deg.

### Slot timing

Each gap between adjacent slots is the difference of two paths from a CK edge to the switch gates,
about 640 ps at tt through the counter, the pulse generator's select, rise-delayed buffer and AND, and
a driver. Over the 8 sign-off samples its sigma is 4.6 ps at tt and 6.4 ps at ss_cold (gap_fwd with
every stage probed, in the review of the complete circuit), and 4.71 and 6.99 ps over 32 samples of the
block testbench (`make gap_sigma`, 2026-12-21, schematic), so the least gap misses 15 ps at tt,
ss_hot and ff_hot although the nominal gap is 24 ps at tt. The plan's cure is to retime every slot edge from one CK
branch through one flip-flop right before the drivers. Six such generators were simulated (design
failures, Slot retiming): flip-flops on windows decoded from the counter's storage nodes, the same on
windows decoded from PH with a sampling branch that follows the decode, static master-slave flip-flops,
and the counter's own flip-flop on windows decoded after a two-stage buffer and a transmission-gate
rotation select, sampled by a six-inverter branch, and the same with an eleven-inverter branch. The
first four did not work at ss_hot and ss_cold, where the windows settle 1.3 to 1.8 slots after CK and
the flip-flops could not both catch them and finish their own transitions within a half period. The
fifth samples each window half a period after it changes at every corner, and built into the circuit it
gave nominal gate gaps of 22.6 to 37.7 ps over the five corners locked then and both rotations with every
flip-flop's setup and hold slack positive (its nonoverlap_tb, commit 75603d0, 2026-12-21, schematic).
Over mismatch it did not hold: its gap's sigma at tt was 4.54 ps over 32 samples of seed 6101 (the same
testbench, schematic), no better than the sliced generator's, and at ss_hot, where the flip-flops had
only 26 ps of setup and 27 ps of hold slack, it lost pulses in two of the 8 sign-off samples and
overlapped in a third (gap_fwd, 2026-12-21, extracted core). It was taken out again. The sixth kept
that counter, select and branch and used static master-slave flip-flops whose transmission-gate slave
starts both edges of a pulse on the one CKR edge. Without mismatch its eight boundaries agreed within
0.1 ps at tt, ff_cold and sf_cold (26.3, 18.5 and 16.3 ps), but at ss_hot and ss_cold its master, open
for only half the period, left some flip-flops 0 to 2 ps of setup or hold slack, and forward gaps fell
to 4.7 and -5.7 ps. Its sigma at tt over 32 samples of seed 6101 was 4.23 ps (scratch nonoverlap_tb,
2026-12-21, schematic). So the circuit keeps the sliced generator, and the gap rows, the slow-corner
loss rows and the retiming itself stay on the pending list. A driver resized against mismatch (0.2 um
input stage, faster front end) brought its own share of the gap's sigma from 2.47 to 1.68 ps at tt
(swdrv_tb, 32 samples of seed 4101), but its 85 fF input needs a new generator output, so it is not in
the circuit either. The kit draws each transistor's channel length with a 2 nm sigma whatever its area,
which made about 90 % of the driver's variance, so that spread shrinks with delay rather than with
area.

Design runs outside sign-off, on the schematic unless marked (`make ron` and `make layer_cap` at tt,
and the same layer_cap runs at ss_cold and ff_hot, 2026-12-21). The drawn core's own configuration has
no ff_hot corner, so its extracted layer is not run there:

| figure | budget | tt | ss_hot | ss_cold | ff_cold | sf_cold | ff_hot |
|---|---|---|---|---|---|---|---|
| switch on-resistance (ohm) | 3.5 at tt, 5 at ss_hot | 3.29 | 4.93 | 3.81 | 2.65 | 2.63 | 4.51 |
| layer node capacitance, schematic / extracted (pF) | 3.0 at tt | 3.21 / 3.19 | | 3.47 / 3.45 | | | 2.94 / none |
| open port node before its 100 fF pad, schematic / extracted (pF) | 1.25 with the pad | 0.98 / 1.11 | | | | | |

The layer node is 3.2 pF at tt rather than the plan's 3.0 pF, so that it is still 2.94 pF at ff_hot,
where the MIM parts are at their fast corner and the switches' on-resistance at its hot value
(design failures, Loss at ff_hot).

In their own testbenches at tt (2026-12-20, schematic) the clock buffer takes 2.8 mW, the counter
0.8 mW, the pulse generator 1.3 mW and the 24 drivers 13.0 mW. Each testbench drives its block from
ideal sources into stand-in loads, so these do not add up to the power bench's 16.5 mW. With its
stages 2 to 4 on VDD the clock buffer takes 3.4 mW at sf_cold and 3.7 mW at ff_cold with 0.3 V a
pin, over its 3 mW budget, and toggles at 0.2 V a pin at every corner with a CK duty of 49.4 to
51.8 % (clkbuf_tb, schematic, 2026-12-20 and 2026-12-21).

## Control logic

`rtl/ctrl.sv` starts and stops the switches and sets their rotation. It has five flip-flops clocked by
PH0 and drives the pulse generator's enable (RUN) and rotation select (DIR_SEL). DIR passes a
two-stage synchroniser, so after each PH0 edge the synchronised DIR is the level that the edge before
it saw. Only the synchronised DIR decides when RUN rises and what DIR_SEL takes. DIR itself can only
stop the switches, as EN does: while EN is low or DIR differs from the synchronised DIR, RUN is low,
with or without a clock. RUN rises on the second PH0 edge after that stop ends, and while EN is high
each PH0 edge gives DIR_SEL the synchronised DIR. A DIR change while the clock is stopped, even inside
the hold, therefore keeps the switches open until DIR has passed the synchroniser and DIR_SEL has
taken it, and they never run in the old rotation.

| event | what the logic does |
|---|---|
| EN falls | RUN falls at once, with or without a clock, and DIR_SEL is cleared right behind it |
| EN rises | DIR_SEL takes DIR on the first PH0 edge and RUN rises on the second, two revolutions of hold, once DIR has passed its synchroniser |
| DIR changes, running, in the hold or in standby | RUN falls at once, with or without a clock. DIR has passed its synchroniser on the second PH0 edge after the change, DIR_SEL takes it on the third, and RUN rises on the fourth if EN is high |
| DIR pulses and is back before the next PH0 edge | RUN falls at once and rises on the second edge after the pulse |
| power-up with EN tied high | both outputs are known from the third PH0 edge, and the switches run in the right rotation from the fourth. Until then the switches can run in either rotation, with switches of one port on together, since the flip-flops have no reset. Hold EN low until the clock runs to avoid it |

When two rows apply, RUN rises on the later of their edges. Counted in PH0 edges, the hold is the same
whether the clock runs or stops in between, so a first start after a standby without a clock also
waits for DIR.

In the circuit's benches the logic is co-simulated through ngspice's d_cosim, compiled by Verilator
(`make cosim`), with every bridge's delay set in `circuit/carotor.sp`: 20 ps into the logic, 0.3 ns
from PH0 to its outputs (the kit's flip-flop clock to output) and 0.1 ns edges out of it. Its
self-checking testbench (`tests/ctrl/`) runs in Icarus against a reference model written from the table
above, with a reset test that counts unknown outputs, runs with EN high from time zero and with the
clock stopped, DIR changes while the clock is stopped inside the hold and while running, and seeded
random stimulus. It also fails whenever RUN is high while DIR_SEL differs from DIR. `flow/run.sh` takes
it through the stock OpenROAD flow for ihp-sg13g2 at 2.5 ns with a 5 % derate at the slow and fast
corners, and OpenSTA reads each corner on its own after routing.

The mode bench (`benches/mode.sp`, tt) runs the whole circuit through a sequence: EN rises, DIR rises
while running, EN falls, DIR falls in standby, EN rises again, the clock stops with EN high, EN falls
with no clock, and a 0 dBm tone at 200 MHz enters port 1. It prints the time any two switches on one
port or one layer were on together, the slot of G2_0 after G1_0 in each running stretch, the select
edges seen while running, the gates left on in the stopped standby, and the standby S-parameters.

## Model

`model/` treats the core as a periodically switched linear network: three ports behind their bond
wires, pads and bus resistance, three port buses, 24 switches and 8 layers, 17 states in all. Each
slot is stepped in sub-intervals with an exact matrix exponential, and the periodic steady state at
each frequency comes from the monodromy matrix. Each switch's conductance over a pulse comes from a
run of one driver and one switch at the same corner, the node capacitances from an AC run of the
extracted core and the pulse times from a run of the whole circuit. The switching rate, the number of
layers and ports and the phase map are arguments of the model, which the bench sets to 400 MHz, eight
layers and offsets 0, 3 and 6 and checks against the repeat of the slot pulses. The same
whole-circuit run gives the transistors' S21 at 210 MHz, so a wrong wire in the circuit shows as a
difference. The noise figure from port 2 to
port 3 is an estimate: ngspice has no periodic noise analysis, so each switch carries a white current
of the density that `.noise` gives for a closed switch (checked against 4kT/R, as is an rppd),
scaled by its conductance over time, through the model. The model leaves out the channel charge that
a switch moves as it opens and closes. `tests/test_model.py` holds its known-answer and error tests,
among them ideal cores at other rates and layer counts against their low-frequency limit, and
`tests/test_model_switch_g.py` runs the bench's switch deck with fixed resistors in the switches'
place, which the bench must read back as 1/R.

`make model_sweep` runs the model bench at tt, ss_cold and ff_hot and then the model again on each
run's own switch conductance, pulse times and node capacitances, over layers of 2.6 to 3.6 pF at tt
and bond wires of 2 to 6 nH (`model/sweep.py`, about 10 CPU-minutes, not part of CI). In its run of
2026-12-21 (commit d01a68d, model), isolation and return keep their largest least margin over the
three corners at 3.2 pF: 0.32 dB with 4 nH, where 3.0 pF keeps 0.22 dB and 3.4 pF misses, and
0.57 dB with 3 nH. The loss at ss_cold misses 5 dB at every point of the grid, by 0.11 dB at best.

## Drawn core

![Drawn switch-capacitor core](doc/sc_core_layout.png)

`layout/sc_core.py` draws the core with KLayout and the kit's PCells, one device at a time: three rows
(ports P1 to P3) by eight columns (layers) of identical cells, each one 190 um switch in 38 fingers and
one 24.4 um MIM part, with a dummy column at each end. Each layer node runs up its column on Metal3,
each port bus along its row on Metal5 and TopMetal1 with its feed and label at the row's centre, and
the 24 gate pins come out on the bottom edge on Metal2. The buses leave out Metal4, which lay right
over the layer columns where they pass under rows 2 and 3 and put about 50 fF more on ports 2 and 3.
The core is 316.9 by 127.9 um (0.041 mm2, as `make gds` prints it). The GDS is written by `make gds`
under `build/layout/` and never committed.
`doc/sc_core_layout.png` is drawn from it by `doc/sc_core_layout.py`.

Magic extracts capacitance only. It gives each finger as its own transistor, so `make pex` merges the
fingers of each switch (`layout/pex.py`) into the netlist that both configurations simulate through
their `extracted` key. The merge also sets the figures: the kit's model divides a device's outer
fringe capacitance by its finger count, so only the merged netlist gives the figures here, and Magic's
netlist simulated finger by finger gives more loss and less isolation. Every whole-circuit bench
simulates that extracted core, with the other blocks as schematics. The wire resistance that the
extraction leaves out sits at the core's pins in `circuit/carotor.sp`, worked out from the drawn widths
and lengths by the layout script:

| wire | drawn | resistance at 27 C |
|---|---|---|
| gate line, row 1 | 12.6 um of 2 um Metal2, plus the Metal1 stub and bar | 2.1 ohm |
| gate line, row 2 | 55.4 um of 2 um Metal2, plus stub and bar | 3.7 ohm |
| gate line, row 3 | 98.1 um of 2 um Metal2, plus stub and bar | 5.3 ohm |
| port bus, mean of the eight taps | 63.4 um of 8 um Metal5 and TopMetal1 | 0.12 ohm |
| layer column, end to end (hand figure, not simulated) | 92.2 um of 9.2 um Metal3 | 0.88 ohm |

By hand, a switch charging its three MIM parts sees about 0.27 to 0.41 ohm of the layer column, 8 to
12 % of its on-resistance, which no bench simulates yet.

## Crossed corners

Each block's shortest bench was run once outside CI at the crossings that the specification's ranges
allow beyond the locked corners (`benches/blocks/blocks.toml`, schematic, 2026-12-20). No block
stopped working at any of them. The fourth crossing, ff at 1.08 V and 125 C with passives at bcs,
has since become the locked corner ff_hot, which every whole-circuit row runs. The clock buffer's rows
come from before its stages 2 to 4 moved to VDD. Rerun since, at ss with 1.32 V and -40 C it takes
3.24 mW with a CK duty of 50.7 % at 0.2 V a pin (clkbuf_tb, 2026-12-21). The layer_cap row is of the
present 24.4 um MIM parts (2026-12-21).

| block, bench, figure | ss, 1.32 V, -40 C | tt, R and C at wcs | tt, R and C at bcs |
|---|---|---|---|
| clkbuf_tb, CK duty at 0.2 V a pin (%) | 49.8 | 49.5 | 49.5 |
| clkbuf_tb, CK rise / fall at 0.2 V a pin (ps) | 20.5 / 19.3 | 22.8 / 20.8 | 22.5 / 21.0 |
| clkbuf_tb, power at 0.3 V a pin (mW), budget 3 | **3.21** | 2.74 | 2.75 |
| johnson_tb, steps at 3.2 and 4.0 GHz, of 32 | 32, 32 | 32, 32 | 32, 32 |
| johnson_tb, clocks to the cycle, worst unused state | 5 | 5 | 5 |
| nonoverlap_tb, gap at the gates, nominal (ps) | 25.3 | 26.1 | 18.4 |
| swdrv_tb, gate rise / fall (ps) | 39.9 / 20.7 | 43.9 / 23.1 | 43.9 / 23.1 |
| ron, switch on-resistance (ohm) | 2.66 | 3.29 | 3.29 |
| layer_cap, layer node (pF) | 3.48 | 3.48 | 2.94 |

Two cases have less margin than at the locked corners. With resistors and capacitors at bcs and
typical transistors, the gap's RC part shrinks and the nominal gap falls from 22.2 to 18.4 ps, which
leaves less room for mismatch against the 15 ps floor (the gap row already misses at tt in some
samples). At ss with 1.32 V and -40 C the clock buffer takes 3.2 mW against its 3 mW budget, which
no locked row judges, since supply power is a typical row. The nonoverlap_tb row comes from the
bench as it was then, with the phases from ideal sources through copies of the counter's output
stage; the bench now runs the counter itself, so that the counter's share of the gap's spread is in
it.

## Pins

| pin | direction | function |
|---|---|---|
| P1, P2, P3 | inout | RF ports, DC at VSS, to the package through a bond wire |
| CLKP, CLKN | input | 3.2 GHz differential sine, 100 ohm differential termination, AC coupled, 0.3 to 0.6 V peak at each pin |
| DIR | input | 0 rotates 1 to 2 to 3 to 1, 1 rotates 1 to 3 to 2 to 1; a change stops the switches, turns the rotation and starts them again |
| EN | input | 1 circulates after two revolutions of hold from EN rising, 0 opens every switch at once, with or without a clock |
| VDD, VSS | supply | 1.2 V nominal, 1.08 to 1.32 V |

## Files

| path | contents |
|---|---|
| circuit/ | one hand-written subcircuit a block, and the top level carotor.sp with the control logic's co-simulation |
| rtl/ | the rotation control logic, ctrl.sv |
| flow/ | the OpenROAD flow script, configuration and constraints of the control logic |
| layout/ | the core's layout script and the finger merge of its extracted netlist |
| model/ | the core's LPTV model (numpy, scipy) and its command bench |
| benches/ | the sign-off benches (plain ngspice decks) and their Python post scripts |
| benches/model/ | the model bench's own decks |
| benches/blocks/ | block testbenches and design runs, with their own configuration |
| signoff/ | the two sign-off configurations, the locked limits and the pending list |
| tests/ | tests of the measurement code and the model, the logic's Icarus testbench in tests/ctrl/, and the four planted faults in tests/cases/ |
| doc/ | the datasheet, review findings, design failures, the plots and their generators |

## Commands

The project needs `signoff`, the sign-off command installed on this machine, with ngspice, Magic,
Netgen, KLayout (the Python in `$PYTHON_EXE` must have its klayout module), Icarus Verilog, Verilator,
Yosys, OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME`, and the IHP SG13G2 kit under
`$PDK_ROOT`. Only a run of `signoff run` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN
means that every failure is on the list in `signoff/pending`, which CI prints. Both commands below
install the Python packages of the post scripts first (`make setup`) and draw and extract the core
(`make gds`, `make pex`).

Simulate the typical S-parameters of all six sp benches and print their table (about 10 CPU-minutes
each, run side by side):

    make -j6 sparam

Run the measurement tests and `signoff run` on every configuration in `signoff/`, as CI does:

    make test

`make ron` prints the switch's on-resistance at every corner, `make layer_cap` each layer node's total
capacitance at tt on the schematic and on the extracted core, `make blocks` runs the block testbenches
at tt, `make gap_sigma` prints the sigma of the slot gap over 32 mismatch samples of the pulse
generator's testbench at tt and ss_cold (about 70 CPU-minutes a corner, not part of CI), and
`make cputime` tabulates the CPU time of every run left in `build/signoff`. `make cosim`
compiles the control logic with Verilator for the circuit's benches, `make logic` runs its Icarus
testbench, `make flow` takes it through the OpenROAD flow, `make model_sweep` runs the model over layer
capacitance and bond wire at tt, ss_cold and ff_hot (not part of CI), and `make plots` redraws the datasheet's
plots from the last `make test` (it also runs the model at ss_hot and needs matplotlib, which it
installs).

## Run time

CPU time of each bench on one thread, from the CI run of d01a68d (`make cputime`), which ran the
benches eight at a time on the 8 cores of this machine with nothing else running. Each deck prints
ngspice's own analysis time, and the model bench prints its own CPU time, children included.

| bench | CPU-min at tt | largest at any corner | budget |
|---|---|---|---|
| sp_fwd_p1..p3, sp_rev_p1..p3, each (125 ns) | 3.1 to 3.7 | 5.2 (sp_fwd_p1, ff_cold) | 10 at tt |
| gap_fwd, gap_rev, each mismatch sample (25 ns) | 0.8 | 0.9 (ff_cold) | 1 |
| power (one 60 ns run through standby) | 1.5 | | 2 |
| startup (nine runs) | 1.7 | 2.1 (ff_cold) | 6 |
| stability | under 0.1 | under 0.1 | 0.2 |
| p1db | 3.5 | | 15 |
| mode (70 ns) | 1.3 | | none set |
| model (four decks and the model) | 1.2 | | 8 |
| core_sp (counter, pulse generator, drivers and core, 110 ns) | 3.5 | 4.6 (ff_cold) | 5 |
| tone_level (two 125 ns runs, ff_hot only) | | 6.0 | none set |

The logic and flow commands print no CPU time; the flow took 1.7 CPU-minutes in a run of its own
(2026-12-20). The tone_level deck printed the time of its second run alone in that CI run (2.9
CPU-minutes), since ngspice's reset clears the count; it now prints each run's, and its row above is
from a run of the present deck alone at ff_hot (`signoff sim`, 2026-12-21, 2.8 and 3.2 CPU-minutes,
with every figure as in the CI run). All runs that `make cputime` counts took 158 CPU-minutes, and the
whole CI run 30 minutes of wall time (1,795 s), inside the 60-minute limit and at the 30 minutes aimed
at. The prediction made before the run was about 76 minutes, the CI run of d692625 (358 CPU-minutes,
64 minutes) scaled by the runs that ff_hot adds, about 67 CPU-minutes. The same kind of deck took half
the CPU time or less in this run: sp_fwd_p1 at tt took 3.6 CPU-minutes against 7.6 to 12.8 in earlier
CI runs and 5.7 in a `signoff sim` run of the same core, before its top-level resistors followed,
beside seven other simulations on the same day, and the -30 dBm tones account for about a tenth
(sp_fwd_p1 at ff_hot, 5.7 and 5.1 CPU-minutes at -20 and -30 dBm side by side). The load and state of
the machine therefore move these figures by up to a factor of two. No single run took more than 25
CPU-minutes. Any XSPICE device makes ngspice cut trtol to 1, which doubled the S-parameter run, so
every deck sets xtrtol=7 (the figures moved by 0.04 dB at most). The circuit has about 560
transistors, and the extracted core keeps its 24 switches as 24 devices.
