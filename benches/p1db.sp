Carotor input 1 dB compression, port 1 to port 2
.include ../circuit/carotor.sp
.param dir_level=0
.include package.inc
Vquiet2 src2 0 0
Vquiet3 src3 0 0

* After 15 ns to start (the control logic holds the switches open for their first two revolutions),
* a 100 MHz tone steps in power every 15 ns, always at a zero crossing, and each
* step is read over its last 10 ns. Steps of 25 ns gave the same gains within 0.002 dB (p1db at tt,
* schematic). Levels in dBm of available power: -20 -4 -2 0 2 4 6 8, so the EMF peak is
* sqrt(0.4 * 10^(dBm/10)).
Venvelope envelope 0 pwl(0 0.0632 30n 0.0632 30.001n 0.3991 45n 0.3991 45.001n 0.5024 60n 0.5024
+ 60.001n 0.6325 75n 0.6325 75.001n 0.7962 90n 0.7962 90.001n 1.0024 105n 1.0024
+ 105.001n 1.2619 120n 1.2619 120.001n 1.5887 135n 1.5887)
Btone src1 0 V = v(envelope)*sin(2*pi*100e6*time)

.control
set num_threads=1
set xtrtol=7
save v(src1) v(out2)
tran 10p 135n 15n uic
linearize v(src1) v(out2)
set wr_singlescale
set wr_vecnames
wrdata tone.txt v(src1) v(out2)
rusage time
.endc
.end
