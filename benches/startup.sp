Carotor start-up from a wrong counter state, after a supply ramp and at full supply
.include ../circuit/carotor.sp

* supply_start is 0 for the ramp run and 1 for the runs at full supply
.param supply_start=0 t_ramp=10n t_release=10n t_clock=10.5n
* seeded counter state, bit k is Q<k>
.param s0=0 s1=1 s2=0 s3=0
* next state of flip-flop 2 from the seeded state, Q1 (Q0 + Q2)
.param next2={s1*(s0 + s2 - s0*s2)}

* package
Vsupply supply 0 pwl(0 {supply_start*vdd} {t_ramp} {vdd})
Lsupply supply vdd_wire 1n
Rsupply vdd_wire vdd 0.2

* clock: 0.3 V peak at each pin, from 50 ohm a leg into the 100 ohm termination, held off until t_clock
Vclkp clkp_source 0 sin(0 0.6 3.2g {t_clock} 0 0)
Rclkp clkp_source clkp 50
Vclkn clkn_source 0 sin(0 0.6 3.2g {t_clock} 0 180)
Rclkn clkn_source clkn 50

* static controls: forward rotation, enabled
Rdir dir 0 10k
Ren supply en 10k

* ports, quiet
Rterm1 out1 0 50
Rterm2 out2 0 50
Rterm3 out3 0 50
Lbond1 out1 bond1 4n
Lbond2 out2 bond2 4n
Lbond3 out3 bond3 4n
Rbond1 bond1 pin1 0.5
Rbond2 bond2 pin2 0.5
Rbond3 bond3 pin3 0.5

Xdut pin1 pin2 pin3 clkp clkn dir en vdd 0 carotor

