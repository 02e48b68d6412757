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
       Z0·C = Ts/(2N), and 3.2 pF since DR37.
     - every ``fwd_iso`` and ``fwd_s`` row, and the model's sweep of C and L (``make model_sweep``,
       recorded in the datasheet, not run in CI)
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
     - ``gap`` and ``overlap`` rows at every corner with 8 samples; largest gap printed
   * - DR5
     - Ron at ss_hot is 1.6 times that at tt, so a 100 um switch of 5 ohm at tt is 8.2 ohm at ss_hot.
     - risk
     - Wider switches, sized from ``make ron`` to stay at 5 ohm at ss_hot (190 um, 4.9 ohm at ss_hot in make ron).
     - ``make ron`` at every corner
   * - DR6
     - Three 0.97 pF MIM parts leave 90 fF for three switches, the on channel and the wire, so the layer is
       3.2 pF at tt and 3.5 pF at ss_hot, and ss_hot isolation falls to 15.2 dB.
     - risk
     - MIM parts sized so that MIM plus parasitics is 3.0 pF at tt, 3.2 pF since DR37.
     - ``make layer_cap``; ``fwd_iso`` at ss_hot
   * - DR7
     - A model with hard switches at full-drive Ron misses the transistors' S21 by 0.34 to 0.65 dB.
     - blocking
     - Each slot is stepped in sub-intervals with conductances from a driver-plus-switch simulation.
     - ``model_s21``: the model bench steps each slot in sub-intervals with G(t) from a driver and
       switch run at the same corner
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
     - EN low forcing: the non-overlap block bench. ``logic_unknown`` with EN high from time zero and
       with the clock stopped; the mode bench's stopped standby
   * - DR10
     - At 0 dBm an open port swings 0.65 V, so off switches conduct at the negative peak and standby leaks.
     - no binding row
     - Standby is specified up to -10 dBm only.
     - the mode bench's 0 dBm case, reported as measured (no row)
   * - DR11
     - The CI budget left out the planted faults, about 60 CPU-minutes more.
     - risk
     - Counted, and circuit faults aim at rows that run at tt alone.
     - CI wall time in the README
   * - R1
     - The S-parameter and gap benches are not tied to the extracted core. A drawn layer node 0.35 pF
       heavier than estimated costs about 1.7 dB of isolation at ss_hot, which only the sp rows would see.
     - blocking, once drawn
     - The sp, gap and power benches simulate the core extracted in the same run at every corner, and the
       core's estimated wire loads are gone.
     - every ``sp``, ``gap`` and ``power`` bench, through sc_core's layout key in the configuration
   * - R2
     - No bench had wire resistance. A 24 ohm gate line at 125 C with 0.35 pF of gate turns a 20 ps edge
       into 27 ps and costs about 0.4 dB at ss_hot.
     - risk
     - Series resistors (``Rw_``) at the core's pins for the gate lines and port buses, worked out from the
       drawn widths and lengths, with a temperature coefficient (2.1 to 5.2 ohm a gate line at 27 C).
     - every ``sp``, ``gap`` and ``power`` bench; the layer columns' resistance is a hand figure, pending

Review of the first whole circuit
---------------------------------

