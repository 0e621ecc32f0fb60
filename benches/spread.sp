braidmon spread: delays of eight matched pulse gates around the stable separation
.include $ROOT/benches/gate_drive.inc

.param separation=2n

* supply ramps up from zero, so no operating point is solved through the latches
Vdd vdd 0 pwl(0 0 1n {vdd})
Vlevel level 0 {vdd}

* enable through the kit cell and the ring's own buffer
XENABLE enable_cell en_buf vdd 0 enable_chain

* eight gates under test, each behind a driver gate and loaded by the next gate
* Every pulse reaches a gate on in, as in the ring, so the inj device's mismatch stays out
* of the tables. Each driver fires three times a separation apart, and its second and third
* pulses leave it a separation apart as well, since both met the same separation.
XDRIVE0 pulse0 en_buf vdd 0 pulse_driver start=16n spacing={separation} count=3
XGATE0 pulse0 0 en_buf out0 vdd 0 pulse_gate
XNEXT0 out0 0 en_buf next0 vdd 0 pulse_gate
XDRIVE1 pulse1 en_buf vdd 0 pulse_driver start=16n spacing={separation} count=3
XGATE1 pulse1 0 en_buf out1 vdd 0 pulse_gate
XNEXT1 out1 0 en_buf next1 vdd 0 pulse_gate
XDRIVE2 pulse2 en_buf vdd 0 pulse_driver start=16n spacing={separation} count=3
XGATE2 pulse2 0 en_buf out2 vdd 0 pulse_gate
XNEXT2 out2 0 en_buf next2 vdd 0 pulse_gate
XDRIVE3 pulse3 en_buf vdd 0 pulse_driver start=16n spacing={separation} count=3
XGATE3 pulse3 0 en_buf out3 vdd 0 pulse_gate
XNEXT3 out3 0 en_buf next3 vdd 0 pulse_gate
XDRIVE4 pulse4 en_buf vdd 0 pulse_driver start=16n spacing={separation} count=3
XGATE4 pulse4 0 en_buf out4 vdd 0 pulse_gate
XNEXT4 out4 0 en_buf next4 vdd 0 pulse_gate
XDRIVE5 pulse5 en_buf vdd 0 pulse_driver start=16n spacing={separation} count=3
XGATE5 pulse5 0 en_buf out5 vdd 0 pulse_gate
XNEXT5 out5 0 en_buf next5 vdd 0 pulse_gate
XDRIVE6 pulse6 en_buf vdd 0 pulse_driver start=16n spacing={separation} count=3
XGATE6 pulse6 0 en_buf out6 vdd 0 pulse_gate
XNEXT6 out6 0 en_buf next6 vdd 0 pulse_gate
XDRIVE7 pulse7 en_buf vdd 0 pulse_driver start=16n spacing={separation} count=3
XGATE7 pulse7 0 en_buf out7 vdd 0 pulse_gate_tap
XNEXT7 out7 0 en_buf next7 vdd 0 pulse_gate

* gate 7 has no output capacitor and drives the tap route and tap, as stage 7 does in the ring
Cw_tap_route out7 0 3f
XTAP_BUFFER out7 tap_clock vdd 0 tap_buffer
XPRESCALER tap_clock counter_clock vdd 0 prescaler
XCOUNTER_INPUT counter_input counter_clock vdd 0 sg13g2_buf_1

* step from the truncation error under a 100 ps ceiling, as in the separation bench, so
* the 16 ns feet ramp takes few steps
.options method=gear trtol=1 reltol=1e-4 itl1=500 gminsteps=20

.control
set num_threads=1
save v(pulse0) v(out0) v(next0) v(pulse1) v(out1) v(next1) v(pulse2) v(out2) v(next2) v(pulse3) v(out3) v(next3) v(pulse4) v(out4) v(next4) v(pulse5) v(out5) v(next5) v(pulse6) v(out6) v(next6) v(pulse7) v(out7) v(next7)
let half = @vlevel[dc]/2

* isolated delays, one pulse
alterparam separation = 5n
reset
tran 2p 17.1n 0 100p uic
echo "gate,d_iso_ps" > spread_isolated.csv
let d_sum = 0
foreach k 0 1 2 3 4 5 6 7
  meas tran d_iso trig v(pulse$k) val=$&half td=15.5n rise=1 targ v(out$k) val=$&half td=15.5n rise=1
  let d_iso_ps = d_iso*1e12
  echo "$k,$&d_iso_ps" >> spread_isolated.csv
  let d_sum = d_sum + d_iso
end
set d_mean = $&d_sum

* separations around the stable point, in mean isolated delays, between pulses 2 and 3
* A driver that drops its third pulse leaves the gate no pair, and the row reads nan.
* At 4.1 the drivers sat on the steep part themselves and spread their pulses to 4.7 or
* more, and the gate met its third pulse behind a close pair. It then read 40 ps slower
* than at 4.5 for the same separation, or rejected it, a history that the ring never has.
echo "gate,s_ps,d_ps" > spread.csv
foreach ratio 4.5 4.8 5.1 5.6
  let separation_s = $ratio*$d_mean/8
  let stop_s = 16n + 2*separation_s + 8*$d_mean/8
  alterparam separation = $&separation_s
  reset
  tran 2p $&stop_s 0 100p uic
  foreach k 0 1 2 3 4 5 6 7
    let pair = 0
    let third = 0
    let passed = 0
    meas tran pair trig v(pulse$k) val=$&half td=15.5n rise=2 targ v(pulse$k) val=$&half td=15.5n rise=3
    meas tran third trig v(pulse$k) val=$&half td=15.5n rise=3 targ v(out$k) val=$&half td=15.5n rise=3
    meas tran passed trig v(pulse$k) val=$&half td=15.5n rise=3 targ v(next$k) val=$&half td=15.5n rise=3
    let s_ps = pair*1e12
    let d_ps = third*1e12
    if pair > 0
      if passed > 0
        echo "$k,$&s_ps,$&d_ps" >> spread.csv
      else
        echo "$k,$&s_ps,nan" >> spread.csv
      end
    else
      echo "$k,nan,nan" >> spread.csv
    end
  end
end
.endc
.end
