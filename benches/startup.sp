Carotor start-up from a wrong counter state, after a supply ramp and at full supply
.include ../circuit/carotor.sp

* supply_start is 0 for the ramp run and 1 for the runs at full supply
.param supply_start=0 t_ramp=10n t_release=10n t_clock=10.2n fade_end=10.02n
* seeded counter state, bit k is Q<k>
.param s0=0 s1=1 s2=0 s3=0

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

* Seeds: 1 mS into each node of the counter's flip-flops, toward the seeded level scaled by the chip
* supply as it ramps, so that no junction is forced; the conductance fades out over 20 ps at t_release.
* With no clock at its pins the clock buffer rests with CK high, so each flip-flop is seeded as if it
* had just taken the seeded state: X<k>C = Q<k> and Y<k>C = !Q<k> (X<k>T and Y<k>T the complements).
* CK high then holds the state until the clock starts.
Bseed_q0 0 xdut.xjohnson.q0 I = 1m*max(0, min(1, ({fade_end} - time)/20p))*({s0}*v(vdd) - v(xdut.xjohnson.q0))
Bseed_qb0 0 xdut.xjohnson.qb0 I = 1m*max(0, min(1, ({fade_end} - time)/20p))*((1 - {s0})*v(vdd) - v(xdut.xjohnson.qb0))
Bseed_x0c 0 xdut.xjohnson.x0c I = 1m*max(0, min(1, ({fade_end} - time)/20p))*({s0}*v(vdd) - v(xdut.xjohnson.x0c))
Bseed_x0t 0 xdut.xjohnson.x0t I = 1m*max(0, min(1, ({fade_end} - time)/20p))*((1 - {s0})*v(vdd) - v(xdut.xjohnson.x0t))
Bseed_y0c 0 xdut.xjohnson.y0c I = 1m*max(0, min(1, ({fade_end} - time)/20p))*((1 - {s0})*v(vdd) - v(xdut.xjohnson.y0c))
Bseed_y0t 0 xdut.xjohnson.y0t I = 1m*max(0, min(1, ({fade_end} - time)/20p))*({s0}*v(vdd) - v(xdut.xjohnson.y0t))
Bseed_q1 0 xdut.xjohnson.q1 I = 1m*max(0, min(1, ({fade_end} - time)/20p))*({s1}*v(vdd) - v(xdut.xjohnson.q1))
Bseed_qb1 0 xdut.xjohnson.qb1 I = 1m*max(0, min(1, ({fade_end} - time)/20p))*((1 - {s1})*v(vdd) - v(xdut.xjohnson.qb1))
Bseed_x1c 0 xdut.xjohnson.x1c I = 1m*max(0, min(1, ({fade_end} - time)/20p))*({s1}*v(vdd) - v(xdut.xjohnson.x1c))
Bseed_x1t 0 xdut.xjohnson.x1t I = 1m*max(0, min(1, ({fade_end} - time)/20p))*((1 - {s1})*v(vdd) - v(xdut.xjohnson.x1t))
Bseed_y1c 0 xdut.xjohnson.y1c I = 1m*max(0, min(1, ({fade_end} - time)/20p))*((1 - {s1})*v(vdd) - v(xdut.xjohnson.y1c))
Bseed_y1t 0 xdut.xjohnson.y1t I = 1m*max(0, min(1, ({fade_end} - time)/20p))*({s1}*v(vdd) - v(xdut.xjohnson.y1t))
Bseed_q2 0 xdut.xjohnson.q2 I = 1m*max(0, min(1, ({fade_end} - time)/20p))*({s2}*v(vdd) - v(xdut.xjohnson.q2))
Bseed_qb2 0 xdut.xjohnson.qb2 I = 1m*max(0, min(1, ({fade_end} - time)/20p))*((1 - {s2})*v(vdd) - v(xdut.xjohnson.qb2))
Bseed_x2c 0 xdut.xjohnson.x2c I = 1m*max(0, min(1, ({fade_end} - time)/20p))*({s2}*v(vdd) - v(xdut.xjohnson.x2c))
Bseed_x2t 0 xdut.xjohnson.x2t I = 1m*max(0, min(1, ({fade_end} - time)/20p))*((1 - {s2})*v(vdd) - v(xdut.xjohnson.x2t))
Bseed_y2c 0 xdut.xjohnson.y2c I = 1m*max(0, min(1, ({fade_end} - time)/20p))*((1 - {s2})*v(vdd) - v(xdut.xjohnson.y2c))
Bseed_y2t 0 xdut.xjohnson.y2t I = 1m*max(0, min(1, ({fade_end} - time)/20p))*({s2}*v(vdd) - v(xdut.xjohnson.y2t))
Bseed_q3 0 xdut.xjohnson.q3 I = 1m*max(0, min(1, ({fade_end} - time)/20p))*({s3}*v(vdd) - v(xdut.xjohnson.q3))
Bseed_qb3 0 xdut.xjohnson.qb3 I = 1m*max(0, min(1, ({fade_end} - time)/20p))*((1 - {s3})*v(vdd) - v(xdut.xjohnson.qb3))
Bseed_x3c 0 xdut.xjohnson.x3c I = 1m*max(0, min(1, ({fade_end} - time)/20p))*({s3}*v(vdd) - v(xdut.xjohnson.x3c))
Bseed_x3t 0 xdut.xjohnson.x3t I = 1m*max(0, min(1, ({fade_end} - time)/20p))*((1 - {s3})*v(vdd) - v(xdut.xjohnson.x3t))
Bseed_y3c 0 xdut.xjohnson.y3c I = 1m*max(0, min(1, ({fade_end} - time)/20p))*((1 - {s3})*v(vdd) - v(xdut.xjohnson.y3c))
Bseed_y3t 0 xdut.xjohnson.y3t I = 1m*max(0, min(1, ({fade_end} - time)/20p))*({s3}*v(vdd) - v(xdut.xjohnson.y3t))

