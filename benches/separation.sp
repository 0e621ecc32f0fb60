braidmon separation: delay of one pulse gate against the separation of a pulse pair
.include $ROOT/cells/ring_core.spice
.include $ROOT/benches/gate_drive.inc

.param sep=2n

* supply ramps up from zero, so no operating point is solved through the latches
Vdd vdd 0 pwl(0 0 1n {vdd})
Vlevel level 0 {vdd}

* enable through the kit cell and the ring's own buffer
XENABLE enable_cell en_buf vdd 0 enable_chain

* pulse pair, each pulse from a pulse gate of its own
* Pulse A reaches the gate under test on inj and pulse B on in. Both devices are the same
* size on the same node, so the pair acts as two pulses on one input, and each driver fires
* once from rest, so the pulse shape is a gate's own whatever the separation.
XDRIVE_A pulse_a en_buf vdd 0 pulse_driver start=16n
XDRIVE_B pulse_b en_buf vdd 0 pulse_driver start={16n+sep}

* gate under test, loaded by the next gate
* The gates abut in the drawn ring, so no route estimate stands between them here.
XDUT pulse_b pulse_a en_buf out vdd 0 pulse_gate
XLOAD out 0 en_buf next vdd 0 pulse_gate

* injected gate, with the ring's injector
XINJECTOR en_buf inj vdd 0 injector
Cw_inj inj 0 5f
XINJECTED 0 inj en_buf injected_out vdd 0 pulse_gate
XINJECTED_LOAD injected_out 0 en_buf injected_next vdd 0 pulse_gate

* the ring's other feet on en_buf
XIDLE1 0 0 en_buf idle1 vdd 0 pulse_gate
XIDLE2 0 0 en_buf idle2 vdd 0 pulse_gate

* The pulses come after 16 ns of quiet feet ramp, so the step follows the truncation error
* (trtol=1, tighter than the default 7) under a 100 ps ceiling instead of a fixed 2 ps one.
* At tt the row figures move by less than 0.001 against the 2 ps run, in a sixth of the time
* (scratch runs at 816cd58, doc/notes/ring.md).
.options method=gear trtol=1 reltol=1e-4 itl1=500 gminsteps=20
.tran 2p 19n 0 100p uic

.control
set num_threads=1
save v(pulse_a) v(pulse_b) v(out) v(next) v(inj) v(injected_out)
let vh = @vlevel[dc]/2
set half = $&vh

* isolated delay and injection, pulse B out of the record
alterparam sep = 5n
reset
run
meas tran d_iso trig v(pulse_a) val=$half td=15.5n rise=1 targ v(out) val=$half td=15.5n rise=1
meas tran w_out trig v(out) val=$half td=15.5n rise=1 targ v(out) val=$half td=15.5n fall=1
meas tran d0 trig v(inj) val=$half td=1n rise=1 targ v(injected_out) val=$half td=1n rise=1
let w_out_ps = w_out*1e12
echo "pulse_width_ps = $&w_out_ps"
let d0_ps = d0*1e12
echo "d0_ps" > injection.csv
echo "$&d0_ps" >> injection.csv
set d_iso_s = $&d_iso

* separation sweep, in multiples of the isolated delay, finest around the stable point
echo "s_ps,d_ps" > separation.csv
foreach k 1.6 1.9 2.2 2.5 2.7 2.9 3.1 3.3 3.5 3.65 3.8 3.95 4.1 4.25 4.4 4.55 4.7 4.85 5.0 5.2 5.4 5.7 6.0 6.5 7.0 8.0 10.0
  let sep_s = $k*$d_iso_s
  alterparam sep = $&sep_s
  reset
  run
  let s_pair = 0
  let d_second = 0
  let d_pass = 0
  meas tran s_pair trig v(pulse_a) val=$half td=15.5n rise=1 targ v(pulse_b) val=$half td=15.5n rise=1
  meas tran d_second trig v(pulse_b) val=$half td=15.5n rise=1 targ v(out) val=$half td=15.5n rise=2
  meas tran d_pass trig v(pulse_b) val=$half td=15.5n rise=1 targ v(next) val=$half td=15.5n rise=2
  let s_ps = s_pair*1e12
  if d_pass > 0
    let d_ps = d_second*1e12
    echo "$&s_ps,$&d_ps" >> separation.csv
  else
    echo "$&s_ps,nan" >> separation.csv
  end
end
.endc
.end
