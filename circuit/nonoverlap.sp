* Slot pulse generator: rotation select, window decode and eight retiming flip-flops
.subckt nonoverlap PH0 PH1 PH2 PH3 PH4 PH5 PH6 PH7 CK DIR EN P0 P1 P2 P3 P4 P5 P6 P7 VDD VSS

* The counter's phases only say which slot comes next. Each slot's flip-flop samples its window
* W<k> = S<k>·S<k+5> on the rising edge of CKR, and both edges of every pulse come from one CKR edge
* through one flip-flop: a pulse starts when its flip-flop takes a 1 and ends at the next CKR edge,
* when the same flip-flop takes a 0 and the next slot's takes a 1. So the path that sets a gap is the
* shared CKR edge, two flip-flops' outputs and two drivers, about 320 ps at tt in place of 640.

* static controls
XMenb_n ENB EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; EN is static, so minimum size
XMenb_p ENB EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMdirb_n DIRB DIR VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; DIR is static, so minimum size
XMdirb_p DIRB DIR VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* sampling branch
* The windows settle 260 to 300 ps after CK at tt, 180 to 200 ps at ff_cold and 410 to 470 ps at ss_hot
* (the counter, its two buffer stages, the select and the decode). The branch is eleven inverters,
* about as long as that path at every corner, and odd, so CKR rises half a period after the windows
* change: each flip-flop's input node rises through the whole low half of CKR and has half a period
* of hold after the edge. A branch of six inverters, a fraction of the decode, sampled early at ss_hot
* and late at ff_cold (design failures, Slot retiming). Its own delay and mismatch are common to the
* two pulses at a boundary, which change on the same CKR edge.
XMckr1_n CKR1 CK VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; small: loads CK with 3 um
XMckr1_p CKR1 CK VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; PMOS twice the NMOS in every stage keeps CKR near 50 % duty
XMckr2_n CKR2 CKR1 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; delay stage
XMckr2_p CKR2 CKR1 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMckr3_n CKR3 CKR2 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMckr3_p CKR3 CKR2 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMckr4_n CKR4 CKR3 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMckr4_p CKR4 CKR3 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMckr5_n CKR5 CKR4 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMckr5_p CKR5 CKR4 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMckr6_n CKR6 CKR5 VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u ; taper toward the load
XMckr6_p CKR6 CKR5 VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMckr7_n CKR7 CKR6 VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XMckr7_p CKR7 CKR6 VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMckr8_n CKR8 CKR7 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMckr8_p CKR8 CKR7 VDD VDD sg13_lv_pmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.7u ps=12.7u
XMckr9_n CKR9 CKR8 VSS VSS sg13_lv_nmos w=6u l=0.13u ng=2 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMckr9_p CKR9 CKR8 VDD VDD sg13_lv_pmos w=12u l=0.13u ng=2 ad=2.04p as=2.04p pd=12.7u ps=12.7u
XMckr10_n CKR10 CKR9 VSS VSS sg13_lv_nmos w=10u l=0.13u ng=4 ad=0.85p as=0.85p pd=5.68u ps=5.68u
XMckr10_p CKR10 CKR9 VDD VDD sg13_lv_pmos w=20u l=0.13u ng=4 ad=1.7p as=1.7p pd=10.7u ps=10.7u
XMckr11_n CKR CKR10 VSS VSS sg13_lv_nmos w=16u l=0.13u ng=8 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; eight flip-flops (84 um of gate) and the wire along them
XMckr11_p CKR CKR10 VDD VDD sg13_lv_pmos w=32u l=0.13u ng=8 ad=1.36p as=1.36p pd=8.68u ps=8.68u
Cw_ckr CKR VSS 20f ; 130 um along the eight flip-flops

* rotation select, S<k> = PH<k> forward or PH<-k mod 8> reversed
* Transmission gates on the phase lines, so the select adds one gate's worth of delay to the decode
* and none to the timed path. S0 and S4 are the same phase either way and pass an always-on gate of
* the same size, so every window sees the same select delay. DIR changes only while EN is low.
XMtgn0 S0 VDD PH0 VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; always on, matches the other selects
XMtgp0 S0 VSS PH0 VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMtgfn1 S1 DIRB PH1 VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; forward
XMtgfp1 S1 DIR PH1 VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMtgrn1 S1 DIR PH7 VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; reversed
XMtgrp1 S1 DIRB PH7 VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMtgfn2 S2 DIRB PH2 VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMtgfp2 S2 DIR PH2 VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMtgrn2 S2 DIR PH6 VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMtgrp2 S2 DIRB PH6 VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMtgfn3 S3 DIRB PH3 VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMtgfp3 S3 DIR PH3 VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMtgrn3 S3 DIR PH5 VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMtgrp3 S3 DIRB PH5 VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMtgn4 S4 VDD PH4 VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMtgp4 S4 VSS PH4 VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMtgfn5 S5 DIRB PH5 VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMtgfp5 S5 DIR PH5 VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMtgrn5 S5 DIR PH3 VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMtgrp5 S5 DIRB PH3 VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMtgfn6 S6 DIRB PH6 VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMtgfp6 S6 DIR PH6 VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMtgrn6 S6 DIR PH2 VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMtgrp6 S6 DIRB PH2 VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMtgfn7 S7 DIRB PH7 VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMtgfp7 S7 DIR PH7 VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMtgrn7 S7 DIR PH1 VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMtgrp7 S7 DIRB PH1 VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* slots, P<k> high in slot k: its window S<k>·S<k+5> and the window's complement's inputs S<k+1>, S<k+4>
Xslot0 S0 S5 S1 S4 CKR EN ENB P0 VDD VSS nonoverlap_slot
Xslot1 S1 S6 S2 S5 CKR EN ENB P1 VDD VSS nonoverlap_slot
Xslot2 S2 S7 S3 S6 CKR EN ENB P2 VDD VSS nonoverlap_slot
Xslot3 S3 S0 S4 S7 CKR EN ENB P3 VDD VSS nonoverlap_slot
Xslot4 S4 S1 S5 S0 CKR EN ENB P4 VDD VSS nonoverlap_slot
Xslot5 S5 S2 S6 S1 CKR EN ENB P5 VDD VSS nonoverlap_slot
Xslot6 S6 S3 S7 S2 CKR EN ENB P6 VDD VSS nonoverlap_slot
Xslot7 S7 S4 S0 S3 CKR EN ENB P7 VDD VSS nonoverlap_slot

