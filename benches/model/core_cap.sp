Carotor model, node capacitance of the core
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* Copies bus1 to bus3 have every switch open and drive one port with the others grounded, which
* gives that bus node. Copy k has layer k's port-1 switch closed and drives port 1, so its charge
* in excess of copy bus1 is layer k's whole node with the closed switch's channel.
Vgate on 0 {vdd}
Vbus1 bus1 0 dc 0 ac 1
Xbus1 bus1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 sc_core
Vbus2 bus2 0 dc 0 ac 1
Xbus2 0 bus2 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 sc_core
Vbus3 bus3 0 dc 0 ac 1
Xbus3 0 0 bus3 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 sc_core
Vlayer0 layer0 0 dc 0 ac 1
Xlayer0 layer0 0 0 on 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 sc_core
Vlayer1 layer1 0 dc 0 ac 1
Xlayer1 layer1 0 0 0 on 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 sc_core
Vlayer2 layer2 0 dc 0 ac 1
Xlayer2 layer2 0 0 0 0 on 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 sc_core
Vlayer3 layer3 0 dc 0 ac 1
Xlayer3 layer3 0 0 0 0 0 on 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 sc_core
Vlayer4 layer4 0 dc 0 ac 1
Xlayer4 layer4 0 0 0 0 0 0 on 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 sc_core
Vlayer5 layer5 0 dc 0 ac 1
Xlayer5 layer5 0 0 0 0 0 0 0 on 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 sc_core
Vlayer6 layer6 0 dc 0 ac 1
Xlayer6 layer6 0 0 0 0 0 0 0 0 on 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 sc_core
Vlayer7 layer7 0 dc 0 ac 1
Xlayer7 layer7 0 0 0 0 0 0 0 0 0 on 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 sc_core

.control
set num_threads=1
ac lin 1 10meg 10meg
let omega = 2*pi*10e6
let bus1_pf = -imag(i(vbus1))/omega*1e12
let bus2_pf = -imag(i(vbus2))/omega*1e12
let bus3_pf = -imag(i(vbus3))/omega*1e12
let layer0_pf = -imag(i(vlayer0))/omega*1e12 - bus1_pf
let layer1_pf = -imag(i(vlayer1))/omega*1e12 - bus1_pf
let layer2_pf = -imag(i(vlayer2))/omega*1e12 - bus1_pf
let layer3_pf = -imag(i(vlayer3))/omega*1e12 - bus1_pf
let layer4_pf = -imag(i(vlayer4))/omega*1e12 - bus1_pf
let layer5_pf = -imag(i(vlayer5))/omega*1e12 - bus1_pf
let layer6_pf = -imag(i(vlayer6))/omega*1e12 - bus1_pf
let layer7_pf = -imag(i(vlayer7))/omega*1e12 - bus1_pf
print bus1_pf bus2_pf bus3_pf
print layer0_pf layer1_pf layer2_pf layer3_pf layer4_pf layer5_pf layer6_pf layer7_pf
.endc
.end
