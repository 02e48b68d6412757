* Switch gate driver, four tapered inverters
.subckt swdrv IN G VDD VSS

* Sized for one 190 um switch (38 fingers of 5 um) and a 30 fF gate line.
* The kit draws each instance's channel length with a 2 nm sigma whatever its width, and that term
* sets most of the delay spread. Area alone does not remove it, so the input stage takes a longer
* channel and the front end is made faster, which shortens the delay that the spread scales with.

* input stage
XMn1 A IN VSS VSS sg13_lv_nmos w=8u l=0.2u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u ; 0.2 um roughly halves this stage's share of the spread, on the slow input edge
XMp1 A IN VDD VDD sg13_lv_pmos w=28u l=0.2u ng=7 ad=5.92p as=5.92p pd=34.96u ps=34.96u ; wide, so that the falling delay stays near the rising one

* taper
XMn2 B A VSS VSS sg13_lv_nmos w=14u l=0.13u ng=4 ad=2.66p as=3.71p pd=15.52u ps=23.12u ; nearly twice the first cut, which shortens stages 2 and 3 and with them the spread
XMp2 B A VDD VDD sg13_lv_pmos w=32u l=0.13u ng=8 ad=6.08p as=7.28p pd=35.04u ps=43.64u
XMn3 C B VSS VSS sg13_lv_nmos w=20u l=0.13u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u ; trimmed with the output stage to pay for the front end
XMp3 C B VDD VDD sg13_lv_pmos w=50u l=0.13u ng=10 ad=9.5p as=11p pd=53.8u ps=64.4u ; fast rise of C, which starts the gate's fall

* output stage
* The fall ends the previous slot, so the NMOS gets the width. The output pair is held to keep
* the 24 drivers within 13.5 mW at tt, and the rise is left slower.
XMn4 G C VSS VSS sg13_lv_nmos w=70u l=0.13u ng=14 ad=13.3p as=14.8p pd=75.32u ps=85.92u
XMp4 G C VDD VDD sg13_lv_pmos w=76u l=0.13u ng=19 ad=15.04p as=15.04p pd=87.52u ps=87.52u

.ends swdrv
