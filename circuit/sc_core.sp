* Carotor switch-capacitor core
.subckt sc_core P1 P2 P3 G1_0 G1_1 G1_2 G1_3 G1_4 G1_5 G1_6 G1_7 G2_0 G2_1 G2_2 G2_3 G2_4 G2_5 G2_6 G2_7 G3_0 G3_1 G3_2 G3_3 G3_4 G3_5 G3_6 G3_7 VSS

* Each switch is 38 fingers of 5 um, 190 um in all, for 3.3 ohm at tt and 4.9 ohm at ss_hot (make ron).
* Drain strips face the layer node and source strips the port bus.
* Each layer's MIM is three parts of about 0.81 pF (23.2 um square), one beside each of its switches,
* so that MIM plus switch overlap, junction and channel charge plus wire makes the 3.0 pF layer node
* at tt.

* layer 0
XM1_0 L0_1 G1_0 B1_0 VSS sg13_lv_nmos w=190u l=0.13u ng=38 ad=36.1p as=37.6p pd=204.44u ps=215.04u
XM2_0 L0_2 G2_0 B2_0 VSS sg13_lv_nmos w=190u l=0.13u ng=38 ad=36.1p as=37.6p pd=204.44u ps=215.04u
XM3_0 L0_3 G3_0 B3_0 VSS sg13_lv_nmos w=190u l=0.13u ng=38 ad=36.1p as=37.6p pd=204.44u ps=215.04u
XC1_0 L0_1 VSS cap_cmim w=23.2u l=23.2u
XC2_0 L0_2 VSS cap_cmim w=23.2u l=23.2u
XC3_0 L0_3 VSS cap_cmim w=23.2u l=23.2u
Rw_col0_12 L0_1 L0_2 0.5 tc1=3.4e-3
Rw_col0_23 L0_2 L0_3 0.5 tc1=3.4e-3
Cw_layer0 L0_2 VSS 40f ; 90 um column
Rw_bus1_0 P1 B1_0 0.56 tc1=3.4e-3
Rw_bus2_0 P2 B2_0 0.56 tc1=3.4e-3
Rw_bus3_0 P3 B3_0 0.56 tc1=3.4e-3

* layer 1
XM1_1 L1_1 G1_1 B1_1 VSS sg13_lv_nmos w=190u l=0.13u ng=38 ad=36.1p as=37.6p pd=204.44u ps=215.04u
XM2_1 L1_2 G2_1 B2_1 VSS sg13_lv_nmos w=190u l=0.13u ng=38 ad=36.1p as=37.6p pd=204.44u ps=215.04u
XM3_1 L1_3 G3_1 B3_1 VSS sg13_lv_nmos w=190u l=0.13u ng=38 ad=36.1p as=37.6p pd=204.44u ps=215.04u
XC1_1 L1_1 VSS cap_cmim w=23.2u l=23.2u
XC2_1 L1_2 VSS cap_cmim w=23.2u l=23.2u
XC3_1 L1_3 VSS cap_cmim w=23.2u l=23.2u
Rw_col1_12 L1_1 L1_2 0.5 tc1=3.4e-3
Rw_col1_23 L1_2 L1_3 0.5 tc1=3.4e-3
Cw_layer1 L1_2 VSS 40f ; 90 um column
Rw_bus1_1 P1 B1_1 0.43 tc1=3.4e-3
Rw_bus2_1 P2 B2_1 0.43 tc1=3.4e-3
Rw_bus3_1 P3 B3_1 0.43 tc1=3.4e-3

