Design failures
===============

Each failure met while designing, with its cause and its fix. Figures come from schematic runs of
the block testbenches or of the sign-off benches named in each note.

Core
----

Switch too narrow for ss_hot
   The planned 160 um switch gave 3.9 ohm at tt and 5.9 ohm at ss_hot in ``make ron``, over the 5 ohm
   budget, because the kit's device is weaker than the hand figure. We widened it to 190 um (4.9 ohm at
   ss_hot) and shrank each MIM part from 23.8 um to 23.2 um square, which keeps the layer node at 3.0 pF
   in ``make layer_cap``. The port node grew to about 1.23 pF with its pad, just over the 1.2 pF budget.

Clock input buffer
------------------

Chain sized for tt stops at ss
   A fan-out-of-three chain sized at tt did not toggle at 3.2 GHz at ss, because sg13_lv inverters sit
   in subthreshold at their trip point at ss_cold. The first stage is now wide with a small second stage,
   and the taper grows only once the swing is large.

Slow output edges
   Single-finger output devices gave 54 ps rise at ss_hot. Every device is now fingered, which cut the
   drain capacitance and brought the edges to 33 ps.

Offset between stages
   A stage built from a narrower finger had its trip point about 10 mV off and pulled the ss_cold duty to
   44 % at 0.14 V input. Stages 1 to 4 now share one 1.25 um finger and a 2:1 PMOS ratio.

Feedback resistor loading
   A 10 kohm feedback resistor loaded stage 1 and cost gain at ss_cold. It is 20 kohm now.

Cross-coupling and AC coupling tried
   Cross-coupled inverters at stage 2 latched and stopped a 0.15 V clock, weaker coupling later moved the
   mismatch duty by under 2 %, and AC-coupling a later stage halved its gain at ss_cold. None is used.

Duty under mismatch at 0.15 V
   At ss_cold with 0.15 V a pin, one of 8 mismatch samples gave 61.4 % CK duty. Stage 2's offset is
   amplified into a level shift at stage 3. No cheap fix was found. A self-biased differential receiver
   or a slow duty-correction loop would fix it. The benches drive 0.3 V a pin, where all samples pass.

Top level
---------

Operating point of the whole circuit
   With the dual-rail counter in place, ngspice found no operating point for the top level, because the
   DC solution holds the clock buffer chain at mid-rail, and the counter's clocked stages then have many
   near-solutions. Every top-level bench now starts from zero with ``uic`` and a 2 ns supply ramp. The
   S-parameter, gap, power and compression benches also start the clock buffer's coupling capacitors at
   its trip point (about 0.46 VDD), which the self-bias would otherwise reach only after about 12 ns. The
   startup bench keeps the true power-up from zero.

S-parameter run over its CPU budget
   A full S-parameter run took 20.5 CPU-minutes at tt (130 ns, sp_fwd_p1, schematic), where 6 were
   budgeted. The kit's PSP model costs about 15 us a device evaluation, and the circuit has about 600
   devices at about four iterations for each 3 ps step. A looser ``reltol`` of 1e-3 made the first run
   stall with no switching at all, so it stays at 1e-4. A 10 ps output step and a 15 ns start, rather
   than 5 ps and 30 ns, shortened it. The dual-rail counter (192 devices) and the four-stage drivers
   (192) are the next places to save.
