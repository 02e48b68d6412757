* Package and sources around the top level. A deck sets dir_level (0 or VDD) and drives src1..src3.
.param clock_peak=0.6

* supply bond wire
* Every bench starts from zero with uic, so the supply ramps rather than steps into the 1 nH wire.
Vsupply supply 0 pwl(0 0 2n {vdd})
Lsupply supply vdd_wire 1n
Rsupply vdd_wire vdd 0.2

* clock, 50 ohm a leg
* 0.6 V of EMF gives 0.3 V peak at each pin across the 100 ohm termination.
Vclkp clkp_source 0 sin(0 {clock_peak} 3.2g 0 0 0)
Rclkp clkp_source clkp 50
Vclkn clkn_source 0 sin(0 {clock_peak} 3.2g 0 0 180)
Rclkn clkn_source clkn 50

* controls
* Each starts low and takes its level after time zero, so the co-simulated logic sees every level as
* an edge, in every run of a deck.
* A deck that sets reverse_at after this file passes through standby there and turns the rotation round: EN falls,
* DIR changes 0.5 ns later, and EN rises again 1 ns after it fell.
.param reverse_at=1
Vdir dir_source 0 pwl(0 0 1n 0 1.1n {dir_level} {reverse_at+0.5n} {dir_level} {reverse_at+0.6n} {vdd-dir_level})
Rdir dir_source dir 1k
Ven en_source 0 pwl(0 0 2n 0 2.1n {vdd} {reverse_at} {vdd} {reverse_at+0.1n} 0 {reverse_at+1n} 0 {reverse_at+1.1n} {vdd})
Ren en_source en 1k

* port terminations, bond wire of Q 20 at 400 MHz, from the source nodes src1..src3
Rterm1 src1 out1 50
Rterm2 src2 out2 50
Rterm3 src3 out3 50
Lbond1 out1 bond1 4n
Lbond2 out2 bond2 4n
Lbond3 out3 bond3 4n
Rbond1 bond1 pin1 0.5
Rbond2 bond2 pin2 0.5
Rbond3 bond3 pin3 0.5

Xdut pin1 pin2 pin3 clkp clkn dir en vdd 0 carotor

* The clock buffer's coupling capacitors start charged to 0.46 VDD, near its self-bias point, which
* the 20 kohm feedback would otherwise take some 12 ns to reach from zero. The bias settles at 0.50 to
* 0.52 VDD (gap_fwd, schematic), so the inputs still drift for a few ns after start.
.ic v(xdut.xclkbuf.gate_p)={0.46*vdd} v(xdut.xclkbuf.gate_n)={0.46*vdd}
