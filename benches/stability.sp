Carotor stability: return ratio of the clkbuf input inverters' loop, common and differential mode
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

* Tian's double injection at the gate end of both feedback resistors
* The two inverters share the supply filter and the termination, so one side broken alone still
* closes through the other. Both are broken at once, in phase (common mode) and in antiphase
* (differential mode). By symmetry each mode is then one loop, and the ratio read on either side is
* that loop's return ratio. The cell can't be cut from here, so the series voltage Vt goes in as its
* Norton equivalent, a current Vt/R from the inverter output into the gate, with R measured in place.
Idc_p 0 xdut.gate_p dc 0
Iv_p xdut.s1_p xdut.gate_p dc 0 ac 0
Ii_p 0 xdut.gate_p dc 0 ac 0
Idc_n 0 xdut.gate_n dc 0
Iv_n xdut.s1_n xdut.gate_n dc 0 ac 0
Ii_n 0 xdut.gate_n dc 0 ac 0

* closed-loop step, 1 uA into the P gate alone, which moves both modes by half
Vkick kick 0 dc 0 pulse(0 1 2n 10p 10p 1 2)
Gkick 0 xdut.gate_p kick 0 1u

.control
set num_threads=1
save v(xdut.gate_p) v(xdut.s1_p) v(xdut.gate_n) v(xdut.s1_n) v(kick)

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
if rfb_p le 0 or rfb_n le 0
  echo "feedback resistance not measured: no return ratio written"
  quit 1
end
let feedback_kohm = 1e-3 * rfb_p
print feedback_kohm
let gv_p = 1 / rfb_p
let gv_n = 1 / rfb_n

* both modes, the N side's injection at 0 or 180 deg
foreach sign_n 1 -1
  set mode = cm
  set phase_n = 0
  if $sign_n lt 0
    set mode = dm
    set phase_n = 180
  end

  * voltage injection, Vt = 1 on the P side
  alter @iv_p[acmag] = $&const.gv_p
  alter @iv_n[acmag] = $&const.gv_n
  alter @iv_n[acphase] = $phase_n
  ac dec 50 1e5 1e11
  alter @iv_p[acmag] = 0
  alter @iv_n[acmag] = 0
  let tv_p = -(v(xdut.gate_p) - 1) / v(xdut.gate_p)
  let tv_n = -(v(xdut.gate_n) - $sign_n) / v(xdut.gate_n)
  set voltage_run = $curplot

  * current injection, It = 1 on the P side
  alter @ii_p[acmag] = 1
  alter @ii_n[acmag] = 1
  alter @ii_n[acphase] = $phase_n
  ac dec 50 1e5 1e11
  alter @ii_p[acmag] = 0
  alter @ii_n[acmag] = 0
  alter @ii_n[acphase] = 0
  alter @iv_n[acphase] = 0
  let ix_p = (v(xdut.gate_p) - v(xdut.s1_p)) / const.rfb_p
  let ix_n = (v(xdut.gate_n) - v(xdut.s1_n)) / const.rfb_n
  let ti_p = ix_p / (1 - ix_p)
  let ti_n = ix_n / ($sign_n - ix_n)
  let tv_p = {$voltage_run}.tv_p
  let tv_n = {$voltage_run}.tv_n

  * return ratio on each side, written for the margin script
  let t_p = (tv_p * ti_p - 1) / (tv_p + ti_p + 2)
  let t_n = (tv_n * ti_n - 1) / (tv_n + ti_n + 2)
  let re_{$mode}_p = real(t_p)
  let im_{$mode}_p = imag(t_p)
  let re_{$mode}_n = real(t_n)
  let im_{$mode}_n = imag(t_n)
  set wr_singlescale
  set wr_vecnames
  wrdata loop_{$mode}.txt re_{$mode}_p im_{$mode}_p re_{$mode}_n im_{$mode}_n
end

* closed loop, step into the P gate
tran 50p 60n
set wr_singlescale
set wr_vecnames
wrdata step.txt v(kick) v(xdut.gate_p) v(xdut.gate_n)
rusage time
.endc
.end
