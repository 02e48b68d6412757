* Slot pulse generator: slot decode, retiming flip-flops on one CK branch, rise-delayed outputs
.subckt nonoverlap PH0 PH1 PH2 PH3 PH4 PH5 PH6 PH7 CKB DIR EN P0 P1 P2 P3 P4 P5 P6 P7 VDD VSS

* rotation select, gated by EN
XMenb_n ENB EN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; eight clear gates of 0.5 um
XMenb_p ENB EN VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMdirb_n DIRB DIR VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; static
XMdirb_p DIRB DIR VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xself EN DIRB SELF VDD VSS nonoverlap_and
Xselr EN DIR SELR VDD VSS nonoverlap_and

* retiming clock branch
* A window opens about 350 ps after its CK edge at tt and 550 ps at ss_hot, since the counter's
* phases come through its buffers. Nine inverters from CKB put the sampling edge about 270 ps after
* the next CK edge at tt, and their delay follows gate delay as the decode's does, so every flip-flop
* samples early in its window at every corner.
XMck1_n CKR1 CKB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; delay stages, light load on the clock buffer
XMck1_p CKR1 CKB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMck2_n CKR2 CKR1 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMck2_p CKR2 CKR1 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMck3_n CKR3 CKR2 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMck3_p CKR3 CKR2 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMck4_n CKR4 CKR3 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMck4_p CKR4 CKR3 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMck5_n CKR5 CKR4 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMck5_p CKR5 CKR4 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMck6_n CKR6 CKR5 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMck6_p CKR6 CKR5 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMck7_n CKR7 CKR6 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMck7_p CKR7 CKR6 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMck8_n CKR8 CKR7 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u ; fan-out 3.5 into the last stage
XMck8_p CKR8 CKR7 VDD VDD sg13_lv_pmos w=8u l=0.13u ng=4 ad=1.52p as=2.2p pd=9.52u ps=13.84u
XMck9_n CKR CKR8 VSS VSS sg13_lv_nmos w=20u l=0.13u ng=8 ad=3.8p as=4.7p pd=23.8u ps=29.2u ; eight flip-flops and 50 fF along the driver row
XMck9_p CKR CKR8 VDD VDD sg13_lv_pmos w=40u l=0.13u ng=16 ad=7.6p as=8.5p pd=47.6u ps=53.2u
Cw_ckr CKR VSS 50f ; 330 um

* slices
* Slot window k is PH<k>·PH<k+5> forward. Reversed it is window 3 - k, which is PH<-k>·PH<3-k>.
Xslice0 PH0 PH5 PH3 PH0 SELF SELR CKR EN ENB P0 VDD VSS nonoverlap_slice
Xslice1 PH1 PH6 PH2 PH7 SELF SELR CKR EN ENB P1 VDD VSS nonoverlap_slice
Xslice2 PH2 PH7 PH1 PH6 SELF SELR CKR EN ENB P2 VDD VSS nonoverlap_slice
Xslice3 PH3 PH0 PH0 PH5 SELF SELR CKR EN ENB P3 VDD VSS nonoverlap_slice
Xslice4 PH4 PH1 PH7 PH4 SELF SELR CKR EN ENB P4 VDD VSS nonoverlap_slice
Xslice5 PH5 PH2 PH6 PH3 SELF SELR CKR EN ENB P5 VDD VSS nonoverlap_slice
Xslice6 PH6 PH3 PH5 PH2 SELF SELR CKR EN ENB P6 VDD VSS nonoverlap_slice
Xslice7 PH7 PH4 PH4 PH1 SELF SELR CKR EN ENB P7 VDD VSS nonoverlap_slice

.ends nonoverlap

* two-input AND for the static selects
.subckt nonoverlap_and A B Y VDD VSS
XMna YB A XN VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMnb XN B VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMpa YB A VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMpb YB B VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMn Y YB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; eight decode gates
XMp Y YB VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
.ends nonoverlap_and

* One slice: window decode, a true-single-phase flip-flop and the output buffer. Both edges of P
* come from one CKR edge. The flip-flop's Q rises a stage later than it falls, and the rppd slows
* the buffer's fall, so a pulse starts a little after its neighbour ends.
.subckt nonoverlap_slice FA FB RA RB SELF SELR CKR EN ENB P VDD VSS