* Seeds: 1 mS into each counter storage node, toward the seeded level scaled by the chip supply as it
* ramps, so that no junction is forced; the conductance fades to nothing over 20 ps at t_release.
* The Y nodes of both rails are held at the supply (precharged), the X nodes at the levels that the
* seeded state feeds them.
.param fade_end={t_release + 20p}
Bq0 0 xdut.xjohnson.q0 I = 1m*max(0, min(1, ({fade_end} - time)/20p))*({s0}*v(vdd) - v(xdut.xjohnson.q0))
Bqb0 0 xdut.xjohnson.qb0 I = 1m*max(0, min(1, ({fade_end} - time)/20p))*((1 - {s0})*v(vdd) - v(xdut.xjohnson.qb0))
Bq1 0 xdut.xjohnson.q1 I = 1m*max(0, min(1, ({fade_end} - time)/20p))*({s1}*v(vdd) - v(xdut.xjohnson.q1))
Bqb1 0 xdut.xjohnson.qb1 I = 1m*max(0, min(1, ({fade_end} - time)/20p))*((1 - {s1})*v(vdd) - v(xdut.xjohnson.qb1))
Bq2 0 xdut.xjohnson.q2 I = 1m*max(0, min(1, ({fade_end} - time)/20p))*({s2}*v(vdd) - v(xdut.xjohnson.q2))
Bqb2 0 xdut.xjohnson.qb2 I = 1m*max(0, min(1, ({fade_end} - time)/20p))*((1 - {s2})*v(vdd) - v(xdut.xjohnson.qb2))
Bq3 0 xdut.xjohnson.q3 I = 1m*max(0, min(1, ({fade_end} - time)/20p))*({s3}*v(vdd) - v(xdut.xjohnson.q3))
Bqb3 0 xdut.xjohnson.qb3 I = 1m*max(0, min(1, ({fade_end} - time)/20p))*((1 - {s3})*v(vdd) - v(xdut.xjohnson.qb3))
Bx0c 0 xdut.xjohnson.x0c I = 1m*max(0, min(1, ({fade_end} - time)/20p))*((1 - {s3})*v(vdd) - v(xdut.xjohnson.x0c))
Bx0t 0 xdut.xjohnson.x0t I = 1m*max(0, min(1, ({fade_end} - time)/20p))*({s3}*v(vdd) - v(xdut.xjohnson.x0t))
Bx1c 0 xdut.xjohnson.x1c I = 1m*max(0, min(1, ({fade_end} - time)/20p))*({s0}*v(vdd) - v(xdut.xjohnson.x1c))
Bx1t 0 xdut.xjohnson.x1t I = 1m*max(0, min(1, ({fade_end} - time)/20p))*((1 - {s0})*v(vdd) - v(xdut.xjohnson.x1t))
Bx2c 0 xdut.xjohnson.x2c I = 1m*max(0, min(1, ({fade_end} - time)/20p))*({next2}*v(vdd) - v(xdut.xjohnson.x2c))
Bx2t 0 xdut.xjohnson.x2t I = 1m*max(0, min(1, ({fade_end} - time)/20p))*((1 - {next2})*v(vdd) - v(xdut.xjohnson.x2t))
Bx3c 0 xdut.xjohnson.x3c I = 1m*max(0, min(1, ({fade_end} - time)/20p))*({s2}*v(vdd) - v(xdut.xjohnson.x3c))
Bx3t 0 xdut.xjohnson.x3t I = 1m*max(0, min(1, ({fade_end} - time)/20p))*((1 - {s2})*v(vdd) - v(xdut.xjohnson.x3t))
By0c 0 xdut.xjohnson.y0c I = 1m*max(0, min(1, ({fade_end} - time)/20p))*(v(vdd) - v(xdut.xjohnson.y0c))
By0t 0 xdut.xjohnson.y0t I = 1m*max(0, min(1, ({fade_end} - time)/20p))*(v(vdd) - v(xdut.xjohnson.y0t))
By1c 0 xdut.xjohnson.y1c I = 1m*max(0, min(1, ({fade_end} - time)/20p))*(v(vdd) - v(xdut.xjohnson.y1c))
By1t 0 xdut.xjohnson.y1t I = 1m*max(0, min(1, ({fade_end} - time)/20p))*(v(vdd) - v(xdut.xjohnson.y1t))
By2c 0 xdut.xjohnson.y2c I = 1m*max(0, min(1, ({fade_end} - time)/20p))*(v(vdd) - v(xdut.xjohnson.y2c))
By2t 0 xdut.xjohnson.y2t I = 1m*max(0, min(1, ({fade_end} - time)/20p))*(v(vdd) - v(xdut.xjohnson.y2t))
By3c 0 xdut.xjohnson.y3c I = 1m*max(0, min(1, ({fade_end} - time)/20p))*(v(vdd) - v(xdut.xjohnson.y3c))
By3t 0 xdut.xjohnson.y3t I = 1m*max(0, min(1, ({fade_end} - time)/20p))*(v(vdd) - v(xdut.xjohnson.y3t))

.control
set num_threads=1
save vdd xdut.xjohnson.q0 xdut.xjohnson.q1 xdut.xjohnson.q2 xdut.xjohnson.q3 xdut.pulse0 xdut.pulse1 xdut.pulse2 xdut.pulse3 xdut.pulse4 xdut.pulse5 xdut.pulse6 xdut.pulse7

