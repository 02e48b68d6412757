* Switch gate driver, four tapered inverters
.subckt swdrv IN G VDD VSS

* Sized for one 190 um switch (38 fingers of 5 um) and a 30 fF gate line.

* input stage
XMn1 A IN VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u ; three drivers share one P net
XMp1 A IN VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.36u

* taper
XMn2 B A VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u ; fan-out about 3
XMp2 B A VDD VDD sg13_lv_pmos w=18u l=0.13u ng=4 ad=3.42p as=4.77p pd=19.52u ps=29.12u
XMn3 C B VSS VSS sg13_lv_nmos w=22u l=0.13u ng=6 ad=4.18p as=5.28p pd=24.28u ps=32.21u
XMp3 C B VDD VDD sg13_lv_pmos w=60u l=0.13u ng=15 ad=12p as=12p pd=70u ps=70u ; fast rise of C, which starts the gate's fall

* output stage
* The fall ends the previous slot, so the NMOS gets the width. A PMOS as wide as the NMOS keeps the
* 24 drivers near 13 mW at tt, and the rise is left slower.
XMn4 G C VSS VSS sg13_lv_nmos w=76u l=0.13u ng=19 ad=15.04p as=15.04p pd=87.52u ps=87.52u
XMp4 G C VDD VDD sg13_lv_pmos w=80u l=0.13u ng=20 ad=15.2p as=16.4p pd=87.6u ps=96.2u

.ends swdrv