The first whole circuit was run one bench at a time at tt, ss_hot and ss_cold, and its measured Ron,
gate edges, gap and node capacitance were fed to the same hand calculation as the plan. DR12 to DR17
and DR23 come from that reading, and DR18 to DR22 from a second review of the revised plan.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - DR12
     - The benches gave each clock leg 0.3 V of EMF behind 50 ohm, so the pins saw 0.15 V. At ss_cold the
       buffer's third stage toggled once or twice in 3 ns and the counter stood still.
     - blocking
     - 0.6 V of EMF (0.3 V at each pin) in every bench, and a filtered supply for the clock buffer, which
       must still toggle at 0.2 V a pin at every corner.
     - ``sp`` and ``gap`` rows at ss_cold; ``clkbuf_tb`` at 0.2 V a pin at every corner
   * - DR13
     - 44 pF of decoupling on the 1 nH supply wire rings near 760 MHz. VDD swung from 0.95 to 1.23 V in the
       first 6 ns at ss_cold.
     - risk
     - See DR21.
     - the supply ripple printed by ``power``
   * - DR14
     - The README's typical figures came from an earlier circuit and said that the reversed rotation loses
       0.9 dB more.
     - false figures
     - Every figure in the README comes from one whole CI run of the commit that it describes.
     - the README's results table, named with its run
   * - DR15
     - The dead time around each slot (the gap plus the part of each edge below threshold) sets the loss:
       42/37 ps edges and a 33 ps gap gave 4.95 dB at tt and 5.3 to 5.7 dB at ss_hot.
     - blocking
     - Falling edges of at most 30 ps and a gap of 15 to 22 ps at the slow corners.
     - ``sp_fwd`` rows at every corner; the gap bench's edges and largest gap
   * - DR16
     - The power bench printed the same power in both rotations and nothing showed that the second run
       turned round.
     - false pass
     - Each run prints the slot in which G2_0 is high (3 forward, 5 reversed, as the phase map gives).
     - ``power``
   * - DR17
     - A full S-parameter run took about 20 CPU-minutes at tt and the whole CI 100 minutes on 8 cores.
     - blocking
     - See DR20.
     - the CPU table in the README
   * - DR18
     - Driver power buys edges slowly: 20 ps edges on 190 um switches would need about 36 mW for all 24
       drivers.
     - blocking
     - Driver power goes into the falling edge, and the rest of the ss_hot loss is closed by a short gap,
       a supply that does not sag, and a switch width balanced against its gate charge.
     - ``sp_fwd`` rows at ss_hot; the switch-width sweep in the failure notes
   * - DR19
     - Once the control logic holds the switches open after start, the first gate pulse can come after the
       S-parameter window has opened.
     - blocking
     - Each ``sp`` bench prints the time of the first gate pulse and fails if its window opens less than
       10 ns after it.
     - ``first_pulse_ns`` of every ``sp`` bench, with the control logic in the circuit
   * - DR20
     - Trimming devices alone cannot bring the S-parameter run to its budget.
     - blocking
     - A budget of 10 CPU-minutes a run, the step and tolerance shown to be no tighter than the figures
       need, fewer devices, and no run over 25 CPU-minutes.
     - the CPU table in the README (``make cputime``)
   * - DR21
     - 150 pF cannot both damp the supply and hold its ripple.
     - risk
     - About 400 pF: 120 pF beside the drivers and 275 pF behind about 2.2 ohm of rsil, for a Q of about 2.
     - supply ripple row of ``power``, at most 30 mV peak to peak at tt
   * - DR22
     - The planned 160 um switch gives 3.9 ohm at tt and 5.9 ohm at ss_hot.
     - risk
     - The switch is sized from the measured Ron·W and re-balanced against its gate charge.
     - ``make ron`` at every corner
   * - DR23
     - The RC gap delay spread 2.4 times over corners (33 ps at tt, 80 ps at ss_cold) and 2.5 times across
       boundaries and mismatch samples at tt.
     - blocking
     - A delay that tracks what it must cover (about half the falling edge at 0.3 V) plus a small fixed
       part, with fast falling edges.
     - ``gap``, ``overlap`` and ``rev_gap`` rows over 8 samples; the gap bench's largest gap

Findings with the control logic and the model in the circuit
------------------------------------------------------------

