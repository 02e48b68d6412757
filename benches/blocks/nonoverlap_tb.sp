nonoverlap bench: counter, slot pulse generator and three loaded drivers on each slot pulse
.include ../../circuit/johnson.sp
.include ../../circuit/nonoverlap.sp
.include ../../circuit/swdrv.sp

Vsupply VDD 0 {vdd}
Vcounter VDDC 0 {vdd}
Vpulse VDDP 0 {vdd}
Vdir DIRS 0 0
Rdir DIRS DIR 10k
Ven ENS 0 pwl(0 0 0.2n 0 0.25n {vdd})
Ren ENS EN 1k

* clock, a pulse source into three kit inverters, about 22 ps edges at tt as from clkbuf
Vck ck_source 0 pulse({vdd} 0 0.3n 15p 15p 141.25p 312.5p)
XMck1_n ck1 ck_source 0 0 sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u
XMck1_p ck1 ck_source VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
XMck2_n ck2 ck1 0 0 sg13_lv_nmos w=6u l=0.13u ng=4 ad=1.14p as=1.65p pd=6.76u ps=9.84u
XMck2_p ck2 ck1 VDD VDD sg13_lv_pmos w=12u l=0.13u ng=4 ad=2.28p as=3.3p pd=13.52u ps=17.04u
XMck3_n CK ck2 0 0 sg13_lv_nmos w=16u l=0.13u ng=8 ad=3.04p as=3.76p pd=19.04u ps=23.4u
XMck3_p CK ck2 VDD VDD sg13_lv_pmos w=32u l=0.13u ng=8 ad=6.08p as=7.52p pd=33.52u ps=38.7u
Cw_ck CK 0 30f ; 200 um

* counter and its phase wires as in carotor.sp, the control logic's clock on PH0 and its dummy on PH4
Xcounter CK PH0 PH1 PH2 PH3 PH4 PH5 PH6 PH7 VDDC 0 johnson
Cw_ph0 PH0 0 15f
Cw_ph1 PH1 0 5f
Cw_ph2 PH2 0 5f
Cw_ph3 PH3 0 5f
Cw_ph4 PH4 0 15f
Cw_ph5 PH5 0 5f
Cw_ph6 PH6 0 5f
Cw_ph7 PH7 0 5f

Xdut PH0 PH1 PH2 PH3 PH4 PH5 PH6 PH7 CK DIR EN P0 P1 P2 P3 P4 P5 P6 P7 VDDP 0 nonoverlap

