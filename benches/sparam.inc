* 15 ns to start and settle, then a 100 ns window: 10 MHz bins, with fs and the images off the measured tones
.control
set num_threads=1
save v(src1) v(src2) v(src3) v(out1) v(out2) v(out3)
tran 10p 115n 15n uic
linearize v(src1) v(src2) v(src3) v(out1) v(out2) v(out3)
set wr_singlescale
set wr_vecnames
wrdata ports.txt v(src1) v(src2) v(src3) v(out1) v(out2) v(out3)
rusage time
.endc
