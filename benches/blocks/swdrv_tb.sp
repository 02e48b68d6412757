swdrv bench: one slot pulse into three drivers, each on a 190 um switch gate
.include ../../circuit/swdrv.sp

Vsupply VDD 0 {vdd}
Vdut VDUT 0 {vdd}

* slot pulse from the pulse generator's output inverter
Vpulse SRC 0 pulse(0 {vdd} 0.5n 30p 30p 282.5p 2.5n)
XMsn PB SRC 0 0 sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMsp PB SRC VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2 ad=1.14p as=2.04p pd=7.52u ps=13.36u
XMon P PB 0 0 sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=16.36u
XMop P PB VDD VDD sg13_lv_pmos w=16u l=0.13u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u
Cw_pulse P 0 50f

* three drivers on the pulse net, the first measured
Xdut P D VDUT 0 swdrv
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
save p g vdut#branch vdd
tran 0.25p 5.5n

* thresholds from the supply
let vs = v(vdd)[0]
let v10 = 0.1*vs
let v50 = 0.5*vs
let v90 = 0.9*vs

* second pulse, clear of the start
meas tran tr trig v(g) val=$&v10 rise=2 targ v(g) val=$&v90 rise=2
meas tran tf trig v(g) val=$&v90 fall=2 targ v(g) val=$&v10 fall=2
meas tran tdr trig v(p) val=$&v50 rise=2 targ v(g) val=$&v50 rise=2
meas tran tdf trig v(p) val=$&v50 fall=2 targ v(g) val=$&v50 fall=2
meas tran tin trig v(p) val=$&v10 rise=2 targ v(p) val=$&v90 rise=2
meas tran idut avg i(vdut) from=3n to=5.5n

let rise_ps = tr*1e12
let fall_ps = tf*1e12
let delay_rise_ps = tdr*1e12
let delay_fall_ps = tdf*1e12
let delay_mismatch_ps = abs(tdr-tdf)*1e12
let input_rise_ps = tin*1e12
let driver_mw = -idut*vs*1e3
let drivers24_mw = 24*driver_mw
print rise_ps fall_ps delay_rise_ps delay_fall_ps delay_mismatch_ps input_rise_ps driver_mw drivers24_mw
.endc
.end
