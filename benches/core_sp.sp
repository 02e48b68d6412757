Drawn core insertion loss, port 1 to 2 at 210 MHz, driven through the counter, pulse generator and drivers
.include ../circuit/sc_core.sp
.include ../circuit/swdrv.sp
.include ../circuit/johnson.sp
.include ../circuit/nonoverlap.sp

Vsupply vdd 0 {vdd}
Ven en_source 0 pwl(0 0 0.2n 0 0.25n {vdd})
Ren en_source en 1k
Vdir dir_source 0 0
Rdir dir_source dir 1k

* clock, a pulse source into three kit inverters, about 22 ps edges at tt as from clkbuf
Vck ck_source 0 pulse({vdd} 0 0.3n 15p 15p 141.25p 312.5p)
XMck1_n ck1 ck_source 0 0 sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u
XMck1_p ck1 ck_source vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
XMck2_n ck2 ck1 0 0 sg13_lv_nmos w=6u l=0.13u ng=4 ad=1.14p as=1.65p pd=6.76u ps=9.84u
XMck2_p ck2 ck1 vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4 ad=2.28p as=3.3p pd=13.52u ps=17.04u
XMck3_n CK ck2 0 0 sg13_lv_nmos w=16u l=0.13u ng=8 ad=3.04p as=3.76p pd=19.04u ps=23.4u
XMck3_p CK ck2 vdd vdd sg13_lv_pmos w=32u l=0.13u ng=8 ad=6.08p as=7.52p pd=33.52u ps=38.7u
Cw_ck CK 0 30f ; 200 um

* counter with its phase wires
Xcounter CK PH0 PH1 PH2 PH3 PH4 PH5 PH6 PH7 vdd 0 johnson
Cw_ph0 PH0 0 30f ; 130 um and the control logic's clock
Cw_ph1 PH1 0 20f ; 130 um
Cw_ph2 PH2 0 20f ; 130 um
Cw_ph3 PH3 0 20f ; 130 um
Cw_ph4 PH4 0 30f ; 130 um and its dummy
Cw_ph5 PH5 0 20f ; 130 um
Cw_ph6 PH6 0 20f ; 130 um
Cw_ph7 PH7 0 20f ; 130 um

* slot pulse generator as in carotor.sp
Xpulses ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 dir en P0 P1 P2 P3 P4 P5 P6 P7 vdd 0 nonoverlap
Cw_pulse0 P0 0 50f ; 330 um, three drivers
Cw_pulse1 P1 0 50f ; 330 um, three drivers
Cw_pulse2 P2 0 50f ; 330 um, three drivers
Cw_pulse3 P3 0 50f ; 330 um, three drivers
Cw_pulse4 P4 0 50f ; 330 um, three drivers
Cw_pulse5 P5 0 50f ; 330 um, three drivers
Cw_pulse6 P6 0 50f ; 330 um, three drivers
Cw_pulse7 P7 0 50f ; 330 um, three drivers

* drivers, port p of layer k on pulse k + o_p, o = 0, 3, 6
Xdrv1_0 P0 d1_0 vdd 0 swdrv
Xdrv1_1 P1 d1_1 vdd 0 swdrv
Xdrv1_2 P2 d1_2 vdd 0 swdrv
Xdrv1_3 P3 d1_3 vdd 0 swdrv
Xdrv1_4 P4 d1_4 vdd 0 swdrv
Xdrv1_5 P5 d1_5 vdd 0 swdrv
Xdrv1_6 P6 d1_6 vdd 0 swdrv
Xdrv1_7 P7 d1_7 vdd 0 swdrv
Xdrv2_0 P3 d2_0 vdd 0 swdrv
Xdrv2_1 P4 d2_1 vdd 0 swdrv
Xdrv2_2 P5 d2_2 vdd 0 swdrv
Xdrv2_3 P6 d2_3 vdd 0 swdrv
Xdrv2_4 P7 d2_4 vdd 0 swdrv
Xdrv2_5 P0 d2_5 vdd 0 swdrv
Xdrv2_6 P1 d2_6 vdd 0 swdrv
Xdrv2_7 P2 d2_7 vdd 0 swdrv
Xdrv3_0 P6 d3_0 vdd 0 swdrv
Xdrv3_1 P7 d3_1 vdd 0 swdrv
Xdrv3_2 P0 d3_2 vdd 0 swdrv
Xdrv3_3 P1 d3_3 vdd 0 swdrv
Xdrv3_4 P2 d3_4 vdd 0 swdrv
Xdrv3_5 P3 d3_5 vdd 0 swdrv
Xdrv3_6 P4 d3_6 vdd 0 swdrv
Xdrv3_7 P5 d3_7 vdd 0 swdrv

