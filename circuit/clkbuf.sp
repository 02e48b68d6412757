* Clock input buffer, pseudo-differential self-biased inverters
.subckt clkbuf INP INN CK CKB VDD VSS

* termination
XRterm INP INN VSS rppd w=30u l=11.27u ; 100 ohm; 30 um wide for 8.5 mA rms at 0.6 V peak a pin

* filtered supply of stage 1
* The drivers draw each slot's charge from VDD, and the self-biased first stage would turn that
* ripple into duty error, so it runs from its own RC-filtered rail. Stages 2 to 4 once shared that
* rail, and their supply current through the filter resistor closed a common-mode loop around stage 1
* that ran by itself every 6 to 9 ns with no clock, so they and the CK stages stay on VDD.
XRflt VDD VDDF VSS rppd w=20u l=2u ; 30 ohm, corner near 130 MHz with the bank below, well under fs
XMflt VSS VDDF VSS VSS sg13_lv_nmos w=10u l=5u ng=1 m=63 ad=3.4p as=3.4p pd=20.68u ps=20.68u ; 40 pF of gate, 0.635 pF per finger at tt

* coupling and self-bias
XCc_p INP GATE_P cap_cmim w=24u l=24u ; 0.87 pF, passes 93 % of the pin swing to the first gate with its Miller part
XCc_n INN GATE_N cap_cmim w=24u l=24u ; 0.87 pF
XRfb_p S1_P GATE_P VSS rppd w=0.5u l=40u ; 20 kohm, light load on stage 1; loop crosses near 100 MHz, far below its output pole
XRfb_n S1_N GATE_N VSS rppd w=0.5u l=40u ; 20 kohm

* Stages 1 to 4 share one 1.25 um finger and a 2:1 PMOS ratio so that their trip points agree. Near
* 0.15 V at ss_cold these stages swing only a few hundred mV around the trip point, and an offset
* between them turns straight into duty error. Stage 1's rail sits below VDD by its own current
* through the filter, which shifts its trip point against the others'; CK duty stays within 49.4 to
* 52.4 % at every corner in clkbuf_tb.

* P side to CK
XM1p_p S1_P GATE_P VDDF VDDF sg13_lv_pmos w=20u l=0.13u ng=16 ad=3.8p as=4.175p pd=26.08u ps=29.18u ; wide, so its own drain rather than stage 2 loads it
XM1n_p S1_P GATE_P VSS VSS sg13_lv_nmos w=10u l=0.13u ng=8 ad=1.9p as=2.275p pd=13.04u ps=16.14u ; subthreshold at ss_cold, gain comes from the peaks
XM2p_p S2_P S1_P VDD VDD sg13_lv_pmos w=5u l=0.13u ng=4 ad=0.95p as=1.325p pd=6.52u ps=9.62u ; a quarter of stage 1
XM2n_p S2_P S1_P VSS VSS sg13_lv_nmos w=2.5u l=0.13u ng=2 ad=0.475p as=0.85p pd=3.26u ps=6.36u
XM3p_p S3_P S2_P VDD VDD sg13_lv_pmos w=2.5u l=0.13u ng=2 ad=0.475p as=0.85p pd=3.26u ps=6.36u ; half of stage 2, which still gains at ss_cold
XM3n_p S3_P S2_P VSS VSS sg13_lv_nmos w=1.25u l=0.13u ng=1 ad=0.425p as=0.425p pd=3.18u ps=3.18u
XM4p_p S4_P S3_P VDD VDD sg13_lv_pmos w=5u l=0.13u ng=4 ad=0.95p as=1.325p pd=6.52u ps=9.62u ; fanout 2, input now near full swing
XM4n_p S4_P S3_P VSS VSS sg13_lv_nmos w=2.5u l=0.13u ng=2 ad=0.475p as=0.85p pd=3.26u ps=6.36u
XM5p_p S5_P S4_P VDD VDD sg13_lv_pmos w=13u l=0.13u ng=5 ad=2.86p as=2.86p pd=17.8u ps=17.8u ; fanout 2.6
XM5n_p S5_P S4_P VSS VSS sg13_lv_nmos w=6.5u l=0.13u ng=3 ad=1.56p as=1.56p pd=10.11u ps=10.11u
XM6p_p CK S5_P VDD VDD sg13_lv_pmos w=26u l=0.13u ng=10 ad=4.94p as=5.72p pd=29.8u ps=35.6u ; 70 fF of counter and wire in 33 ps at ss_hot
XM6n_p CK S5_P VSS VSS sg13_lv_nmos w=13u l=0.13u ng=5 ad=2.86p as=2.86p pd=17.8u ps=17.8u

* N side to CKB, a copy of the P side
XM1p_n S1_N GATE_N VDDF VDDF sg13_lv_pmos w=20u l=0.13u ng=16 ad=3.8p as=4.175p pd=26.08u ps=29.18u
XM1n_n S1_N GATE_N VSS VSS sg13_lv_nmos w=10u l=0.13u ng=8 ad=1.9p as=2.275p pd=13.04u ps=16.14u
XM2p_n S2_N S1_N VDD VDD sg13_lv_pmos w=5u l=0.13u ng=4 ad=0.95p as=1.325p pd=6.52u ps=9.62u
XM2n_n S2_N S1_N VSS VSS sg13_lv_nmos w=2.5u l=0.13u ng=2 ad=0.475p as=0.85p pd=3.26u ps=6.36u
XM3p_n S3_N S2_N VDD VDD sg13_lv_pmos w=2.5u l=0.13u ng=2 ad=0.475p as=0.85p pd=3.26u ps=6.36u
XM3n_n S3_N S2_N VSS VSS sg13_lv_nmos w=1.25u l=0.13u ng=1 ad=0.425p as=0.425p pd=3.18u ps=3.18u
XM4p_n S4_N S3_N VDD VDD sg13_lv_pmos w=5u l=0.13u ng=4 ad=0.95p as=1.325p pd=6.52u ps=9.62u
XM4n_n S4_N S3_N VSS VSS sg13_lv_nmos w=2.5u l=0.13u ng=2 ad=0.475p as=0.85p pd=3.26u ps=6.36u
XM5p_n S5_N S4_N VDD VDD sg13_lv_pmos w=13u l=0.13u ng=5 ad=2.86p as=2.86p pd=17.8u ps=17.8u
XM5n_n S5_N S4_N VSS VSS sg13_lv_nmos w=6.5u l=0.13u ng=3 ad=1.56p as=1.56p pd=10.11u ps=10.11u
XM6p_n CKB S5_N VDD VDD sg13_lv_pmos w=26u l=0.13u ng=10 ad=4.94p as=5.72p pd=29.8u ps=35.6u
XM6n_n CKB S5_N VSS VSS sg13_lv_nmos w=13u l=0.13u ng=5 ad=2.86p as=2.86p pd=17.8u ps=17.8u

.ends clkbuf
