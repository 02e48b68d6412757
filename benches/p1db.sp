Carotor input 1 dB compression, port 1 to port 2
.include ../circuit/carotor.sp
.param dir_level=0
.include package.inc
Vquiet2 src2 0 0
Vquiet3 src3 0 0

* After 10 ns to start, a 100 MHz tone steps in power every 25 ns, always at a zero crossing. Levels in dBm of
* available power: -20 -4 -2 0 2 4 6 8, so the EMF peak is sqrt(0.4 * 10^(dBm/10)).
Venvelope envelope 0 pwl(0 0.0632 35n 0.0632 35.001n 0.3991 60n 0.3991 60.001n 0.5024 85n 0.5024
+ 85.001n 0.6325 110n 0.6325 110.001n 0.7962 135n 0.7962 135.001n 1.0024 160n 1.0024
+ 160.001n 1.2619 185n 1.2619 185.001n 1.5887 210n 1.5887)
Btone src1 0 V = v(envelope)*sin(2*pi*100e6*time)

.control
set num_threads=1
save v(src1) v(out2)
tran 10p 210n 10n uic
linearize v(src1) v(out2)
set wr_singlescale
set wr_vecnames
wrdata tone.txt v(src1) v(out2)
.endc
.end
