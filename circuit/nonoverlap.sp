* Slot pulse generator: rotation select, rise-delayed phase buffers and slot AND
.subckt nonoverlap PH0 PH1 PH2 PH3 PH4 PH5 PH6 PH7 DIR EN P0 P1 P2 P3 P4 P5 P6 P7 VDD VSS

* static controls
XMdir_n1 DIRB DIR VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; DIR is static, so minimum size
XMdir_p1 DIRB DIR VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMdir_n2 DIRT DIRB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMdir_p2 DIRT DIRB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* slices, S<k> = PH<k> forward or PH<-k mod 8> reversed, P<k> = S<k>·S<k+5> through the buffers B
Xslice0 PH0 PH0 B0 B5 DIRB DIRT EN P0 VDD VSS nonoverlap_slice
Xslice1 PH1 PH7 B1 B6 DIRB DIRT EN P1 VDD VSS nonoverlap_slice
Xslice2 PH2 PH6 B2 B7 DIRB DIRT EN P2 VDD VSS nonoverlap_slice
Xslice3 PH3 PH5 B3 B0 DIRB DIRT EN P3 VDD VSS nonoverlap_slice
Xslice4 PH4 PH4 B4 B1 DIRB DIRT EN P4 VDD VSS nonoverlap_slice
Xslice5 PH5 PH3 B5 B2 DIRB DIRT EN P5 VDD VSS nonoverlap_slice
Xslice6 PH6 PH2 B6 B3 DIRB DIRT EN P6 VDD VSS nonoverlap_slice
Xslice7 PH7 PH1 B7 B4 DIRB DIRT EN P7 VDD VSS nonoverlap_slice

.ends nonoverlap

* One slice. B is S with its rise delayed by an rppd and its fall fast. Both AND inputs are such
* buffers, so the edge that starts a slot and the edge that ends the previous one pass the same four
* gates in either rotation. Each stage is sized so that its rise and fall take about the same time,
* which leaves the rppd as the only difference between the two paths.
.subckt nonoverlap_slice PHF PHR B B5 DIRF DIRR EN P VDD VSS

* rotation select
XMfwd_n PHF DIRF S VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; one NAND input on S
XMfwd_p PHF DIRR S VDD sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMrev_n PHR DIRR S VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMrev_p PHR DIRF S VDD sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* rise delay, EN low holds X high and so every P low
* The rppd sits on the drain side of the pull-down. On the source side it would see only VDD less a
* threshold, and the delay would follow the threshold over corners.
XRdel X XR VSS rppd w=1u l=5.3u ; about 1.4 kohm on the threshold gate's input, sets the gap
XMen_ns XR S XE VSS sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; wide, so the rppd dominates the fall of X
XMen_ne XE EN VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMen_ps X S VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u ; rise of X, the undelayed edge
XMen_pe X EN VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMthr_n B X VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; strong, so B trips near VDD/2 of the slow X
XMthr_p B X VDD VDD sg13_lv_pmos w=10u l=0.13u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u ; B drives two slices' AND

* slot AND
XMand_pa PB B VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.36u ; one PMOS alone matches the two stacks
XMand_pb PB B5 VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.36u
XMand_na PB B XA VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; stacks crossed: B starts the slot forward, B5 reversed
XMand_nb XA B5 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMand_nc PB B5 XB VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMand_nd XB B VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMout_n P PB VSS VSS sg13_lv_nmos w=10u l=0.13u ng=3 ad=2.4p as=2.4p pd=14.77u ps=14.77u ; three drivers and 50 fF of wire
XMout_p P PB VDD VDD sg13_lv_pmos w=16u l=0.13u ng=5 ad=3.52p as=3.52p pd=21.4u ps=21.4u ; 1.6 times the NMOS, which balances the P edges

.ends nonoverlap_slice
