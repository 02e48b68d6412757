Carotor S-parameters, forward rotation, port 1 driven at the benches' tone level and 10 dB under it
.include ../circuit/carotor.sp
.param dir_level=0 drive1=1 drive2=0 drive3=0
.include package.inc
.include tones.inc
* Window and saved nodes as in sparam.inc. The second run starts afresh from zero, logic included.
.control
set num_threads=1
set xtrtol=7
set wr_singlescale
set wr_vecnames
save v(src1) v(src2) v(src3) v(out1) v(out2) v(out3)
save v(xdut.g1_0) v(xdut.g1_1) v(xdut.g1_2) v(xdut.g1_3) v(xdut.g1_4) v(xdut.g1_5) v(xdut.g1_6) v(xdut.g1_7)
tran 10p 125n uic
linearize v(src1) v(src2) v(src3) v(out1) v(out2) v(out3) v(xdut.g1_0) v(xdut.g1_1) v(xdut.g1_2) v(xdut.g1_3) v(xdut.g1_4) v(xdut.g1_5) v(xdut.g1_6) v(xdut.g1_7)
wrdata ports.txt v(src1) v(src2) v(src3) v(out1) v(out2) v(out3)
wrdata gates.txt v(xdut.g1_0) v(xdut.g1_1) v(xdut.g1_2) v(xdut.g1_3) v(xdut.g1_4) v(xdut.g1_5) v(xdut.g1_6) v(xdut.g1_7)
* reset reloads the circuit and clears its time count, so each run prints its own
rusage time
* 10 dB under tones.inc, which the post script checks from the two sources
alterparam tone_dbm=-40
reset
tran 10p 125n uic
linearize v(src1) v(src2) v(src3) v(out1) v(out2) v(out3) v(xdut.g1_0) v(xdut.g1_1) v(xdut.g1_2) v(xdut.g1_3) v(xdut.g1_4) v(xdut.g1_5) v(xdut.g1_6) v(xdut.g1_7)
wrdata ports_low.txt v(src1) v(src2) v(src3) v(out1) v(out2) v(out3)
wrdata gates_low.txt v(xdut.g1_0) v(xdut.g1_1) v(xdut.g1_2) v(xdut.g1_3) v(xdut.g1_4) v(xdut.g1_5) v(xdut.g1_6) v(xdut.g1_7)
rusage time
.endc
.end
