Carotor mode changes: rotation select while running and in standby, clock stop, 0 dBm in standby
.include ../circuit/carotor.sp

* supply bond wire
Vsupply supply 0 pwl(0 0 2n {vdd})
Lsupply supply vdd_wire 1n
Rsupply vdd_wire vdd 0.2

* clock, 0.3 V peak at each pin, stopped at 45 ns
* 45 ns is a whole number of clock periods, so both legs stop at a zero crossing.
Bclkp clkp_source 0 v=0.6*sin(2*pi*3.2g*time)*u(45n - time)
Rclkp clkp_source clkp 50
Bclkn clkn_source 0 v=-0.6*sin(2*pi*3.2g*time)*u(45n - time)
Rclkn clkn_source clkn 50

* mode sequence
* EN rises at 2 ns. DIR rises at 9 ns while running, which the control logic turns into a stop, a
* change of rotation and a restart. EN falls at 26 ns, DIR falls in standby at 26.5 ns and EN rises
* again at 34 ns, after DIR has passed the logic's three flip-flops. The clock stops at 45 ns with EN
* high, and EN falls at 47 ns with no clock.
Ven en_source 0 pwl(0 0 2n 0 2.1n {vdd} 26n {vdd} 26.1n 0 34n 0 34.1n {vdd} 47n {vdd} 47.1n 0)
Ren en_source en 1k
Vdir dir_source 0 pwl(0 0 9n 0 9.1n {vdd} 26.5n {vdd} 26.6n 0)
Rdir dir_source dir 1k

* ports, 0 dBm at 200 MHz into port 1 from 48 ns, in standby with the clock stopped
* 0.632 V of EMF behind 50 ohm is 1 mW available. The window from 50 to 70 ns holds four periods.
Vtone src1 0 sin(0 0.632456 200meg 48n)
Rterm1 src1 out1 50
Rterm2 0 out2 50
Rterm3 0 out3 50
Lbond1 out1 bond1 4n
Lbond2 out2 bond2 4n
Lbond3 out3 bond3 4n
Rbond1 bond1 pin1 0.5
Rbond2 bond2 pin2 0.5
Rbond3 bond3 pin3 0.5

Xdut pin1 pin2 pin3 clkp clkn dir en vdd 0 carotor

.ic v(xdut.xclkbuf.gate_p)={0.46*vdd} v(xdut.xclkbuf.gate_n)={0.46*vdd}

.control
set num_threads=1
set xtrtol=7
save v(src1) v(out1) v(out2) v(out3) v(xdut.run) v(xdut.dir_sel)
save v(xdut.g1_0) v(xdut.g1_1) v(xdut.g1_2) v(xdut.g1_3) v(xdut.g1_4) v(xdut.g1_5) v(xdut.g1_6) v(xdut.g1_7)
save v(xdut.g2_0) v(xdut.g2_1) v(xdut.g2_2) v(xdut.g2_3) v(xdut.g2_4) v(xdut.g2_5) v(xdut.g2_6) v(xdut.g2_7)
save v(xdut.g3_0) v(xdut.g3_1) v(xdut.g3_2) v(xdut.g3_3) v(xdut.g3_4) v(xdut.g3_5) v(xdut.g3_6) v(xdut.g3_7)
tran 2p 70n 0 10p uic
linearize
set wr_singlescale
set wr_vecnames
wrdata ports.txt v(src1) v(out1) v(out2) v(out3)
wrdata control.txt v(xdut.run) v(xdut.dir_sel)
wrdata gates.txt v(xdut.g1_0) v(xdut.g1_1) v(xdut.g1_2) v(xdut.g1_3) v(xdut.g1_4) v(xdut.g1_5) v(xdut.g1_6) v(xdut.g1_7) v(xdut.g2_0) v(xdut.g2_1) v(xdut.g2_2) v(xdut.g2_3) v(xdut.g2_4) v(xdut.g2_5) v(xdut.g2_6) v(xdut.g2_7) v(xdut.g3_0) v(xdut.g3_1) v(xdut.g3_2) v(xdut.g3_3) v(xdut.g3_4) v(xdut.g3_5) v(xdut.g3_6) v(xdut.g3_7)
rusage time
.endc
.end
