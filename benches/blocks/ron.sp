Core switch on-resistance
* Same device as each core switch, gate at VDD, source at 0 V, 10 mV across it.
Vgate gate 0 {vdd}
Vdrain drain 0 10m
XMswitch drain gate 0 0 sg13_lv_nmos w=190u l=0.13u ng=38 ad=36.1p as=37.6p pd=204.44u ps=215.04u

.control
set num_threads=1
op
let ron_ohm = -0.01/i(vdrain)
print ron_ohm
.endc
.end
