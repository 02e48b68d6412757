Carotor gaps and edges at the 24 switch gates, forward rotation
.include ../circuit/carotor.sp
.param dir_level=0
.include package.inc
Vquiet1 src1 0 0
Vquiet2 src2 0 0
Vquiet3 src3 0 0

* The supply ramp, the clock buffer, the counter and the control logic's hold take 20 ns, then two
* whole revolutions are written on a 1 ps grid. At ss_cold the first gate pulse comes near 14 ns,
* since PH0 first rises near 9.8 ns there. Before the logic was in the circuit, every figure was
* within 0.3 ps of its value at 40 ns from 15 ns on at every corner but ss_cold, where the clock
* buffer's slow self-bias still moved the gaps by about 1 ps (gap_fwd at each corner, schematic).
* The step is capped at 5 ps. A 10 ps cap lowers the least gap by 0.8 ps and raises the edges by up to
* 1.9 ps, and a 2 ps cap raises the gaps by 0.6 ps and lowers the edges by 1.0 ps (gap_fwd at tt,
* schematic).
.control
set num_threads=1
set xtrtol=7
save v(xdut.g1_0) v(xdut.g1_1) v(xdut.g1_2) v(xdut.g1_3) v(xdut.g1_4) v(xdut.g1_5) v(xdut.g1_6) v(xdut.g1_7) v(xdut.g2_0) v(xdut.g2_1) v(xdut.g2_2) v(xdut.g2_3) v(xdut.g2_4) v(xdut.g2_5) v(xdut.g2_6) v(xdut.g2_7) v(xdut.g3_0) v(xdut.g3_1) v(xdut.g3_2) v(xdut.g3_3) v(xdut.g3_4) v(xdut.g3_5) v(xdut.g3_6) v(xdut.g3_7)
tran 1p 25n 20n 5p uic
linearize v(xdut.g1_0) v(xdut.g1_1) v(xdut.g1_2) v(xdut.g1_3) v(xdut.g1_4) v(xdut.g1_5) v(xdut.g1_6) v(xdut.g1_7) v(xdut.g2_0) v(xdut.g2_1) v(xdut.g2_2) v(xdut.g2_3) v(xdut.g2_4) v(xdut.g2_5) v(xdut.g2_6) v(xdut.g2_7) v(xdut.g3_0) v(xdut.g3_1) v(xdut.g3_2) v(xdut.g3_3) v(xdut.g3_4) v(xdut.g3_5) v(xdut.g3_6) v(xdut.g3_7)
set wr_singlescale
set wr_vecnames
wrdata gates.txt v(xdut.g1_0) v(xdut.g1_1) v(xdut.g1_2) v(xdut.g1_3) v(xdut.g1_4) v(xdut.g1_5) v(xdut.g1_6) v(xdut.g1_7) v(xdut.g2_0) v(xdut.g2_1) v(xdut.g2_2) v(xdut.g2_3) v(xdut.g2_4) v(xdut.g2_5) v(xdut.g2_6) v(xdut.g2_7) v(xdut.g3_0) v(xdut.g3_1) v(xdut.g3_2) v(xdut.g3_3) v(xdut.g3_4) v(xdut.g3_5) v(xdut.g3_6) v(xdut.g3_7)
rusage time
.endc
.end
