Carotor datasheet
=================

Carotor is a magnet-free three-port circulator for 30 to 390 MHz on IHP SG13G2, for a wideband
full-duplex radio. A wave entering port 1 leaves at port 2 and only a small residue reaches port 3,
and likewise from port 2 to port 3 and from port 3 to port 1. A static pin reverses the rotation and
another opens every switch for standby. The chip needs a 3.2 GHz differential clock and a single
1.2 V supply.

The circulator is made of commutated switched capacitors, the technique of "Ultra Compact, Ultra
Wideband, DC-1GHz CMOS Circulator Based on Quasi-Electrostatic Wave Propagation in Commutated
Switched Capacitor Networks" (Nagulu, Tymchenko, Alù and Krishnaswamy), sections II and III. Eight
layers, each a shunt capacitor of 3.2 pF, revolve across the three ports at 400 MHz. Each layer is
charged from one port during one slot of 312.5 ps and, three slots later, gives most of that charge
to the next port in the rotation. Every port sees exactly one layer at any time, so the eight layers
add up at the signal frequency and cancel each other's images. With Z0·C close to Ts/(2N) the
residue that a layer still holds when it meets the isolated port is small, which sets the isolation.

Every figure below names the run that made it and whether it comes from the model, the schematic or
the extracted layout. Unless a row says otherwise, the whole-circuit figures simulate the drawn core
as extracted (capacitance only, with the drawn wire resistance at its pins), with the clock buffer,
counter, pulse generator and drivers as schematics and the control logic co-simulated from its RTL.

Block diagram
-------------

::

 CLKP,CLKN ─► clkbuf ─CK─► johnson ─PH0..7─► nonoverlap ─PULSE0..7─► swdrv x24 ─G<p>_<k>─► sc_core ─► P1 P2 P3
                                       │           ▲ RUN, DIR_SEL
                              DIR, EN ─┴─► ctrl ───┘

.. list-table::
   :header-rows: 1

   * - block
     - function
   * - clkbuf
     - 100 ohm termination, AC coupling into two self-biased inverters with resistive feedback, then
       inverters to full swing on a filtered supply
   * - johnson
     - four self-correcting flip-flops that divide the 3.2 GHz clock by eight into PH0 to PH7
   * - nonoverlap
     - rotation select and one slot pulse a layer, P<k> = S<k>·S<k+5>, with a gap between adjacent
       pulses from a rise delayed by a poly resistor
   * - swdrv
     - one tapered inverter chain for each of the 24 switches
   * - sc_core
     - 24 NMOS switches of 190 um and 8 layers of three MIM capacitors, drawn
   * - ctrl
     - the rotation control logic (five flip-flops), clocked by PH0

Port p of layer k closes on pulse (k + o_p) mod 8, with o_1 = 0, o_2 = 3 and o_3 = 6, so a layer
meets port 1, then port 2 three slots later, then port 3. With DIR high the pulses run backwards and
each layer meets port 1, port 3, port 2.

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - function
   * - P1, P2, P3
     - inout
     - RF ports, DC at VSS, to the package through a bond wire
   * - CLKP, CLKN
     - input
     - 3.2 GHz differential sine, 100 ohm differential termination, AC coupled
   * - DIR
     - input
     - 0 rotates 1 to 2 to 3 to 1, 1 rotates 1 to 3 to 2 to 1
   * - EN
     - input
     - 1 circulates, 0 opens every switch at once, with or without a clock
   * - VDD, VSS
     - supply
     - 1.2 V nominal

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - parameter
     - range
     - note
   * - supply
     - 1.08 to 1.32 V
     - through a 1 nH, 0.2 ohm bond wire in every bench
   * - temperature
     - -40 to 125 C
     -
   * - clock
     - 3.2 GHz, 0.3 to 0.6 V peak at each pin
     - the buffer still toggles at 0.2 V a pin at every corner
   * - ports
     - 50 ohm
     - through 4 nH bond wires of Q 20 at 400 MHz (0.5 ohm)
   * - RF input in standby
     - up to -10 dBm
     - at 0 dBm the off switches conduct at the signal's negative peaks

