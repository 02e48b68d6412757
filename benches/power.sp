Carotor supply power, forward then reversed rotation
.include ../circuit/carotor.sp
.param dir_level=0
.include package.inc
Vquiet1 src1 0 0
Vquiet2 src2 0 0
Vquiet3 src3 0 0

* Averages run over eight whole revolutions once the clock has started and the supply has settled.
.control
set num_threads=1
save i(vsupply) v(supply)
tran 5p 30n uic
meas tran supply_volts avg v(supply) from=10n to=30n
meas tran fwd_amps avg i(vsupply) from=10n to=30n
let fwd_mw = -fwd_amps*supply_volts*1e3
print fwd_mw

alter vdir dc = $&supply_volts
tran 5p 30n uic
meas tran rev_volts avg v(supply) from=10n to=30n
meas tran rev_amps avg i(vsupply) from=10n to=30n
let rev_mw = -rev_amps*rev_volts*1e3
print rev_mw
.endc
.end