These come from running the whole circuit with the control logic co-simulated and from the model
bench, one bench and corner at a time, before the CI run.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R3
     - With DIR high from power-up, EN passes two flip-flops and DIR three, so the switches first ran
       forward and turned round two revolutions later.
     - risk
     - DIR differing from its synchronised value stops the switches at once, and RUN rises only
       after the second synchroniser stage has taken DIR (see DR27).
     - ``logic_failures`` against the testbench's reference model; ``sp_rev`` and ``gap_rev``
   * - R4
     - Icarus's engine runs once in an ngspice process, so the start-up bench (nine runs) could not
       have the logic in its path.
     - blocking
     - The circuit's benches load ctrl.sv compiled by Verilator, whose port order ``make cosim``
       checks. Icarus keeps the RTL testbench.
     - every whole-circuit bench; ``startup`` with nine runs
   * - R5
     - Any XSPICE device cuts trtol to 1 for the whole circuit, which doubled the S-parameter run to
       17.7 CPU-minutes.
     - blocking
     - Every deck sets xtrtol=7. The figures moved by 0.04 dB at most.
     - the CPU table in the README
   * - R6
     - At ss_cold PH0 first rises near 9.8 ns, so with the logic's hold the first gate pulse comes near
       14 ns, inside the first S-parameter window (15 ns).
     - blocking
     - Windows from 25 ns (S-parameters), 20 ns (gaps) and 15 ns (p1db).
     - ``first_pulse_ns`` of every ``sp`` bench
   * - R7
     - The RTL clears dir_sel from run in the same instant, so the co-simulated select moved while the
       enable was still high on entering standby.
     - risk
     - A 0.1 ns buffer stands for the clear's gate between the logic and the bridge. No overlap was
       seen before or after.
     - ``mode_overlap`` and ``mode_select_held``
   * - R8
     - Standby at 0 dBm: the off switches conduct at the negative peaks (DR10).
     - no binding row
     - None. The mode bench measures it with the clock stopped.
     - the mode bench's standby_s11_db, standby_s21_db and standby_s31_db
   * - R9
     - The control logic's clock load (about 10 fF) sat on PH0 alone, so PH0's edges fell behind PH4's
       and the gaps at the 3-4 boundary shrank by 6 to 7 ps: 8.4 ps at tt and 5.3 ps at ss_hot in one
       mismatch sample, where they had been 15.3 and 17.3 ps.
     - blocking
     - PH4 carries a dummy of the same load, as the counter's complementary phases must stay matched.
     - ``gap`` and ``rev_gap`` over 8 samples

Review of the complete circuit
------------------------------

