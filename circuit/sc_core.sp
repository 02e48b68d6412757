* Carotor switch-capacitor core

* One switch and one MIM part, the cell of the drawn matrix
.subckt sc_cell L G P VSS
XM L G P VSS sg13_lv_nmos w=190u l=0.13u ng=38 ad=36.1p as=37.6p pd=204.44u ps=215.04u ; 38 fingers of 5 um, 3.3 ohm at tt and 4.9 ohm at ss_hot (make ron), drains on the layer node
XC L VSS cap_cmim w=24.4u l=24.4u ; three parts and their switches make the 3.2 pF layer node at tt (make layer_cap)
.ends sc_cell

.subckt sc_core P1 P2 P3 G1_0 G1_1 G1_2 G1_3 G1_4 G1_5 G1_6 G1_7 G2_0 G2_1 G2_2 G2_3 G2_4 G2_5 G2_6 G2_7 G3_0 G3_1 G3_2 G3_3 G3_4 G3_5 G3_6 G3_7 VSS

* port 1 row
X1_0 L0 G1_0 P1 VSS sc_cell
X1_1 L1 G1_1 P1 VSS sc_cell
X1_2 L2 G1_2 P1 VSS sc_cell
X1_3 L3 G1_3 P1 VSS sc_cell
X1_4 L4 G1_4 P1 VSS sc_cell
X1_5 L5 G1_5 P1 VSS sc_cell
X1_6 L6 G1_6 P1 VSS sc_cell
X1_7 L7 G1_7 P1 VSS sc_cell

* port 2 row
X2_0 L0 G2_0 P2 VSS sc_cell
X2_1 L1 G2_1 P2 VSS sc_cell
X2_2 L2 G2_2 P2 VSS sc_cell
X2_3 L3 G2_3 P2 VSS sc_cell
X2_4 L4 G2_4 P2 VSS sc_cell
X2_5 L5 G2_5 P2 VSS sc_cell
X2_6 L6 G2_6 P2 VSS sc_cell
X2_7 L7 G2_7 P2 VSS sc_cell

* port 3 row
X3_0 L0 G3_0 P3 VSS sc_cell
X3_1 L1 G3_1 P3 VSS sc_cell
X3_2 L2 G3_2 P3 VSS sc_cell
X3_3 L3 G3_3 P3 VSS sc_cell
X3_4 L4 G3_4 P3 VSS sc_cell
X3_5 L5 G3_5 P3 VSS sc_cell
X3_6 L6 G3_6 P3 VSS sc_cell
X3_7 L7 G3_7 P3 VSS sc_cell

.ends sc_core
