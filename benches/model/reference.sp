Carotor model reference, whole circuit with one 210 MHz tone into port 1
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $TOP_LEVEL
.param dir_level=0
.include $ROOT/benches/package.inc

* -20 dBm available at 210 MHz, ports 2 and 3 terminated
Vtone src1 0 sin(0 0.0632456 210meg)
Vquiet2 src2 0 0
Vquiet3 src3 0 0

* The slot pulses give the model its pulse times, and port 1's gates the first gate pulse.
.control
set num_threads=1
set xtrtol=7
save v(src1) v(out1) v(out2) v(out3)
save v(xdut.pulse0) v(xdut.pulse1) v(xdut.pulse2) v(xdut.pulse3) v(xdut.pulse4) v(xdut.pulse5) v(xdut.pulse6) v(xdut.pulse7)
save v(xdut.g1_0) v(xdut.g1_1) v(xdut.g1_2) v(xdut.g1_3) v(xdut.g1_4) v(xdut.g1_5) v(xdut.g1_6) v(xdut.g1_7)
tran 10p 45n uic
linearize v(src1) v(out1) v(out2) v(out3) v(xdut.pulse0) v(xdut.pulse1) v(xdut.pulse2) v(xdut.pulse3) v(xdut.pulse4) v(xdut.pulse5) v(xdut.pulse6) v(xdut.pulse7) v(xdut.g1_0) v(xdut.g1_1) v(xdut.g1_2) v(xdut.g1_3) v(xdut.g1_4) v(xdut.g1_5) v(xdut.g1_6) v(xdut.g1_7)
set wr_singlescale
set wr_vecnames
wrdata reference_ports.txt v(src1) v(out1) v(out2) v(out3)
wrdata reference_pulses.txt v(xdut.pulse0) v(xdut.pulse1) v(xdut.pulse2) v(xdut.pulse3) v(xdut.pulse4) v(xdut.pulse5) v(xdut.pulse6) v(xdut.pulse7)
wrdata reference_gates.txt v(xdut.g1_0) v(xdut.g1_1) v(xdut.g1_2) v(xdut.g1_3) v(xdut.g1_4) v(xdut.g1_5) v(xdut.g1_6) v(xdut.g1_7)
rusage time
.endc
.end
