* braidmon ring core: enable buffer, eight pulse gates, injector
.subckt ring_core en s7 vdd vss

* enable buffer
XENB en en_buf vdd vss enable_buffer

* ring
* Stages 0 and 4 take the injector, the others tie inj low, so every Vcrit
* carries the same inj device. Stage 7 has no output capacitor, because the tap
* route and tap buffer outside the core load s7 about as much.
X0 s7 inj en_buf s0 vdd vss pulse_gate
X1 s0 vss en_buf s1 vdd vss pulse_gate
X2 s1 vss en_buf s2 vdd vss pulse_gate
X3 s2 vss en_buf s3 vdd vss pulse_gate
X4 s3 inj en_buf s4 vdd vss pulse_gate
X5 s4 vss en_buf s5 vdd vss pulse_gate
X6 s5 vss en_buf s6 vdd vss pulse_gate
X7 s6 vss en_buf s7 vdd vss pulse_gate_tap

* injector
* Triggered from the far end of en_buf as it ramps up, so the pulse comes while
* the feet are still rising.
XINJ en_buf inj vdd vss injector
.ends ring_core
