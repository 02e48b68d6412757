Carotor supply power, supply ripple and rotation, forward then reversed
.include ../circuit/carotor.sp
.param dir_level=0
.include package.inc
Vquiet1 src1 0 0
Vquiet2 src2 0 0
Vquiet3 src3 0 0

* Each run measures one whole revolution from 10 ns, after the supply's start-up ringing.
* The step is capped at 7 ps. Against eight revolutions with a 5 ps cap the power reads 0.02 mW
* high, and a 10 ps cap reads 0.05 mW high (power at tt, schematic, with the earlier single
* decoupling bank).
*
* The slot in which G2_0 is high, counted from G1_0's pulse, shows which way the layers turn. Port 2
* of layer 0 closes on pulse 3, which comes 3 slots after pulse 0 forward and 5 slots after it
* reversed. Each pulse is placed by its midpoint at half supply, and G1_0's pulse is taken from
* 7.5 ns, so that G2_0's comes before the end of the run.
.control
set num_threads=1
save i(vsupply) v(supply) v(vdd) v(xdut.g1_0) v(xdut.g2_0)

foreach reversed 0 1
  set rotation = fwd
  if $reversed eq 1
    set rotation = rev
    alter vdir dc = $&supply_volts
  end
  tran 7p 12.5n uic

  * power and ripple over the revolution
  meas tran supply_volts avg v(supply) from=10n to=12.5n
  meas tran supply_amps avg i(vsupply) from=10n to=12.5n
  meas tran ripple_volts pp v(vdd) from=10n to=12.5n
  let {$rotation}_mw = -supply_amps*supply_volts*1e3
  let ripple_mv = ripple_volts*1e3
  print {$rotation}_mw
  print ripple_mv

  * slot of G2_0 after G1_0
  let half = supply_volts/2
  meas tran g1_rise when v(xdut.g1_0)=$&half rise=1 from=7.5n
  meas tran g1_fall when v(xdut.g1_0)=$&half fall=1 from=$&g1_rise
  meas tran g2_rise when v(xdut.g2_0)=$&half rise=1 from=$&g1_rise
  meas tran g2_fall when v(xdut.g2_0)=$&half fall=1 from=$&g2_rise
  let {$rotation}_slot = floor(((g2_rise + g2_fall) - (g1_rise + g1_fall))/2/312.5e-12 + 0.5)
  print {$rotation}_slot
end
rusage time
.endc
.end
