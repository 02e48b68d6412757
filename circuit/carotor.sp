* Carotor top level
.subckt carotor P1 P2 P3 CLKP CLKN DIR EN VDD VSS

* clock input and divider
Xclkbuf CLKP CLKN CK CKB VDD VSS clkbuf
Cw_ck CK VSS 30f ; 200 um
Cw_ckb CKB VSS 30f ; 200 um
Xjohnson CK PH0 PH1 PH2 PH3 PH4 PH5 PH6 PH7 VDD VSS johnson
Cw_ph0 PH0 VSS 20f ; 130 um
Cw_ph1 PH1 VSS 20f ; 130 um
Cw_ph2 PH2 VSS 20f ; 130 um
Cw_ph3 PH3 VSS 20f ; 130 um
Cw_ph4 PH4 VSS 20f ; 130 um
Cw_ph5 PH5 VSS 20f ; 130 um
Cw_ph6 PH6 VSS 20f ; 130 um
Cw_ph7 PH7 VSS 20f ; 130 um

* rotation control, rtl/ctrl.sv through d_cosim
* Every bridge's delay is given in the models below, since XSPICE would take 1 ns.
Actrl_in [PH0 EN DIR] [ph0_logic en_logic dir_logic] ctrl_input
Actrl [ph0_logic en_logic dir_logic] [run_logic dir_sel_early] ctrl_logic
Actrl_clear dir_sel_early dir_sel_logic ctrl_clear_gate
Actrl_out [run_logic dir_sel_logic] [RUN DIR_SEL] ctrl_output
Cctrl_ph0 PH0 VSS 10f ; the logic's clock buffer (sg13g2_buf_4, 3.7 fF) and its wire
* PH0 and PH4 are complements whose edges set the gaps at the 3-4 and 7-0 boundaries, so PH4 carries
* a dummy buffer of the same cell and wire.
Cctrl_ph4 PH4 VSS 10f ; dummy buffer and wire, matches PH0

* slot pulses
Xnonoverlap PH0 PH1 PH2 PH3 PH4 PH5 PH6 PH7 DIR_SEL RUN PULSE0 PULSE1 PULSE2 PULSE3 PULSE4 PULSE5 PULSE6 PULSE7 VDD VSS nonoverlap
Cw_pulse0 PULSE0 VSS 50f ; 330 um, three drivers
Cw_pulse1 PULSE1 VSS 50f ; 330 um, three drivers
Cw_pulse2 PULSE2 VSS 50f ; 330 um, three drivers
Cw_pulse3 PULSE3 VSS 50f ; 330 um, three drivers
Cw_pulse4 PULSE4 VSS 50f ; 330 um, three drivers
Cw_pulse5 PULSE5 VSS 50f ; 330 um, three drivers
Cw_pulse6 PULSE6 VSS 50f ; 330 um, three drivers
Cw_pulse7 PULSE7 VSS 50f ; 330 um, three drivers

* switch drivers, port p of layer k on pulse k + o_p
Xdrv1_0 PULSE0 D1_0 VDD VSS swdrv
Xdrv1_1 PULSE1 D1_1 VDD VSS swdrv
Xdrv1_2 PULSE2 D1_2 VDD VSS swdrv
Xdrv1_3 PULSE3 D1_3 VDD VSS swdrv
Xdrv1_4 PULSE4 D1_4 VDD VSS swdrv
Xdrv1_5 PULSE5 D1_5 VDD VSS swdrv
Xdrv1_6 PULSE6 D1_6 VDD VSS swdrv
Xdrv1_7 PULSE7 D1_7 VDD VSS swdrv
Xdrv2_0 PULSE3 D2_0 VDD VSS swdrv
Xdrv2_1 PULSE4 D2_1 VDD VSS swdrv
Xdrv2_2 PULSE5 D2_2 VDD VSS swdrv
Xdrv2_3 PULSE6 D2_3 VDD VSS swdrv
Xdrv2_4 PULSE7 D2_4 VDD VSS swdrv
Xdrv2_5 PULSE0 D2_5 VDD VSS swdrv
Xdrv2_6 PULSE1 D2_6 VDD VSS swdrv
Xdrv2_7 PULSE2 D2_7 VDD VSS swdrv
Xdrv3_0 PULSE6 D3_0 VDD VSS swdrv
Xdrv3_1 PULSE7 D3_1 VDD VSS swdrv
Xdrv3_2 PULSE0 D3_2 VDD VSS swdrv
Xdrv3_3 PULSE1 D3_3 VDD VSS swdrv
Xdrv3_4 PULSE2 D3_4 VDD VSS swdrv
Xdrv3_5 PULSE3 D3_5 VDD VSS swdrv
Xdrv3_6 PULSE4 D3_6 VDD VSS swdrv
Xdrv3_7 PULSE5 D3_7 VDD VSS swdrv