.ends nonoverlap

* One slot: window decode, dual-rail true single-phase flip-flop (the counter's), gap element and
* output. The flip-flop's Q rises a stage after it falls (through Y, against the CK and XT stack), so
* a pulse starts later than the previous one ends by a part that grows with gate delay; the weak Q
* pull-down and the rppd trim that to 19 to 24 ps at the gates at tt, ff_cold, sf_cold and ss_hot.
.subckt nonoverlap_slot TA TB NA NB CK EN ENB P VDD VSS

* window decode: WB = !(TA·TB), W = !(NA + NB), where NA and NB are TA's and TB's complements
XMdec_na WB TA WN VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u ; settles long before the branch samples; small, as each phase feeds four inputs
XMdec_nb WN TB VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMdec_pa WB TA VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMdec_pb WB TB VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMnor_na W NA VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XMnor_nb W NB VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XMnor_pa WP NA VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u ; two in series: three times the NMOS
XMnor_pb W NB WP VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u

* input stage, XC = W and XT = !W, rising only while CK is low
XMin_nc XC WB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; X falls any time, but must be low before the next edge at ss_hot
XMin_pc XPC WB VDD VDD sg13_lv_pmos w=1.6u l=0.13u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u ; X rises in the low half of CK, 156 ps
XMck_pc XC CK XPC VDD sg13_lv_pmos w=1.6u l=0.13u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u
XMin_nt XT W VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMin_pt XPT W VDD VDD sg13_lv_pmos w=1.6u l=0.13u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u
XMck_pt XT CK XPT VDD sg13_lv_pmos w=1.6u l=0.13u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u
XMxclr XC ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; EN low holds XC low, so no 1 is taken with or without a clock

* precharged stage
XMpre_C YC CK VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u ; precharge while CK is low
XMyclr YC EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; EN low holds YC high, so a clock stopped high cannot hold Q up against its clear
XMevk_C YC CK YNC VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u ; clock device on top, as in the counter
XMevx_C YNC XC VSS VSS sg13_lv_nmos w=0.7u l=0.13u ng=1 ad=0.238p as=0.238p pd=2.08u ps=2.08u
XMpre_T YT CK VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XMevk_T YT CK YNT VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
XMevx_T YNT XT VSS VSS sg13_lv_nmos w=0.7u l=0.13u ng=1 ad=0.238p as=0.238p pd=2.08u ps=2.08u

* output stage and hold
XMopc Q YC VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u ; starts the slot: rises a stage after CK, through YC
XMokc Q CK ZC VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; ends the slot; weak on purpose, so the end is delayed by a part that tracks gate delay
XMoxc ZC XT VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.143p as=0.143p pd=1.52u ps=1.52u ; (1.3 and 1.0 um gave a gap of 12.5 ps at ff_cold and 55 ps at ss_hot)
XMopt QB YT VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u ; QB only holds Q
XMokt QB CK ZT VSS sg13_lv_nmos w=1.3u l=0.13u ng=1 ad=0.442p as=0.442p pd=3.28u ps=3.28u
XMoxt ZT XC VSS VSS sg13_lv_nmos w=0.7u l=0.13u ng=1 ad=0.238p as=0.238p pd=2.08u ps=2.08u
XMhnc Q QB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u ; minimum: loses to every driver
XMhpc Q QB VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMhnt QB Q VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMhpt QB Q VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMclr Q ENB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; EN low clears Q at once, with or without a clock

* gap element and output
* The rppd delays only the fall of PA, so only the start of each pulse: the fixed part of the gap.
XRgap PA PAR VSS rppd w=1.0u l=4.4u ; about 1.2 kohm, sets the gap with the weak Q pull-down
XMa_n PAR Q VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u ; light on Q
XMa_p PA Q VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u ; fast rise of PA, which ends the slot
XMb_n P PA VSS VSS sg13_lv_nmos w=10u l=0.13u ng=3 ad=2.4p as=2.4p pd=14.77u ps=14.77u ; three drivers and 50 fF of wire
XMb_p P PA VDD VDD sg13_lv_pmos w=16u l=0.13u ng=5 ad=3.52p as=3.52p pd=21.4u ps=21.4u ; 1.6 times the NMOS, which balances the P edges

.ends nonoverlap_slot
