Design failures
===============

Each failure met while designing, with its cause and its fix. Every figure comes from a schematic
run. Under Clock input buffer they come from the clkbuf_tb testbench, under Pulse generator and drivers
from swdrv_tb and nonoverlap_tb unless another bench is named, and elsewhere from the bench named in the
note.

Core
----

Switch too narrow for ss_hot
   The planned 160 um switch gave 3.9 ohm at tt and 5.9 ohm at ss_hot in ``make ron``, over the 5 ohm
   budget, because the kit's device is weaker than the hand figure. We widened it to 190 um (4.9 ohm at
   ss_hot) and shrank each MIM part from 23.8 um to 23.2 um square, which keeps the layer node at 3.0 pF
   in ``make layer_cap``. The port node grew to about 1.23 pF with its pad, just over the 1.2 pF budget.

Drawn core
----------

Contacts and via arrays in the first layout
   The first GDS of ``layout/sc_core.py`` failed the kit's DRC with 60 Cnt.g errors and thousands of
   V1.b1 to V4.b1 errors. The gate bar ended flush with the outer fingers, so the contacts centred on
   them stuck out of GatPoly, and via arrays larger than three by three need 0.29 um between cuts, not
   the 0.22 um of a single pair. The bar now runs 0.1 um past the outer fingers and every array uses
   0.29 um.

One transistor a finger after extraction
   Magic gives each 5 um finger as its own transistor and keeps the shorted dummies: 1,140 PSP
   instances for the core where the schematic has 24 (``signoff extract``, 2026-12-20). Each costs a
   full device evaluation at every time point, which would roughly triple the S-parameter runs.
   ``layout/pex.py`` merges fingers that share all four terminals into one device with ``ng`` and
   summed junction areas, drops the shorted dummies and keeps every capacitor, and both
   configurations simulate that netlist through the ``extracted`` key.

Corner name not seen by a deck
   The first core_sp deck chose its pulse edges from ``$SIGNOFF_CORNER``, which ngspice reads from the
   environment, but ``signoff`` sets it only for scripts, so the deck found no corner. The deck now
   reads the temperature and supply back from an operating point.

Merged netlist that lost pre_layout=0 and the finger count
   The first ``layout/pex.py`` kept only the sizes, so the merged switches lost Magic's
   ``pre_layout=0``, and the model added its own overlap estimate on top of the extracted wiring. Once
   the configuration named the merged file, ``signoff extract`` handed that file back, and merging it
   again wrote ``ng=1``. A single 190 um finger gives 2.82 ohm at tt against 3.29 ohm for 38 fingers
   (an on-resistance run like ``make ron``, 2026-12-20).
   Together they showed an open port of 1.58 pF at tt. The script now keeps every flag, sums ``ng``,
   and ``make pex`` asks for Magic's own extraction through a copy of the configuration without
   ``extracted``. ``make layer_cap`` at tt (2026-12-20) then gives 1.13 pF on an open port and 2.94 pF
   on each layer node of the extracted core, against 0.98 and 2.95 pF on the schematic.

Loss at the slow corners set by the pulse gap
   core_sp on the extracted core (``signoff run signoff/sc_core.toml``, 2026-12-20) gives 4.51 dB at
   tt, 4.61 dB at ff_cold and 4.55 dB at sf_cold, but 5.08 dB at ss_hot and 6.61 dB at ss_cold. The
   slot pulses of nonoverlap_tb have 47 ps of gap at VDD/2 at ss_hot and 78 ps at ss_cold (25 and
   61 ps at the gates). With the same edges and the gap cut to 42 ps at ss_hot and 39 ps at ss_cold,
   the same deck gives 4.88 and 4.70 dB, so the misses come from the pulse generator's gap rather
   than from the drawn core.
   With the sliced generator's slot pulses (nonoverlap_tb, 2026-12-20: a gap of 20 ps at VDD/2 at
   ss_hot and 30 ps at ss_cold, with rising edges of 100 and 88 ps), core_sp gives 4.92 dB at ss_hot
   and 5.15 dB at ss_cold (``signoff sim``, 2026-12-20). The slow rising edges of the slot pulses and
   of the gates are what is left at ss_cold.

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

CK duty still settling in the whole circuit
   In a hand run of gap_fwd's mismatch sample 2 at ss_cold (2026-12-20, schematic, CK saved), CK's
   high time grew from 104 to 136 ps between 10 and 20 ns, a duty of 33 to 44 %, while clkbuf_tb at
   ss_cold reads 49.8 % after 31 ns. The coupling bias settles through 20 kohm and 0.87 pF, about
   17 ns, from the benches' pre-charge of 0.46 VDD. The counter keeps counting through it, but
   every bench whose window opens before about 20 ns measures with an off-centre CK. It is not fixed
   yet. A pre-charge at the settled bias, or a faster bias loop, would fix it.