The corners are tt (1.2 V, 27 C), ss_hot (1.08 V, 125 C), ss_cold (1.08 V, -40 C), ff_cold (1.32 V,
-40 C), sf_cold (1.32 V, -40 C) and ff_hot (1.08 V, 125 C), with 8 mismatch samples for the gap. The
resistors, capacitors and HBTs are at their slow corner (wcs) at ss_hot and ss_cold, at their fast
corner (bcs) at ff_cold and ff_hot, and typical at tt and sf_cold.

Performance
-----------

The table comes from the CI run of d01a68d, started on 2026-12-21 (``.ci/run`` on a clean clone,
which runs ``signoff run`` on both configurations), and is printed by ``doc/results_table.py --rst``
from that run's ``spec/values.csv`` files. Each cell is the worst value over the ports, paths or
mismatch samples that the row covers, and **miss** marks a value outside the specification's limit.
The reversed rotation, the power, the model, the mode changes and the logic are specified at tt
alone. The plots below come from the same run, the model's ss_hot curves from a model run of the
same commit. Where a section below says "CI run", it means that run.

The S-parameters are small-signal figures. Each sp bench drives one port at a time with three tones
of -30 dBm available power each, at 30, 210 and 390 MHz, from a 50 ohm source through the port's
4 nH, 0.5 ohm bond wire, and terminates every port in 50 ohm. The reference plane is the outer end
of the bond wires: with the source EMF E at a tone, S11 = (2V1 - E)/E and S21 = 2V2/E, taken over a
100 ns window that opens at least 10 ns after the first gate pulse. The level matters most at
ff_hot, where tones 10 dB lower move the loss from port 1 to port 2 by at most 0.03 dB (the
tone_level row below). With the core before its layers grew to 3.2 pF, -20 dBm tones read up to
0.32 dB more loss there than -30 dBm (sp_fwd_p1..p3 at ff_hot, 2026-12-21, extracted core; design
failures, Loss at ff_hot).

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - sf_cold
     - ff_hot
     - bench
     - view
   * - insertion loss, worst path, 30 / 210 / 390 MHz (dB)
     - at most 5
     - 4.06 / 4.28 / 4.27
     - 4.62 / **5.01 miss** / 4.80
     - 4.92 / **5.36 miss** / **5.07 miss**
     - 4.04 / 4.18 / 4.25
     - 3.97 / 4.18 / 4.18
     - 4.50 / 4.72 / 4.84
     - sp_fwd_p1..p3
     - extracted core
   * - isolation, worst path, 30 / 210 / 390 MHz (dB)
     - at least 15
     - 16.90 / 17.69 / 17.12
     - 15.47 / 16.31 / 15.59
     - 15.39 / 16.28 / 15.38
     - 18.42 / 19.41 / 18.70
     - 16.99 / 17.82 / 17.22
     - 17.68 / 18.96 / 19.09
     - sp_fwd_p1..p3
     - extracted core
   * - return coefficient, worst port, 30 / 210 / 390 MHz (dB)
     - at most -10
     - -12.84 / -14.73 / -12.41
     - -12.42 / -15.70 / -12.45
     - -11.79 / -15.14 / -11.89
     - -12.03 / -13.02 / -11.50
     - -13.01 / -14.79 / -12.49
     - -11.31 / -12.61 / -11.32
     - sp_fwd_p1..p3
     - extracted core
   * - reversed: insertion loss, worst path (dB)
     - at most 5
     - 4.07 / 4.28 / 4.26
     - ..
     - ..
     - ..
     - ..
     - ..
     - sp_rev_p1..p3
     - extracted core
   * - reversed: isolation, worst path (dB)
     - at least 15
     - 16.91 / 17.71 / 17.11
     - ..
     - ..
     - ..
     - ..
     - ..
     - sp_rev_p1..p3
     - extracted core
   * - reversed: return coefficient, worst port (dB)
     - at most -10
     - -12.83 / -14.71 / -12.40
     - ..
     - ..
     - ..
     - ..
     - ..
     - sp_rev_p1..p3
     - extracted core
   * - \|S21\| over \|S31\| at 210 MHz (dB)
     - at least 10
     - 13.69
     - 11.47
     - 11.14
     - 15.60
     - 13.87
     - 14.76
     - sp_fwd_p1
     - extracted core
   * - least gap at the gates, 8 mismatch samples (ps)
     - at least 15
     - **12.65 miss**
     - **11.40 miss**
     - 22.25
     - 17.63
     - 17.23
     - **13.69 miss**
     - gap_fwd
     - extracted core
   * - overlap at the gates, 8 mismatch samples (ps)
     - at most 0
     - 0.00
     - 0.00
     - 0.00
     - 0.00
     - 0.00
     - 0.00
     - gap_fwd
     - extracted core
   * - reversed: least gap, 8 mismatch samples (ps)
     - at least 15
     - **11.60 miss**
     - ..
     - ..
     - ..
     - ..
     - ..
     - gap_rev
     - extracted core
   * - reversed: overlap, 8 mismatch samples (ps)
     - at most 0
     - 0.00
     - ..
     - ..
     - ..
     - ..
     - ..
     - gap_rev
     - extracted core
   * - change of loss 1 to 2 with tones 10 dB lower (dB)
     - at most 0.03
     - ..
     - ..
     - ..
     - ..
     - ..
     - 0.015
     - tone_level
     - extracted core
   * - supply power, forward (mW)
     - at most 20
     - 16.47
     - ..
     - ..
     - ..
     - ..
     - ..
     - power
     - extracted core
   * - supply power, reversed (mW)
     - at most 20
     - 16.46
     - ..
     - ..
     - ..
     - ..
     - ..
     - power
     - extracted core
   * - start-up, worst of nine runs (ns)
     - at most 200
     - 12.44
     - 20.91
     - 21.85
     - 9.41
     - 12.31
     - 10.26
     - startup
     - extracted core
   * - loop phase margin of the input inverters (deg)
     - at least 45
     - 85.25
     - 84.99
     - 82.20
     - 86.99
     - 85.14
     - 88.48
     - stability
     - schematic
   * - input P1dB, port 1 to 2, stretch (dBm)
     - at least 0
     - **-0.61 miss**
     - ..
     - ..
     - ..
     - ..
     - ..
     - p1db
     - extracted core
   * - supply ripple after start-up, peak to peak (mV)
     - at most 30
     - 11.81
     - ..
     - ..
     - ..
     - ..
     - ..
     - power
     - extracted core
   * - model against transistors, \|S21\| at 210 MHz (dB)
     - at most 0.5
     - 0.03
     - ..
     - ..
     - ..
     - ..
     - ..
     - model
     - model and extracted core
   * - noise figure estimate less insertion loss, 2 to 3, stretch (dB)
     - at most 1
     - 0.17
     - ..
     - ..
     - ..
     - ..
     - ..
     - model
     - model and extracted core
   * - switches on together on a port or layer, mode changes (ps)
     - at most 0
     - 0.00
     - ..
     - ..
     - ..
     - ..
     - ..
     - mode
     - extracted core
   * - control logic: testbench failures
     - at most 0
     - 0.00
     - ..
     - ..
     - ..
     - ..
     - ..
     - logic
     - RTL (Icarus)
   * - control logic: unknown outputs after reset
     - at most 0
     - 0.00
     - ..
     - ..
     - ..
     - ..
     - ..
     - logic
     - RTL (Icarus)
   * - control logic: setup / hold slack, slow corner (ns)
     - at least 0
     - 1.55 / 0.23
     - ..
     - ..
     - ..
     - ..
     - ..
     - flow
     - routed logic (OpenSTA)
   * - control logic: setup / hold slack, fast corner (ns)
     - at least 0
     - 2.08 / 0.07
     - ..
     - ..
     - ..
     - ..
     - ..
     - flow
     - routed logic (OpenSTA)
   * - control logic: routing violations
     - at most 0
     - 0.00
     - ..
     - ..
     - ..
     - ..
     - ..
     - flow
     - routed logic (OpenSTA)
   * - drawn core alone: insertion loss 1 to 2 at 210 MHz (dB)
     - at most 5
     - 4.22
     - 4.94
     - **5.26 miss**
     - 4.16
     - 4.11
     - ..
     - core_sp
     - extracted core