* layer 2
XM1_2 L2_1 G1_2 B1_2 VSS sg13_lv_nmos w=190u l=0.13u ng=38 ad=36.1p as=37.6p pd=204.44u ps=215.04u
XM2_2 L2_2 G2_2 B2_2 VSS sg13_lv_nmos w=190u l=0.13u ng=38 ad=36.1p as=37.6p pd=204.44u ps=215.04u
XM3_2 L2_3 G3_2 B3_2 VSS sg13_lv_nmos w=190u l=0.13u ng=38 ad=36.1p as=37.6p pd=204.44u ps=215.04u
XC1_2 L2_1 VSS cap_cmim w=23.2u l=23.2u
XC2_2 L2_2 VSS cap_cmim w=23.2u l=23.2u
XC3_2 L2_3 VSS cap_cmim w=23.2u l=23.2u
Rw_col2_12 L2_1 L2_2 0.5 tc1=3.4e-3
Rw_col2_23 L2_2 L2_3 0.5 tc1=3.4e-3
Cw_layer2 L2_2 VSS 40f ; 90 um column
Rw_bus1_2 P1 B1_2 0.3 tc1=3.4e-3
Rw_bus2_2 P2 B2_2 0.3 tc1=3.4e-3
Rw_bus3_2 P3 B3_2 0.3 tc1=3.4e-3

* layer 3
XM1_3 L3_1 G1_3 B1_3 VSS sg13_lv_nmos w=190u l=0.13u ng=38 ad=36.1p as=37.6p pd=204.44u ps=215.04u
XM2_3 L3_2 G2_3 B2_3 VSS sg13_lv_nmos w=190u l=0.13u ng=38 ad=36.1p as=37.6p pd=204.44u ps=215.04u
XM3_3 L3_3 G3_3 B3_3 VSS sg13_lv_nmos w=190u l=0.13u ng=38 ad=36.1p as=37.6p pd=204.44u ps=215.04u
XC1_3 L3_1 VSS cap_cmim w=23.2u l=23.2u
XC2_3 L3_2 VSS cap_cmim w=23.2u l=23.2u
XC3_3 L3_3 VSS cap_cmim w=23.2u l=23.2u
Rw_col3_12 L3_1 L3_2 0.5 tc1=3.4e-3
Rw_col3_23 L3_2 L3_3 0.5 tc1=3.4e-3
Cw_layer3 L3_2 VSS 40f ; 90 um column
Rw_bus1_3 P1 B1_3 0.17 tc1=3.4e-3
Rw_bus2_3 P2 B2_3 0.17 tc1=3.4e-3
Rw_bus3_3 P3 B3_3 0.17 tc1=3.4e-3

* layer 4
XM1_4 L4_1 G1_4 B1_4 VSS sg13_lv_nmos w=190u l=0.13u ng=38 ad=36.1p as=37.6p pd=204.44u ps=215.04u
XM2_4 L4_2 G2_4 B2_4 VSS sg13_lv_nmos w=190u l=0.13u ng=38 ad=36.1p as=37.6p pd=204.44u ps=215.04u
XM3_4 L4_3 G3_4 B3_4 VSS sg13_lv_nmos w=190u l=0.13u ng=38 ad=36.1p as=37.6p pd=204.44u ps=215.04u
XC1_4 L4_1 VSS cap_cmim w=23.2u l=23.2u
XC2_4 L4_2 VSS cap_cmim w=23.2u l=23.2u
XC3_4 L4_3 VSS cap_cmim w=23.2u l=23.2u
Rw_col4_12 L4_1 L4_2 0.5 tc1=3.4e-3
Rw_col4_23 L4_2 L4_3 0.5 tc1=3.4e-3
Cw_layer4 L4_2 VSS 40f ; 90 um column
Rw_bus1_4 P1 B1_4 0.17 tc1=3.4e-3
Rw_bus2_4 P2 B2_4 0.17 tc1=3.4e-3
Rw_bus3_4 P3 B3_4 0.17 tc1=3.4e-3

