braidmon prescaler: tap buffer and prescaler behind the ring, and behind a driver on a falling period
.include $ROOT/cells/ring_core.spice

.param ring_on=1 t0=1.6n width=300p period=2n step=1p count=1 edge=4.5p

* supply ramps up from zero, so no operating point is solved through the latches
Vdd vdd 0 pwl(0 0 1n {vdd})
Vlevel level 0 {vdd}

* ring with its tap and counter clock, enabled through a kit cell
Venable enable_source 0 pwl(0 0 2n 0 2.2n {vdd*ring_on})
Renable enable_source enable_drive 2k
XENABLE_CELL ring_enable enable_drive vdd 0 sg13g2_buf_2
Cw_enable ring_enable 0 15f
XRING ring_enable ring_s7 vdd 0 ring_core
Cw_ring_tap_route ring_s7 0 3f
XRING_TAP_BUFFER ring_s7 ring_tap_clock vdd 0 tap_buffer
Cw_ring_tap ring_tap_clock 0 3f
XRING_PRESCALER ring_tap_clock ring_prescaler_out vdd 0 prescaler
XRING_COUNTER_INPUT ring_counter_clock ring_prescaler_out vdd 0 sg13g2_buf_1
Cw_ring_counter ring_counter_clock 0 20f
Cw_ring_pins ring_counter_clock 0 42f

* pulse source
* Pulse n rises at pulse_start(n) and is high for width. The period starts at period and
* shortens by step every pulse. edge is the time constant of the logistic edges, which
* gives about 20 ps from 10 to 90 %.
.func pulse_index(t) {(period + step/2 - sqrt(max((period + step/2)**2 - 2*step*(t - t0), 0)))/step}
.func pulse_start(n) {t0 + n*period - step*n*(n - 1)/2}
.func pulse_at(t, n) {1/(1 + exp((pulse_start(n) - t)/edge))/(1 + exp((t - pulse_start(n) - width)/edge))}
Bsource source 0 V = time < {t0} ? 0 : (floor(pulse_index(time)) >= {count} ? 0 : {vdd}*pulse_at(time, floor(pulse_index(time))))
Rsource source source_input 1k

* driver, an inverter into the output stage of stage 7's gate, which has no output capacitor
* The inverter is balanced and adds only a few ps to the source's width.
XMP_DRIVER_INPUT drive source_input vdd vdd sg13_lv_pmos w=2u l=0.13u
XMN_DRIVER_INPUT drive source_input 0 0 sg13_lv_nmos w=1u l=0.13u
XMP_DRIVER_HEAD driver_head drive vdd vdd sg13_lv_pmos w=4.84u l=0.13u
XMP_DRIVER_OUTPUT s7 drive driver_head vdd sg13_lv_pmos w=4.84u l=0.13u
XMN_DRIVER_OUTPUT s7 drive 0 0 sg13_lv_nmos w=0.78u l=0.13u
XMN_DRIVER_END s7 drive 0 0 sg13_lv_nmos w=0.41u l=0.13u

* s7 loaded as in the ring, by the next gate, the tap route and the tap buffer
Vnext_enable next_enable_source 0 pwl(0 0 1.2n 0 1.4n {vdd})
Rnext_enable next_enable_source next_enable 2k
XNEXT_GATE s7 0 next_enable next_gate_out vdd 0 pulse_gate
Cw_tap_route s7 0 3f
XTAP_BUFFER s7 tap_clock vdd 0 tap_buffer
Cw_tap tap_clock 0 3f
XPRESCALER tap_clock prescaler_out vdd 0 prescaler
XCOUNTER_INPUT counter_clock prescaler_out vdd 0 sg13g2_buf_1
Cw_counter counter_clock 0 20f
Cw_pins counter_clock 0 42f

.options method=gear reltol=1e-4 itl1=500 gminsteps=20

.control
set num_threads=1
save v(s7) v(next_gate_out) v(tap_clock) v(ring_tap_clock) v(ring_counter_clock)
save v(xprescaler.q1) v(xprescaler.q2) v(xprescaler.q3) v(xprescaler.q4) v(counter_clock)
set wr_singlescale
set wr_vecnames
option numdgt=7
let half = @vlevel[dc]/2

* Figures are carried from run to run in variables, because every tran starts a new plot.

* gate delay and driver pulse width from one pulse, ring off
alterparam ring_on = 0
reset
tran 2p 3.5n 0 4p uic
meas tran gate_delay trig v(s7) val=$&half rise=1 targ v(next_gate_out) val=$&half rise=1
meas tran driver_high trig v(tap_clock) val=$&half rise=1 targ v(tap_clock) val=$&half fall=1
set delay = $&gate_delay
set width = 300p
set high = $&driver_high

* ring, driver idle
* The record holds at least 3.5 counter clock periods (about 69 gate delays each) after
* the first 12 ns.
alterparam ring_on = 1
alterparam count = 0
reset
let stop = 12n + 240*$delay
tran 2p $&stop 0 4p uic
wrdata prescaler_ring.txt v(ring_tap_clock) v(ring_counter_clock)

* tap clock period and high phase of the ring, over 8 pulses
meas tran ring_first when v(ring_tap_clock)=$&half rise=1 td=12n
meas tran ring_ninth when v(ring_tap_clock)=$&half rise=9 td=12n
let ring_high = 0
foreach pulse 1 2 3 4 5 6 7 8
  meas tran ring_pulse_high trig v(ring_tap_clock) val=$&half rise=$pulse td=12n targ v(ring_tap_clock) val=$&half fall=$pulse td=$&ring_first
  let ring_high = ring_high + ring_pulse_high/8
end
let ring_period = (ring_ninth - ring_first)/8
set ring_high = $&ring_high
set ring_period = $&ring_period

* driver pulse width
* The width at the source is corrected twice toward the ring's high phase, on the fourth
* of four pulses at the ring's period, where the tap buffer and the prescaler have left
* their idle state.
alterparam ring_on = 0
alterparam period = $ring_period
alterparam count = 4
foreach pass 1 2
  let next_width = $width + $ring_high - $high
  set width = $&next_width
  alterparam width = $width
  reset
  let stop = 2.6n + 4*$ring_period
  tran 2p $&stop 0 4p uic
  meas tran driver_high trig v(tap_clock) val=$&half rise=4 targ v(tap_clock) val=$&half fall=4
  set high = $&driver_high
end
let next_width = $width + $ring_high - $high
set width = $&next_width

* falling period
* The low phase at the tap clock starts at 1.4 ring low phases and shortens by 0.012 of
* one every pulse, down to 0.21 after 100 pulses, while the high phase stays the ring's.
let ring_low = $ring_period - $ring_high
let start = $ring_high + 1.4*ring_low
let shortening = 0.012*ring_low
let pulses = 100
let stop = 1.6n + pulses*start - shortening*pulses*(pulses - 1)/2 + 4*$ring_period
alterparam width = $width
alterparam period = $&start
alterparam step = $&shortening
alterparam count = $&pulses
reset
tran 2p $&stop 0 4p uic
wrdata prescaler_sweep.txt v(tap_clock) v(xprescaler.q1) v(xprescaler.q2) v(xprescaler.q3) v(xprescaler.q4) v(counter_clock)
.endc
.end
