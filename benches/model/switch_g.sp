Carotor model, switch conductance over one gate pulse
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

Vsupply vdd 0 {vdd}

* slot pulse with the edges and width of the whole circuit's pulses
.param edge_rise=$EDGE_RISE edge_fall=$EDGE_FALL width=$WIDTH start=0.3n
.param ramp_rise={edge_rise/0.8} ramp_fall={edge_fall/0.8}
Vpulse pulse 0 pulse(0 {vdd} {start-ramp_rise/2} {ramp_rise} {ramp_fall} {width-ramp_rise/2-ramp_fall/2} 10n)

* One driver and switch a row, each row with its own gate line. Each row has two copies, with
* +5 mV and -5 mV across the switch. The gate edges push the same charge into both drains, so the
* difference of the two drain currents is the channel's alone.
Xdrv1p pulse d1p vdd 0 swdrv
Rline1p d1p g1p $RLINE1
Cline1p g1p 0 $CLINE1
XMsw1p pos1 g1p 0 0 sg13_lv_nmos $SWITCH
Vpos1 pos1 0 5m
Xdrv1n pulse d1n vdd 0 swdrv
Rline1n d1n g1n $RLINE1
Cline1n g1n 0 $CLINE1
XMsw1n neg1 g1n 0 0 sg13_lv_nmos $SWITCH
Vneg1 neg1 0 -5m

Xdrv2p pulse d2p vdd 0 swdrv
Rline2p d2p g2p $RLINE2
Cline2p g2p 0 $CLINE2
XMsw2p pos2 g2p 0 0 sg13_lv_nmos $SWITCH
Vpos2 pos2 0 5m
Xdrv2n pulse d2n vdd 0 swdrv
Rline2n d2n g2n $RLINE2
Cline2n g2n 0 $CLINE2
XMsw2n neg2 g2n 0 0 sg13_lv_nmos $SWITCH
Vneg2 neg2 0 -5m

Xdrv3p pulse d3p vdd 0 swdrv
Rline3p d3p g3p $RLINE3
Cline3p g3p 0 $CLINE3
XMsw3p pos3 g3p 0 0 sg13_lv_nmos $SWITCH
Vpos3 pos3 0 5m
Xdrv3n pulse d3n vdd 0 swdrv
Rline3n d3n g3n $RLINE3
Cline3n g3n 0 $CLINE3
XMsw3n neg3 g3n 0 0 sg13_lv_nmos $SWITCH
Vneg3 neg3 0 -5m

.control
set num_threads=1
save v(pulse) v(g1p) v(g2p) v(g3p) i(vpos1) i(vneg1) i(vpos2) i(vneg2) i(vpos3) i(vneg3)
tran 0.5p 1.2n
linearize v(pulse) v(g1p) v(g2p) v(g3p) i(vpos1) i(vneg1) i(vpos2) i(vneg2) i(vpos3) i(vneg3)
set wr_singlescale
set wr_vecnames
wrdata switch_g.txt v(pulse) v(g1p) v(g2p) v(g3p) i(vpos1) i(vneg1) i(vpos2) i(vneg2) i(vpos3) i(vneg3)
rusage time
.endc
.end
