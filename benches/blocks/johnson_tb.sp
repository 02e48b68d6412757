johnson bench: counting at 3.2 and 4.0 GHz, power, complement skew, recovery from the unused states
.include ../../circuit/johnson.sp
.include ../../circuit/nonoverlap.sp

.param per=312.5p
* seeded state, bit k is Q<k>
.param s0=0 s1=0 s2=0 s3=0
* seeds let go at trel; the clock source moves at tstart
.param trel=0.4n tstart=0.6n

Vdd vdd 0 {vdd}
Vcounter vdd_counter 0 {vdd}
Vload vdd_load 0 {vdd}

* clock: pulse source into three kit inverters, about 22 ps edges at tt and 33 ps at ss_hot
Vclock clock_source 0 pulse({vdd} 0 {tstart} 15p 15p {per/2-15p} {per})
XMclk1_n clock1 clock_source 0 0 sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u
XMclk1_p clock1 clock_source vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
XMclk2_n clock2 clock1 0 0 sg13_lv_nmos w=6u l=0.13u ng=4 ad=1.14p as=1.65p pd=6.76u ps=9.84u
XMclk2_p clock2 clock1 vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4 ad=2.28p as=3.3p pd=13.52u ps=17.04u
XMclk3_n ck clock2 0 0 sg13_lv_nmos w=16u l=0.13u ng=8 ad=3.04p as=3.76p pd=19.04u ps=23.4u
XMclk3_p ck clock2 vdd vdd sg13_lv_pmos w=32u l=0.13u ng=8 ad=6.08p as=7.52p pd=33.52u ps=38.7u
Cw_ck ck 0 30f ; 200 um

Xdut ck ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd_counter 0 johnson

* phase wires and the pulse generator that the phases drive, forward rotation
Cw_ph0 ph0 0 20f ; 130 um
Cw_ph1 ph1 0 20f ; 130 um
Cw_ph2 ph2 0 20f ; 130 um
Cw_ph3 ph3 0 20f ; 130 um
Cw_ph4 ph4 0 20f ; 130 um
Cw_ph5 ph5 0 20f ; 130 um
Cw_ph6 ph6 0 20f ; 130 um
Cw_ph7 ph7 0 20f ; 130 um
Vdir dir_source 0 0
Rdir dir_source dir 10k
Ren vdd_load en 10k
Xload ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 dir en p0 p1 p2 p3 p4 p5 p6 p7 vdd_load 0 nonoverlap
Cw_pulse0 p0 0 50f
Cw_pulse1 p1 0 50f
Cw_pulse2 p2 0 50f
Cw_pulse3 p3 0 50f
Cw_pulse4 p4 0 50f
Cw_pulse5 p5 0 50f
Cw_pulse6 p6 0 50f
Cw_pulse7 p7 0 50f

* Seeds: 1 mS into each storage node, toward the seeded level, fading to nothing over 20 ps at trel.
* The clock is low meanwhile, so only the weak hold pairs resist.
Bseed_q0 0 xdut.q0 I = 1m*max(0, min(1, ({trel} + 20p - time)/20p))*({s0}*{vdd} - v(xdut.q0))
Bseed_qb0 0 xdut.qb0 I = 1m*max(0, min(1, ({trel} + 20p - time)/20p))*((1 - {s0})*{vdd} - v(xdut.qb0))
Bseed_q1 0 xdut.q1 I = 1m*max(0, min(1, ({trel} + 20p - time)/20p))*({s1}*{vdd} - v(xdut.q1))
Bseed_qb1 0 xdut.qb1 I = 1m*max(0, min(1, ({trel} + 20p - time)/20p))*((1 - {s1})*{vdd} - v(xdut.qb1))
Bseed_q2 0 xdut.q2 I = 1m*max(0, min(1, ({trel} + 20p - time)/20p))*({s2}*{vdd} - v(xdut.q2))
Bseed_qb2 0 xdut.qb2 I = 1m*max(0, min(1, ({trel} + 20p - time)/20p))*((1 - {s2})*{vdd} - v(xdut.qb2))
Bseed_q3 0 xdut.q3 I = 1m*max(0, min(1, ({trel} + 20p - time)/20p))*({s3}*{vdd} - v(xdut.q3))
Bseed_qb3 0 xdut.qb3 I = 1m*max(0, min(1, ({trel} + 20p - time)/20p))*((1 - {s3})*{vdd} - v(xdut.qb3))

