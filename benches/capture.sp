braidmon capture: return of the settled ring after one pulse leaves stage 7 shifted in time
.include $ROOT/cells/ring_core.spice

.param t_period=1n t_shifted=1n t_in=1 t_out=2 t_on=1 t_off=2

* supply ramps up from zero, so no operating point is solved through the latches
Vdd vdd 0 pwl(0 0 1n {vdd})
Vlevel level 0 {vdd}

* enable from a kit cell with its route
Venable enable_source 0 pwl(0 0 2n 0 2.2n {vdd})
Renable enable_source enable_drive 2k
XENABLE_CELL en enable_drive vdd 0 sg13g2_buf_2
Cw_route en 0 15f

* ring with its tap route, tap buffer, prescaler and counter input
XDUT en s7 vdd 0 ring_core
Cw_tap_route s7 0 3f
XTAP_BUFFER s7 tap_clock vdd 0 tap_buffer
XPRESCALER tap_clock counter_clock vdd 0 prescaler
XCOUNTER_INPUT counter_input counter_clock vdd 0 sg13g2_buf_1

* replay of s7 with pulse A shifted
* A switched capacitor on s7 was tried first. At tt, 20 fF moved the pulse by 26 ps and
* left it at 0.87 V, too low for stage 0 to fire, so the ring dropped it whatever the
* spacing. Instead, for one period from the middle of B's pulse to the middle of its
* next one, s7 is driven by its own waveform of one period earlier, in which A's pulse
* comes from a second line that is longer by the shift. Both lines carry the settled
* ring, so the switch closes and opens on equal voltages, B passes unchanged and A
* leaves stage 7 shifted with its settled shape. The splices between the lines lie
* halfway through the times in which s7 stays below a tenth of the supply.
Ereplay_copy replay_in 0 s7 0 1
Tsettled replay_in 0 settled 0 z0=50 td={t_period}
Rsettled settled 0 50
Tshifted replay_in 0 shifted 0 z0=50 td={t_shifted}
Rshifted shifted 0 50
Bshift_weight shift_weight 0 V=0.5*(tanh((time-{t_in})/2e-12) - tanh((time-{t_out})/2e-12))
Breplay replay 0 V=v(settled) + (v(shifted) - v(settled))*v(shift_weight)
Sreplay replay s7 switch_gate 0 ideal_switch
.model ideal_switch sw vt=0.5 vh=0.1 ron=2 roff=1e12
Vswitch switch_gate 0 pwl(0 0 {t_on} 0 {t_on+2p} 1 {t_off} 1 {t_off+2p} 0)

.options method=gear reltol=1e-4 itl1=500 gminsteps=20
.tran 2p 22n 0 4p uic

.control
set num_threads=1
save v(xdut.s0) v(xdut.s1) v(xdut.s2) v(xdut.s3) v(xdut.s4) v(xdut.s5) v(xdut.s6) v(s7) v(shift_weight)
set wr_singlescale
set wr_vecnames

* Times are written to full double precision. A record at tt held steps below 1e-17 s,
* which nine digits print as equal times.
option numdgt=16

* settled ring, replay switch open
run
let vh = @vlevel[dc]/2
set half = $&vh
let vq = @vlevel[dc]/10
set quiet = $&vq

* pulse A at s7, then B, then A again as the pulse to be shifted
* The feet ramp ends by about 13 ns at ss_cold, so the ring is read from 16 ns.
meas tran a_rise when v(s7)=$half rise=1 from=16n
meas tran a_fall when v(s7)=$half fall=1 from=$&a_rise
meas tran b_rise when v(s7)=$half rise=1 from=$&a_fall
meas tran b_fall when v(s7)=$half fall=1 from=$&b_rise
meas tran next_rise when v(s7)=$half rise=1 from=$&b_fall
let period = next_rise - a_rise
set period_s = $&period
alterparam t_period = $&period
let switch_at = (b_rise + b_fall)/2
let switch_until = switch_at + period
alterparam t_on = $&switch_at
alterparam t_off = $&switch_until

* quiet time around A's passage: s7 below a tenth of the supply
meas tran a_quiet when v(s7)=$quiet fall=1 from=$&a_fall
meas tran b_foot when v(s7)=$quiet rise=1 from=$&a_quiet
meas tran b_quiet when v(s7)=$quiet fall=1 from=$&b_fall
meas tran next_foot when v(s7)=$quiet rise=1 from=$&b_quiet
let next_quiet = a_quiet + period
let b_next_foot = b_foot + period
set b_quiet_s = $&b_quiet
set next_foot_s = $&next_foot
set next_quiet_s = $&next_quiet
set b_next_foot_s = $&b_next_foot
let quiet_gap = next_foot - b_quiet
let top = 0.75*quiet_gap/period
set top = $&top

* shifts of A's next passage, as fractions of the period: the unshifted replay, then
* a bisection each way between no shift and the top, which must lose a pulse
* At the top, each splice still has an eighth of the quiet time on either side.
* Loop state is kept in variables, because every tran starts a plot of its own.
set run = 0
echo "run,shift,captured" > capture_runs.csv
foreach sign 0 1 -1
  set low = 0
  set high = $top
  set fraction = $top
  set remaining = 5
  if $sign eq 0
    set fraction = 0
    set remaining = 1
  end
  while $remaining > 0

    * splices halfway through the quiet time on either side of A's shifted passage
    let shift = $sign*$fraction*$period_s
    let late = (shift + abs(shift))/2
    let early = (shift - abs(shift))/2
    let shifted = $period_s + shift
    let splice_in = ($b_quiet_s + late + $next_foot_s + early)/2
    let splice_out = ($next_quiet_s + late + $b_next_foot_s + early)/2
    let stop = $next_foot_s + 12*$period_s
    set stop_s = $&stop
    alterparam t_shifted = $&shifted
    alterparam t_in = $&splice_in
    alterparam t_out = $&splice_out
    reset
    tran 2p $&stop 0 4p uic

    * back to two pulses half a ring apart: three s7 edges over the last laps
    * A ring left with one pulse shows its s7 edges some 0.8 of a period apart.
    let judge_from = $stop_s - 3.2*$period_s
    let judge_first = 0
    let judge_second = 0
    let judge_third = 0
    meas tran judge_first when v(s7)=$half rise=1 from=$&judge_from
    meas tran judge_second when v(s7)=$half rise=2 from=$&judge_from
    meas tran judge_third when v(s7)=$half rise=3 from=$&judge_from
    let half_share = (judge_second - judge_first)/$period_s
    let lap_share = (judge_third - judge_first)/$period_s
    let captured = (judge_first gt 0) and (abs(half_share - 0.5) lt 0.08) and (abs(lap_share - 1) lt 0.08)
    let signed_fraction = $sign*$fraction
    echo "$run,$&signed_fraction,$&captured" >> capture_runs.csv
    wrdata capture_{$run}.txt v(xdut.s0) v(xdut.s1) v(xdut.s2) v(xdut.s3) v(xdut.s4) v(xdut.s5) v(xdut.s6) v(s7) v(shift_weight)

    if captured > 0
      set low = $fraction
    else
      set high = $fraction
    end
    let middle = ($low + $high)/2
    set fraction = $&middle
    let next_run = $run + 1
    set run = $&next_run
    let left = $remaining - 1
    set remaining = $&left
  end
end
.endc
.end