* gate lines
* Drawn resistance of each row at 27 C (layout/sc_core.py prints it): the Metal2 line from the core's
* bottom edge, the Metal1 stub into the switch and a third of the 1 um Metal1 bar along its fingers.
* The lines' capacitance comes with the extracted core.
Rw_g1_0 D1_0 G1_0 2.1 tc1=3.4e-3 ; 12.6 um x 2 um Metal2, 7.5 um and 19.7 um x 1 um Metal1
Rw_g1_1 D1_1 G1_1 2.1 tc1=3.4e-3 ; 12.6 um x 2 um Metal2, 7.5 um and 19.7 um x 1 um Metal1
Rw_g1_2 D1_2 G1_2 2.1 tc1=3.4e-3 ; 12.6 um x 2 um Metal2, 7.5 um and 19.7 um x 1 um Metal1
Rw_g1_3 D1_3 G1_3 2.1 tc1=3.4e-3 ; 12.6 um x 2 um Metal2, 7.5 um and 19.7 um x 1 um Metal1
Rw_g1_4 D1_4 G1_4 2.1 tc1=3.4e-3 ; 12.6 um x 2 um Metal2, 7.5 um and 19.7 um x 1 um Metal1
Rw_g1_5 D1_5 G1_5 2.1 tc1=3.4e-3 ; 12.6 um x 2 um Metal2, 7.5 um and 19.7 um x 1 um Metal1
Rw_g1_6 D1_6 G1_6 2.1 tc1=3.4e-3 ; 12.6 um x 2 um Metal2, 7.5 um and 19.7 um x 1 um Metal1
Rw_g1_7 D1_7 G1_7 2.1 tc1=3.4e-3 ; 12.6 um x 2 um Metal2, 7.5 um and 19.7 um x 1 um Metal1
Rw_g2_0 D2_0 G2_0 3.7 tc1=3.4e-3 ; 55.4 um x 2 um Metal2, 5.0 um and 19.7 um x 1 um Metal1
Rw_g2_1 D2_1 G2_1 3.7 tc1=3.4e-3 ; 55.4 um x 2 um Metal2, 5.0 um and 19.7 um x 1 um Metal1
Rw_g2_2 D2_2 G2_2 3.7 tc1=3.4e-3 ; 55.4 um x 2 um Metal2, 5.0 um and 19.7 um x 1 um Metal1
Rw_g2_3 D2_3 G2_3 3.7 tc1=3.4e-3 ; 55.4 um x 2 um Metal2, 5.0 um and 19.7 um x 1 um Metal1
Rw_g2_4 D2_4 G2_4 3.7 tc1=3.4e-3 ; 55.4 um x 2 um Metal2, 5.0 um and 19.7 um x 1 um Metal1
Rw_g2_5 D2_5 G2_5 3.7 tc1=3.4e-3 ; 55.4 um x 2 um Metal2, 5.0 um and 19.7 um x 1 um Metal1
Rw_g2_6 D2_6 G2_6 3.7 tc1=3.4e-3 ; 55.4 um x 2 um Metal2, 5.0 um and 19.7 um x 1 um Metal1
Rw_g2_7 D2_7 G2_7 3.7 tc1=3.4e-3 ; 55.4 um x 2 um Metal2, 5.0 um and 19.7 um x 1 um Metal1
Rw_g3_0 D3_0 G3_0 5.3 tc1=3.4e-3 ; 98.1 um x 2 um Metal2, 2.5 um and 19.7 um x 1 um Metal1
Rw_g3_1 D3_1 G3_1 5.3 tc1=3.4e-3 ; 98.1 um x 2 um Metal2, 2.5 um and 19.7 um x 1 um Metal1
Rw_g3_2 D3_2 G3_2 5.3 tc1=3.4e-3 ; 98.1 um x 2 um Metal2, 2.5 um and 19.7 um x 1 um Metal1
Rw_g3_3 D3_3 G3_3 5.3 tc1=3.4e-3 ; 98.1 um x 2 um Metal2, 2.5 um and 19.7 um x 1 um Metal1
Rw_g3_4 D3_4 G3_4 5.3 tc1=3.4e-3 ; 98.1 um x 2 um Metal2, 2.5 um and 19.7 um x 1 um Metal1
Rw_g3_5 D3_5 G3_5 5.3 tc1=3.4e-3 ; 98.1 um x 2 um Metal2, 2.5 um and 19.7 um x 1 um Metal1
Rw_g3_6 D3_6 G3_6 5.3 tc1=3.4e-3 ; 98.1 um x 2 um Metal2, 2.5 um and 19.7 um x 1 um Metal1
Rw_g3_7 D3_7 G3_7 5.3 tc1=3.4e-3 ; 98.1 um x 2 um Metal2, 2.5 um and 19.7 um x 1 um Metal1

