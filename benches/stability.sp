Carotor stability: loop gain of the clkbuf feedback inverters, broken at the feedback resistor
.include ../circuit/clkbuf.sp

Vdd vdd 0 {vdd}

* clock sources at their operating point, 50 ohm a leg into the termination
Vsp sp 0 dc 0
Vsn sn 0 dc 0
Rsp sp inp 50
Rsn sn inn 50

Xdut inp inn ck ckb vdd 0 clkbuf

* counter clock gates and wire on both outputs
XLck_n 0 ck 0 0 sg13_lv_nmos w=1.6u l=0.13u ng=1 m=8 ad=0.544p as=0.544p pd=3.88u ps=3.88u
XLck_p vdd ck vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 m=8 ad=0.544p as=0.544p pd=3.88u ps=3.88u
Cw_ck ck 0 30f ; 200 um
XLckb_n 0 ckb 0 0 sg13_lv_nmos w=1.6u l=0.13u ng=1 m=8 ad=0.544p as=0.544p pd=3.88u ps=3.88u
XLckb_p vdd ckb vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 m=8 ad=0.544p as=0.544p pd=3.88u ps=3.88u
Cw_ckb ckb 0 30f ; 200 um

* Probes on the cell's own nets, so each loop stays closed and loaded as built. Tian's double
* injection at the gate end of the feedback resistor: a series voltage Vt, then a shunt current.
* The cell can't be cut from here, so Vt goes in as its Norton equivalent, a current Vt/R from the
* inverter output into the gate, with R measured in place. The resistor's few fF of end capacitance
* stay on the gate side; a copy of the cell with a real cut gives the same margin within 0.1 deg.
Idc_p 0 xdut.gate_p dc 0
Iv_p xdut.s1_p xdut.gate_p dc 0 ac 0
Ii_p 0 xdut.gate_p dc 0 ac 0
Idc_n 0 xdut.gate_n dc 0
Iv_n xdut.s1_n xdut.gate_n dc 0 ac 0
Ii_n 0 xdut.gate_n dc 0 ac 0

.control
set num_threads=1
save v(xdut.gate_p) v(xdut.s1_p) v(xdut.gate_n) v(xdut.s1_n)

* feedback resistance in place: 100 nA into each gate returns through its resistor alone
op
let drop_p = v(xdut.gate_p) - v(xdut.s1_p)
let drop_n = v(xdut.gate_n) - v(xdut.s1_n)
set base = $curplot
alter @idc_p[dc] = 1e-7
alter @idc_n[dc] = 1e-7
op
let step_p = v(xdut.gate_p) - v(xdut.s1_p)
let step_n = v(xdut.gate_n) - v(xdut.s1_n)
set stepped = $curplot
alter @idc_p[dc] = 0
alter @idc_n[dc] = 0

setplot const
let rfb_p = ({$stepped}.step_p - {$base}.drop_p) / 1e-7
let rfb_n = ({$stepped}.step_n - {$base}.drop_n) / 1e-7
let gv = 0
let crossings = 0
let unmeasured = 0
let pm_worst = 0
let fc_worst = 0
let lf_worst = 1000
let peak_db = -1000
if rfb_p le 0 or rfb_n le 0
  let unmeasured = 2
  echo "feedback resistance not measured: no loop gain"
end

* both sides, each loop on its own
foreach side p n
  * voltage injection: Vt = 1 through its Norton current
  let const.gv = 1 / rfb_$side
  alter @iv_{$side}[acmag] = $&gv
  ac dec 20 1e5 1e11
  alter @iv_{$side}[acmag] = 0
  let tv = -(v(xdut.gate_$side) - 1) / v(xdut.gate_$side)
  set voltage_run = $curplot

  * current injection, It = 1
  alter @ii_{$side}[acmag] = 1
  ac dec 20 1e5 1e11
  alter @ii_{$side}[acmag] = 0
  let ix = (v(xdut.gate_$side) - v(xdut.s1_$side)) / rfb_$side
  let ti = ix / (1 - ix)
  let tv = {$voltage_run}.tv

  * loop gain and its margin at every 0 dB crossing, log-interpolated
  let t = (tv * ti - 1) / (tv + ti + 2)
  let tdb = db(t)
  let tph = 180 / pi * cph(t)
  let freq = real(frequency)
  if vecmax(tdb) gt const.peak_db
    let const.peak_db = vecmax(tdb)
  end
  if tdb[0] lt const.lf_worst
    let const.lf_worst = tdb[0]
  end
  let side_crossings = 0
  let points = length(tdb)
  let k = 0
  while k lt points - 1
    if (tdb[k] ge 0) ne (tdb[k+1] ge 0)
      let frac = tdb[k] / (tdb[k] - tdb[k+1])
      let pm = 180 + tph[k] + frac * (tph[k+1] - tph[k])
      let fc = 10^(log10(freq[k]) + frac * (log10(freq[k+1]) - log10(freq[k])))
      if const.crossings = 0 or pm lt const.pm_worst
        let const.pm_worst = pm
        let const.fc_worst = fc
      end
      let const.crossings = const.crossings + 1
      let side_crossings = side_crossings + 1
    end
    let k = k + 1
  end
  if side_crossings = 0
    let const.unmeasured = const.unmeasured + 1
    echo "side $side: loop gain never crosses 0 dB between 100 kHz and 100 GHz, so it has no phase margin"
  end
end

setplot const
let feedback_kohm = 1e-3 * rfb_p
let loop_gain_lf_db = lf_worst
let loop_gain_peak_db = peak_db
print feedback_kohm
print loop_gain_lf_db
print loop_gain_peak_db
if unmeasured = 0
  let phase_margin_deg = pm_worst
  let crossover_mhz = 1e-6 * fc_worst
  print phase_margin_deg
  print crossover_mhz
else
  echo "no phase margin printed"
end
rusage time
.endc
.end