* Run 0 ramps the supply from 0 in 10 ns, seeded to state 2 (Q1 alone high), and lasts 220 ns.
* Runs 1 to 8 start at full supply from each unused state and last 8 ns, the clock starting at 1.5 ns.
* In every run the counter state is read where the clock starts and must be an unused one; startup_ns
* runs from the release of the seeds to the end of the eighth of eight consecutive slots in each of
* which exactly one pulse, the next in forward order, is high at the slot centre.
foreach run 0 1 2 3 4 5 6 7 8
  if $run = 0
    set t_stop = 220e-9
  else
    set t_stop = 8e-9
    alterparam supply_start = 1
    alterparam t_ramp = 0.1n
    alterparam t_release = 1n
    alterparam t_clock = 1.5n
    alterparam fade_end = 1.02n
    let state_run = 0
    if $run = 1
      let state_run = 2
    end
    if $run = 2
      let state_run = 4
    end
    if $run = 3
      let state_run = 5
    end
    if $run = 4
      let state_run = 6
    end
    if $run = 5
      let state_run = 9
    end
    if $run = 6
      let state_run = 10
    end
    if $run = 7
      let state_run = 11
    end
    if $run = 8
      let state_run = 13
    end
    let s_0 = state_run - 2*floor(state_run/2)
    let s_1 = floor(state_run/2) - 2*floor(state_run/4)
    let s_2 = floor(state_run/4) - 2*floor(state_run/8)
    let s_3 = floor(state_run/8)
    alterparam s0 = $&s_0
    alterparam s1 = $&s_1
    alterparam s2 = $&s_2
    alterparam s3 = $&s_3
  end
  reset
  tran 10p $t_stop
  let supply = v(vdd)[length(v(vdd)) - 1]
  let half = supply/2
  let t_release = 10e-9
  let t_clock = 10.5e-9
  if $run > 0
    let t_release = 1e-9
    let t_clock = 1.5e-9
  end

  * state where the clock starts
  meas tran b0 find v(xdut.xjohnson.q0) at=$&t_clock
  meas tran b1 find v(xdut.xjohnson.q1) at=$&t_clock
  meas tran b2 find v(xdut.xjohnson.q2) at=$&t_clock
  meas tran b3 find v(xdut.xjohnson.q3) at=$&t_clock
  let start_state = (b0 gt half) + 2*(b1 gt half) + 4*(b2 gt half) + 8*(b3 gt half)
  print start_state
  let on_cycle = (start_state eq 0) or (start_state eq 1) or (start_state eq 3) or (start_state eq 7) or (start_state eq 15) or (start_state eq 14) or (start_state eq 12) or (start_state eq 8)

  * slot centres, placed from the last PULSE0 of the run
  let t_end = $t_stop
  meas tran last_rise when v(xdut.pulse0)=$&half rise=last
  meas tran last_fall when v(xdut.pulse0)=$&half fall=last
  let centre = (last_rise + last_fall)/2
  if last_fall < last_rise
    let centre = last_rise + 150e-12
  end
  let first_slot = centre - 312.5e-12*floor((centre - t_clock)/312.5e-12)
  let slots = floor((t_end - first_slot)/312.5e-12)
  set t_first = "$&first_slot"
  set n_slots = "$&slots"
  set level = "$&half"
  set from_release = "$&t_release"
  set wrong_start = "$&on_cycle"
  linearize xdut.pulse0 xdut.pulse1 xdut.pulse2 xdut.pulse3 xdut.pulse4 xdut.pulse5 xdut.pulse6 xdut.pulse7
  let step = time[1] - time[0]
  let half = $level
  let run_length = 0
  let previous = -1
  let started = -1
  let m = 0
  while (m < $n_slots) and (started < 0)
    let t = $t_first + m*312.5e-12
    let i = floor(t/step + 0.5)
    let h0 = v(xdut.pulse0)[i] gt half
    let h1 = v(xdut.pulse1)[i] gt half
    let h2 = v(xdut.pulse2)[i] gt half
    let h3 = v(xdut.pulse3)[i] gt half
    let h4 = v(xdut.pulse4)[i] gt half
    let h5 = v(xdut.pulse5)[i] gt half
    let h6 = v(xdut.pulse6)[i] gt half
    let h7 = v(xdut.pulse7)[i] gt half
    let high = h0 + h1 + h2 + h3 + h4 + h5 + h6 + h7
    let index = h1 + 2*h2 + 3*h3 + 4*h4 + 5*h5 + 6*h6 + 7*h7
    if high eq 1
      if (previous ge 0) and (index eq (previous + 1 - 8*floor((previous + 1)/8)))
        let run_length = run_length + 1
      else
        let run_length = 1
      end
      let previous = index
    else
      let run_length = 0
      let previous = -1
    end
    if run_length ge 8
      let started = t + 312.5e-12/2
    end
    let m = m + 1
  end
  if $wrong_start
    echo "run $run: the counter sat on the eight-state cycle when the clock started; no start-up was tested"
    let startup_ns = 1000
  else
    if started < 0
      echo "run $run: no eight correct slots before the end of the run"
      let startup_ns = 1000
    else
      let startup_ns = 1e9*(started - $from_release)
    end
  end
  print startup_ns
end
.endc
.end