Loop margin with the filtered supply
   With stages 1 to 4 on the RC-filtered rail, the stability bench reads a phase margin of 188 to
   268 deg at a crossover of 23 to 41 MHz and 0.7 to 38 dB of loop gain at 100 kHz over the five
   corners (2026-12-20, schematic), where the same bench gave 86.7 deg at 101 MHz and 24.8 dB at tt
   without the filter. A margin over 180 deg means the measured loop gain has positive phase at
   crossover, which a single inverter with resistive feedback should not have. At tt the loop gain
   falls from 18.8 dB at 100 kHz to 9.8 dB at 10 MHz while its phase rises to +51 deg (a hand run of
   the bench's deck). The figure is not trusted yet. A separate filter for each side reads 268.8 deg
   at tt, so the coupling of the two sides through the shared rail is not the cause.

Top level
---------

Operating point of the whole circuit
   With the dual-rail counter in place, ngspice found no operating point for the top level, because the
   DC solution holds the clock buffer chain at mid-rail, and the counter's clocked stages then have many
   near-solutions. Every top-level bench now starts from zero with ``uic`` and a 2 ns supply ramp. The
   S-parameter, gap, power and compression benches also start the clock buffer's coupling capacitors at
   0.46 VDD, near its self-bias point, which the feedback would otherwise reach only after about 12 ns. The
   startup bench keeps the true power-up from zero.

S-parameter run over its CPU budget
   A full S-parameter run took 20.5 CPU-minutes at tt (130 ns, sp_fwd_p1, schematic), where 6 were
   budgeted. The kit's PSP model costs about 12 us a device evaluation, and the circuit has about 660
   devices. ngspice's own count for sp_fwd_p1 at tt (115 ns) is 14,000 accepted and 3,500 rejected
   time points at about four Newton iterations each, and 90 % of the time goes into loading the
   devices. A ``reltol`` of 1e-3 had made a first run stall, but that run had the half-amplitude clock
   described under the missing pulses at ss_cold. With the clock corrected, ``reltol`` 1e-3 moves every figure of sp_fwd_p1 at tt by
   0.04 dB or less against 1e-4 (loss 4.54, 4.74 and 4.63 dB against 4.56, 4.76 and 4.65 dB) and takes
   7.8 CPU-minutes rather than 20, so the sign-off configuration now uses it. With eight runs at once in
   a CI run it takes 9.5 to 9.8 CPU-minutes at tt and up to 13.3 at ff_cold, still over the budget. A larger step limit
   (40 ps) saved nothing, since the step is held by the truncation error, not by the limit.
   Trapezoidal integration took 6.8 CPU-minutes with 0.03 dB of difference at tt, but it is not used,
   because it was run at tt alone and the kit's devices are known to stop with "timestep too small"
   under it.

Gap run over its CPU budget
   A gap run (one mismatch sample of gap_fwd) takes 2.0 to 2.3 CPU-minutes at every corner against 1.
   Two things hold it there. The step must stay capped at 5 ps, since a 10 ps cap lowers the least gap
   by 0.8 ps and raises the edges by up to 1.9 ps (gap_fwd at tt). And the first 15 ns cannot be cut,
   because the supply's start-up ringing and the clock buffer's self-bias still move the gaps until
   then. At tt the gaps settle within 0.3 ps from about 9 ns, at ss_hot from about 15 ns, and at
   ss_cold they still drift by about 1 ps after 15 ns. The settled bias of the clock buffer's input
   is 0.50 to 0.52 VDD, not the 0.46 VDD that the benches pre-charge, but a pre-charge of 0.51 or
   0.54 VDD left the same drift at ss_cold. The larger, damped supply decoupling of the plan is the
   fix for the ringing.

Start-up bench that could not fail
   The first start-up bench printed startup_ns = 1000 where the counter started on its cycle or no
   start-up was seen, so a broken start-up read as a plain miss of the limit. Its check also read the
   interpolated points that ``linearize`` adds past the last simulated time of a paused run, and it
   looked for start-up only every 10 ns, so the ramp run went on long after start-up (7.0 CPU-minutes
   in startup at tt). Each run now stops with an error in those cases, reads only simulated points,
   and is checked every 0.25 ns, which brought the bench to 4.7 to 5.3 CPU-minutes at the five corners
   in the CI run of 2026-12-20 (commit 59ef1f8). A
   slot counts only when one pulse alone is high for 100 ps and is the next after the previous one,
   because a version that took any single high point counted a 34 ps glitch of the counter at tt.

Power equal in both rotations
   The power bench printed 15.05 mW forward and reversed, to five digits, which raised the question of
   whether the second run reversed at all. The circuit is symmetric under the reversal, since the
   multiplexers only permute equal loads, and the shortened bench gives 14.989 and 14.993 mW in the CI
   run of 2026-12-20 (commit 59ef1f8). A
   separate run with the gates saved showed G2_0 rising three slots after G1_0 forward and five slots
   after it reversed, so the reversal takes effect.

Pulse generator and drivers
---------------------------

Single wide fingers
   A single wide finger gave a third of the current of the same width in fingers of about 4 um. Every
   driver and pulse device is fingered at 5 um or less.

Gate edges over budget
   Four tapered stages within the 10 mW budget give 39/34 ps edges at tt on a 160 um switch in the
   swdrv testbench, and 43/36 ps on the 190 um switch in the whole circuit (gap_fwd at tt). At tt, 22 mW
   of drivers gave 24/21 ps and even 56 mW only 18/16 ps. The drivers stay in the power budget and the
   edges are listed as unmet. A narrower switch or a lower-resistance gate drive is the next step.

Threshold stack after the RC
   The RC node went straight into a three-high NAND whose stack tripped near 75 % of VDD, so pulses were
   lost at ss. A VDD/2 threshold inverter now follows the RC, then a two-input NAND.

RC load on the undelayed edge
   The RC load on the AND output slowed the undelayed edge and made the gap negative. A separate AND now
   drives the RC.

EN in the rising edge's stack
   EN in the final three-high NAND deepened the rising edge's stack, and the gap grew 1.5 times at
   ss_hot. EN now enters through a NOR on the undelayed path.

Gap spread under mismatch
   With 8 mismatch samples at tt the least gap in the pulse generator's testbench ranged from 12.6 to
   18.6 ps, about 5 ps of spread a boundary. The narrow rppd (about 2.5 % mismatch at 0.5 um width), the
   small threshold inverter on a slow input and the small gates cause it. A wider rppd, larger gates and a
   nominal gap near 30 ps would cure it at some extra power. In the whole circuit the reversed rotation's
   least gap over 8 samples is 16.8 ps (gap_rev at tt).

Missing pulses at ss_cold in the whole circuit
   In the first sign-off run the ss_cold S-parameter runs gave 12 to 13 dB of loss and -2.5 dB of S11,
   with 40 to 55 dB of isolation, so the ports were connected only part of the time. The cause was the
   benches' clock drive. Each leg had 0.3 V of EMF behind 50 ohm, so each pin saw only 0.15 V, half the
   0.3 V that the benches are meant to apply. At ss_cold the clock buffer's third stage then toggled
   only now and then, and the counter stood still. The benches now drive 0.6 V of EMF a leg, which puts
   0.3 V at each pin. With that, sp_fwd_p1 at ss_cold (schematic) circulates again, but with 6.7, 7.3
   and 6.6 dB of loss at 30, 210 and 390 MHz and S11 of -8.7 dB at 30 MHz. The rest of that loss
   comes from the dead time around each slot, with slow gate edges and a wide gap at ss_cold, and from
   the short even pulses of the next note.

Short even pulses at ss_cold
   Started at full supply from counter state 10 at ss_cold and run for 25 ns (the start-up bench's
   circuit), the even slot pulses come out narrow at VDD/2 once the counter runs steadily: PULSE0 59 to
   109 ps, PULSE2 about 150 ps, PULSE4 about 178 ps and PULSE6 93 to 120 ps, against 250 to 280 ps for
   the odd ones. The counter's Q nodes cross VDD/2 and return within one clock, while CK is full swing
   and regular (periods of 305 to 322 ps), so the fault lies in the counter or its output buffers at
   ss_cold rather than in the clock buffer. It is a likely part of the ss_cold loss (7.3 dB at 210 MHz
   in sp_fwd_p1). The cause and the fix are under Johnson counter below.

Slot delay in the source of the pull-down
   In an early cut of the sliced generator the delay rppd sat between the NAND's input NMOS and the EN
   NMOS. The input NMOS then worked as a source follower, the rppd saw only VDD less a threshold, and
   4 um more rppd (about 1 kohm) moved the gap at tt by 60 ps (nonoverlap_tb, schematic,
   2026-12-20). The rppd now sits between X and the drain of the input NMOS, where it sees nearly the
   whole swing.

Slot delay in a ratioed stage
   Another early cut put the rppd in the drain of an inverter's PMOS, fed by a slow NAND. The NMOS held
   B low until its input fell below threshold, so the delay was a fight between the two devices. 3 um
   more PMOS width moved the gap at tt by 25 ps and at ss_cold by 44 ps (nonoverlap_tb, schematic,
   2026-12-20). The fall of X is now set by the rppd alone, and a balanced inverter reads it.

Rotation through the AND stack
   With a plain two-high NAND, the input that starts a slot sits at the top of the stack in one rotation
   and at the bottom in the other, and the gaps differed by 5.5 ps at tt and 14 ps at ss_hot between the
   rotations (nonoverlap_tb, schematic, 2026-12-20). The AND now has crossed stacks, as the first cut
   had, and both rotations agree within 0.1 ps.

Unbalanced gates on the two paths
   The edge that starts a slot and the edge that ends the previous one pass four gates each, about
   200 ps at tt. With the AND's PMOS at 3 um and its output NMOS at 6 um the end path was the slower,
   and even with 2.6 kohm of rppd the gap at tt was -12 ps. The AND's PMOS is now 6 um and its output
   stage 10/16 um, so that each gate rises and falls in about the same time and the rppd sets the gap.
   With the rppd cut to 0.5 um the pulse nets then gave -7 ps at tt and -8 ps at ss_cold
   (nonoverlap_tb, schematic, 2026-12-20).

Gap spread under mismatch in the sliced generator
   Each slot's gap is the difference of the two 200 ps paths, so about 1 % of mismatch on each moves it
   by 3 ps. In nonoverlap_tb at tt (schematic, 2026-12-20, 4 samples, rppd 4.7 um) the least gap was
   7.7 to 13.0 ps and the largest 20.9 to 27.6 ps, and one sample's slots ranged from 9 to 27 ps at the
   pulse nets. The largest single term was the rise of X through the 3 um PMOS from the slow S of the
   multiplexer (54 to 60 ps over the slices of that sample), followed by the skew of the phases
   themselves. A wider rppd changed nothing, and a multiplexer and NAND 1.5 to 2 times wider changed
   the spread by about 1 ps. Shorter paths with faster gates are the cure, and they cost power on the
   P nets.

Driver power on the falling edge
   The output NMOS is now 76 um against an 80 um PMOS, with a 60 um PMOS in the third stage so that the
   gate's fall starts fast. In swdrv_tb (190 um switch, schematic, 2026-12-20) the 24 drivers take
   13.0 mW at tt, and the gate falls in 23, 34 and 30 ps and rises in 44, 63 and 57 ps at tt, ss_hot
   and ss_cold. A 130 um PMOS brought the rise at ss_hot to 48 ps for 16.1 mW, and a 100 um NMOS the
   fall to 31 ps for 16.6 mW, so falls of 30 ps and rises of 40 ps at ss_hot do not fit in 13 mW with
   four tapered inverters.


Slot retiming
-------------

The review of the complete circuit asked for every slot edge to come from one CK branch through one
flip-flop right before the drivers. Six designs of that generator were built and simulated in a
scratch testbench (the counter, the generator, 24 drivers on 190 um switches, nominal unless a seed is
given, schematic; the first three on 2026-12-20, the others on 2026-12-21). The first four did not
work at ss_hot and ss_cold. The fifth worked at all five corners without mismatch and was built
into the circuit in commit 75603d0, but at ss_hot it lost and overlapped pulses over mismatch, so
commit d09479e took it out again. The sixth, with static flip-flops, worked at tt, ff_cold and
sf_cold but not at the slow corners. The circuit keeps the sliced generator with its rise-delayed
buffer and AND. The gap and slow-corner loss rows stay pending. The scratch generators are not in
the repository.

Attempt 1, true single-phase flip-flops on windows decoded from the counter's storage nodes
   Each window PH<k>·PH<k+5> was decoded by a three-input AOI (with the rotation select) from one tap
   inverter on each counter storage node, and sampled by a TSPC flip-flop clocked from CKB through one
   to five inverters. At tt the gate gap could be set from -0.7 to 63 ps with the rppd on the output
   buffer's pull-down, and over 8 mismatch samples of seed 7001 the generator alone gave a gap of
   23.6 ps mean with sigma 2.57 ps at its outputs. At ss_cold it failed: the decoded window lasted
   406 ps instead of 312 ps, because the counter's Q rises a stage after it falls and the tap adds
   more, so the flip-flop captured the same window at two edges (slices 1 and 5). With the flip-flop's
   Q pull-down weakened to balance the gap, Q also stalled half way when CKR fell at ss_cold.

Attempt 2, the same flip-flops on windows decoded from PH, with a branch that follows the decode
   The windows open about 350 ps after CK at tt and 550 ps at ss_hot, so the branch had seven to eleven
   inverters, P pulled the flip-flop's input down once a pulse had started (one capture a window), and
   Q's pull-down was stacked with the inverse of X so that it no longer fought Q's rise. Gate gaps were
   21.0 ps at tt, 20.5 ps at ff_cold and 20.4 ps at sf_cold with 43.9 and 23.7 ps edges at tt, and
   setup and hold of 82 and 77 ps at tt. The slow corners did not work: at ss_hot the long inverter
   branch held CKR high for only 134 ps of the 312 ps period, and Y and Q could not finish inside it,
   so Q stopped at 0.6 to 0.8 V. At ss_cold X rose 90 to 130 ps after CKR fell, too late for Y to
   discharge before the next edge. Branches of 0.18 and 0.3 um inverters swallowed the 3.2 GHz clock at
   ss_hot.

Attempt 3, static master-slave flip-flops
   A transmission-gate flip-flop with a shared complement clock removes the precharge and the duty
   limit. With the eleven-inverter branch the gaps were -43 ps at tt, -21 ps at ff_cold and -32 ps at
   sf_cold (overlaps, since Q falls through the slave's PMOS after the complement clock), and ss_hot
   and ss_cold lost or doubled pulses. With a seven-inverter branch and an earlier complement they
   were -23 to -40 ps at tt and -330 to -540 ps at ss_hot, where the flip-flops sampled the wrong
   windows.

Attempt 4, the counter's flip-flop on decoded windows, with a branch that tracks the decode
   A fourth generator (2026-12-21, same scratch testbench, nominal, schematic) took the counter's
   outputs after two buffer stages, with no third stage and no cross-coupled pair, selected the
   rotation with transmission gates on the phase lines (S<k> = PH<k> or PH<-k mod 8>), decoded each
   window and its complement with a NAND and a NOR, and sampled it with a copy of the counter's
   dual-rail flip-flop, clocked by a branch of six inverters from CK. EN cleared Q and held the
   flip-flop's input node low, and two inverters drove P<k>. At tt, ff_cold and sf_cold every one of
   the eight boundaries had the same gate gap within 0.4 ps: 22.0 to 22.3 ps, 12.3 to 12.6 ps and
   18.4 to 18.8 ps, with edges of 43.9 and 23.3 ps at tt. The slow corners did not work. The windows
   settled 260 to 300 ps after CK at tt, 180 to 200 ps at ff_cold and 410 to 470 ps at ss_hot, while
   the branch put the sampling edge 180, 122 and 273 ps after CK. At ss_hot the flip-flop's input
   node reached 0.90 V of 1.08 V before the sampling edge, the gaps spread from 1.5 to 19.5 ps, and
   the two boundaries fed by PH0 and PH4, which also clock the control logic, overlapped by 83 and
   103 ps (-13 to 8 ps and overlaps of 97 and 124 ps at ss_cold). An eight-inverter branch moved the
   sampling edge late enough at ss_hot but left about 26 ps of hold margin at ff_cold, and with the
   rotation select inside the decode (a three-high AOI) the decode took about 500 ps at ss_hot.
   The decode's delay from CK grows 2.4 times from ff_cold to ss_hot, an inverter branch 2.2 times,
   and a dynamic input node can only rise in the half period before the sampling edge, so the
   branch delay that works at every corner lies within about 25 ps of 205 ps at tt (worked out by
   hand from these runs' window and branch timings), too narrow for mismatch and supply noise.

Attempt 5, the same with a branch as long as the decode, inverted
   The fourth generator's branch delay grew 2.2 times from ff_cold to ss_hot against the decode's
   2.4, so a branch that is a fraction of the decode lands at a different point of the window at
   each corner. A branch of eleven inverters (2026-12-21, same scratch testbench, nominal,
   schematic) is about as long as the decode itself, and its odd count puts the sampling edge half a
   period after the windows change, at every corner alike. The flip-flop's input nodes then reached
   1.14 to 1.46 V before every sampling edge at all five corners, and the generator worked in both
   rotations with the eight boundaries' gate gaps within 1 ps of each other. The gap was 22.0 ps at
   tt, 12.5 ps at ff_cold, 18.7 ps at sf_cold, 46 ps at ss_cold and 54 to 57 ps at ss_hot, as Q rises
   a stage after it falls and every stage is slower at ss. A weaker pull-down of Q (the clock and
   input-node devices at 0.6 and 0.5 um in place of 1.3 and 1.0 um) delays the slot's end by a
   part that tracks gate delay, and an rppd of 3.3 um under the first output inverter delays its
   start by a fixed part. The gate gaps were then 19.4 ps at tt, 17.9 ps at ff_cold, 17.3 ps at
   sf_cold, 24.4 to 25.3 ps at ss_hot and 32.7 to 33.5 ps at ss_cold, with the drivers' edges as
   before (43.9 and 23.3 ps at tt, 63.0 and 34.3 ps at ss_hot). Its counter takes PH from two
   buffer stages with no third stage, and the rotation select is a transmission gate on each phase
   line.

Attempt 5 in the circuit
   Built into the circuit (commit 75603d0), the generator first failed the mode bench: with the clock
   stopped high and EN then falling, three gates of one slot stayed on (gates_on_stopped = 3, mode at
   tt, 2026-12-21, extracted core). A clock stopped high leaves the flip-flop's YC node low, and the
   PMOS that it drives held Q up against EN's clear. A PMOS from EN then held YC high whenever EN was
   low, and the same bench found no gate on. The mode bench also needed a longer forward run, since the
   retimed pulses come about one slot later after RUN, and its pair of G1_0 and G2_0 pulses fell across
   the stop when DIR rose at 9 ns. That PMOS loads YC, which delays each slot's start, so the Q
   pull-down was weakened to 0.5 and 0.42 um and the rppd lengthened to 4.4 um. Nominal, the gate gaps
   were then 25.4, 22.6 to 23.8, 35.3 to 36.3, 24.7 and 23.0 ps forward at tt, ss_hot, ss_cold, ff_cold
   and sf_cold, with setup slack of at least 68, 26, 27, 99 and 92 ps and hold slack of at least 78,
   27, 38, 99 and 89 ps (nonoverlap_tb, 2026-12-21, schematic). The generator took 3.4 mW at tt in its
   testbench against its 2 mW budget, and the whole circuit 18.2 mW (power at tt, with the sizes before
   the YC fix).

   Over mismatch it did not hold. In 32 samples of seed 6101 at tt its gate gaps had a mean of 25.5 ps
   and a sigma of 4.54 ps, the least 12.1 ps, with setup slack of 58 ps or more (nonoverlap_tb,
   2026-12-21, schematic): no better than the sliced generator's 4.6 ps, since the weak Q pull-down and
   the rppd that trim the gap slow two stages, and the slot pulses reach the drivers with edges of 92
   to 148 ps at the slow corners (model bench, 2026-12-21). At ss_hot, where the least setup and hold
   slacks were 26 and 27 ps, gap_fwd over the 8 sign-off samples lost pulses in two samples (14 and 10
   rising gates of 16 on port 1) and overlapped by 11.7 ps in another (2026-12-21, extracted core). The
   input node rises only in the low half of CKR and takes most of it at ss_hot, which leaves some 55 to
   75 ps of window for the decode and the branch to meet in. The generator was taken out again.

Attempt 6, static master-slave flip-flops with a transmission-gate slave
   The fifth generator's dynamic input stage was the narrow part of its window, so the sixth
   (2026-12-21, the fifth's scratch testbench with the counter of commit 75603d0, schematic) kept its
   counter and rotation select and an eleven-inverter branch like its own, and replaced each slot's
   flip-flop by a static one. The master is a clocked inverter on the window's NAND (with EN as its
   third input, so EN low loads a 0 outside the timed path), whose pull-up closes as CKR rises and
   whose pull-down closes a stage earlier, on the branch node before CKR. Its inverted output drives
   the slave, a transmission gate that opens as CKR rises: the gate's NMOS passes either edge with its
   full drive at first, so both edges of every pulse start at the one CKR edge, and CKN, one stage
   later, only completes a rising slave node. An earlier slave of clocked inverters, with one edge on
   CKR and the other on CKN, gave gaps that grew with CKN's lag from 29 ps at tt to 51 to 63 ps at
   ss_hot and ss_cold. The gap element is the first output inverter's ratio (2 um NMOS against 1.4 um
   PMOS, so it trips early on the end of a pulse and late on its start), a part that tracks gate delay,
   and an rppd 0.8 um long under the second inverter's pull-down, the fixed part. Without mismatch the
   gate gaps of the eight boundaries agreed within 0.1 ps at 26.3 ps at tt, 18.5 ps at ff_cold and 16.3
   ps at sf_cold in both rotations, with setup and hold slack of 47 and 35 ps at tt, 81 and 66 ps at
   ff_cold and 76 and 53 ps at sf_cold, and the generator took 5.0 mW at tt in its testbench. At ss_hot
   and ss_cold it failed: the forward gaps spread from 4.7 to 26.4 ps and from -5.7 to 20.9 ps, least
   at the boundaries next to PH0 and PH4, whose wires carry the control logic's clock buffer and its
   dummy, and the least setup and hold slack were 2 and -14 ps at ss_hot and 1 and 0 ps at ss_cold. The
   master's pull-up opens only when CKR falls, and the master and its inverter take about 120 ps of the
   156 ps half period there, so windows that settle a few tens of ps apart leave some flip-flops
   without margin. With every phase wire loaded alike (15 fF), the windows settled later than the
   branch at ss_hot and ss_cold and some flip-flops took the wrong window (a 276 ps overlap). Over 32
   samples of seed 6101 at tt the gate gaps had a mean of 26.4 ps and a sigma of 4.23 ps, the least
   13.3 ps, with least setup and hold slack of 33 and 24 ps: 3.97 ps of that sigma lies between the
   boundaries of one sample and 1.47 ps is common to a sample (the shared branch). The driver's own
   share is about 2.5 ps (Driver sized against mismatch), which leaves about 3 ps, taken as the root
   difference, for the slot's flip-flop and output stages.

What would close it
   A wider window at the slow corners: an input stage that rises well inside the half period (a
   stronger pull-up on a lighter node, or a static latch in front of the flip-flop), so that both
   slacks reach 60 ps or more at ss_hot. Three nominal trials on commit 75603d0's testbench
   (nonoverlap_tb at ss_hot and ff_cold, 2026-12-21, schematic) show how far the present stage goes:
   input pull-ups of 2.6 um in place of 1.6 um raised the least setup and hold slack at ss_hot from 26
   and 27 ps to 35 and 35 ps (107 ps or more at ff_cold); a lighter evaluation device on top of that
   gave 39 ps of setup but only 12 ps of hold; and a branch of thirteen inverters lost every pulse at
   ss_hot. A gap element whose delay comes from a resistor and a capacitor rather than from slowed
   transistors, since the kit's per-transistor length spread grows with each stage's delay. Sharper
   slot pulses into the drivers. The gap at ss_cold, where the drivers' slow rise through 0.3 V adds
   about 12 ps. The review's hand calculation puts every gap at 18 ps at 4.81 dB for ss_cold and
   4.73 dB for ss_hot. The sixth generator adds two findings. A static flip-flop whose master is open
   for only half the period needs the eight windows to settle within a few tens of ps of each other
   at ss, so the phase wires must be loaded alike and the decode made symmetric, or the master opened
   for most of the period around a short sampling pulse. And the sigma target cannot be met by
   sizing: the kit draws each transistor's length with a 2 nm sigma whatever its width, so each
   stage of the timed path adds spread in proportion to its own delay whatever its area, and the
   eight or so stages from CKR to the gate (flip-flop, gap element, output and a four-stage driver)
   gave 3.97 ps within a sample at tt. Splitting each timed-path transistor into several separately drawn
   devices (whose lengths then average) or fewer, faster stages between the flip-flop and the switch
   are what is left.

Driver sized against mismatch
   The kit draws each transistor instance's channel length with a 2 nm sigma whatever its width, and
   that term made about 90 % of the driver's delay variance at tt (swdrv_tb with the kit's length and
   width terms zeroed, 0.46 against 1.69 ps, hand runs). A driver with a 0.2 um input stage and a faster
   front end gave a driver share of the gap (the root sum of the rise and fall delay sigmas to 0.3 V)
   of 1.68 ps at tt, 2.55 ps at ss_hot and 2.04 ps at ss_cold, against 2.47, 3.95 and 3.59 ps for the
   first cut (swdrv_tb, 32 samples, seeds 4101 to 4103), at 13.46 mW for 24 drivers. Its input is
   85 fF, five times the first cut's, which the sliced generator's output stage can't drive without a
   redesign, so it is not in the circuit. Edges of 42 and 26 ps at ss_hot would need about 25 mW
   (63 and 35 ps at 13.5 mW), and 150 to 170 um switches buy 5 to 7 ps of rise at the cost of an
   Ron over 5 ohm at ss_hot (swdrv_tb and a copy with the switch width as a parameter).

Model prediction of the slow-corner loss
   Before the whole-circuit S-parameter run at ss_cold with the clock buffer's stages on VDD, the
   model bench at ss_cold (the landed drivers and switches, 2026-12-20) gave S21 at 210 MHz of
   -5.27 dB from the model against -5.35 dB from its own single-tone transistor run. sp_fwd_p1 at
   ss_cold then gave a loss of 5.38 dB from port 1 to port 2 at 210 MHz (2026-12-20, extracted core).
   At ss_hot the model bench ran beside sp_fwd_p1 rather than before it: the model gave 5.03 dB and
   its transistor run 5.02 dB, and sp_fwd_p1 gave 5.06 dB. Both slow corners stay over 5 dB, as the
   model's sweep of layer capacitance and bond wire also shows at ss_cold.

   With the retimed generator of commit 75603d0, the model bench gave S21 at 210 MHz of -5.12 dB at
   ss_cold and -4.93 dB at ss_hot from the model, and -5.21 and -4.96 dB from its own transistor
   runs (2026-12-21, extracted core), which predicted losses of about 5.24 and 4.99 dB from port 1
   to port 2 at 210 MHz. The S-parameter benches were not run on it, since it failed over mismatch
   at ss_hot (Slot retiming).

core_sp through the real pulse path
   With its drivers fed from the counter and the pulse generator simulated in the same run, in place
   of pulses typed from an earlier testbench, core_sp gives 4.39 dB at tt and 5.32 dB at ss_cold,
   where the typed pulses gave 4.41 and 5.15 dB (core_sp, 2026-12-20, extracted core). The typed
   ss_cold pulses had been the faster pair of edges. The run takes 7.0 and 8.1 CPU-minutes there,
   over the 5 budgeted.

Johnson counter
---------------

Q dips in the TSPC output stage
   Each flip-flop pulled Q down through CK and its own Y node in series. Y is precharged high while
   CK is low, so when CK rose on a flip-flop whose Q had to stay high, both devices conducted until Y
   had fallen, and Q dipped on every clock. In the johnson_tb circuit at ss_cold (a hand run at
   3.2 GHz on 2026-12-20, schematic) a held-high Q fell to 0.72 V of 1.08 V. In the whole circuit the
   dip crossed VDD/2, one of the two causes of the short even pulses (the other is in the next
   note). Q is now pulled down through CK and XT, the other rail's input node. XT is high at the
   clock edge only when Q is to fall, and while CK is high it can only fall. The same hand run at
   4 GHz then gives 1.03 V as the lowest held-high Q. johnson_tb now also counts the phases' rising
   edges (32 in 32 clocks), so a glitch across VDD/2 fails it.

Even phases late
   With the dip gone, gap_fwd at ss_cold (2026-12-20, schematic) still lost a gate pulse on port 1 in
   mismatch sample 2, and
   its even gate pulses were 33 to 220 ps wide at VDD/2 against 214 to 269 ps for the odd ones (from
   the run's gates.txt). A hand run of the same sample with the counter saved showed every Q and QB
   switching 50 to 100 ps after CK, but the phases 45 to 81 ps after the next edge, with PH0 and PH2
   rising last. Flip-flop 2's input stage puts 1.8 um of extra gate on QB0 and QB2 and 0.9 um on Q0
   and Q2, and the slow first buffer stage turns a slower storage node into a later phase. Dummy
   gates now bring every storage node to the same input load, 3.85 um with the input stage of
   "Dummy loads cost the 4 GHz margin". gap_fwd at ss_cold then passes in both samples (least gap
   28.9 and 41.1 ps, no lost pulse), with even gate pulses of 194 to 259 ps and odd ones of 192 to
   249 ps at VDD/2.

NAND latch too slow at ss_cold
   A NAND latch set by the two precharged Y nodes also removes the dip, but at ss_cold Q rose about
   120 ps after CK and QB fell a stage later. The next flip-flop's input node can rise only while CK
   is low, and it missed every second clock (correct_3g2 = 16 of 32 in johnson_tb at ss_cold). It is
   not used.

Third device in the pull-down
   XT as a third device under CK and Y put 1.5 um more gate on each X node, whose rise must finish in
   half a period, and the counter lost clocks at 4 GHz at ss_cold (hand run). Y is not needed in the
   pull-down once XT is there, so the stack is CK and XT only.

Skew of the shorter output buffers
   The output buffers are now three stages from the opposite rail with one cross-coupled pair, 64
   devices in place of 96. With the pair at 0.6 of stage 2 the rising phase led its falling
   complement by up to 10.2 ps (skew_ps in johnson_tb at ss_cold), which would come straight off
   every gap. With the pair as strong as stage 2 the skew is 3.0 ps there. The counter has 172
   devices in place of 192, 12 of them the dummy loads of "Even phases late".

Dummy loads cost the 4 GHz margin
   The first set of dummy loads slowed the storage nodes, and johnson_tb counted only 29 of 32 steps
   at 4 GHz at ss_cold and 28 at ss_hot. The input stage's PMOS went from 1.0 to 1.3 um and the
   clocked pull-down from 1.0 to 1.3 um, and the dummies were sized again for the new input load.
   The counter then steps 32 of 32 at 4 GHz at ss_cold and at ss_hot.

Edge read across two edges
   johnson_tb searched both crossings of PH0's falling edge from the start of its window, so at tt
   the 20 % crossing came from an earlier edge than the 80 % one and ph_fall_ps read -2459 ps. Each
   second crossing is now searched from the first.

Supply
------

Decoupling smaller than its comment
   The single bank was written as 2800 um2 of gate and about 44 pF, but the kit's sg13_lv_nmos gives
   0.635 pF for a 10 x 5 um finger at 1.2 V (12.7 fF/um2, a hand AC run at tt), so it was about 36 pF.
   The new banks (120 pF beside the drivers, 275 pF behind 2.2 ohm of rsil) are sized from that
   figure. The power bench at tt (2026-12-20, schematic) gives 10.4 mV of ripple with them in each
   rotation.

Whole circuit
-------------

Switch width at ss_hot
   With the sliced generator and the re-weighted drivers, sp_fwd_p1 at ss_hot was run side by side for
   three switch widths on the schematic core (2026-12-20, without the drawn wiring). The MIM parts were
   resized with the width (23.7, 23.2 and 22.65 um) so that each layer node stays near 3.0 pF, and the
   drivers were left as designed for 190 um.

   =============  =====================  =====================  ============
   switch width   loss 30/210/390 MHz    isolation, worst       S11, worst
   =============  =====================  =====================  ============
   150 um         4.70 / 4.99 / 4.74 dB  16.4 dB                -11.5 dB
   190 um         4.65 / 4.94 / 4.73 dB  16.6 dB                -11.5 dB
   230 um         4.69 / 4.98 / 4.82 dB  16.8 dB                -11.4 dB
   =============  =====================  =====================  ============

   The loss is flat within 0.05 dB from 150 to 230 um, so at ss_hot the narrower switch's faster gate
   edges and the wider switch's lower resistance roughly cancel. 190 um stays, and the width is no lever for the ss_hot
   loss. The extracted core adds about 0.1 dB at ss_hot (5.05 dB at 210 MHz in sp_fwd_p1, same day).

Crossed corners
   Each block's shortest bench was run once outside CI at the crossings that the specification's
   ranges allow (benches/blocks/blocks.toml: ss at 1.32 V and -40 C, ff at 1.08 V and 125 C, and tt
   with resistors and capacitors at wcs and at bcs), on the schematic, 2026-12-20. The results are
   in the table of the README. No block stopped working there.

Loss at ff_hot
   The crossed corner ff at 1.08 V and 125 C (passives at bcs) only ran block benches until it became
   the sixth locked corner, ff_hot. The whole circuit then missed 5 dB there: 5.16 dB from port 2 to
   port 3 and 5.09 dB from port 1 to port 2 at 390 MHz, with -30 dBm tones (sp_fwd_p1..p3 at
   ff_hot, 2026-12-21, extracted core). The switches' on-resistance is at its hot value there
   (4.48 ohm, against 3.27 ohm at tt) while the layer node is at its smallest (2.68 pF against
   2.94 pF at tt), because the MIM parts are at their fast corner (model bench at both corners,
   2026-12-21, extracted core).

   The benches' -20 dBm tones had read 5.48 dB. At ff_hot -20 dBm is not small signal: -30 and
   -40 dBm agree within 0.015 dB on all nine losses, while -20 dBm reads up to 0.32 dB more. At tt,
   ss_hot, ss_cold, ff_cold and sf_cold the worst losses at -20 dBm (CI run of d692625) and at
   -30 dBm (the same circuit, 2026-12-21) agree within 0.02 dB. The benches now drive -30 dBm a
   tone, and the tone_level bench keeps that comparison at ff_hot.

   The model, run from those model bench runs at every corner but sf_cold with its layers and port
   nodes scaled by hand, put 0.2 dB of the loss at ff_hot on the layer value (2.94 to 3.2 pF at tt),
   which costs 0.95 dB of isolation at ss_cold, and found a second lever that costs no isolation: 20 %
   less capacitance on each port node takes 0.26 dB off at ff_hot and 0.14 dB at ss_cold. In the
   extraction, Metal4 of the port buses lay over the layer columns where they pass under rows 2 and 3,
   which put 74 fF more on ports 2 and 3 than on port 1, so the worst path ran from port 2 to port 3.

   Fix: MIM parts of 24.4 um in place of 23.2 um, for a layer node of 3.19 pF at tt (extracted) and
   2.94 pF at ff_hot (schematic), and port buses of Metal5 and TopMetal1 alone, which takes 19 fF off
   port 1 and 50 fF off ports 2 and 3 for 0.02 ohm more bus resistance. The worst losses over the
   three paths and tones then fell from 5.16 to 4.84 dB at ff_hot, 4.54 to 4.28 dB at tt, 5.10 to
   5.01 dB at ss_hot, 5.42 to 5.36 dB at ss_cold, 4.56 to 4.25 dB at ff_cold and 4.44 to 4.18 dB at
   sf_cold, while the least isolation, at ss_cold, fell from 16.31 to 15.37 dB and the worst return
   coefficient, at ff_hot, improved from -10.19 to -11.32 dB (sp_fwd_p1..p3 at each corner, -30 dBm
   tones, 2026-12-21, extracted core, before the gate lines' and buses' series resistors in the top
   level followed the taller cells and the thinner bus). gap_fwd over 8 samples gave least gaps of
   12.7, 11.4 and 13.7 ps at tt, ss_hot and ff_hot, against 12.4, 11.4 and 13.6 ps before.

Phase margin above 180 deg with the filtered supply
   With stages 1 to 4 on the filtered rail the stability bench read 188 to 268 deg at a 23 to 41 MHz
   crossover, where the old buffer read 86.7 deg at 101 MHz (tt). The 30 ohm filter resistor
   degenerates the first stage below the filter's corner, so the loop gain at low frequency falls from
   24.8 to 18.8 dB, and the 40 pF bank lifts the degeneration above the corner, which adds phase lead
   between 10 and 100 MHz (the loop gain's phase is +51 deg at 10 MHz). With the filter resistor
   replaced by a short the same bench gives 86.7 deg at 101 MHz again (tt, 2026-12-20, schematic).
   The loop stays far from the critical point, so nothing was changed.

Control logic
-------------

Power grid on a small core
   The first run of ``flow/run.sh`` (2026-12-20) stopped at the power grid with PDN-0185, because the
   platform's TopMetal1 straps need more than the 40 um core we gave it. The core is now 80 um square
   in a 120 um die, so the 19 cells fill about 7 % of it.

Placer time on 19 cells
   With eight threads each of the two global placement steps took about 80 CPU-seconds, and the
   whole flow 4.3 CPU-minutes against its 5-minute budget (``flow/run.sh``, 2026-12-20). The threads
   mostly wait on each other for so few cells. With ``NUM_CORES = 1`` the same flow takes
   1.6 CPU-minutes.

A comparison that the testbench could not see
   The first cut set en_meta only when dir_sync and dir_next agreed. Replacing that with a constant 1
   left the testbench passing, because run also needs ``steady`` one edge later, which already
   contains the same comparison. We removed the term, so en_meta is now a plain synchroniser stage.

Wrong rotation for a revolution at first start
   With DIR high from power-up the first cut started forward and turned round two revolutions later,
   because EN passes two flip-flops and DIR three, and both chains start on the counter's first PH0
   edge when the clock has not run in standby. Its own testbench model held the same behaviour, so
   only the flip-flop trace showed it. The hold's comparison now spans DIR's first synchroniser stage
   too, so run waits until DIR has passed the whole chain. The power bench, which changes DIR in a
   1 ns standby, saw no G1_0 pulse from 20 to 24.6 ns with the first cut (tt, 2026-12-20), so its
   reversed revolution is now read from 27.5 ns.

Control logic in the circuit
----------------------------

Icarus runs once in an ngspice process
   The first power bench with the logic co-simulated by Icarus stopped in its second run with "This
   VVP simulation has already run and can not be reused", and the start-up bench runs nine times. The
   circuit's benches now load ctrl.sv compiled by Verilator through ngspice's vlnggen (``make
   cosim``), which starts afresh in every run. Icarus stays for the RTL testbench, where unknown
   values matter.

A static level not seen after a reset
   In a two-run test deck with DIR held at VDD from time zero, the Verilator model saw DIR high in the
   first run and low in the second, since the bridge reported no change at time zero after the
   reset. Every control in the benches now starts low and takes its level after time zero, and the
   power bench is one run that passes through standby to reverse.

trtol cut by the co-simulated logic
   With any XSPICE device in the circuit ngspice cuts trtol from 7 to 1. sp_fwd_p1 at tt took 17.7
   CPU-minutes instead of 8.7, and its figures moved by 0.04 dB at most (2026-12-20). Every deck sets
   xtrtol=7.

Windows opened before the layers settled
   The logic holds the switches open for two PH0 periods after EN rises, and at ss_cold PH0 first rises
   near 9.8 ns, because the clock buffer's self-bias is slow, so the first gate pulse came near 14 ns
   (a short run of the whole circuit at each corner, 2026-12-20). The S-parameter window now opens at
   25 ns, the gap window at 20 ns and the first power step of p1db at 15 ns.

Clock load of the logic on PH0 alone
   In the first CI run with the logic in the circuit (2026-12-20) the least gap of mismatch sample 8
   fell from 15.3 to 8.4 ps at tt and from 17.3 to 5.3 ps at ss_hot, all at the boundary from pulse 3
   to pulse 4 on every port. That boundary is PH0 falling against PH4 rising, and the logic's 10 fF
   clock load sat on PH0 alone. PH4 now carries a dummy of the same load, and gap_fwd at tt gave back
   12.4 to 21.1 ps over the 8 samples, with sample 8 above 15 ps again.

run and dir_sel moving together on entering standby
   The RTL clears dir_sel from run, which the co-simulation gives as one instant, so the first mode
   bench found the rotation select moving while the enable was still above half supply. In silicon the
   clear passes a gate after run, so a 0.1 ns buffer now stands for it between the logic and the
   bridge. No switch overlap was seen in either run.

Model
-----

Noise figure counted the load's own noise
   The first noise estimate of the model took all the noise at port 3's outer node, including that
   of port 3's own 50 ohm termination. With ideal 3.3 ohm switches, 40 ps ramps, a 25 ps gap and the
   extracted node capacitances it gave 7.60 dB from port 2 to port 3 against 3.92 dB of loss (a hand
   run of ``model/lptv.py``, 2026-12-20). A noise figure compares only the noise that the circuit and
   its source deliver to the load, so the load's termination is now left out. The same case then
   gives 3.62 dB, a little under the loss because port 3 is not perfectly matched, and the model
   bench at tt gives 4.21 dB against 4.46 dB of loss on the extracted core (2026-12-20).

Switch conductance read without a known answer
   In the review of the complete circuit, doubling every switch conductance in the model bench left
   all 18 model tests passing and moved an idealised core's S21 at 210 MHz by 0.22 dB, under the
   0.5 dB of the model row. The bench's own switch deck now runs in a test with fixed resistors of
   2.5 and 4 ohm and a 3 ohm voltage-controlled switch in the transistors' place, and the bench's
   reader must give 1/R; a copy of the bench with the conductance doubled fails that test. The span
   of each probe pair is now read from the deck that ran instead of being typed in the reader.

Switching rate fixed when the model was imported
   The clock, the layer and port counts and the phase map were module constants, and two modules
   copied the period when imported, so the model could not run at another rate without an edit. They
   are now one rotation that the bench hands to the model and checks against the repeat of the slot
   pulses. Ideal cores at 250 MHz with six layers and at 100 MHz with five layers meet their
   low-frequency limit within 0.002 of S.

Port voltage averaged from the start of each sub-interval
   The model takes each harmonic of the port voltage from its values at the start of every
   sub-interval, which is first order in the step wherever the port current changes abruptly. The
   ideal-core test, whose bond wire is negligible, needs 800 sub-intervals a slot for 0.002. With the
   4 nH bond wire the current is smooth, and on the model bench's tt run of 2026-12-20 the bench's
   1000 sub-intervals give S21 at 210 MHz of -4.4272 dB against -4.4318 dB with 4000, so the bench
   keeps 1000.

Review repairs
--------------

Stability bench broke one side and added 180 deg
   The stability bench broke one input inverter at a time, so the other still closed its loop through
   the shared filtered rail and the termination, and it printed 180 deg plus the unwrapped phase, which
   passes a loop with +150 deg at its crossing. It now breaks both inverters at once by Tian's double
   injection, in common and in differential mode, and ``benches/loop_margin.py`` reads 180 deg less the
   magnitude of the return ratio's phase at every 0 dB crossing, with a closed-loop step on the gates
   that must decay. At every corner the differential mode reads 81 to 87 deg at 59 to 131 MHz, but the
   common mode can't be judged (stability, all five corners, 2026-12-20, schematic). Its return ratio
   crosses 0 dB with +88 deg at tt, is regenerative at 100 kHz at ss_hot and ss_cold, and stays under 0
   dB at ff_cold and sf_cold, and at tt, ff_cold and sf_cold the step leaves a swing of 18 to 22 % of
   its excursion. It is a limit cycle: after a 1 nA kick of 100 ps, CK rises every 6 to 9 ns with no
   clock at the pins (a hand run of the deck at tt, 2026-12-20). Stages 2 to 4 sit at their trip points
   on the same filtered rail as stage 1, and their supply current closes a second common-mode loop
   through the 30 ohm filter resistor into stage 1's supply. In copies of the cell run by hand at tt,
   with the filter resistor shorted or with stages 2 to 4 on VDD, both modes read 85 to 87 deg near 101
   MHz and the step settles. The circuit is not changed yet, so the row has no value.

A revolution in the old rotation after a clock stop in the hold
   With EN risen, one PH0 edge, the clock stopped, DIR changed from 0 to 1 and the clock restarted,
   the logic raised RUN on the next edge with DIR_SEL still 0, and the switches ran one revolution
   forward before turning (Icarus, 2026-12-20). The hold counted edges from EN and compared DIR's first
   synchroniser stage, which can be settling, and no edge had sampled the new DIR yet. The testbench's
   model was written from the same pipeline, so it agreed. DIR differing from its synchronised value
   now clears the hold at once, as EN low does, RUN rises on the second edge after that stop ends, and
   DIR_SEL loads the second stage. The testbench's model is written from the README's table of events,
   a lane stops the clock inside the hold and while running, and every lane fails if RUN is high while
   DIR_SEL differs from DIR. The old logic gives 1,524 failures there, 30 of them in the new lane.

Power window inside the supply's settling
   The forward power was read from 10 to 12.5 ns, 3.5 ns after the first gate pulse at 6.55 ns, while
   the 1 nH bond wire and about 400 pF of decoupling settle with a time constant of about 2.5 ns, and
   both windows were typed into the deck. ``benches/power.py`` now finds each rotation's first gate
   pulse in the run and averages over two whole revolutions from the first G1_0 pulse at least 10 ns
   after it, and it fails if RUN falls or the record ends before the window does. The run is 60 ns
   with the standby at 30 ns. At tt the windows are 18.8 to 23.8 ns and 49.7 to 54.7 ns, and the
   power is 16.44 mW forward and reversed (power, 2026-12-20), 4.8 CPU-minutes against 2.8 before.
