* braidmon ring core: enable buffer, eight pulse gates, injector
.subckt ring_core en s7 vdd vss

* enable buffer
XENB en en_buf vdd vss enable_buffer
Cw_en en_buf vss 20f ; route around the ring, estimate until drawn

* ring
* Stages 0 and 4 take the injector, the others tie inj low, so every Vcrit
* carries the same inj device.
X0 s7 inj en_buf s0 vdd vss pulse_gate
X1 s0 vss en_buf s1 vdd vss pulse_gate
X2 s1 vss en_buf s2 vdd vss pulse_gate
X3 s2 vss en_buf s3 vdd vss pulse_gate
X4 s3 inj en_buf s4 vdd vss pulse_gate
X5 s4 vss en_buf s5 vdd vss pulse_gate
X6 s5 vss en_buf s6 vdd vss pulse_gate
X7 s6 vss en_buf s7 vdd vss pulse_gate
Cw_s0 s0 vss 2f ; stage-to-stage route, estimate until drawn
Cw_s1 s1 vss 2f
Cw_s2 s2 vss 2f
Cw_s3 s3 vss 2f
Cw_s4 s4 vss 2f
Cw_s5 s5 vss 2f
Cw_s6 s6 vss 2f
Cw_s7 s7 vss 3f ; also reaches the tap buffer

* injector
* Triggered from the far end of en_buf, so its delay adds to the route delay
* and the feet are fully on before inj rises.
XINJ en_buf inj vdd vss injector
Cw_inj inj vss 5f ; equal-length route to stages 0 and 4, estimate until drawn
.ends ring_core
