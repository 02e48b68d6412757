* Switch gate driver, four tapered inverters
.subckt swdrv IN G VDD VSS

* input stage
XMn1 A IN VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u ; three drivers share one P net
XMp1 A IN VDD VDD sg13_lv_pmos w=3.3u l=0.13u ng=1 ad=1.122p as=1.122p pd=7.28u ps=7.28u

* taper
XMn2 B A VSS VSS sg13_lv_nmos w=5u l=0.13u ng=2 ad=0.95p as=1.7p pd=5.76u ps=11.36u ; fan-out about 3
XMp2 B A VDD VDD sg13_lv_pmos w=11u l=0.13u ng=4 ad=2.09p as=2.915p pd=12.52u ps=18.62u
XMn3 C B VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u ; fan-out about 3
XMp3 C B VDD VDD sg13_lv_pmos w=40u l=0.13u ng=10 ad=7.6p as=8.8p pd=43.8u ps=52.4u ; strong rise sharpens the output fall, matching the two delays

* output stage
* Sized to the 0.42 mW a driver may take. Fingers stay near 4 um: a single wide finger gives a third of the current.
XMn4 G C VSS VSS sg13_lv_nmos w=34u l=0.13u ng=10 ad=6.46p as=7.48p pd=37.8u ps=45.2u ; 0.24 pF of switch gate and line
XMp4 G C VDD VDD sg13_lv_pmos w=85u l=0.13u ng=22 ad=16.15p as=17.31p pd=93.36u ps=101.7u ; 2.5 times the NMOS for equal edges

.ends swdrv
