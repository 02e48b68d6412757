Drawn core insertion loss, port 1 to 2 at 210 MHz
.include ../circuit/sc_core.sp
.include ../circuit/swdrv.sp

Vsupply vdd 0 {vdd}

* slot pulses
* Each corner's edges (10 to 90 %) and gap (between VDD/2 crossings) are those of the slot pulses
* in the nonoverlap_tb circuit (schematic, 2026-12-20, with the sliced generator), the largest edge
* and least gap of the eight pulses. Pulse k crosses VDD/2 rising at k slots plus half the
* gap and falling one slot later less half the gap.
.param slot=312.5p start=1n rise=67p fall=46p gap=22p
.param ramp_rise={rise/0.8} ramp_fall={fall/0.8} width={slot-gap-ramp_rise/2-ramp_fall/2}
Vp0 p0 0 pulse(0 {vdd} {start+0*slot+gap/2-ramp_rise/2} {ramp_rise} {ramp_fall} {width} {8*slot})
Vp1 p1 0 pulse(0 {vdd} {start+1*slot+gap/2-ramp_rise/2} {ramp_rise} {ramp_fall} {width} {8*slot})
Vp2 p2 0 pulse(0 {vdd} {start+2*slot+gap/2-ramp_rise/2} {ramp_rise} {ramp_fall} {width} {8*slot})
Vp3 p3 0 pulse(0 {vdd} {start+3*slot+gap/2-ramp_rise/2} {ramp_rise} {ramp_fall} {width} {8*slot})
Vp4 p4 0 pulse(0 {vdd} {start+4*slot+gap/2-ramp_rise/2} {ramp_rise} {ramp_fall} {width} {8*slot})
Vp5 p5 0 pulse(0 {vdd} {start+5*slot+gap/2-ramp_rise/2} {ramp_rise} {ramp_fall} {width} {8*slot})
Vp6 p6 0 pulse(0 {vdd} {start+6*slot+gap/2-ramp_rise/2} {ramp_rise} {ramp_fall} {width} {8*slot})
Vp7 p7 0 pulse(0 {vdd} {start+7*slot+gap/2-ramp_rise/2} {ramp_rise} {ramp_fall} {width} {8*slot})

* drivers, port p of layer k on pulse k + o_p, o = 0, 3, 6
Xdrv1_0 p0 d1_0 vdd 0 swdrv
Xdrv1_1 p1 d1_1 vdd 0 swdrv
Xdrv1_2 p2 d1_2 vdd 0 swdrv
Xdrv1_3 p3 d1_3 vdd 0 swdrv
Xdrv1_4 p4 d1_4 vdd 0 swdrv
Xdrv1_5 p5 d1_5 vdd 0 swdrv
Xdrv1_6 p6 d1_6 vdd 0 swdrv
Xdrv1_7 p7 d1_7 vdd 0 swdrv
Xdrv2_0 p3 d2_0 vdd 0 swdrv
Xdrv2_1 p4 d2_1 vdd 0 swdrv
Xdrv2_2 p5 d2_2 vdd 0 swdrv
Xdrv2_3 p6 d2_3 vdd 0 swdrv
Xdrv2_4 p7 d2_4 vdd 0 swdrv
Xdrv2_5 p0 d2_5 vdd 0 swdrv
Xdrv2_6 p1 d2_6 vdd 0 swdrv
Xdrv2_7 p2 d2_7 vdd 0 swdrv
Xdrv3_0 p6 d3_0 vdd 0 swdrv
Xdrv3_1 p7 d3_1 vdd 0 swdrv
Xdrv3_2 p0 d3_2 vdd 0 swdrv
Xdrv3_3 p1 d3_3 vdd 0 swdrv
Xdrv3_4 p2 d3_4 vdd 0 swdrv
Xdrv3_5 p3 d3_5 vdd 0 swdrv
Xdrv3_6 p4 d3_6 vdd 0 swdrv
Xdrv3_7 p5 d3_7 vdd 0 swdrv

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

* The corner is told by its temperature and supply, read back from an operating point. ff_cold and
* sf_cold share both, so both get sf_cold's figures, the slower pair (ff_cold: 46.7, 32.7 and 26.3 ps).
* An unknown corner writes no data, so the post script fails.
Btemperature temperature 0 v=temper
.control
set num_threads=1
op
let celsius = v(temperature)
let supply = v(vdd)
let known = 0
if abs(celsius - 27) < 1
  alterparam rise = 66.7p
  alterparam fall = 45.7p
  alterparam gap = 22.4p
  let known = 1
end
if abs(celsius - 125) < 1
  alterparam rise = 99.5p
  alterparam fall = 69.8p
  alterparam gap = 20.4p
  let known = 1
end
if abs(celsius + 40) < 1
  if abs(supply - 1.08) < 0.01
    alterparam rise = 87.5p
    alterparam fall = 61.9p
    alterparam gap = 30.1p
    let known = 1
  end
  if abs(supply - 1.32) < 0.01
    alterparam rise = 50.1p
    alterparam fall = 37.6p
    alterparam gap = 25.3p
    let known = 1
  end
end
if known = 1
  reset
  save v(src1) v(out2)
  tran 10p 110n 10n
  linearize v(src1) v(out2)
  set wr_singlescale
  set wr_vecnames
  wrdata core_ports.txt v(src1) v(out2)
else
  echo core_sp: no pulse figures for this temperature and supply
end
rusage time
.endc
.end
