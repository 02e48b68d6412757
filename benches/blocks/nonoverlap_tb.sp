nonoverlap bench: the counter, the slot pulse generator and three loaded drivers on each slot pulse
.include ../../circuit/johnson.sp
.include ../../circuit/nonoverlap.sp
.include ../../circuit/swdrv.sp

Vsupply VDD 0 {vdd}
Vpulse VDDP 0 {vdd}
Vdir DIRS 0 0
Rdir DIRS DIR 10k
Ven ENS 0 {vdd}
Ren ENS EN 10k

* clock, a pulse source into three kit inverters, about 22 ps edges at tt as from clkbuf
Vck ck_source 0 pulse({vdd} 0 0.3n 15p 15p 141.25p 312.5p)
XMck1_n ck1 ck_source 0 0 sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u
XMck1_p ck1 ck_source VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
XMck2_n ck2 ck1 0 0 sg13_lv_nmos w=6u l=0.13u ng=4 ad=1.14p as=1.65p pd=6.76u ps=9.84u
XMck2_p ck2 ck1 VDD VDD sg13_lv_pmos w=12u l=0.13u ng=4 ad=2.28p as=3.3p pd=13.52u ps=17.04u
XMck3_n CK ck2 0 0 sg13_lv_nmos w=16u l=0.13u ng=8 ad=3.04p as=3.76p pd=19.04u ps=23.4u
XMck3_p CK ck2 VDD VDD sg13_lv_pmos w=32u l=0.13u ng=8 ad=6.08p as=7.52p pd=33.52u ps=38.7u
Cw_ck CK 0 30f ; 200 um

* the counter and its phase wires as in carotor.sp, with the control logic's clock buffer on PH0 and
* its dummy on PH4, so that the counter's share of the gap's spread is in this bench
Vcounter VDDC 0 {vdd}
Xcounter CK PH0 PH1 PH2 PH3 PH4 PH5 PH6 PH7 VDDC 0 johnson
Cw_ph0 PH0 0 30f
Cw_ph1 PH1 0 20f
Cw_ph2 PH2 0 20f
Cw_ph3 PH3 0 20f
Cw_ph4 PH4 0 30f
Cw_ph5 PH5 0 20f
Cw_ph6 PH6 0 20f
Cw_ph7 PH7 0 20f

Xdut PH0 PH1 PH2 PH3 PH4 PH5 PH6 PH7 DIR EN P0 P1 P2 P3 P4 P5 P6 P7 VDDP 0 nonoverlap

* pulse wires, three drivers each, gate lines and switches
Cw_pulse0 P0 0 50f
Xdrv0_1 P0 D0_1 VDD 0 swdrv
Rw_g0_1 D0_1 GM0 5
Cw_g0_1 GM0 0 30f
XMsw0_1 0 GM0 0 0 sg13_lv_nmos w=190u l=0.13u ng=38 ad=36.1p as=37.6p pd=204.44u ps=215.04u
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
Rw_g1_1 D1_1 GM1 5
Cw_g1_1 GM1 0 30f
XMsw1_1 0 GM1 0 0 sg13_lv_nmos w=190u l=0.13u ng=38 ad=36.1p as=37.6p pd=204.44u ps=215.04u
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
Rw_g2_1 D2_1 GM2 5
Cw_g2_1 GM2 0 30f
XMsw2_1 0 GM2 0 0 sg13_lv_nmos w=190u l=0.13u ng=38 ad=36.1p as=37.6p pd=204.44u ps=215.04u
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
Rw_g3_1 D3_1 GM3 5
Cw_g3_1 GM3 0 30f
XMsw3_1 0 GM3 0 0 sg13_lv_nmos w=190u l=0.13u ng=38 ad=36.1p as=37.6p pd=204.44u ps=215.04u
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
Rw_g4_1 D4_1 GM4 5
Cw_g4_1 GM4 0 30f
XMsw4_1 0 GM4 0 0 sg13_lv_nmos w=190u l=0.13u ng=38 ad=36.1p as=37.6p pd=204.44u ps=215.04u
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
Rw_g5_1 D5_1 GM5 5
Cw_g5_1 GM5 0 30f
XMsw5_1 0 GM5 0 0 sg13_lv_nmos w=190u l=0.13u ng=38 ad=36.1p as=37.6p pd=204.44u ps=215.04u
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
Rw_g6_1 D6_1 GM6 5
Cw_g6_1 GM6 0 30f
XMsw6_1 0 GM6 0 0 sg13_lv_nmos w=190u l=0.13u ng=38 ad=36.1p as=37.6p pd=204.44u ps=215.04u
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
Rw_g7_1 D7_1 GM7 5
Cw_g7_1 GM7 0 30f
XMsw7_1 0 GM7 0 0 sg13_lv_nmos w=190u l=0.13u ng=38 ad=36.1p as=37.6p pd=204.44u ps=215.04u
Xdrv7_2 P7 D7_2 VDD 0 swdrv
Rw_g7_2 D7_2 G7_2 5
Cw_g7_2 G7_2 0 30f
XMsw7_2 0 G7_2 0 0 sg13_lv_nmos w=190u l=0.13u ng=38 ad=36.1p as=37.6p pd=204.44u ps=215.04u
Xdrv7_3 P7 D7_3 VDD 0 swdrv
Rw_g7_3 D7_3 G7_3 5
Cw_g7_3 G7_3 0 30f
XMsw7_3 0 G7_3 0 0 sg13_lv_nmos w=190u l=0.13u ng=38 ad=36.1p as=37.6p pd=204.44u ps=215.04u

