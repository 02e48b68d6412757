Carotor start-up from an unused counter state, after a supply ramp and at full supply
.include ../circuit/carotor.sp

* full_supply is 0 for the ramp run and 1 for the runs that start at full supply.
* state is the seeded counter state, bit k being Q<k>.
.param full_supply=0 t_ramp=10n state=2
.param t_release={t_ramp} t_clock={t_ramp + 0.2n}
.param q0={state - 2*floor(state/2)} q1={floor(state/2) - 2*floor(state/4)}
.param q2={floor(state/4) - 2*floor(state/8)} q3={floor(state/8)}

* package
Vsupply supply 0 pwl(0 {full_supply*vdd} {t_ramp} {vdd})
Lsupply supply vdd_wire 1n
Rsupply vdd_wire vdd 0.2

* clock, 0.3 V peak at each pin, held off until t_clock
Vclkp clkp_source 0 sin(0 0.6 3.2g {t_clock} 0 0)
Rclkp clkp_source clkp 50
Vclkn clkn_source 0 sin(0 0.6 3.2g {t_clock} 0 180)
Rclkn clkn_source clkn 50

* static controls: forward rotation, enabled
* EN is tied high, so it rises with the supply ramp. At full supply it rises over the first 0.2 ns,
* which the co-simulated logic sees as an edge in every run.
Rdir dir 0 10k
Ven en 0 pwl(0 0 {t_ramp} {vdd})

* quiet ports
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

* counter seeds
* Each seed is 1 mS toward its level times the chip supply, so that no junction is forced during the
* ramp, and it fades out over the 20 ps before t_release.
.subckt seed node vdd level=0
Bseed 0 node I = 1m*max(0, min(1, ({t_release} - time)/20p))*({level}*v(vdd) - v(node))
.ends seed

* The inner nodes get the levels that hold Q<k> while CK is high (X<k>C = Q<k>, Y<k>C = !Q<k>, and
* the complements on the T rail), since CK rests high at full supply. Right after the ramp CK is
* still low, because the clock buffer's self-bias lags the supply, so the hold pairs keep Q<k>.
Xseed_q0 xdut.xjohnson.q0 vdd seed level={q0}
Xseed_qb0 xdut.xjohnson.qb0 vdd seed level={1 - q0}
Xseed_x0c xdut.xjohnson.x0c vdd seed level={q0}
Xseed_x0t xdut.xjohnson.x0t vdd seed level={1 - q0}
Xseed_y0c xdut.xjohnson.xff0.yc vdd seed level={1 - q0}
Xseed_y0t xdut.xjohnson.xff0.yt vdd seed level={q0}
Xseed_q1 xdut.xjohnson.q1 vdd seed level={q1}
Xseed_qb1 xdut.xjohnson.qb1 vdd seed level={1 - q1}
Xseed_x1c xdut.xjohnson.x1c vdd seed level={q1}
Xseed_x1t xdut.xjohnson.x1t vdd seed level={1 - q1}
Xseed_y1c xdut.xjohnson.xff1.yc vdd seed level={1 - q1}
Xseed_y1t xdut.xjohnson.xff1.yt vdd seed level={q1}
Xseed_q2 xdut.xjohnson.q2 vdd seed level={q2}
Xseed_qb2 xdut.xjohnson.qb2 vdd seed level={1 - q2}
Xseed_x2c xdut.xjohnson.x2c vdd seed level={q2}
Xseed_x2t xdut.xjohnson.x2t vdd seed level={1 - q2}
Xseed_y2c xdut.xjohnson.xff2.yc vdd seed level={1 - q2}
Xseed_y2t xdut.xjohnson.xff2.yt vdd seed level={q2}
Xseed_q3 xdut.xjohnson.q3 vdd seed level={q3}
Xseed_qb3 xdut.xjohnson.qb3 vdd seed level={1 - q3}
Xseed_x3c xdut.xjohnson.x3c vdd seed level={q3}
Xseed_x3t xdut.xjohnson.x3t vdd seed level={1 - q3}
Xseed_y3c xdut.xjohnson.xff3.yc vdd seed level={1 - q3}
Xseed_y3t xdut.xjohnson.xff3.yt vdd seed level={q3}

.control
set num_threads=1
set xtrtol=7
set unused = ( 2 4 5 6 9 10 11 13 )