* pulse wires, three drivers each, gate lines and switches
Cw_pulse0 P0 0 50f
Xdrv0_1 P0 D0_1 VDD 0 swdrv
Rw_g0_1 D0_1 G0_1 5
Cw_g0_1 G0_1 0 30f
XMsw0_1 0 G0_1 0 0 sg13_lv_nmos w=190u l=0.13u ng=38 ad=36.1p as=37.6p pd=204.44u ps=215.04u
Xdrv0_2 P0 D0_2 VDD 0 swdrv
Rw_g0_2 D0_2 G0_2 5
Cw_g0_2 G0_2 0 30f
XMsw0_2 0 G0_2 0 0 sg13_lv_nmos w=190u l=0.13u ng=38 ad=36.1p as=37.6p pd=204.44u ps=215.04u
Xdrv0_3 P0 D0_3 VDD 0 swdrv
Rw_g0_3 D0_3 G0_3 5
Cw_g0_3 G0_3 0 30f
XMsw0_3 0 G0_3 0 0 sg13_lv_nmos w=190u l=0.13u ng=38 ad=36.1p as=37.6p pd=204.44u ps=215.04u
Cw_pulse1 P1 0 50f
Xdrv1_1 P1 D1_1 VDD 0 swdrv
Rw_g1_1 D1_1 G1_1 5
Cw_g1_1 G1_1 0 30f
XMsw1_1 0 G1_1 0 0 sg13_lv_nmos w=190u l=0.13u ng=38 ad=36.1p as=37.6p pd=204.44u ps=215.04u
Xdrv1_2 P1 D1_2 VDD 0 swdrv
Rw_g1_2 D1_2 G1_2 5
Cw_g1_2 G1_2 0 30f
XMsw1_2 0 G1_2 0 0 sg13_lv_nmos w=190u l=0.13u ng=38 ad=36.1p as=37.6p pd=204.44u ps=215.04u
Xdrv1_3 P1 D1_3 VDD 0 swdrv
Rw_g1_3 D1_3 G1_3 5
Cw_g1_3 G1_3 0 30f
XMsw1_3 0 G1_3 0 0 sg13_lv_nmos w=190u l=0.13u ng=38 ad=36.1p as=37.6p pd=204.44u ps=215.04u
Cw_pulse2 P2 0 50f
Xdrv2_1 P2 D2_1 VDD 0 swdrv
Rw_g2_1 D2_1 G2_1 5
Cw_g2_1 G2_1 0 30f
XMsw2_1 0 G2_1 0 0 sg13_lv_nmos w=190u l=0.13u ng=38 ad=36.1p as=37.6p pd=204.44u ps=215.04u
Xdrv2_2 P2 D2_2 VDD 0 swdrv
Rw_g2_2 D2_2 G2_2 5
Cw_g2_2 G2_2 0 30f
XMsw2_2 0 G2_2 0 0 sg13_lv_nmos w=190u l=0.13u ng=38 ad=36.1p as=37.6p pd=204.44u ps=215.04u
Xdrv2_3 P2 D2_3 VDD 0 swdrv
Rw_g2_3 D2_3 G2_3 5
Cw_g2_3 G2_3 0 30f
XMsw2_3 0 G2_3 0 0 sg13_lv_nmos w=190u l=0.13u ng=38 ad=36.1p as=37.6p pd=204.44u ps=215.04u
Cw_pulse3 P3 0 50f
Xdrv3_1 P3 D3_1 VDD 0 swdrv
Rw_g3_1 D3_1 G3_1 5
Cw_g3_1 G3_1 0 30f
XMsw3_1 0 G3_1 0 0 sg13_lv_nmos w=190u l=0.13u ng=38 ad=36.1p as=37.6p pd=204.44u ps=215.04u
Xdrv3_2 P3 D3_2 VDD 0 swdrv
Rw_g3_2 D3_2 G3_2 5
Cw_g3_2 G3_2 0 30f
XMsw3_2 0 G3_2 0 0 sg13_lv_nmos w=190u l=0.13u ng=38 ad=36.1p as=37.6p pd=204.44u ps=215.04u
Xdrv3_3 P3 D3_3 VDD 0 swdrv
Rw_g3_3 D3_3 G3_3 5
Cw_g3_3 G3_3 0 30f
XMsw3_3 0 G3_3 0 0 sg13_lv_nmos w=190u l=0.13u ng=38 ad=36.1p as=37.6p pd=204.44u ps=215.04u
Cw_pulse4 P4 0 50f
Xdrv4_1 P4 D4_1 VDD 0 swdrv
Rw_g4_1 D4_1 G4_1 5
Cw_g4_1 G4_1 0 30f
XMsw4_1 0 G4_1 0 0 sg13_lv_nmos w=190u l=0.13u ng=38 ad=36.1p as=37.6p pd=204.44u ps=215.04u
Xdrv4_2 P4 D4_2 VDD 0 swdrv
Rw_g4_2 D4_2 G4_2 5
Cw_g4_2 G4_2 0 30f
XMsw4_2 0 G4_2 0 0 sg13_lv_nmos w=190u l=0.13u ng=38 ad=36.1p as=37.6p pd=204.44u ps=215.04u
Xdrv4_3 P4 D4_3 VDD 0 swdrv
Rw_g4_3 D4_3 G4_3 5
Cw_g4_3 G4_3 0 30f
XMsw4_3 0 G4_3 0 0 sg13_lv_nmos w=190u l=0.13u ng=38 ad=36.1p as=37.6p pd=204.44u ps=215.04u
Cw_pulse5 P5 0 50f
Xdrv5_1 P5 D5_1 VDD 0 swdrv
Rw_g5_1 D5_1 G5_1 5
Cw_g5_1 G5_1 0 30f
XMsw5_1 0 G5_1 0 0 sg13_lv_nmos w=190u l=0.13u ng=38 ad=36.1p as=37.6p pd=204.44u ps=215.04u
Xdrv5_2 P5 D5_2 VDD 0 swdrv
Rw_g5_2 D5_2 G5_2 5
Cw_g5_2 G5_2 0 30f
XMsw5_2 0 G5_2 0 0 sg13_lv_nmos w=190u l=0.13u ng=38 ad=36.1p as=37.6p pd=204.44u ps=215.04u
Xdrv5_3 P5 D5_3 VDD 0 swdrv
Rw_g5_3 D5_3 G5_3 5
Cw_g5_3 G5_3 0 30f
XMsw5_3 0 G5_3 0 0 sg13_lv_nmos w=190u l=0.13u ng=38 ad=36.1p as=37.6p pd=204.44u ps=215.04u
Cw_pulse6 P6 0 50f
Xdrv6_1 P6 D6_1 VDD 0 swdrv
Rw_g6_1 D6_1 G6_1 5
Cw_g6_1 G6_1 0 30f
XMsw6_1 0 G6_1 0 0 sg13_lv_nmos w=190u l=0.13u ng=38 ad=36.1p as=37.6p pd=204.44u ps=215.04u
Xdrv6_2 P6 D6_2 VDD 0 swdrv
Rw_g6_2 D6_2 G6_2 5
Cw_g6_2 G6_2 0 30f
XMsw6_2 0 G6_2 0 0 sg13_lv_nmos w=190u l=0.13u ng=38 ad=36.1p as=37.6p pd=204.44u ps=215.04u
Xdrv6_3 P6 D6_3 VDD 0 swdrv
Rw_g6_3 D6_3 G6_3 5
Cw_g6_3 G6_3 0 30f
XMsw6_3 0 G6_3 0 0 sg13_lv_nmos w=190u l=0.13u ng=38 ad=36.1p as=37.6p pd=204.44u ps=215.04u
Cw_pulse7 P7 0 50f
Xdrv7_1 P7 D7_1 VDD 0 swdrv
Rw_g7_1 D7_1 G7_1 5
Cw_g7_1 G7_1 0 30f
XMsw7_1 0 G7_1 0 0 sg13_lv_nmos w=190u l=0.13u ng=38 ad=36.1p as=37.6p pd=204.44u ps=215.04u
Xdrv7_2 P7 D7_2 VDD 0 swdrv
Rw_g7_2 D7_2 G7_2 5
Cw_g7_2 G7_2 0 30f
XMsw7_2 0 G7_2 0 0 sg13_lv_nmos w=190u l=0.13u ng=38 ad=36.1p as=37.6p pd=204.44u ps=215.04u
Xdrv7_3 P7 D7_3 VDD 0 swdrv
Rw_g7_3 D7_3 G7_3 5
Cw_g7_3 G7_3 0 30f
XMsw7_3 0 G7_3 0 0 sg13_lv_nmos w=190u l=0.13u ng=38 ad=36.1p as=37.6p pd=204.44u ps=215.04u

