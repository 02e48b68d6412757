nonoverlap spread: slot pulses into the input gates of three drivers, forward, for mismatch samples
.include ../../circuit/johnson.sp
.include ../../circuit/nonoverlap.sp

Vsupply VDD 0 {vdd}
Vpulse VDDP 0 {vdd}
Vdir DIRS 0 0
Rdir DIRS DIR 10k
Ven ENS 0 pwl(0 0 0.2n 0 0.25n {vdd})
Ren ENS EN 10k

* complementary clocks, each a pulse source into three kit inverters as in clkbuf's last stages
Vck ck_source 0 pulse({vdd} 0 0.3n 15p 15p 141.25p 312.5p)
XMck1_n ck1 ck_source 0 0 sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u
XMck1_p ck1 ck_source VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
XMck2_n ck2 ck1 0 0 sg13_lv_nmos w=6u l=0.13u ng=4 ad=1.14p as=1.65p pd=6.76u ps=9.84u
XMck2_p ck2 ck1 VDD VDD sg13_lv_pmos w=12u l=0.13u ng=4 ad=2.28p as=3.3p pd=13.52u ps=17.04u
XMck3_n CK ck2 0 0 sg13_lv_nmos w=16u l=0.13u ng=8 ad=3.04p as=3.76p pd=19.04u ps=23.4u
XMck3_p CK ck2 VDD VDD sg13_lv_pmos w=32u l=0.13u ng=8 ad=6.08p as=7.52p pd=33.52u ps=38.7u
Cw_ck CK 0 30f ; 200 um
Vckb ckb_source 0 pulse(0 {vdd} 0.3n 15p 15p 141.25p 312.5p)
XMckb1_n ckb1 ckb_source 0 0 sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u
XMckb1_p ckb1 ckb_source VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
XMckb2_n ckb2 ckb1 0 0 sg13_lv_nmos w=6u l=0.13u ng=4 ad=1.14p as=1.65p pd=6.76u ps=9.84u
XMckb2_p ckb2 ckb1 VDD VDD sg13_lv_pmos w=12u l=0.13u ng=4 ad=2.28p as=3.3p pd=13.52u ps=17.04u
XMckb3_n CKB ckb2 0 0 sg13_lv_nmos w=16u l=0.13u ng=8 ad=3.04p as=3.76p pd=19.04u ps=23.4u
XMckb3_p CKB ckb2 VDD VDD sg13_lv_pmos w=32u l=0.13u ng=8 ad=6.08p as=7.52p pd=33.52u ps=38.7u
Cw_ckb CKB 0 30f ; 200 um

* counter with its phase wires
Xcounter CK PH0 PH1 PH2 PH3 PH4 PH5 PH6 PH7 VDD 0 johnson
Cw_ph0 PH0 0 30f ; 130 um and the control logic's clock
Cw_ph1 PH1 0 20f ; 130 um
Cw_ph2 PH2 0 20f ; 130 um
Cw_ph3 PH3 0 20f ; 130 um
Cw_ph4 PH4 0 30f ; 130 um and its dummy
Cw_ph5 PH5 0 20f ; 130 um
Cw_ph6 PH6 0 20f ; 130 um
Cw_ph7 PH7 0 20f ; 130 um

Xdut PH0 PH1 PH2 PH3 PH4 PH5 PH6 PH7 CKB DIR EN P0 P1 P2 P3 P4 P5 P6 P7 VDDP 0 nonoverlap

* pulse wires and the input gates of three drivers
Cw_pulse0 P0 0 50f
XMin0_n 0 P0 0 0 sg13_lv_nmos w=3u l=0.13u ng=1 m=3 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMin0_p VDD P0 VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2 m=3 ad=1.14p as=2.04p pd=6.76u ps=13.36u
Cw_pulse1 P1 0 50f
XMin1_n 0 P1 0 0 sg13_lv_nmos w=3u l=0.13u ng=1 m=3 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMin1_p VDD P1 VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2 m=3 ad=1.14p as=2.04p pd=6.76u ps=13.36u
Cw_pulse2 P2 0 50f
XMin2_n 0 P2 0 0 sg13_lv_nmos w=3u l=0.13u ng=1 m=3 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMin2_p VDD P2 VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2 m=3 ad=1.14p as=2.04p pd=6.76u ps=13.36u
Cw_pulse3 P3 0 50f
XMin3_n 0 P3 0 0 sg13_lv_nmos w=3u l=0.13u ng=1 m=3 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMin3_p VDD P3 VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2 m=3 ad=1.14p as=2.04p pd=6.76u ps=13.36u
Cw_pulse4 P4 0 50f
XMin4_n 0 P4 0 0 sg13_lv_nmos w=3u l=0.13u ng=1 m=3 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMin4_p VDD P4 VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2 m=3 ad=1.14p as=2.04p pd=6.76u ps=13.36u
Cw_pulse5 P5 0 50f
XMin5_n 0 P5 0 0 sg13_lv_nmos w=3u l=0.13u ng=1 m=3 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMin5_p VDD P5 VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2 m=3 ad=1.14p as=2.04p pd=6.76u ps=13.36u
Cw_pulse6 P6 0 50f
XMin6_n 0 P6 0 0 sg13_lv_nmos w=3u l=0.13u ng=1 m=3 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMin6_p VDD P6 VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2 m=3 ad=1.14p as=2.04p pd=6.76u ps=13.36u
Cw_pulse7 P7 0 50f
XMin7_n 0 P7 0 0 sg13_lv_nmos w=3u l=0.13u ng=1 m=3 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMin7_p VDD P7 VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2 m=3 ad=1.14p as=2.04p pd=6.76u ps=13.36u

* two revolutions after the counter and flip-flops have settled
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(p0) v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(p7) v(xdut.ckr) v(xdut.xslice0.x) v(xdut.xslice1.x) v(xdut.xslice2.x) v(xdut.xslice3.x) v(xdut.xslice4.x) v(xdut.xslice5.x) v(xdut.xslice6.x) v(xdut.xslice7.x) v(xdut.xslice0.y) v(xdut.xslice1.y) v(xdut.xslice2.y) v(xdut.xslice3.y) v(xdut.xslice4.y) v(xdut.xslice5.y) v(xdut.xslice6.y) v(xdut.xslice7.y)
tran 1p 7.5n 2.5n 2p uic
linearize v(p0) v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(p7) v(xdut.ckr) v(xdut.xslice0.x) v(xdut.xslice1.x) v(xdut.xslice2.x) v(xdut.xslice3.x) v(xdut.xslice4.x) v(xdut.xslice5.x) v(xdut.xslice6.x) v(xdut.xslice7.x) v(xdut.xslice0.y) v(xdut.xslice1.y) v(xdut.xslice2.y) v(xdut.xslice3.y) v(xdut.xslice4.y) v(xdut.xslice5.y) v(xdut.xslice6.y) v(xdut.xslice7.y)
wrdata pulses.txt v(p0) v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(p7) v(xdut.ckr) v(xdut.xslice0.x) v(xdut.xslice1.x) v(xdut.xslice2.x) v(xdut.xslice3.x) v(xdut.xslice4.x) v(xdut.xslice5.x) v(xdut.xslice6.x) v(xdut.xslice7.x) v(xdut.xslice0.y) v(xdut.xslice1.y) v(xdut.xslice2.y) v(xdut.xslice3.y) v(xdut.xslice4.y) v(xdut.xslice5.y) v(xdut.xslice6.y) v(xdut.xslice7.y)
rusage time
.endc
.end
