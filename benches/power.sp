Carotor supply power, supply ripple and rotation, forward then reversed
.include ../circuit/carotor.sp
.param dir_level=0
.include package.inc
.param reverse_at=12.5n
Vquiet1 src1 0 0
Vquiet2 src2 0 0
Vquiet3 src3 0 0

* One run turns forward, passes through standby at 12.5 ns and turns reversed once the control logic
* has passed DIR and held the switches open for two revolutions (from about 23 ns at tt). Each
* rotation is measured over one whole revolution, from 10 ns and from 32.5 ns, after the start-up
* ringing of the supply. Read from 27.5 ns the reversed power came out 0.3 mW low, while the
* decoupling still recharged after standby, and from 32.5 ns it is within 0.03 mW of the forward
* power (power at tt with the logic in the circuit, 2026-12-20).
* The step is capped at 7 ps. Against eight revolutions with a 5 ps cap the power reads 0.02 mW
* high, and a 10 ps cap reads 0.05 mW high (power at tt, schematic, with the earlier single
* decoupling bank).
*
* The slot in which G2_0 is high, counted from G1_0's pulse, shows which way the layers turn. Port 2
* of layer 0 closes on pulse 3, which comes 3 slots after pulse 0 forward and 5 slots after it
* reversed. Each pulse is placed by its midpoint at half supply.
.control
set num_threads=1
set xtrtol=7
save i(vsupply) v(supply) v(vdd) v(xdut.g1_0) v(xdut.g2_0)
tran 7p 35n uic

foreach reversed 0 1
  set rotation = fwd
  set from = 10n
  set to = 12.5n
  set pulses = 7.5n
  if $reversed eq 1
    set rotation = rev
    set from = 32.5n
    set to = 35n
    set pulses = 30n
  end

  * power and ripple over the revolution
  meas tran supply_volts avg v(supply) from=$from to=$to
  meas tran supply_amps avg i(vsupply) from=$from to=$to
  meas tran ripple_volts pp v(vdd) from=$from to=$to
  let {$rotation}_mw = -supply_amps*supply_volts*1e3
  let ripple_mv = ripple_volts*1e3
  print {$rotation}_mw
  print ripple_mv

  * slot of G2_0 after G1_0
  let half = supply_volts/2
  meas tran g1_rise when v(xdut.g1_0)=$&half rise=1 from=$pulses
  meas tran g1_fall when v(xdut.g1_0)=$&half fall=1 from=$&g1_rise
  meas tran g2_rise when v(xdut.g2_0)=$&half rise=1 from=$&g1_rise
  meas tran g2_fall when v(xdut.g2_0)=$&half fall=1 from=$&g2_rise
  let {$rotation}_slot = floor(((g2_rise + g2_fall) - (g1_rise + g1_fall))/2/312.5e-12 + 0.5)
  print {$rotation}_slot
end
rusage time
.endc
.end