.control
set num_threads=1
save vdd xdut.xjohnson.q0 xdut.xjohnson.q1 xdut.xjohnson.q2 xdut.xjohnson.q3 xdut.pulse0 xdut.pulse1 xdut.pulse2 xdut.pulse3 xdut.pulse4 xdut.pulse5 xdut.pulse6 xdut.pulse7

* Run 0 ramps the supply from 0 in 10 ns, seeded to state 2 (Q1 alone high), and may last 220 ns.
* Runs 1 to 8 start at full supply from each unused state, the clock at 1.2 ns, and may last 9 ns.
* In every run the counter state is read where the clock starts and must be an unused one. startup_ns
* runs from the release of the seeds to the end of the eighth of eight consecutive slots in each of
* which exactly one pulse, the next in forward order, is high at the slot centre. A run stops at the
* first check after that point (every 10 ns, and every 0.5 ns in the short runs), since the rest of it
* cannot change the figure; it runs to its end when the pulses never come right.
foreach run 0 1 2 3 4 5 6 7 8
  if $run eq 0
    set t_stop = 220e-9
    set t_check = 30e-9
    set t_chunk = 10e-9
    set t_release = 10e-9
    set t_clock = 10.2e-9
  else
    set t_stop = 9e-9
    set t_check = 4.5e-9
    set t_chunk = 0.5e-9
    set t_release = 1e-9
    set t_clock = 1.2e-9
    alterparam supply_start = 1
    alterparam t_ramp = 0.1n
    alterparam t_release = 1n
    alterparam t_clock = 1.2n
    alterparam fade_end = 1.02n
    let state_run = 2*($run eq 1) + 4*($run eq 2) + 5*($run eq 3) + 6*($run eq 4) + 9*($run eq 5) + 10*($run eq 6) + 11*($run eq 7) + 13*($run eq 8)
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
  delete all
  stop when time > $t_check
  tran 10p $t_stop
  set tran_plot = $curplot

  * state where the clock starts
  let supply = v(vdd)[length(v(vdd)) - 1]
  let half = supply/2
  meas tran b0 find v(xdut.xjohnson.q0) at=$t_clock
  meas tran b1 find v(xdut.xjohnson.q1) at=$t_clock
  meas tran b2 find v(xdut.xjohnson.q2) at=$t_clock
  meas tran b3 find v(xdut.xjohnson.q3) at=$t_clock
  let start_state = (b0 gt half) + 2*(b1 gt half) + 4*(b2 gt half) + 8*(b3 gt half)
  print start_state
  let on_cycle = (start_state eq 0) or (start_state eq 1) or (start_state eq 3) or (start_state eq 7) or (start_state eq 15) or (start_state eq 14) or (start_state eq 12) or (start_state eq 8)
  set wrong_start = "$&on_cycle"
  set level = "$&half"
  set started = -1
  set going = 1

  while $going eq 1
    setplot $tran_plot
    let t_now = time[length(time) - 1]
    set t_data = "$&t_now"
    linearize xdut.pulse0 xdut.pulse1 xdut.pulse2 xdut.pulse3 xdut.pulse4 xdut.pulse5 xdut.pulse6 xdut.pulse7
    set lin_plot = $curplot
    let step = time[1] - time[0]
    let half = $level
    let points = length(time)

    * slot centres, placed from the last whole PULSE0 so far
    let index = vector(points)
    let high0 = v(xdut.pulse0) gt half
    let rises = index[1,points-1]*(high0[1,points-1] gt high0[0,points-2])
    let falls = index[1,points-1]*(high0[1,points-1] lt high0[0,points-2])
    let last_rise = vecmax(rises)
    let last_fall = vecmax(falls)
    let found = -1
    if (last_rise > 0) and (last_fall > last_rise)
      let centre = step*(last_rise + last_fall)/2
      let first_slot = centre - 312.5e-12*floor((centre - $t_clock)/312.5e-12)
      let slots = floor((time[points - 1] - first_slot)/312.5e-12)
      let run_length = 0
      let previous = -1
      let m = 0
      while (m < slots) and (found < 0)
        let t = first_slot + m*312.5e-12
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
        let which = h1 + 2*h2 + 3*h3 + 4*h4 + 5*h5 + 6*h6 + 7*h7
        if high eq 1
          if (previous ge 0) and (which eq (previous + 1 - 8*floor((previous + 1)/8)))
            let run_length = run_length + 1
          else
            let run_length = 1
          end
          let previous = which
        else
          let run_length = 0
          let previous = -1
        end
        if run_length ge 8
          let found = t + 312.5e-12/2
        end
        let m = m + 1
      end
    end
    set started = "$&found"
    setplot $tran_plot
    destroy $lin_plot
    if ($started > 0) or ($t_data >= $t_stop - 1e-12)
      set going = 0
    else
      let t_next = $t_check + $t_chunk
      set t_check = "$&t_next"
      delete all
      stop when time > $t_check
      resume
    end
  end

  if $wrong_start eq 1
    echo "run $run: the counter sat on the eight-state cycle when the clock started; nothing was tested"
    let startup_ns = 1000
  else
    if $started < 0
      echo "run $run: no eight correct slots by the end of the run"
      let startup_ns = 1000
    else
      let startup_ns = 1e9*($started - $t_release)
    end
  end
  print startup_ns
end
.endc
.end
