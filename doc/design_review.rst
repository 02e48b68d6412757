Design review findings
======================

The plan was reviewed before any circuit was designed, by working concrete cases through it by hand.
Each finding below names the case that failed, how bad it was, what was changed, and the run that now
covers it. Severity is *blocking* where a binding limit of the specification would have been missed at
some corner, and *risk* where the margin was gone. A later reading of the plan added R1 and R2.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - DR1
     - 6.25 pF a layer makes Z0·C equal to Ts/8, so a layer keeps e^-1 of its charge. An ideal-switch
       calculation gives about 10.5 dB of isolation and S11 near -8 dB at 210 MHz for any bond wire.
     - blocking
     - 3.0 pF a layer (MIM plus node parasitics) with 4 nH bond wires, the paper's operating point
       Z0·C = Ts/(2N).
     - every ``fwd_iso`` and ``fwd_s`` row; the model's sweep of C and L (not built yet)
   * - DR2
     - With P<k> = S<k>·!S<k+1> the inverter sits in the ending edge's path forward and in the starting
       edge's path reversed, so the reversed gap grows by two inverter delays (60 to 100 ps).
     - blocking
     - P<k> = S<k>·S<k+5>, since S<k+5> equals !S<k+1> in both rotations. The gap comes from one
       rising-edge delay after the AND, the same in both rotations.
     - ``gap_rev`` against ``gap_fwd``; the ``sp_rev`` rows
   * - DR3
     - Gate edges were left out of the loss budget. With 30 ps edges, 7 ohm and a 35 ps gap, ss_hot loss is
       5.2 to 5.5 dB.
     - blocking
     - Gate edges at most 15 ps at tt and 20 ps at ss_hot, budgeted with ramped gates.
     - ``sp_fwd`` rows at ss_hot; edge times printed by the gap benches
   * - DR4
     - A gap made of gate delays spreads 2.2 times over the corners: 13 ps in the worst mismatch sample at
       ff_cold, 53 ps at ss_hot.
     - risk
     - The rising-edge delay is an rppd and cap_cmim RC, which spreads at most 1.8 times.
     - ``gap`` and ``overlap`` rows at five corners with 8 samples; largest gap printed
   * - DR5
     - Ron at ss_hot is 1.6 times that at tt, so a 100 um switch of 5 ohm at tt is 8.2 ohm at ss_hot.
     - risk
     - Wider switches, sized from ``make ron`` to stay at 5 ohm at ss_hot (190 um, 4.9 ohm at ss_hot in make ron).
     - ``make ron`` at every corner
   * - DR6
     - Three 0.97 pF MIM parts leave 90 fF for three switches, the on channel and the wire, so the layer is
       3.2 pF at tt and 3.5 pF at ss_hot, and ss_hot isolation falls to 15.2 dB.
     - risk
     - MIM parts sized so that MIM plus parasitics is 3.0 pF at tt.
     - ``make layer_cap``; ``fwd_iso`` at ss_hot
   * - DR7
     - A model with hard switches at full-drive Ron misses the transistors' S21 by 0.34 to 0.65 dB.
     - blocking
     - Each slot is stepped in sub-intervals with conductances from a driver-plus-switch simulation.
     - ``model_s21`` (model not built yet)
   * - DR8
     - An ``.ic`` at t = 0 of a supply ramp cannot start the counter in a wrong state, so the start-up
       bench would pass without testing anything.
     - blocking
     - The clock is held off during the ramp, the storage nodes are seeded through resistors that let go
       at the ramp's end, the state at clock start is printed and must be an unused one, and each unused
       state is also started at full supply.
     - ``startup``
   * - DR9
     - With the clock stopped, EN low never reaches the switches, and with EN high from power-up the control
       logic holds X.
     - blocking
     - Raw EN forces every pulse low in the non-overlap generator. The control logic clears on EN low and
       flushes any power-up state within six PH0 edges.
     - EN low forcing: the non-overlap block bench. Logic rows: not built yet
   * - DR10
     - At 0 dBm an open port swings 0.65 V, so off switches conduct at the negative peak and standby leaks.
     - no binding row
     - Standby is specified up to -10 dBm only.
     - mode-change bench, 0 dBm case (not built yet)
   * - DR11
     - The CI budget left out the planted faults, about 60 CPU-minutes more.
     - risk
     - Counted, and circuit faults aim at rows that run at tt alone.
     - CI wall time in the README
   * - R1
     - The S-parameter and gap benches are not tied to the extracted core. A drawn layer node 0.35 pF
       heavier than estimated costs about 1.7 dB of isolation at ss_hot, which only the sp rows would see.
     - blocking, once drawn
     - The sp and gap benches are to simulate the core extracted in the same run at every corner, and the
       core keeps its estimated wire loads until then.
     - not built yet (listed as pending)
   * - R2
     - No bench had wire resistance. A 24 ohm gate line at 125 C with 0.35 pF of gate turns a 20 ps edge
       into 27 ps and costs about 0.4 dB at ss_hot.
     - risk
     - Estimated series resistors (Rw_) for gate lines, port buses and layer columns, with a temperature
       coefficient, in every schematic bench. The gate line is drawn 2 um wide, 5 ohm at 27 C.
     - every ``sp`` and ``gap`` bench; the drawn values are pending with the layout