* gate lines and port buses, the drawn resistance at the core's pins as in carotor.sp
Rw_g1_0 d1_0 g1_0 2.1 tc1=3.4e-3
Rw_g1_1 d1_1 g1_1 2.1 tc1=3.4e-3
Rw_g1_2 d1_2 g1_2 2.1 tc1=3.4e-3
Rw_g1_3 d1_3 g1_3 2.1 tc1=3.4e-3
Rw_g1_4 d1_4 g1_4 2.1 tc1=3.4e-3
Rw_g1_5 d1_5 g1_5 2.1 tc1=3.4e-3
Rw_g1_6 d1_6 g1_6 2.1 tc1=3.4e-3
Rw_g1_7 d1_7 g1_7 2.1 tc1=3.4e-3
Rw_g2_0 d2_0 g2_0 3.7 tc1=3.4e-3
Rw_g2_1 d2_1 g2_1 3.7 tc1=3.4e-3
Rw_g2_2 d2_2 g2_2 3.7 tc1=3.4e-3
Rw_g2_3 d2_3 g2_3 3.7 tc1=3.4e-3
Rw_g2_4 d2_4 g2_4 3.7 tc1=3.4e-3
Rw_g2_5 d2_5 g2_5 3.7 tc1=3.4e-3
Rw_g2_6 d2_6 g2_6 3.7 tc1=3.4e-3
Rw_g2_7 d2_7 g2_7 3.7 tc1=3.4e-3
Rw_g3_0 d3_0 g3_0 5.2 tc1=3.4e-3
Rw_g3_1 d3_1 g3_1 5.2 tc1=3.4e-3
Rw_g3_2 d3_2 g3_2 5.2 tc1=3.4e-3
Rw_g3_3 d3_3 g3_3 5.2 tc1=3.4e-3
Rw_g3_4 d3_4 g3_4 5.2 tc1=3.4e-3
Rw_g3_5 d3_5 g3_5 5.2 tc1=3.4e-3
Rw_g3_6 d3_6 g3_6 5.2 tc1=3.4e-3
Rw_g3_7 d3_7 g3_7 5.2 tc1=3.4e-3
Rw_p1 pin1 bus1 0.1 tc1=3.4e-3
Rw_p2 pin2 bus2 0.1 tc1=3.4e-3
Rw_p3 pin3 bus3 0.1 tc1=3.4e-3

Xcore bus1 bus2 bus3 g1_0 g1_1 g1_2 g1_3 g1_4 g1_5 g1_6 g1_7 g2_0 g2_1 g2_2 g2_3 g2_4 g2_5 g2_6 g2_7 g3_0 g3_1 g3_2 g3_3 g3_4 g3_5 g3_6 g3_7 0 sc_core

* pads and package as in carotor.sp and package.inc
Cw_pad1 pin1 0 100f
Cw_pad2 pin2 0 100f
Cw_pad3 pin3 0 100f
Rbond1 bond1 pin1 0.5
Rbond2 bond2 pin2 0.5
Rbond3 bond3 pin3 0.5
Lbond1 out1 bond1 4n
Lbond2 out2 bond2 4n
Lbond3 out3 bond3 4n
Rterm1 src1 out1 50
Rterm2 0 out2 50
Rterm3 0 out3 50

* -20 dBm available at 210 MHz into port 1
Vtone src1 0 sin(0 0.0632456 210meg)

* The counter reaches its cycle and the pulses start within a few ns, and the window is the last
* 100 ns.
.control
set num_threads=1
save v(src1) v(out2)
tran 10p 110n 10n
linearize v(src1) v(out2)
set wr_singlescale
set wr_vecnames
wrdata core_ports.txt v(src1) v(out2)
rusage time
.endc
.end
