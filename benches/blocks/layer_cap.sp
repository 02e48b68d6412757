Core layer node capacitance
.include ../../circuit/sc_core.sp

* Copy 0 has every switch open, copy k has layer k's port-1 switch closed. Each drives P1 and
* grounds P2 and P3, so the charge that P1 sees in excess of copy 0 is layer k's whole node.
Vport0 port0 0 dc 0 ac 1
Xcore0 port0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 sc_core
Vport1 port1 0 dc 0 ac 1
Xcore1 port1 0 0 gate_on 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 sc_core
Vport2 port2 0 dc 0 ac 1
Xcore2 port2 0 0 0 gate_on 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 sc_core
Vport3 port3 0 dc 0 ac 1
Xcore3 port3 0 0 0 0 gate_on 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 sc_core
Vport4 port4 0 dc 0 ac 1
Xcore4 port4 0 0 0 0 0 gate_on 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 sc_core
Vport5 port5 0 dc 0 ac 1
Xcore5 port5 0 0 0 0 0 0 gate_on 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 sc_core
Vport6 port6 0 dc 0 ac 1
Xcore6 port6 0 0 0 0 0 0 0 gate_on 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 sc_core
Vport7 port7 0 dc 0 ac 1
Xcore7 port7 0 0 0 0 0 0 0 0 gate_on 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 sc_core
Vport8 port8 0 dc 0 ac 1
Xcore8 port8 0 0 0 0 0 0 0 0 0 gate_on 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 sc_core
Vgate gate_on 0 {vdd}

.control
set num_threads=1
ac lin 1 10meg 10meg
let open_pf = -imag(i(vport0))/(2*pi*10e6)*1e12
print open_pf
let layer0_pf = -imag(i(vport1))/(2*pi*10e6)*1e12 - open_pf
print layer0_pf
let layer1_pf = -imag(i(vport2))/(2*pi*10e6)*1e12 - open_pf
print layer1_pf
let layer2_pf = -imag(i(vport3))/(2*pi*10e6)*1e12 - open_pf
print layer2_pf
let layer3_pf = -imag(i(vport4))/(2*pi*10e6)*1e12 - open_pf
print layer3_pf
let layer4_pf = -imag(i(vport5))/(2*pi*10e6)*1e12 - open_pf
print layer4_pf
let layer5_pf = -imag(i(vport6))/(2*pi*10e6)*1e12 - open_pf
print layer5_pf
let layer6_pf = -imag(i(vport7))/(2*pi*10e6)*1e12 - open_pf
print layer6_pf
let layer7_pf = -imag(i(vport8))/(2*pi*10e6)*1e12 - open_pf
print layer7_pf
.endc
.end