* layer 5
XM1_5 L5_1 G1_5 B1_5 VSS sg13_lv_nmos w=190u l=0.13u ng=38 ad=36.1p as=37.6p pd=204.44u ps=215.04u
XM2_5 L5_2 G2_5 B2_5 VSS sg13_lv_nmos w=190u l=0.13u ng=38 ad=36.1p as=37.6p pd=204.44u ps=215.04u
XM3_5 L5_3 G3_5 B3_5 VSS sg13_lv_nmos w=190u l=0.13u ng=38 ad=36.1p as=37.6p pd=204.44u ps=215.04u
XC1_5 L5_1 VSS cap_cmim w=23.2u l=23.2u
XC2_5 L5_2 VSS cap_cmim w=23.2u l=23.2u
XC3_5 L5_3 VSS cap_cmim w=23.2u l=23.2u
Rw_col5_12 L5_1 L5_2 0.5 tc1=3.4e-3
Rw_col5_23 L5_2 L5_3 0.5 tc1=3.4e-3
Cw_layer5 L5_2 VSS 40f ; 90 um column
Rw_bus1_5 P1 B1_5 0.3 tc1=3.4e-3
Rw_bus2_5 P2 B2_5 0.3 tc1=3.4e-3
Rw_bus3_5 P3 B3_5 0.3 tc1=3.4e-3

* layer 6
XM1_6 L6_1 G1_6 B1_6 VSS sg13_lv_nmos w=190u l=0.13u ng=38 ad=36.1p as=37.6p pd=204.44u ps=215.04u
XM2_6 L6_2 G2_6 B2_6 VSS sg13_lv_nmos w=190u l=0.13u ng=38 ad=36.1p as=37.6p pd=204.44u ps=215.04u
XM3_6 L6_3 G3_6 B3_6 VSS sg13_lv_nmos w=190u l=0.13u ng=38 ad=36.1p as=37.6p pd=204.44u ps=215.04u
XC1_6 L6_1 VSS cap_cmim w=23.2u l=23.2u
XC2_6 L6_2 VSS cap_cmim w=23.2u l=23.2u
XC3_6 L6_3 VSS cap_cmim w=23.2u l=23.2u
Rw_col6_12 L6_1 L6_2 0.5 tc1=3.4e-3
Rw_col6_23 L6_2 L6_3 0.5 tc1=3.4e-3
Cw_layer6 L6_2 VSS 40f ; 90 um column
Rw_bus1_6 P1 B1_6 0.43 tc1=3.4e-3
Rw_bus2_6 P2 B2_6 0.43 tc1=3.4e-3
Rw_bus3_6 P3 B3_6 0.43 tc1=3.4e-3

* layer 7
XM1_7 L7_1 G1_7 B1_7 VSS sg13_lv_nmos w=190u l=0.13u ng=38 ad=36.1p as=37.6p pd=204.44u ps=215.04u
XM2_7 L7_2 G2_7 B2_7 VSS sg13_lv_nmos w=190u l=0.13u ng=38 ad=36.1p as=37.6p pd=204.44u ps=215.04u
XM3_7 L7_3 G3_7 B3_7 VSS sg13_lv_nmos w=190u l=0.13u ng=38 ad=36.1p as=37.6p pd=204.44u ps=215.04u
XC1_7 L7_1 VSS cap_cmim w=23.2u l=23.2u
XC2_7 L7_2 VSS cap_cmim w=23.2u l=23.2u
XC3_7 L7_3 VSS cap_cmim w=23.2u l=23.2u
Rw_col7_12 L7_1 L7_2 0.5 tc1=3.4e-3
Rw_col7_23 L7_2 L7_3 0.5 tc1=3.4e-3
Cw_layer7 L7_2 VSS 40f ; 90 um column
Rw_bus1_7 P1 B1_7 0.56 tc1=3.4e-3
Rw_bus2_7 P2 B2_7 0.56 tc1=3.4e-3
Rw_bus3_7 P3 B3_7 0.56 tc1=3.4e-3

* port buses
* Each bus is 10 um of Metal3 and Metal4 fed at the row's centre, 0.13 ohm per 30 um cell pitch plus 0.1 ohm of via stack.
Cw_port1 P1 VSS 150f ; 270 um bus
Cw_port2 P2 VSS 150f ; 270 um bus
Cw_port3 P3 VSS 150f ; 270 um bus

* Column segments are 30 um of 5 um Metal2, 0.5 ohm each.
.ends sc_core
