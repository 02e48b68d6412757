Carotor gaps and edges at the 24 switch gates, reversed rotation
.include ../circuit/carotor.sp
.param dir_level={vdd}
.include package.inc
Vquiet1 src1 0 0
Vquiet2 src2 0 0
Vquiet3 src3 0 0

* The supply ramp, the clock buffer, the counter and the control logic's hold take 20 ns, then two
* whole revolutions are written on a 1 ps grid, as in gap_fwd. Before the logic was in the circuit,
* every figure was within 0.2 ps of its value at 25 ns from 15 ns on (gap_rev at tt, schematic). The
* step is capped at 5 ps, as in gap_fwd, since the edge times depend on it.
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
