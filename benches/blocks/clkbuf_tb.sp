clkbuf bench: 3.2 GHz sine from 50 ohm per leg, counter and wire load on both outputs
.include ../../circuit/clkbuf.sp

* peak voltage at each pin; the 50 ohm source halves its EMF into the matched termination
.param pin_peak=0.3

Vdd vdd 0 {vdd}
Vsp sp 0 sin(0 {2*pin_peak} 3.2g)
Vsn sn 0 sin(0 {-2*pin_peak} 3.2g)
Rsp sp inp 50
Rsn sn inn 50

Xdut inp inn ck ckb vdd 0 clkbuf

* counter clock gates, two NMOS and two PMOS in each of four flip-flops
XLck_n 0 ck 0 0 sg13_lv_nmos w=1.6u l=0.13u ng=1 m=8 ad=0.544p as=0.544p pd=3.88u ps=3.88u
XLck_p vdd ck vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 m=8 ad=0.544p as=0.544p pd=3.88u ps=3.88u
Cw_ck ck 0 30f ; 200 um
XLckb_n 0 ckb 0 0 sg13_lv_nmos w=1.6u l=0.13u ng=1 m=8 ad=0.544p as=0.544p pd=3.88u ps=3.88u
XLckb_p vdd ckb vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 m=8 ad=0.544p as=0.544p pd=3.88u ps=3.88u
Cw_ckb ckb 0 30f ; 200 um

.control
set num_threads=1
save v(ck) v(ckb) v(vdd) i(vdd)

* 0.2 V a pin is the margin case that must still toggle at every corner, 0.3 and 0.6 V the
* specified range. The coupling bias takes tens of ns to settle at small input, so 100 periods go by
* before the 20 whole periods that are measured on a uniform grid.
* The figure tags start with a letter, because ngspice stores a value such as 200mv as a number.
foreach peak 0.2 0.3 0.6
  alterparam pin_peak = $peak
  set tag = at200mv
  if $peak gt 0.25
    set tag = at300mv
  end
  if $peak gt 0.45
    set tag = at600mv
  end
  reset
  tran 0.25p 37.5n 0 1p
  linearize v(ck) v(ckb) v(vdd) i(vdd)
  let step = 0.25e-12
  let first = 125000
  let last = 149999
  let edges = 20
  let supply = v(vdd)[0]
  let ck_win = v(ck)[first,last]
  let ckb_win = v(ckb)[first,last]
  let slope = deriv(v(ck))
  let slope_win = slope[first,last]

  * duty at half supply, and the rising crossings, which must be one a period
  let high = ck_win gt 0.5 * supply
  let count = length(high)
  let ck_cycles_$tag = (count - 1) * mean(high[1,count-1] gt high[0,count-2])
  let ck_duty_pct_$tag = 100 * mean(high)
  let ckb_duty_pct_$tag = 100 * mean(ckb_win gt 0.5 * supply)
  let power_mw_$tag = -1e3 * supply * mean(i(vdd)[first,last])
  print ck_cycles_$tag
  print ck_duty_pct_$tag
  print ckb_duty_pct_$tag
  print power_mw_$tag

  * 20-80 % edges, time inside the band split by the sign of the slope
  if abs(ck_cycles_$tag - edges) lt 0.5
    let band = (ck_win gt 0.2 * supply) and (ck_win lt 0.8 * supply)
    let ck_rise_ps_$tag = 1e12 * step * count * mean(band and (slope_win gt 0)) / edges
    let ck_fall_ps_$tag = 1e12 * step * count * mean(band and (slope_win lt 0)) / edges
    print ck_rise_ps_$tag
    print ck_fall_ps_$tag
  else
    echo "CK does not make one clean edge a period at $tag a pin; no edge figures"
  end
end
.endc
.end
