* 25 ns to start and settle, then a 100 ns window: 10 MHz bins, with fs and the images off the measured tones.
* At ss_cold PH0 first rises near 9.8 ns, as the clock buffer's self-bias is slow, and the control
* logic's hold puts the first gate pulse near 14 ns, which leaves 11 ns for the layers to settle.
* Port 1's eight gates see every slot pulse, so they give the time of the first gate pulse.
.control
set num_threads=1
set xtrtol=7
save v(src1) v(src2) v(src3) v(out1) v(out2) v(out3)
save v(xdut.g1_0) v(xdut.g1_1) v(xdut.g1_2) v(xdut.g1_3) v(xdut.g1_4) v(xdut.g1_5) v(xdut.g1_6) v(xdut.g1_7)
tran 10p 125n uic
linearize v(src1) v(src2) v(src3) v(out1) v(out2) v(out3) v(xdut.g1_0) v(xdut.g1_1) v(xdut.g1_2) v(xdut.g1_3) v(xdut.g1_4) v(xdut.g1_5) v(xdut.g1_6) v(xdut.g1_7)
set wr_singlescale
set wr_vecnames
wrdata ports.txt v(src1) v(src2) v(src3) v(out1) v(out2) v(out3)
wrdata gates.txt v(xdut.g1_0) v(xdut.g1_1) v(xdut.g1_2) v(xdut.g1_3) v(xdut.g1_4) v(xdut.g1_5) v(xdut.g1_6) v(xdut.g1_7)
rusage time
.endc
