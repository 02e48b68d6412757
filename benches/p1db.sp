Carotor input 1 dB compression, port 1 to port 2
.include ../circuit/carotor.sp
.param dir_level=0
.include package.inc
Vquiet2 src2 0 0
Vquiet3 src3 0 0

* After 25 ns to start, a 100 MHz tone steps in power every 25 ns, always at a zero crossing. Levels in dBm of
* available power: -20 -8 -4 -2 0 2 4 6 8 10, so the EMF peak is sqrt(0.4 * 10^(dBm/10)).
Venvelope envelope 0 pwl(0 0.0632 50n 0.0632 50.001n 0.2518 75n 0.2518 75.001n 0.3991 100n 0.3991
+ 100.001n 0.5024 125n 0.5024 125.001n 0.6325 150n 0.6325 150.001n 0.7962 175n 0.7962
+ 175.001n 1.0024 200n 1.0024 200.001n 1.2619 225n 1.2619 225.001n 1.5887 250n 1.5887
+ 250.001n 2.0000 275n 2.0000)
Btone src1 0 V = v(envelope)*sin(2*pi*100e6*time)

.control
set num_threads=1
save v(src1) v(out2)
tran 10p 275n 25n uic
linearize v(src1) v(out2)
set wr_singlescale
set wr_vecnames
wrdata tone.txt v(src1) v(out2)
.endc
.end