S-parameters and images
-----------------------

.. image:: sparameters.png

The curves are the model's S21, S31 and S11 with port 1 driven, from 10 to 800 MHz, and the marks are
the transistors' values at the three tones (sp_fwd_p1, extracted core). The tt curves come from the
model bench of the CI run of d01a68d, the ss_hot curves from ``signoff sim signoff/carotor.toml model
--corner ss_hot`` of that commit (``make plots``). The model steps each slot in sub-intervals, with
each switch's conductance over time taken from a driver and switch run at the same corner, the node
capacitances from the extracted core and the pulse times from a run of the whole circuit. Its S21 at
210 MHz lies 0.03 dB from the transistors' at tt and 0.005 dB at ss_hot. The model holds each node's
capacitance constant, so it leaves out the channel charge that a switch moves as it opens and closes.

.. image:: images.png

The image plot gives the conversion from port 1 at f into f + k·fs at the largest of the three ports,
from the same tt model run, up to 1.6 GHz. The eight layers cancel each other's images, so every
image stays 39.7 dB or more below the input.

Layer capacitance and bond wire
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make model_sweep`` runs the model bench at tt, ss_cold and ff_hot and then runs the model again on
each run's own switch conductance, pulse times and node capacitances, with the layer capacitance
swept from 2.6 to 3.6 pF and the bond wire from 2 to 6 nH (``model/sweep.py``). The layer value is
the whole layer node at tt, and at the other corners every layer keeps its extracted ratio to tt.
Each bond wire keeps its Q of 20 at 400 MHz. The figures below come from the model, in the run of
2026-12-21 (model bench at tt, ss_cold and ff_hot on commit d01a68d, extracted core), and each is the
worst over the three paths or ports and the three tones. The sweep takes about 10 CPU-minutes and is
not part of CI.

