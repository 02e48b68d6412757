Carotor supply power, supply ripple and rotation, forward then reversed
.include ../circuit/carotor.sp
.param dir_level=0
.include package.inc
.param reverse_at=30n
Vquiet1 src1 0 0
Vquiet2 src2 0 0
Vquiet3 src3 0 0

* One run turns forward, passes through standby at 30 ns and turns reversed once the control logic
* has passed DIR and held the switches open (first reversed gate pulse near 39 ns at tt). benches/power.py
* finds each rotation's first gate pulse in the run and averages over two whole revolutions from the
* first G1_0 pulse at least 10 ns after it, and it fails if the rotation stops or the run ends first.
* At tt the forward window ends near 24 ns and the reversed one near 55 ns (power, 2026-12-20), which
* leaves about 6 and 5 ns for the first pulses to come later.
* The step is capped at 7 ps. Against eight revolutions with a 5 ps cap the power reads 0.02 mW
* high, and a 10 ps cap reads 0.05 mW high (power at tt, schematic, with the earlier single
* decoupling bank).
.control
set num_threads=1
set xtrtol=7
save v(supply) i(vsupply) v(vdd) v(xdut.run) v(xdut.g2_0)
save v(xdut.g1_0) v(xdut.g1_1) v(xdut.g1_2) v(xdut.g1_3) v(xdut.g1_4) v(xdut.g1_5) v(xdut.g1_6) v(xdut.g1_7)
tran 7p 60n uic
set wr_singlescale
set wr_vecnames
wrdata power.txt v(supply) i(vsupply) v(vdd) v(xdut.run) v(xdut.g1_0) v(xdut.g1_1) v(xdut.g1_2) v(xdut.g1_3) v(xdut.g1_4) v(xdut.g1_5) v(xdut.g1_6) v(xdut.g1_7) v(xdut.g2_0)
rusage time
.endc
.end