* Each rotation runs 7.6 ns: the counter's first states and the generator's first captures settle
* within 2.6 ns (nonoverlap_tb at every corner), and benches/slots.py reads the two revolutions
* from 2.6 ns on: the gaps at the gates (0.3 V), the gate edges, the least slack of every flip-flop and
* the generator's supply power.
.control
set num_threads=1
save v(vdd) v(g0_1) v(g1_1) v(g2_1) v(g3_1) v(g4_1) v(g5_1) v(g6_1) v(g7_1) v(p0) v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(p7) v(xdut.ckr) v(xdut.xslot0.xc) v(xdut.xslot1.xc) v(xdut.xslot2.xc) v(xdut.xslot3.xc) v(xdut.xslot4.xc) v(xdut.xslot5.xc) v(xdut.xslot6.xc) v(xdut.xslot7.xc) v(xdut.xslot0.yc) v(xdut.xslot1.yc) v(xdut.xslot2.yc) v(xdut.xslot3.yc) v(xdut.xslot4.yc) v(xdut.xslot5.yc) v(xdut.xslot6.yc) v(xdut.xslot7.yc) v(xdut.xslot0.xt) v(xdut.xslot1.xt) v(xdut.xslot2.xt) v(xdut.xslot3.xt) v(xdut.xslot4.xt) v(xdut.xslot5.xt) v(xdut.xslot6.xt) v(xdut.xslot7.xt) vpulse#branch
foreach dir 0 1
  if $dir = 1
    alter vdir dc = $vsup
  end
  tran 1p 7.6n 2.6n 5p uic
  let vs = v(vdd)[0]
  set vsup = "$&vs"
  linearize v(g0_1) v(g1_1) v(g2_1) v(g3_1) v(g4_1) v(g5_1) v(g6_1) v(g7_1) v(p0) v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(p7) v(xdut.ckr) v(xdut.xslot0.xc) v(xdut.xslot1.xc) v(xdut.xslot2.xc) v(xdut.xslot3.xc) v(xdut.xslot4.xc) v(xdut.xslot5.xc) v(xdut.xslot6.xc) v(xdut.xslot7.xc) v(xdut.xslot0.yc) v(xdut.xslot1.yc) v(xdut.xslot2.yc) v(xdut.xslot3.yc) v(xdut.xslot4.yc) v(xdut.xslot5.yc) v(xdut.xslot6.yc) v(xdut.xslot7.yc) v(xdut.xslot0.xt) v(xdut.xslot1.xt) v(xdut.xslot2.xt) v(xdut.xslot3.xt) v(xdut.xslot4.xt) v(xdut.xslot5.xt) v(xdut.xslot6.xt) v(xdut.xslot7.xt) vpulse#branch
  set wr_singlescale
  set wr_vecnames
  if $dir = 0
    wrdata slots0.txt v(g0_1) v(g1_1) v(g2_1) v(g3_1) v(g4_1) v(g5_1) v(g6_1) v(g7_1) v(p0) v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(p7) v(xdut.ckr) v(xdut.xslot0.xc) v(xdut.xslot1.xc) v(xdut.xslot2.xc) v(xdut.xslot3.xc) v(xdut.xslot4.xc) v(xdut.xslot5.xc) v(xdut.xslot6.xc) v(xdut.xslot7.xc) v(xdut.xslot0.yc) v(xdut.xslot1.yc) v(xdut.xslot2.yc) v(xdut.xslot3.yc) v(xdut.xslot4.yc) v(xdut.xslot5.yc) v(xdut.xslot6.yc) v(xdut.xslot7.yc) v(xdut.xslot0.xt) v(xdut.xslot1.xt) v(xdut.xslot2.xt) v(xdut.xslot3.xt) v(xdut.xslot4.xt) v(xdut.xslot5.xt) v(xdut.xslot6.xt) v(xdut.xslot7.xt) vpulse#branch
  else
    wrdata slots1.txt v(g0_1) v(g1_1) v(g2_1) v(g3_1) v(g4_1) v(g5_1) v(g6_1) v(g7_1) v(p0) v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(p7) v(xdut.ckr) v(xdut.xslot0.xc) v(xdut.xslot1.xc) v(xdut.xslot2.xc) v(xdut.xslot3.xc) v(xdut.xslot4.xc) v(xdut.xslot5.xc) v(xdut.xslot6.xc) v(xdut.xslot7.xc) v(xdut.xslot0.yc) v(xdut.xslot1.yc) v(xdut.xslot2.yc) v(xdut.xslot3.yc) v(xdut.xslot4.yc) v(xdut.xslot5.yc) v(xdut.xslot6.yc) v(xdut.xslot7.yc) v(xdut.xslot0.xt) v(xdut.xslot1.xt) v(xdut.xslot2.xt) v(xdut.xslot3.xt) v(xdut.xslot4.xt) v(xdut.xslot5.xt) v(xdut.xslot6.xt) v(xdut.xslot7.xt) vpulse#branch
  end
  rusage time
end
.endc
.end