.. list-table::
   :header-rows: 1

   * - layer (pF), bond wire (nH)
     - insertion loss, tt / ss_cold / ff_hot (dB)
     - isolation, tt / ss_cold / ff_hot (dB)
     - return coefficient, tt / ss_cold / ff_hot (dB)
   * - 2.6, 4
     - 4.71 / 5.43 / 5.27
     - 20.06 / 17.83 / 21.31
     - -10.00 / -9.71 / -8.73
   * - 2.8, 4
     - 4.52 / 5.33 / 5.05
     - 18.82 / 16.87 / 20.04
     - -10.88 / -10.44 / -9.47
   * - 3.0, 4
     - 4.38 / 5.27 / 4.88
     - 17.76 / 16.04 / 18.94
     - -11.78 / -11.16 / -10.22
   * - 3.2, 4
     - 4.28 / 5.24 / 4.74
     - 16.85 / 15.32 / 17.98
     - -12.69 / -11.86 / -10.97
   * - 3.4, 4
     - 4.21 / 5.24 / 4.64
     - 16.04 / 14.69 / 17.14
     - -13.61 / -12.56 / -11.73
   * - 3.6, 4
     - 4.17 / 5.26 / 4.57
     - 15.34 / 14.13 / 16.39
     - -14.55 / -13.24 / -12.49
   * - 3.2, 2
     - 4.43 / 5.13 / 4.95
     - 17.08 / 15.65 / 18.14
     - -11.23 / -11.30 / -9.95
   * - 3.2, 3
     - 4.30 / 5.16 / 4.78
     - 17.12 / 15.58 / 18.19
     - -12.03 / -11.85 / -10.57
   * - 3.2, 5
     - 4.29 / 5.32 / 4.75
     - 16.54 / 15.08 / 17.64
     - -12.62 / -11.71 / -10.93
   * - 3.2, 6
     - 4.32 / 5.38 / 4.76
     - 16.21 / 14.84 / 17.29
     - -12.55 / -11.57 / -10.87