* Run 0 ramps the supply in 10 ns with the counter seeded to state 2. Runs 1 to 8 start at full
* supply from each unused state.
foreach run 0 1 2 3 4 5 6 7 8
  if $run eq 0
    set t_release = 10n
    set t_clock = 10.2n
    set t_check = 13.2n
    set t_limit = 210n
  else
    alterparam full_supply = 1
    alterparam t_ramp = 0.2n
    alterparam state = $unused[$run]
    set t_release = 0.2n
    set t_clock = 0.4n
    set t_check = 3.4n
    set t_limit = 200.2n
  end
  reset

  * delete all also clears the save list, so the list follows it
  delete all
  save vdd xdut.xjohnson.q0 xdut.xjohnson.q1 xdut.xjohnson.q2 xdut.xjohnson.q3 xdut.pulse0 xdut.pulse1 xdut.pulse2 xdut.pulse3 xdut.pulse4 xdut.pulse5 xdut.pulse6 xdut.pulse7
  stop when time > $t_check
  tran 12.5p $t_limit 0 50p
  set tran_plot = $curplot

  * state where the clock starts
  meas tran supply find v(vdd) at=$t_clock
  meas tran b0 find v(xdut.xjohnson.q0) at=$t_clock
  meas tran b1 find v(xdut.xjohnson.q1) at=$t_clock
  meas tran b2 find v(xdut.xjohnson.q2) at=$t_clock
  meas tran b3 find v(xdut.xjohnson.q3) at=$t_clock
  let half = supply/2
  let start_state = (b0 gt half) + 2*(b1 gt half) + 4*(b2 gt half) + 8*(b3 gt half)
  print start_state
  let on_cycle = (start_state eq 0) or (start_state eq 1) or (start_state eq 3) or (start_state eq 7) or (start_state eq 8) or (start_state eq 12) or (start_state eq 14) or (start_state eq 15)
  if on_cycle
    echo "run $run: the counter was on its eight-state cycle when the clock started"
    quit 1
  end
  set half = "$&half"

  * Check the pulses every 0.25 ns on a grid of 25 points a slot. linearize fills the grid up to
  * t_limit, so only the points up to the last simulated time n are read.
  set started = 0
  while $started eq 0
    let t_now = time[length(time) - 1]
    set t_now = "$&t_now"
    linearize xdut.pulse0 xdut.pulse1 xdut.pulse2 xdut.pulse3 xdut.pulse4 xdut.pulse5 xdut.pulse6 xdut.pulse7
    let n = floor($t_now/12.5p)
    let p0 = v(xdut.pulse0)[0,n] gt $half
    let p1 = v(xdut.pulse1)[0,n] gt $half
    let p2 = v(xdut.pulse2)[0,n] gt $half
    let p3 = v(xdut.pulse3)[0,n] gt $half
    let p4 = v(xdut.pulse4)[0,n] gt $half
    let p5 = v(xdut.pulse5)[0,n] gt $half
    let p6 = v(xdut.pulse6)[0,n] gt $half
    let p7 = v(xdut.pulse7)[0,n] gt $half
    let count = p0 + p1 + p2 + p3 + p4 + p5 + p6 + p7
    let code = p1 + 2*p2 + 3*p3 + 4*p4 + 5*p5 + 6*p6 + 7*p7
    let clashes = avg(count gt 1)*(vector(n + 1) + 1)

    * A grid point is right when one pulse alone is high from 50 ps before it to 50 ps after it,
    * and that pulse is the next after the one a slot earlier. The window keeps the glitches of a
    * counter that leaves a wrong state from counting as slots. right[i] is for grid point i + 29.
    let alone = (count[0,n-8] eq 1) and (count[4,n-4] eq 1) and (count[8,n] eq 1) and (code[0,n-8] eq code[4,n-4]) and (code[8,n] eq code[4,n-4])
    let advance = code[29,n-4] - code[4,n-29]
    let right = alone[25,n-8] and alone[0,n-33] and ((advance eq 1) or (advance eq -7))

    * eight[j] holds when the seven steps between the eight slots from grid point j + 26 are right
    * and no two pulses are high together from a slot before the first to a slot after the last,
    * which takes in the first pulse's rise and the last one's fall.
    let m = n - 226
    let calm = (clashes[226,m+226] - clashes[0,m]) lt 0.5
    let eight = calm and right[22,m+22] and right[47,m+47] and right[72,m+72] and right[97,m+97] and right[122,m+122] and right[147,m+147] and right[172,m+172]
    let first = vecmin(vector(m + 1) + 1e9*(1 - eight))
    if first < 1e9
      let last = code[first + 201]
      let t_seen = (first + 201)*12.5p
      set last = "$&last"
      set started = "$&t_seen"
    end
    destroy $curplot
    setplot $tran_plot

    if $started eq 0
      if $t_now >= $t_limit - 1p
        echo "run $run: no eight correct slots within 200 ns of the release"
        quit 1
      end
      let t_check = $t_now + 0.25n
      delete all
      stop when time > $&t_check
      resume
    end
  end

  meas tran t_end when v(xdut.pulse$last)=$half fall=1 from=$started
  let startup_ns = 1e9*(t_end - $t_release)
  print startup_ns
  rusage time
end
.endc
.end