.control
set num_threads=1
save vdd ck ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 xdut.q0 xdut.q1 xdut.q2 xdut.q3 i(vcounter)

* Counting from state 0: 32 clocks after 4 ns of warm-up, sampled halfway between phase edges.
* A step counts when all four PH<k>/PH<k+4> pairs are complements and the state is the Johnson
* successor of the one before.
foreach period 312.5e-12 250e-12
  alterparam per = $period
  reset
  let t_stop = 0.6e-9 + 4e-9 + 36*$period
  tran 4p $&t_stop
  set tran_plot = $curplot
  let supply = v(vdd)[0]
  let half = supply/2
  meas tran first_edge when v(ck)=$&half rise=1
  let t_window = first_edge + 4e-9
  meas tran phase_edge when v(ph0)=$&half cross=1 from=$&t_window
  let t_sample = phase_edge + $period/2 - $period*floor((phase_edge - t_window)/$period)
  set t_first = "$&t_sample"
  set level = "$&half"
  linearize ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7
  let step = time[1] - time[0]
  let t_sample = $t_first
  let half = $level
  let good = 0
  let expected = -1
  let k = 0
  while k < 33
    let i = floor((t_sample + k*$period)/step + 0.5)
    let b0 = v(ph0)[i] gt half
    let b1 = v(ph1)[i] gt half
    let b2 = v(ph2)[i] gt half
    let b3 = v(ph3)[i] gt half
    let pairs = (b0 ne (v(ph4)[i] gt half)) and (b1 ne (v(ph5)[i] gt half)) and (b2 ne (v(ph6)[i] gt half)) and (b3 ne (v(ph7)[i] gt half))
    let state = b0 + 2*b1 + 4*b2 + 8*b3
    if pairs and (state eq expected)
      let good = good + 1
    end
    let expected = (1 - b3) + 2*b0 + 4*b1 + 8*b2
    if pairs eq 0
      let expected = -1
    end
    let k = k + 1
  end
  set good_steps = "$&good"

  * Every phase rises exactly once in 8 clocks, so 32 rising crossings in all over the 32 clocks.
  * A glitch across half supply adds crossings even where the sampled states are right.
  let i_first = floor(t_sample/step + 0.5)
  let i_last = floor((t_sample + 32*$period)/step + 0.5)
  let rises = 0
  foreach phase ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7
    let high = v($phase)[i_first,i_last] gt half
    let n = length(high)
    let rises = rises + (n - 1)*mean(high[1,n-1] gt high[0,n-2])
  end
  set phase_rises = "$&rises"
  setplot $tran_plot
  if $period > 300e-12
    let correct_3g2 = $good_steps
    let phase_rises_3g2 = $phase_rises
    print correct_3g2
    print phase_rises_3g2
    let t_end = t_window + 32*$period
    meas tran counter_amps avg i(vcounter) from=$&t_window to=$&t_end
    let power_mw = -1e3*supply*counter_amps
    print power_mw

    * crossing of PH<k> against PH<k+4>, both directions, one edge each
    meas tran up0 when v(ph0)=$&half rise=1 from=$&t_window
    meas tran down0 when v(ph4)=$&half fall=1 from=$&t_window
    meas tran down4 when v(ph0)=$&half fall=1 from=$&t_window
    meas tran up4 when v(ph4)=$&half rise=1 from=$&t_window
    meas tran up1 when v(ph1)=$&half rise=1 from=$&t_window
    meas tran down1 when v(ph5)=$&half fall=1 from=$&t_window
    meas tran down5 when v(ph1)=$&half fall=1 from=$&t_window
    meas tran up5 when v(ph5)=$&half rise=1 from=$&t_window
    meas tran up2 when v(ph2)=$&half rise=1 from=$&t_window
    meas tran down2 when v(ph6)=$&half fall=1 from=$&t_window
    meas tran down6 when v(ph2)=$&half fall=1 from=$&t_window
    meas tran up6 when v(ph6)=$&half rise=1 from=$&t_window
    meas tran up3 when v(ph3)=$&half rise=1 from=$&t_window
    meas tran down3 when v(ph7)=$&half fall=1 from=$&t_window
    meas tran down7 when v(ph3)=$&half fall=1 from=$&t_window
    meas tran up7 when v(ph7)=$&half rise=1 from=$&t_window
    let skews = vector(8)
    let skews[0] = 1e12*abs(up0 - down0)
    let skews[1] = 1e12*abs(up1 - down1)
    let skews[2] = 1e12*abs(up2 - down2)
    let skews[3] = 1e12*abs(up3 - down3)
    let skews[4] = 1e12*abs(up4 - down4)
    let skews[5] = 1e12*abs(up5 - down5)
    let skews[6] = 1e12*abs(up6 - down6)
    let skews[7] = 1e12*abs(up7 - down7)
    let skew_ps = vecmax(skews)
    print skew_ps

    let low_level = 0.2*supply
    let high_level = 0.8*supply
    meas tran rise_lo when v(ph0)=$&low_level rise=1 from=$&t_window
    meas tran rise_hi when v(ph0)=$&high_level rise=1 from=$&rise_lo
    meas tran fall_hi when v(ph0)=$&high_level fall=1 from=$&t_window
    meas tran fall_lo when v(ph0)=$&low_level fall=1 from=$&fall_hi
    let ph_rise_ps = 1e12*(rise_hi - rise_lo)
    let ph_fall_ps = 1e12*(fall_lo - fall_hi)
    print ph_rise_ps
    print ph_fall_ps
  else
    let correct_4g0 = $good_steps
    let phase_rises_4g0 = $phase_rises
    print correct_4g0
    print phase_rises_4g0
  end