* window decode, DB = !(SELF·FA·FB + SELR·RA·RB)
XMdf_s DB SELF XF1 VSS sg13_lv_nmos w=6u l=0.13u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.36u ; three in series, wide, so the window opens in time at ss_cold
XMdf_a XF1 FA XF2 VSS sg13_lv_nmos w=6u l=0.13u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.36u
XMdf_b XF2 FB VSS VSS sg13_lv_nmos w=6u l=0.13u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.36u
XMdr_s DB SELR XR1 VSS sg13_lv_nmos w=6u l=0.13u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.36u
XMdr_a XR1 RA XR2 VSS sg13_lv_nmos w=6u l=0.13u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.36u
XMdr_b XR2 RB VSS VSS sg13_lv_nmos w=6u l=0.13u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.36u
XMuf_s XU SELF VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u ; two in series
XMuf_a XU FA VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMuf_b XU FB VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMur_s DB SELR XU VDD sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMur_a DB RA XU VDD sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMur_b DB RB XU VDD sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u

* flip-flop, X = !DB while CKR is low
XMx_n X DB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMx_p XP DB VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.36u ; X must be up within half a period of CKR at ss_cold
XMx_k X CKR XP VDD sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
* P pulls X down once the pulse has started, so a window that outlasts its slot is captured once.
* Pulled by Q itself, X fell before Y had finished at ss_hot and Q stopped half way.
XMx_once X P VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u ; beats the PMOS pair of X

* flip-flop, Y precharged while CKR is low and pulled down on its rise if X is high
XMy_pre Y CKR VDD VDD sg13_lv_pmos w=10u l=0.13u ng=4 ad=1.9p as=2.75p pd=11.52u ps=17.24u ; Y back high within a half period at ss_cold
XMy_k Y CKR YN VSS sg13_lv_nmos w=12u l=0.13u ng=4 ad=2.28p as=3.3p pd=13.52u ps=19.04u ; sets the start of the slot, wide against mismatch
XMy_x YN X VSS VSS sg13_lv_nmos w=12u l=0.13u ng=4 ad=2.28p as=3.3p pd=13.52u ps=19.04u
XMy_clr Y EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; EN low holds Y high, with or without a clock

* flip-flop, Q rises as Y falls and falls on CKR while Y stays high and X low
* With Y alone in the pull-down, Q fought it until Y had fallen, which at ss_hot took 60 to 130 ps
* more. XB keeps the pull-down off at every edge that captures a 1.
XMxb_n XB X VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMxb_p XB X VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMq_p Q Y VDD VDD sg13_lv_pmos w=12u l=0.13u ng=4 ad=2.28p as=3.3p pd=13.52u ps=19.04u
XMq_k Q CKR QN VSS sg13_lv_nmos w=10u l=0.13u ng=4 ad=1.9p as=2.75p pd=11.52u ps=17.24u ; sets the end of the slot
XMq_y QN Y QM VSS sg13_lv_nmos w=10u l=0.13u ng=4 ad=1.9p as=2.75p pd=11.52u ps=17.24u
XMq_x QM XB VSS VSS sg13_lv_nmos w=10u l=0.13u ng=4 ad=1.9p as=2.75p pd=11.52u ps=17.24u
XMq_clr Q ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* Q floats while CKR is low, so a weak inverter from QB holds it
XMkeep_n Q QB VSS VSS sg13_lv_nmos w=0.15u l=0.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMkeep_p Q QB VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u

* gap element and output buffer
* The rppd on the drain side of the pull-down delays QB's fall, and so P's rise, by an RC that
* spreads less over the corners than a gate does.
XMb_n QBR Q VSS VSS sg13_lv_nmos w=6u l=0.13u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.36u
XRgap QB QBR VSS rppd w=2.5u l=$LGAP
XMb_p QB Q VDD VDD sg13_lv_pmos w=$WQ l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
XMout_n P QB VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4 ad=3.04p as=3.76p pd=19.04u ps=23.4u ; three drivers and 50 fF of wire
XMout_p P QB VDD VDD sg13_lv_pmos w=28u l=0.13u ng=8 ad=5.32p as=6.58p pd=33.52u ps=40.7u

.ends nonoverlap_slice
