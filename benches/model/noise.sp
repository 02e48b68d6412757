Carotor model, noise of a closed switch, a poly resistor and a driver
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

Vsupply vdd 0 {vdd}

* closed switch at 0 V, fed by a test current
Vgate on 0 {vdd}
XMclosed closed on 0 0 sg13_lv_nmos $SWITCH
Iclosed 0 closed dc 0 ac 1

* 20 kohm rppd as in the clock buffer's feedback
XRpoly poly 0 0 rppd w=0.5u l=40u
Ipoly 0 poly dc 0 ac 1

* driver into a switch gate, input low then high
Vdrive drive 0 dc 0 ac 1
Xdrv drive gate vdd 0 swdrv
XMload 0 gate 0 0 sg13_lv_nmos $SWITCH

* gate to channel capacitance of a closed switch, drain and source at 0 V
Vcouple couple 0 dc {vdd} ac 1
XMcouple cdrain couple csource 0 sg13_lv_nmos $SWITCH
Vcdrain cdrain 0 0
Vcsource csource 0 0

* KLU breaks .noise, so this deck keeps the default solver.
.control
set num_threads=1
noise v(closed) iclosed lin 1 210meg 210meg
let switch_r = abs(onoise_spectrum/inoise_spectrum)
let switch_in2 = inoise_spectrum^2
print switch_r switch_in2
noise v(poly) ipoly lin 1 210meg 210meg
let poly_r = abs(onoise_spectrum/inoise_spectrum)
let poly_in2 = inoise_spectrum^2
print poly_r poly_in2
noise v(gate) vdrive lin 1 210meg 210meg
let driver_low_vn2 = onoise_spectrum^2
print driver_low_vn2
alter vdrive dc = $VDD
noise v(gate) vdrive lin 1 210meg 210meg
let driver_high_vn2 = onoise_spectrum^2
print driver_high_vn2
ac lin 1 210meg 210meg
let omega = 2*pi*210e6
let gate_drain_pf = abs(imag(i(vcdrain)))/omega*1e12
let gate_source_pf = abs(imag(i(vcsource)))/omega*1e12
print gate_drain_pf gate_source_pf
.endc
.end
