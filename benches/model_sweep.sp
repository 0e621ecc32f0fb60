braidmon model sweep: delay against separation of a ring gate and of stage 7 with its tap
.include $ROOT/benches/gate_drive.inc

.param separation=2n

* supply ramps up from zero, so no operating point is solved through the latches
Vdd vdd 0 pwl(0 0 1n {vdd})
Vlevel level 0 {vdd}

* enable through the kit cell and the ring's own buffer
XENABLE enable_cell en_buf vdd 0 enable_chain

* ring gate, driven and loaded by pulse gates
* Pulse A reaches the gate under test on inj and pulse B on in, as in the separation bench.
XDRIVE_A pulse_a en_buf vdd 0 pulse_driver start=16n
XDRIVE_B pulse_b en_buf vdd 0 pulse_driver start={16n+separation}
XGATE pulse_b pulse_a en_buf out vdd 0 pulse_gate
XNEXT out 0 en_buf next vdd 0 pulse_gate

* stage 7, the gate without its output capacitor, loaded by the next gate, the tap route
* and the tap buffer as in the ring
XDRIVE_A7 pulse_a7 en_buf vdd 0 pulse_driver start=16n
XDRIVE_B7 pulse_b7 en_buf vdd 0 pulse_driver start={16n+separation}
XGATE7 pulse_b7 pulse_a7 en_buf s7 vdd 0 pulse_gate_tap
XNEXT7 s7 0 en_buf next7 vdd 0 pulse_gate
Cw_tap_route s7 0 3f
XTAP_BUFFER s7 tap_clock vdd 0 tap_buffer
XPRESCALER tap_clock counter_clock vdd 0 prescaler
XCOUNTER_INPUT counter_input counter_clock vdd 0 sg13g2_buf_1

* step from the truncation error under a 100 ps ceiling, as in the separation bench, so
* the 16 ns feet ramp takes few steps
.options method=gear trtol=1 reltol=1e-4 itl1=500 gminsteps=20

.control
set num_threads=1
save v(pulse_a) v(pulse_b) v(out) v(next) v(pulse_a7) v(pulse_b7) v(s7) v(next7)
let half = @vlevel[dc]/2

* isolated delay and input edge, pulse B out of the record
alterparam separation = 5n
reset
tran 2p 17.1n 0 100p uic
meas tran d_iso trig v(pulse_a) val=$&half td=15.5n rise=1 targ v(out) val=$&half td=15.5n rise=1
meas tran d_iso7 trig v(pulse_a7) val=$&half td=15.5n rise=1 targ v(s7) val=$&half td=15.5n rise=1
let input_slope = deriv(v(pulse_a))
meas tran slope find input_slope when v(pulse_a)=$&half td=15.5n rise=1
let d_iso_ps = d_iso*1e12
let d_iso7_ps = d_iso7*1e12
let slope_v_per_ps = slope*1e-12
echo "d_iso_ps,d_iso7_ps,slope_v_per_ps" > isolated.csv
echo "$&d_iso_ps,$&d_iso7_ps,$&slope_v_per_ps" >> isolated.csv
set d_iso_s = $&d_iso

* separations in isolated delays, from below the first lap to past the stable point
echo "s_ps,d_ps,s7_ps,d7_ps" > sweep.csv
foreach ratio 3.6 3.8 4.0 4.2 4.4 4.55 4.7 4.85 5.0 5.2 5.4 5.7 6.2 7.0 10.0
  let separation_s = $ratio*$d_iso_s
  let stop_s = 16n + separation_s + 5*$d_iso_s
  alterparam separation = $&separation_s
  reset
  tran 2p $&stop_s 0 100p uic
  let pair = 0
  let second = 0
  let passed = 0
  let pair7 = 0
  let second7 = 0
  let passed7 = 0
  meas tran pair trig v(pulse_a) val=$&half td=15.5n rise=1 targ v(pulse_b) val=$&half td=15.5n rise=1
  meas tran second trig v(pulse_b) val=$&half td=15.5n rise=1 targ v(out) val=$&half td=15.5n rise=2
  meas tran passed trig v(pulse_b) val=$&half td=15.5n rise=1 targ v(next) val=$&half td=15.5n rise=2
  meas tran pair7 trig v(pulse_a7) val=$&half td=15.5n rise=1 targ v(pulse_b7) val=$&half td=15.5n rise=1
  meas tran second7 trig v(pulse_b7) val=$&half td=15.5n rise=1 targ v(s7) val=$&half td=15.5n rise=2
  meas tran passed7 trig v(pulse_b7) val=$&half td=15.5n rise=1 targ v(next7) val=$&half td=15.5n rise=2
  let s_ps = pair*1e12
  let d_ps = second*1e12
  let s7_ps = pair7*1e12
  let d7_ps = second7*1e12
  if passed > 0
    set d_text = "$&d_ps"
  else
    set d_text = nan
  end
  if passed7 > 0
    set d7_text = "$&d7_ps"
  else
    set d7_text = nan
  end
  echo "$&s_ps,$d_text,$&s7_ps,$d7_text" >> sweep.csv
end
.endc
.end