end

* Recovery: each unused state seeded with the supply at full, Q<k> sampled halfway through each of
* 12 clocks. The state must still be the seeded one at the first edge.
alterparam per = 312.5e-12
set clocks_max = 0
foreach n 2 4 5 6 9 10 11 13
  let s_0 = $n - 2*floor($n/2)
  let s_1 = floor($n/2) - 2*floor($n/4)
  let s_2 = floor($n/4) - 2*floor($n/8)
  let s_3 = floor($n/8)
  alterparam s0 = $&s_0
  alterparam s1 = $&s_1
  alterparam s2 = $&s_2
  alterparam s3 = $&s_3
  reset
  tran 4p 4.6n
  let supply = v(vdd)[0]
  let half = supply/2
  meas tran first_edge when v(ck)=$&half rise=1
  set t_first = "$&first_edge"
  set level = "$&half"
  linearize xdut.q0 xdut.q1 xdut.q2 xdut.q3
  let step = time[1] - time[0]
  let first_edge = $t_first
  let half = $level
  let clocks = 99
  let k = 0
  while k < 12
    let i = floor((first_edge + (k - 0.5)*312.5e-12)/step + 0.5)
    let state = (v(xdut.q0)[i] gt half) + 2*(v(xdut.q1)[i] gt half) + 4*(v(xdut.q2)[i] gt half) + 8*(v(xdut.q3)[i] gt half)
    if (k eq 0) and (state ne $n)
      echo "state $n was not held until the clock started"
      let k = 12
    else
      let in_cycle = (state eq 0) or (state eq 1) or (state eq 3) or (state eq 7) or (state eq 15) or (state eq 14) or (state eq 12) or (state eq 8)
      if in_cycle and (clocks eq 99)
        let clocks = k
      end
    end
    let k = k + 1
  end
  let most = $clocks_max
  let most = most + (clocks - most)*(clocks gt most)
  set clocks_max = "$&most"
  let recover_clocks_s$n = clocks
  print recover_clocks_s$n
end
let recover_clocks_max = $clocks_max
print recover_clocks_max
.endc
.end