Each 0.2 pF more on the layers costs 0.6 to 1.3 dB of isolation and gains 0.7 to 0.9 dB of return,
while the loss falls by 0.04 to 0.22 dB at tt and ff_hot and by 0.1 dB or less at ss_cold. Isolation
is tightest at ss_cold, where the MIM parts are at their slow corner, and return at ff_hot, where
they are at their fast corner. Over the three corners, isolation and return keep their largest least
margin at 3.2 pF: 0.32 dB with 4 nH, where 3.0 pF keeps 0.22 dB and 3.4 pF misses 15 dB of
isolation, and 0.57 dB with 3 nH. Shorter bond wires take up to 0.11 dB off the loss at ss_cold but
bring the return at ff_hot to -9.95 dB with 2 nH, and longer ones add loss and lose isolation. The
loss at ss_cold misses 5 dB at every point of the grid, by 0.11 dB at best, so neither the layers nor
the bond wire can repair it. The circuit's layer node is 3.19 pF at tt (extracted), the balance at
4 nH.

Gate timing
-----------

.. image:: gaps.png

Each point is the least (filled) or largest (open) gap at the 24 switch gates of one mismatch sample,
between one gate falling through 0.3 V and the next rising through 0.3 V, over two revolutions
(gap_fwd at every corner and gap_rev at tt, CI run). Each gap is the difference of two paths of about
640 ps at tt from the CK edge to the gates, through the counter, the pulse generator and a driver,
and over the 8 samples its sigma is 4.6 ps at tt and 6.4 ps at ss_cold (gap_fwd with every stage
probed, in the review of the complete circuit). Over 32 mismatch samples of the project's own seed
6101 in the pulse generator's block testbench (the counter, the generator and 24 loaded drivers,
``make gap_sigma``, schematic, 2026-12-21) it is 4.71 ps at tt and 6.99 ps at ss_cold, against the
plan's 1.4 and 2.0 ps. A generator that retimes every slot edge from one CK branch was simulated in
six forms; four did not work at the slow corners, the fifth, which did without mismatch, lost and
overlapped pulses at ss_hot over mismatch, and the sixth, with static flip-flops, held its eight gaps
within 0.1 ps at tt, ff_cold and sf_cold but left some flip-flops without setup or hold margin at
ss_hot and ss_cold (design failures, Slot retiming), so the circuit keeps the sliced generator.

.. image:: revolution.png

One revolution of port 1's eight gates and of the three port voltages at the outer end of the bond
wires, with -30 dBm tones at 30, 210 and 390 MHz into port 1 (sp_fwd_p1 at tt, CI run).

Power
-----

The supply power over one revolution of a transient, with the supply fed through its bond wire, is
16.47 mW forward and 16.46 mW reversed (power bench at tt, CI run above, limit 20 mW). Each figure is the mean
over two revolutions that start at least 10 ns after the rotation's first gate pulse, found in the
run (18.8 to 23.8 ns forward and 49.7 to 54.7 ns reversed). The same run passes through standby to
turn the rotation round and finds G2_0 three slots after G1_0 forward and five slots after it
reversed. The supply ripple at the circuit is 11.8 mV peak to peak.

.. list-table::
   :header-rows: 1

   * - block
     - power at tt (mW)
     - budget (mW)
   * - clock buffer
     - 2.8
     - 3
   * - Johnson counter
     - 0.8
     - 1.5
   * - pulse generator
     - 1.3
     - 1
   * - 24 switch drivers
     - 13.0
     - 13