* core and pads
* Each bus is 8 um of Metal5 and TopMetal1 in parallel, fed at the row's centre. Its eight taps
* lie 11 to 116 um from the feed, 63 um on average, which is 0.12 ohm at 27 C.
Rw_p1 P1 BUS1 0.12 tc1=3.4e-3 ; 63 um x 8 um bus, mean of the taps
Rw_p2 P2 BUS2 0.12 tc1=3.4e-3 ; 63 um x 8 um bus, mean of the taps
Rw_p3 P3 BUS3 0.12 tc1=3.4e-3 ; 63 um x 8 um bus, mean of the taps
Xcore BUS1 BUS2 BUS3 G1_0 G1_1 G1_2 G1_3 G1_4 G1_5 G1_6 G1_7 G2_0 G2_1 G2_2 G2_3 G2_4 G2_5 G2_6 G2_7 G3_0 G3_1 G3_2 G3_3 G3_4 G3_5 G3_6 G3_7 VSS sc_core
Cw_pad1 P1 VSS 100f ; pad
Cw_pad2 P2 VSS 100f ; pad
Cw_pad3 P3 VSS 100f ; pad

* supply decoupling
* The 1 nH supply wire rings with any plain capacitor, so most of the decoupling sits behind a
* damping resistor (supply Q about 2). The kit's gate capacitance is 0.635 pF per 10 x 5 um finger
* at 1.2 V and tt.
XMdec VSS VDD VSS VSS sg13_lv_nmos w=10u l=5u ng=1 m=189 ad=3.4p as=3.4p pd=20.68u ps=20.68u ; 120 pF beside the drivers, carries each slot's burst
XRdamp VDD VDD_DAMP VSS rsil w=20u l=5u ; 2.2 ohm, damps the wire against the bank below
XMdec_damp VSS VDD_DAMP VSS VSS sg13_lv_nmos w=10u l=5u ng=1 m=433 ad=3.4p as=3.4p pd=20.68u ps=20.68u ; 275 pF

.ends carotor

* control logic models
* The logic runs as ctrl.sv compiled by Verilator (make cosim), which starts afresh in every run of
* a deck. Icarus's engine runs only once in an ngspice process, and several benches run more than once.
* Any XSPICE device makes ngspice cut trtol from 7 to 1 for the whole circuit, which doubled the
* S-parameter run (17.7 against 8.7 CPU-minutes, sp_fwd_p1 at tt) and moved its figures by 0.04 dB at
* most, so every deck sets xtrtol=7 back.
* The flip-flops' clock to output is about 0.25 to 0.3 ns at tt with 25 to 40 fF (the kit's
* sg13g2_dfrbp_1), and an output buffer drives the pulse generator's 80 fF of EN gates in about 0.1 ns.
.model ctrl_input adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=20p fall_delay=20p)
.model ctrl_logic d_cosim simulation="$ROOT/build/rtl/ctrl.so" delay=0.3n
* dir_sel is cleared through a gate that decodes run, so it falls a gate delay behind run on entering
* standby, which the RTL model gives as one instant.
.model ctrl_clear_gate d_buffer(rise_delay=0.1n fall_delay=0.1n)
.model ctrl_output dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p)
