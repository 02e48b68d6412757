swdrv bench: one slot pulse into three drivers, each on a 190 um switch gate
.include ../../circuit/swdrv.sp

Vsupply VDD 0 {vdd}
Vdut VDUT 0 {vdd}

* slot pulse from the pulse generator's output inverter
* Scaled with the drivers' input capacitance, so that the pulse net keeps the first cut's edges
* of about 55 ps at tt.
Vpulse SRC 0 pulse(0 {vdd} 0.5n 30p 30p 282.5p 2.5n)
XMsn PB SRC 0 0 sg13_lv_nmos w=9u l=0.13u ng=2 ad=1.71p as=3.06p pd=9.76u ps=19.36u
XMsp PB SRC VDD VDD sg13_lv_pmos w=18u l=0.13u ng=4 ad=3.42p as=4.77p pd=19.52u ps=29.12u
XMon P PB 0 0 sg13_lv_nmos w=24u l=0.13u ng=6 ad=4.56p as=5.76p pd=26.28u ps=34.88u
XMop P PB VDD VDD sg13_lv_pmos w=48u l=0.13u ng=12 ad=9.12p as=10.32p pd=52.56u ps=61.16u
Cw_pulse P 0 50f

* three drivers on the pulse net, the first measured through its own input source
Vin_dut P PD 0
Xdut PD D VDUT 0 swdrv
Xload2 P D2 VDD 0 swdrv
Xload3 P D3 VDD 0 swdrv

* gate lines and switches
Rw_g D G 5
Cw_g G 0 30f
XMsw 0 G 0 0 sg13_lv_nmos w=190u l=0.13u ng=38 ad=36.1p as=37.6p pd=204.44u ps=215.04u
Rw_g2 D2 G2 5
Cw_g2 G2 0 30f
XMsw2 0 G2 0 0 sg13_lv_nmos w=190u l=0.13u ng=38 ad=36.1p as=37.6p pd=204.44u ps=215.04u
Rw_g3 D3 G3 5
Cw_g3 G3 0 30f
XMsw3 0 G3 0 0 sg13_lv_nmos w=190u l=0.13u ng=38 ad=36.1p as=37.6p pd=204.44u ps=215.04u

.control
set num_threads=1
save p g vdut#branch vin_dut#branch vdd
tran 0.25p 5.5n

* thresholds from the supply
let vs = v(vdd)[0]
let v10 = 0.1*vs
let v50 = 0.5*vs
let v90 = 0.9*vs
let von = 0.3

* second pulse, clear of the start
meas tran tr trig v(g) val=$&v10 rise=2 targ v(g) val=$&v90 rise=2
meas tran tf trig v(g) val=$&v90 fall=2 targ v(g) val=$&v10 fall=2
meas tran tdr trig v(p) val=$&v50 rise=2 targ v(g) val=$&v50 rise=2
meas tran tdf trig v(p) val=$&v50 fall=2 targ v(g) val=$&v50 fall=2
meas tran tdr_on trig v(p) val=$&v50 rise=2 targ v(g) val=$&von rise=2
meas tran tdf_off trig v(p) val=$&v50 fall=2 targ v(g) val=$&von fall=2
meas tran tin trig v(p) val=$&v10 rise=2 targ v(p) val=$&v90 rise=2
meas tran idut avg i(vdut) from=3n to=5.5n

* input charge of one driver over each edge of the second pulse
meas tran qin_rise integ i(vin_dut) from=2.95n to=3.25n
meas tran qin_fall integ i(vin_dut) from=3.25n to=3.55n

let rise_ps = tr*1e12
let fall_ps = tf*1e12
let delay_rise_ps = tdr*1e12
let delay_fall_ps = tdf*1e12
let delay_mismatch_ps = abs(tdr-tdf)*1e12
let delay_rise_0v3_ps = tdr_on*1e12
let delay_fall_0v3_ps = tdf_off*1e12
let input_rise_ps = tin*1e12
let cin_rise_ff = qin_rise/vs*1e15
let cin_fall_ff = -qin_fall/vs*1e15
let driver_mw = -idut*vs*1e3
let drivers24_mw = 24*driver_mw
print rise_ps fall_ps delay_rise_ps delay_fall_ps delay_rise_0v3_ps delay_fall_0v3_ps delay_mismatch_ps input_rise_ps cin_rise_ff cin_fall_ff driver_mw drivers24_mw
.endc
.end
