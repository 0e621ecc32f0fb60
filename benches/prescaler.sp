braidmon prescaler: tap buffer and prescaler behind the ring and behind pulse gates on a falling period
.include $ROOT/cells/ring_core.spice

* supply ramps up from zero, so no operating point is solved through the latches
Vdd vdd 0 pwl(0 0 1n {vdd})
Vlevel level 0 {vdd}

* ring with its tap and counter clock, enabled through a kit cell
Ven en_src 0 pwl(0 0 2n 0 2.2n {vdd})
Ren en_src en_in 2k
XENDRV en en_in vdd 0 sg13g2_buf_2
Cw_route en 0 15f
XRING en ring_s7 vdd 0 ring_core
XRTAP ring_s7 ring_tap vdd 0 tap_buffer
Cw_ring_tap ring_tap 0 3f
XRDIV ring_tap ring_raw vdd 0 prescaler
XRCK ring_clk ring_raw vdd 0 sg13g2_buf_1
Cw_ring_ck ring_clk 0 20f
Cw_ring_pins ring_clk 0 42f

* pulse train with a falling period
* The period starts at p0 and shortens by step every pulse. Each dip starts lead into its
* period, so the source is back at the rail whenever a new period begins. edge is the time
* constant of the logistic dip edges, which gives about 20 ps from 10 to 90 %.
.param dly=150p t0=1.6n p0={6*dly} step={0.03*dly} count=1 dip={1.5*dly} edge=4.5p lead=30p
.func pulse_index(t) {(p0 + step/2 - sqrt(max((p0 + step/2)**2 - 2*step*(t - t0), 0)))/step}
.func pulse_start(n) {t0 + n*p0 - step*n*(n - 1)/2}
.func dip_at(t, n) {1/(1 + exp((pulse_start(n) + lead - t)/edge))/(1 + exp((t - pulse_start(n) - lead - dip)/edge))}
Bsrc src 0 V = time < {t0} ? {vdd} : (floor(pulse_index(time)) >= {count} ? {vdd} : {vdd}*(1 - dip_at(time, floor(pulse_index(time)))))
Rsrc src src_in 1k
XMPS b src_in vdd vdd sg13_lv_pmos w=4u l=0.13u
XMNS b src_in 0 0 sg13_lv_nmos w=2u l=0.13u

* pulse gate loaded as stage 7 is in the ring
* A single gate makes the pulse width itself and keeps firing down to its rejection edge,
* so the sweep reaches low phases shorter than the ring's. A chain of gates drops pulses
* near the ring's own spacing, as the repulsion adds up along it.
Vgo go_src 0 pwl(0 0 1.2n 0 1.4n {vdd})
Rgo go_src go 2k
XG7 b 0 go s7 vdd 0 pulse_gate
Cw_s7 s7 0 3f
XNEXT s7 0 go next vdd 0 pulse_gate

* tap buffer, prescaler and counter clock
XTAP s7 tap_clk vdd 0 tap_buffer
Cw_tap tap_clk 0 3f
XDIV tap_clk ctr_raw vdd 0 prescaler
XCK ctr_clk ctr_raw vdd 0 sg13g2_buf_1
Cw_ck ctr_clk 0 20f
Cw_clock_pins ctr_clk 0 42f

.options method=gear reltol=1e-4 itl1=500 gminsteps=20

.control
set num_threads=1
save v(b) v(s7) v(ring_tap) v(ring_clk) v(tap_clk) v(xdiv.div1) v(xdiv.div2) v(xdiv.div3) v(xdiv.div4) v(ctr_clk)
let half = @vlevel[dc]/2

* loaded gate delay from one pulse
tran 2p 2.4n 0 4p uic
meas tran gate_delay trig v(b) val=$&half rise=1 targ v(s7) val=$&half rise=1

* main run
* 74 pulses from 5 down to 2.8 gate delays, which passes the ring's own spacing (about
* 4.3) early and ends below the gate's rejection edge. The record also holds the ring for at
* least 3.5 output periods (about 69 gate delays each) after the first 12 ns.
let pulses = 74
let start = 2.5n
let sweep_end = start + pulses*5*gate_delay - 0.03*gate_delay*pulses*(pulses - 1)/2 + 8*gate_delay
let ring_end = 12n + 240*gate_delay
let stop = sweep_end
if ring_end > stop
  let stop = ring_end
end
alterparam dly = $&gate_delay
alterparam t0 = $&start
alterparam count = $&pulses
reset
tran 2p $&stop 0 4p uic

set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata prescaler.txt v(ring_tap) v(ring_clk) v(tap_clk) v(xdiv.div1) v(xdiv.div2) v(xdiv.div3) v(xdiv.div4) v(ctr_clk)
.endc
.end
