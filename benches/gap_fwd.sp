Carotor gaps and edges at the 24 switch gates, forward rotation
.include ../circuit/carotor.sp
.param dir_level=0
.include package.inc
Vquiet1 src1 0 0
Vquiet2 src2 0 0
Vquiet3 src3 0 0

* The supply ramp, the clock buffer and the counter settle for 15 ns, then two whole revolutions are
* written on a 1 ps grid. By then every figure is within 0.3 ps of its value at 40 ns at every corner
* but ss_cold, where the clock buffer's slow self-bias still moves the gaps by about 1 ps (gap_fwd at
* each corner, schematic).
* The step is capped at 5 ps. A 10 ps cap lowers the least gap by 0.8 ps and raises the edges by up to
* 1.9 ps, and a 2 ps cap raises the gaps by 0.6 ps and lowers the edges by 1.0 ps (gap_fwd at tt,
* schematic).
.control
set num_threads=1
set xtrtol=7
save v(xdut.g1_0) v(xdut.g1_1) v(xdut.g1_2) v(xdut.g1_3) v(xdut.g1_4) v(xdut.g1_5) v(xdut.g1_6) v(xdut.g1_7) v(xdut.g2_0) v(xdut.g2_1) v(xdut.g2_2) v(xdut.g2_3) v(xdut.g2_4) v(xdut.g2_5) v(xdut.g2_6) v(xdut.g2_7) v(xdut.g3_0) v(xdut.g3_1) v(xdut.g3_2) v(xdut.g3_3) v(xdut.g3_4) v(xdut.g3_5) v(xdut.g3_6) v(xdut.g3_7)
tran 1p 20n 15n 5p uic
linearize v(xdut.g1_0) v(xdut.g1_1) v(xdut.g1_2) v(xdut.g1_3) v(xdut.g1_4) v(xdut.g1_5) v(xdut.g1_6) v(xdut.g1_7) v(xdut.g2_0) v(xdut.g2_1) v(xdut.g2_2) v(xdut.g2_3) v(xdut.g2_4) v(xdut.g2_5) v(xdut.g2_6) v(xdut.g2_7) v(xdut.g3_0) v(xdut.g3_1) v(xdut.g3_2) v(xdut.g3_3) v(xdut.g3_4) v(xdut.g3_5) v(xdut.g3_6) v(xdut.g3_7)
set wr_singlescale
set wr_vecnames
wrdata gates.txt v(xdut.g1_0) v(xdut.g1_1) v(xdut.g1_2) v(xdut.g1_3) v(xdut.g1_4) v(xdut.g1_5) v(xdut.g1_6) v(xdut.g1_7) v(xdut.g2_0) v(xdut.g2_1) v(xdut.g2_2) v(xdut.g2_3) v(xdut.g2_4) v(xdut.g2_5) v(xdut.g2_6) v(xdut.g2_7) v(xdut.g3_0) v(xdut.g3_1) v(xdut.g3_2) v(xdut.g3_3) v(xdut.g3_4) v(xdut.g3_5) v(xdut.g3_6) v(xdut.g3_7)
rusage time
.endc
.end
