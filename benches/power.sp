Carotor supply power, forward then reversed rotation
.include ../circuit/carotor.sp
.param dir_level=0
.include package.inc
Vquiet1 src1 0 0
Vquiet2 src2 0 0
Vquiet3 src3 0 0

* Each run averages one whole revolution from 10 ns, when the supply's start-up ringing has died down.
* The step is capped at 7 ps. Against eight revolutions with a 5 ps cap the figures read 0.02 mW
* high, and a 10 ps cap reads 0.05 mW high (power at tt, schematic).
.control
set num_threads=1
save i(vsupply) v(supply)
tran 7p 12.5n uic
meas tran supply_volts avg v(supply) from=10n to=12.5n
meas tran fwd_amps avg i(vsupply) from=10n to=12.5n
let fwd_mw = -fwd_amps*supply_volts*1e3
print fwd_mw

alter vdir dc = $&supply_volts
tran 7p 12.5n uic
meas tran rev_volts avg v(supply) from=10n to=12.5n
meas tran rev_amps avg i(vsupply) from=10n to=12.5n
let rev_mw = -rev_amps*rev_volts*1e3
print rev_mw
rusage time
.endc
.end
