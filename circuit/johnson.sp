* Divide-by-8 Johnson counter: four dual-rail TSPC flip-flops with a self-correcting feedback

* input stage of a flip-flop, one rail for D and one for its complement
.subckt johnson_input DC DT CK XC XT VDD VSS
XMin_nc XC DC VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; X falls any time, no hurry
XMin_pc XPC DC VDD VDD sg13_lv_pmos w=1.3u l=0.13u ng=1 ad=0.442p as=0.442p pd=3.28u ps=3.28u ; X rises only while CK is low: half a period at ss
XMck_pc XC CK XPC VDD sg13_lv_pmos w=1.3u l=0.13u ng=1 ad=0.442p as=0.442p pd=3.28u ps=3.28u
XMin_nt XT DT VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMin_pt XPT DT VDD VDD sg13_lv_pmos w=1.3u l=0.13u ng=1 ad=0.442p as=0.442p pd=3.28u ps=3.28u
XMck_pt XT CK XPT VDD sg13_lv_pmos w=1.3u l=0.13u ng=1 ad=0.442p as=0.442p pd=3.28u ps=3.28u
.ends johnson_input

* evaluation, output and buffers of a flip-flop, both rails (PH follows Q, PHB follows QB)
.subckt johnson_stage XC XT CK Q QB PH PHB VDD VSS

* precharged stage
XMpre_pc YC CK VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u ; precharge while CK is low
XMev_kc YC CK YNC VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u ; clock device on top, so X does not sag as Y falls
XMev_xc YNC XC VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u ; light X load for the half-period rise
XMpre_pt YT CK VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XMev_kt YT CK YNT VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
XMev_xt YNT XT VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u

* output stage
* Q falls through CK and XT. With YC in place of XT, a Q that must stay high dips on every rising CK
* until YC has fallen, since YC is still precharged then. XT is high at the edge only when Q is to
* fall, and while CK is high it can only fall.
XMout_pc Q YC VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u ; rise follows Y
XMout_kc Q CK ZC VSS sg13_lv_nmos w=1.3u l=0.13u ng=1 ad=0.442p as=0.442p pd=3.28u ps=3.28u ; wider than XT's device, so Q falls in time for the next input at 4 GHz at ss
XMout_xc ZC XT VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; adds 1 um to X, which still rises within half a period
XMout_pt QB YT VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XMout_kt QB CK ZT VSS sg13_lv_nmos w=1.3u l=0.13u ng=1 ad=0.442p as=0.442p pd=3.28u ps=3.28u
XMout_xt ZT XC VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* hold while CK is low or stopped
XMhold_nc Q QB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u ; minimum: loses to every driver
XMhold_pc Q QB VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMhold_nt QB Q VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMhold_pt QB Q VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u

* output buffers, three stages from the opposite rail
XMb1_nc B1C QB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; light load on the storage node
XMb1_pc B1C QB VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMb2_nc B2C B1C VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; fan-out 3
XMb2_pc B2C B1C VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMb3_nc PH B2C VSS VSS sg13_lv_nmos w=4u l=0.13u ng=4 ad=0.76p as=1.06p pd=5.52u ps=8.12u ; about 60 fF of wire and mux inputs
XMb3_pc PH B2C VDD VDD sg13_lv_pmos w=7u l=0.13u ng=4 ad=1.33p as=1.855p pd=8.52u ps=12.62u ; rise matches fall within a few ps
XMb1_nt B1T Q VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMb1_pt B1T Q VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMb2_nt B2T B1T VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMb2_pt B2T B1T VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMb3_nt PHB B2T VSS VSS sg13_lv_nmos w=4u l=0.13u ng=4 ad=0.76p as=1.06p pd=5.52u ps=8.12u
XMb3_pt PHB B2T VDD VDD sg13_lv_pmos w=7u l=0.13u ng=4 ad=1.33p as=1.855p pd=8.52u ps=12.62u
* Q falls about a stage before QB rises, and the other way round. The cross-coupled pair pulls
* the two rails' edges together before the last stage.
XMtie_nc B2C B2T VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; as strong as stage 2, so that the rails cross together
XMtie_pc B2C B2T VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMtie_nt B2T B2C VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMtie_pt B2T B2C VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
.ends johnson_stage

.subckt johnson CK PH0 PH1 PH2 PH3 PH4 PH5 PH6 PH7 VDD VSS

* The ring is Q0 <= !Q3, Q1 <= Q0, Q2 <= Q1 (Q0 + Q2), Q3 <= Q2. On the eight-state cycle Q0 + Q2 is
* high whenever Q1 is, so the extra term only acts from the unused states.

* flip-flop 0
Xin0 Q3 QB3 CK X0C X0T VDD VSS johnson_input
Xff0 X0C X0T CK Q0 QB0 PH0 PH4 VDD VSS johnson_stage