The complete circuit (every block, the drawn core, the model, the logic and its flow) was read again
as netlists and benches, its gaps were probed stage by stage, the model's tests were tried against
planted errors and the logic was run through extra sequences. DR24 to DR31 come from that reading,
DR32 to DR36 from a review of the revised slot timing, and DR37 from the whole circuit's first runs at
ff_hot.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - DR24
     - Each gap is the difference of two paths of about 640 ps at tt from the CK edge to the gate, so
       mismatch spreads it with a sigma of 4.6 ps at tt and 6.4 ps at ss_cold, and the least gap over
       8 samples is 12.4 ps at tt.
     - blocking
     - Not fixed. Six retimed generators were simulated. Four did not work at ss_hot and ss_cold.
       The fifth worked at every corner without mismatch and was built into the circuit, but its
       gap's sigma at tt was 4.54 ps over 32 samples, and at ss_hot it lost and overlapped pulses
       in three of the 8 sign-off samples, so it was taken out again. The sixth, with static
       flip-flops, worked at tt, ff_cold and sf_cold, left 0 to 2 ps of slack at ss_hot and
       ss_cold, and its sigma at tt was 4.23 ps over 32 samples (design failures, Slot retiming).
       The sliced generator stays.
     - pending rows ``gap``, ``rev_gap``, the forward loss rows at ss_hot and ss_cold, and
       ``slot_retiming``
   * - DR25
     - The stability bench broke one inverter and printed 180 deg plus the unwrapped phase, so a loop
       near -1 could pass.
     - blocking
     - Both inverters broken at once in common and differential mode. The rebuilt bench showed a
       common-mode loop through the first stage's filter resistor that ran by itself every 6 to 9 ns,
       so stages 2 to 4 of the clock buffer moved to VDD. The margin is now 82 to 87 deg at every
       corner.
     - ``clkbuf_phase_margin`` at every corner; ``tests/test_loop_margin.py``
   * - DR26
     - core_sp drove the drivers from typed pulses chosen by temperature and supply, so ff_cold ran
       with sf_cold's edges.
     - blocking
     - core_sp simulates the counter and the pulse generator in the same run, from a clock with real
       edges.
     - ``core_il_12_f210`` at every corner
   * - DR27
     - The logic decided on its first synchroniser stage. With the clock stopped during the hold and
       DIR changed, the switches ran one revolution in the old rotation.
     - risk
     - Only the second stage and later feed decisions, and DIR differing from its synchronised value
       stops the switches at once. A testbench lane runs that sequence against a model written from
       the README's event table.
     - ``logic_failures``, ``ctrl_dir_early`` and the mode bench
   * - DR28
     - Doubling every switch conductance in the model bench left all model tests passing.
     - risk
     - A known-answer test runs the bench's own switch deck with fixed resistors and a switch in the
       transistors' place and must read 1/R; a copy with the conductance doubled must fail.
     - ``tests/test_model_switch_g.py``
   * - DR29
     - The forward power window opened 3.5 ns after the first gate pulse, while the supply still
       settled.
     - risk
     - ``benches/power.py`` averages two revolutions from at least 10 ns after each rotation's first
       gate pulse, found in the run.
     - ``power``, ``rev_power``; ``tests/test_power.py``
   * - DR30
     - The plan put the three-tone intermodulation 80 dB under each tone, while it is about 57 dB.
     - no row
     - None to the benches. It moves isolation by 0.1 dB at most.
     - none needed
   * - DR31
     - The model's switching rate was a module constant copied at import.
     - risk
     - Rate, layer count and phase map are one argument of the model, and the port count follows the
       phase map.
     - ``tests/test_model.py`` (ideal cores at 250 MHz with six layers and at 100 MHz with five)
   * - DR32
     - Retiming flip-flops that sample a decode through the counter's buffers sample it on its own
       edge.
     - blocking
     - Met in each retiming design simulated: a branch delayed to follow the decode, or a decode
       from the counter's storage nodes. The fifth and sixth designs' testbenches printed every
       flip-flop's setup and hold slack at all five corners (26 ps or more nominal in the fifth,
       down to -14 ps at ss_hot in the sixth), but the slow-corner slack was too small, so no
       retiming flip-flop is in the circuit.
     - pending ``slot_retiming``
   * - DR33
     - A nominal gap of 18 ps with sigma 1.7 ps misses 15 ps over 384 gaps.
     - blocking
     - Nominal at least 15 ps plus 3.6 sigma. Not reached (DR24): ``make gap_sigma`` measures the
       sigma over 32 samples of seed 6101 in the pulse generator's block testbench, 4.71 ps at tt
       and 6.99 ps at ss_cold, which would call for nominal gaps of 32 and 40 ps.
     - pending ``gap``, ``rev_gap`` and ``gap_sigma``; ``make gap_sigma``
   * - DR34
     - Sizing the driver alone cannot reach the sigma, and sizing everything costs the power.
     - blocking
     - The kit draws each transistor's length with a 2 nm sigma whatever its area, which made about
       90 % of the driver's variance, so a wider driver helps little. A faster driver reached 1.68 ps
       at tt against 2.47 ps, but its 85 fF input needs a new generator output and it is not in the
       circuit.
     - pending ``gap_sigma``; design failures, Driver sized against mismatch
   * - DR35
     - 180 deg less the magnitude of an inverting loop's phase reads 180 deg less the margin.
     - blocking
     - The margin is read as the distance from -180 deg at every 0 dB crossing, with known-answer
       tests of 30 and 60 deg loops, a loop past -180 deg and one with phase lead.
     - ``tests/test_loop_margin.py``; ``clkbuf_phase_margin``
   * - DR36
     - The plan expected G2_0 six slots after G1_0 reversed, where the phase map gives five.
     - no row
     - The power bench checks five.
     - ``rev_rotation``
   * - DR37
     - ff at 1.08 V and 125 C was no locked corner. There port 2 to 3 lost 5.16 dB at 390 MHz.
     - blocking
     - Layers of 3.2 pF at tt, port buses without Metal4, tones of -30 dBm.
     - ``fwd_il`` rows at ff_hot; ``tone_level``