The blocks' figures come from their own testbenches (clkbuf_tb, johnson_tb, nonoverlap_tb and
swdrv_tb at tt, schematic, 2026-12-20), which drive each block from ideal sources into stand-in
loads, so they do not add up exactly to the power bench. nonoverlap_tb now takes its phases from the
counter itself; in that bench at tt (schematic, 2026-12-21) the pulse generator took the same 1.26
mW. The clock buffer takes 3.5 to 3.8 mW at ff_cold and sf_cold, and the pulse generator 1.26 mW,
over their budgets. The control logic's six flip-flops are not in the power figure, since they are
co-simulated from their RTL.

Clock input
-----------

The clock enters through a 100 ohm termination and cap_cmim coupling into two self-biased inverters,
whose supply is filtered by a 30 ohm rppd and 40 pF of MOS capacitance. Every later stage runs from
VDD. Every bench drives 0.3 V peak at each pin (0.6 V of EMF behind 50 ohm a leg). In its own
testbench the buffer still toggles with 0.2 V a pin at all six corners, with a CK duty of 49.4 to 51.8
% (clkbuf_tb, schematic, 2026-12-20 and 2026-12-21; 50.1 % and 2.4 mW at ff_hot). The self-bias is
slow to settle at ss_cold: there the first gate pulse comes at 11.6 ns, against 6.6 ns at tt
(sp_fwd_p1, CI run). The stability bench breaks both input inverters' loops at once, in common and in
differential mode, by double injection at each feedback resistor, and reads the margin as the distance
from -180 deg at every 0 dB crossing. It also sends a step into the feedback node, which must decay.
With stages 2 to 4 on the filtered rail, their supply current through the filter resistor closed a
common-mode loop around the first stage that ran by itself every 6 to 9 ns with no clock, so they now
run from VDD. The margin is then 82.2 to 88.5 deg at 60 to 133 MHz over the six corners (stability,
schematic, CI run).

Standby and reversal
--------------------

EN low opens every switch at once, with or without a clock: the control logic clears RUN
asynchronously, and RUN low forces every slot pulse low in the pulse generator. After EN rises the
switches stay open for two revolutions (two PH0 periods). A change of DIR, running, in the hold or in
standby, stops the switches at once, with or without a clock, and they start again in the new
rotation on the fourth PH0 edge, once DIR has passed the logic's two-stage synchroniser, so DIR never
reaches the rotation select while the switches run.

The mode bench runs the whole circuit at tt through EN rising, DIR rising while running, EN falling,
DIR falling in standby, EN rising again, the clock stopping with EN high and EN falling with no
clock (mode bench, CI run):

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - time that two switches on one port or one layer are on together, whole sequence
     - 0 ps
   * - slot of G2_0 after G1_0: before DIR rises, after the turn, after standby with DIR low
     - 3, 5, 3
   * - rotation select edges while the switches run
     - 0
   * - gates above 0.3 V in standby with the clock stopped
     - 0
   * - 0 dBm at 200 MHz into port 1 in standby with the clock stopped: S11, S21, S31
     - -2.8, -25.9, -25.9 dB

Standby is specified up to -10 dBm. At 0 dBm an open port swings to about 0.65 V, so each off switch
on that port sees its gate 0.65 V above its source at the negative peaks and conducts. That is the
26 dB of leakage and the 2.8 dB of S11 above, reported as measured.

Start-up
--------

The counter has no reset and corrects itself from any state within eight clocks. The start-up
bench ramps the supply in 10 ns with the clock held off and the counter seeded into an unused state,
then starts the clock, and also starts at full supply from each of the eight unused states. It prints
the time from the end of the ramp, or the release at full supply, to the end of eight correct slot
pulses in a row, which takes in the control logic's hold. The worst of the nine runs is 12.4 ns at
tt, 20.9 ns at ss_hot, 21.9 ns at ss_cold, 9.4 ns at ff_cold, 12.3 ns at sf_cold and 10.3 ns at ff_hot
(startup bench, CI run, limit 200 ns).