* flip-flop 1
Xin1 QB0 Q0 CK X1C X1T VDD VSS johnson_input
Xff1 X1C X1T CK Q1 QB1 PH1 PH5 VDD VSS johnson_stage

* flip-flop 2, self-correcting input
* X2C = !(QB1 + QB0 QB2); the QB0/QB2 pull-down is a side path, the QB1 path carries the count
XMin_n2c X2C QB1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; same as a plain input
XMside_na2c X2C QB0 XN2C VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; side path, minimum
XMside_nb2c XN2C QB2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMin_p2c XS2C QB1 VDD VDD sg13_lv_pmos w=1.95u l=0.13u ng=1 ad=0.663p as=0.663p pd=4.58u ps=4.58u ; three in series: 1.5 times the plain width keeps its drive
XMside_pa2c XP2C QB0 XS2C VDD sg13_lv_pmos w=1.95u l=0.13u ng=1 ad=0.663p as=0.663p pd=4.58u ps=4.58u
XMside_pb2c XP2C QB2 XS2C VDD sg13_lv_pmos w=1.95u l=0.13u ng=1 ad=0.663p as=0.663p pd=4.58u ps=4.58u
XMck_p2c X2C CK XP2C VDD sg13_lv_pmos w=1.95u l=0.13u ng=1 ad=0.663p as=0.663p pd=4.58u ps=4.58u
* X2T = !(Q1 (Q0 + Q2)); the Q0/Q2 pull-up is a side path, the Q1 path carries the count
XMin_n2t X2T Q1 XN2T VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u ; two in series: double width
XMside_na2t XN2T Q0 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMside_nb2t XN2T Q2 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMin_p2t XP2T Q1 VDD VDD sg13_lv_pmos w=1.3u l=0.13u ng=1 ad=0.442p as=0.442p pd=3.28u ps=3.28u ; same as a plain input
XMside_pa2t XS2T Q0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; side path, minimum
XMside_pb2t XP2T Q2 XS2T VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMck_p2t X2T CK XP2T VDD sg13_lv_pmos w=1.3u l=0.13u ng=1 ad=0.442p as=0.442p pd=3.28u ps=3.28u
Xff2 X2C X2T CK Q2 QB2 PH2 PH6 VDD VSS johnson_stage

* flip-flop 3
Xin3 QB2 Q2 CK X3C X3T VDD VSS johnson_input
Xff3 X3C X3T CK Q3 QB3 PH3 PH7 VDD VSS johnson_stage

* load balance
* Flip-flop 2's input puts more gate on QB0 and QB2 than a plain input puts on the other storage
* nodes. The buffers after a more heavily loaded node switch later, so every node is topped up to
* 3.85 um of input gate, half NMOS and half PMOS, to keep the eight phases evenly spaced.
XMload_nq0 VSS Q0 VSS VSS sg13_lv_nmos w=0.675u l=0.13u ng=1 ad=0.2295p as=0.2295p pd=2.03u ps=2.03u ; Q0 carries 2.50 um
XMload_pq0 VDD Q0 VDD VDD sg13_lv_pmos w=0.675u l=0.13u ng=1 ad=0.2295p as=0.2295p pd=2.03u ps=2.03u
XMload_nq1 VSS Q1 VSS VSS sg13_lv_nmos w=0.975u l=0.13u ng=1 ad=0.3315p as=0.3315p pd=2.63u ps=2.63u ; Q1 carries 1.90 um
XMload_pq1 VDD Q1 VDD VDD sg13_lv_pmos w=0.975u l=0.13u ng=1 ad=0.3315p as=0.3315p pd=2.63u ps=2.63u
XMload_nqb1 VSS QB1 VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u ; QB1 carries 2.25 um
XMload_pqb1 VDD QB1 VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XMload_nq2 VSS Q2 VSS VSS sg13_lv_nmos w=0.675u l=0.13u ng=1 ad=0.2295p as=0.2295p pd=2.03u ps=2.03u ; Q2 carries 2.50 um
XMload_pq2 VDD Q2 VDD VDD sg13_lv_pmos w=0.675u l=0.13u ng=1 ad=0.2295p as=0.2295p pd=2.03u ps=2.03u
XMload_nq3 VSS Q3 VSS VSS sg13_lv_nmos w=1.125u l=0.13u ng=1 ad=0.3825p as=0.3825p pd=2.93u ps=2.93u ; Q3 carries 1.60 um
XMload_pq3 VDD Q3 VDD VDD sg13_lv_pmos w=1.125u l=0.13u ng=1 ad=0.3825p as=0.3825p pd=2.93u ps=2.93u
XMload_nqb3 VSS QB3 VSS VSS sg13_lv_nmos w=1.125u l=0.13u ng=1 ad=0.3825p as=0.3825p pd=2.93u ps=2.93u ; QB3 carries 1.60 um
XMload_pqb3 VDD QB3 VDD VDD sg13_lv_pmos w=1.125u l=0.13u ng=1 ad=0.3825p as=0.3825p pd=2.93u ps=2.93u

.ends johnson