.control
set num_threads=1
save p0 p1 p2 p3 p4 p5 p6 p7 gm0 gm1 gm2 gm3 gm4 gm5 gm6 gm7 vpulse#branch vdd

* forward, then reversed, each from every node at 0 V: the counter corrects itself within a few
* clocks, and the operating point of a counter in a cycle does not always converge at ss_cold
foreach dir 0 1
  if $dir = 1
    alter vdir dc = $&vs
  end
  tran 5p 7.7n uic
  let vs = v(vdd)[0]
  let vh = 0.5*vs
  let vl = 0.3
  let gates = vector(8)
  let pulses = vector(8)
  let rises = vector(8)
  let falls = vector(8)
  let v10 = 0.1*vs
  let v90 = 0.9*vs

  * one boundary a slot in the third period, previous gate falling to next gate rising
  foreach k 0 1 2 3 4 5 6 7
    if $dir = 0
      let kn = ($k+1)%8
    else
      let kn = ($k+7)%8
    end
    meas tran tfall when v(gm$k)=$&vl fall=1 td=5n
    let tfrom = tfall - 150p
    meas tran trise when v(gm$&kn)=$&vl rise=1 td=$&tfrom
    let gates[$k] = (trise - tfall)*1e12
    if $dir = 0
      let gap_fwd_b{$k}_ps = gates[$k]
      print gap_fwd_b{$k}_ps
    else
      let gap_rev_b{$k}_ps = gates[$k]
      print gap_rev_b{$k}_ps
    end
    meas tran tfall when v(p$k)=$&vh fall=1 td=5n
    let tfrom = tfall - 150p
    meas tran trise when v(p$&kn)=$&vh rise=1 td=$&tfrom
    let pulses[$k] = (trise - tfall)*1e12

    * slot pulse edges, 10 to 90 %
    meas tran tlow when v(p$k)=$&v10 rise=1 td=5n
    meas tran thigh when v(p$k)=$&v90 rise=1 td=5n
    let rises[$k] = (thigh - tlow)*1e12
    meas tran thigh when v(p$k)=$&v90 fall=1 td=5n
    meas tran tlow when v(p$k)=$&v10 fall=1 td=5n
    let falls[$k] = (tlow - thigh)*1e12
  end
  meas tran ipulse avg i(vpulse) from=5n to=7.5n
  let power_mw = -ipulse*vs*1e3

  if $dir = 0
    let gap_fwd_min_ps = vecmin(gates)
    let gap_fwd_max_ps = vecmax(gates)
    let pulse_gap_fwd_ps = vecmin(pulses)
    let power_fwd_mw = power_mw
    let pulse_rise_ps = vecmax(rises)
    let pulse_fall_ps = vecmax(falls)
    print gap_fwd_min_ps gap_fwd_max_ps pulse_gap_fwd_ps power_fwd_mw pulse_rise_ps pulse_fall_ps
  else
    let gap_rev_min_ps = vecmin(gates)
    let gap_rev_max_ps = vecmax(gates)
    let pulse_gap_rev_ps = vecmin(pulses)
    let power_rev_mw = power_mw
    print gap_rev_min_ps gap_rev_max_ps pulse_gap_rev_ps power_rev_mw
  end
end
.endc
.end