Noise
-----

The noise figure from port 2 to port 3 at 210 MHz is an estimate from the model, since ngspice has
no periodic noise analysis and its devices are silent in a transient. Each switch carries a white
current of the density that ``.noise`` gives for a closed switch at the corner, scaled by its
conductance over time, and the bond wires, pads and ports their thermal noise. The noise of a closed
switch was 1.03 times 4kT/R and that of an rppd 1.00 times, in the same run. The
estimate is 4.12 dB against the model's 4.29 dB of loss on the same path, 0.17 dB apart (model
bench at tt, CI run; the specification's stretch row asks for at most 1 dB). A passive
network at one temperature has a noise figure equal to its loss, and the estimate lands a little
under it because port 3 is not perfectly matched.

Compression
-----------

A 100 MHz tone into port 1, stepped from -20 to 8 dBm of available power every 15 ns, loses 1 dB of
gain to port 2 at -0.61 dBm of input (p1db bench at tt, CI run). The specification's stretch
row asks for at least 0 dBm. The switches' gate drive is fixed at VDD, so a large signal on a port
reduces the on switch's overdrive at its positive peaks and turns the off switches on at its
negative peaks.

Layout
------

.. image:: sc_core_layout.png

The core is drawn by ``layout/sc_core.py`` with KLayout and the kit's PCells: three rows (ports P1 to
P3) by eight columns (layers) of identical cells, each one 190 um switch in 38 fingers and one
24.4 um MIM part, with a dummy column at each end. It is 316.9 by 127.9 um (0.041 mm2), passes the
kit's DRC and LVS in the sc_core configuration, and is extracted with capacitance only. Each port
bus runs on Metal5 and TopMetal1 alone, since Metal4 would lie over the layer columns where they pass
under rows 2 and 3 and add about 50 fF to ports 2 and 3. The wire resistance that the extraction
leaves out sits at the core's pins in the top level: 2.1, 3.7 and 5.3 ohm for the gate lines of rows
1, 2 and 3 and 0.12 ohm for each port bus at 27 C, from the drawn widths and lengths. The layer
columns are 0.88 ohm end to end by hand, of which a switch charging its three MIM parts sees about
0.27 to 0.41 ohm, 8 to 12 % of its on-resistance. No bench simulates that part.

Limits not met
--------------

The CI run misses these limits, each also in ``signoff/pending``. None is yet shown out of
reach.

.. list-table::
   :header-rows: 1

   * - limit
     - worst figure
     - cause
   * - insertion loss at most 5.0 dB
     - 5.01 dB at ss_hot (2 to 3, 210 MHz), 5.02 to 5.36 dB at ss_cold (210 and 390 MHz)
     - the gates rise in 50 to 56 ps at the slow corners, and the gap spreads to 57 ps, which leaves
       dead time around each slot
   * - gap at least 15 ps in every mismatch sample
     - 12.7 ps at tt, 11.4 ps at ss_hot and 13.7 ps at ff_hot forward, 11.6 ps at tt reversed, each
       in one or two of 8 samples
     - each gap is the difference of two paths of about 640 ps, whose sigma is 4.6 ps at tt (4.71 ps
       over 32 samples of the block testbench); the retimed generator that would shorten them is
       not built
   * - drawn core alone, insertion loss at most 5.0 dB
     - 5.26 dB at ss_cold (core_sp)
     - the slot pulses' slow edges and gap at ss_cold, now simulated through the counter and the
       pulse generator in the same run
   * - input P1dB at least 0 dBm (stretch)
     - -0.61 dBm
     - the fixed gate drive

The switch drivers' edges (56 ps rising and 33 ps falling at ss_hot, against 42 and 26 ps), the
clock buffer's and pulse generator's power and the core's area (0.041 against about 0.03 mm2) are
over their budgets in the architecture, which no locked limit judges.
