braidmon enable: start-up of ring_core through enable cycles
.include $ROOT/cells/ring_core.spice

* supply ramps up from zero, so no operating point is solved through the latches
Vdd vdd 0 pwl(0 0 1n {vdd})
Vlevel level 0 {vdd}

* ring A, en from a kit cell and its route, one short off time
Vena ena_src 0 pwl(0 0 2n 0 2.1n {vdd} 42n {vdd} 42.1n 0 62n 0 62.1n {vdd} 102n {vdd} 102.1n 0
+ 112n 0 112.1n {vdd} 152n {vdd} 152.1n 0 172n 0 172.1n {vdd})
Rena ena_src ena_in 2k
XENA a_en ena_in vdd 0 sg13g2_buf_1
Cw_ena a_en 0 20f
XRA a_en a_s7 vdd 0 ring_core
XTA a_s7 tapa vdd 0 tap_buffer
XDA tapa ctra vdd 0 prescaler
XLA ctra_in ctra vdd 0 sg13g2_buf_1

* ring B, en through a 1 ns edge
Venb en_b_src 0 pwl(0 0 2n 0 3n {vdd} 42n {vdd} 43n 0 62n 0 63n {vdd} 102n {vdd} 103n 0)
Renb en_b_src b_en 500
Cw_enb b_en 0 20f
XRB b_en b_s7 vdd 0 ring_core
XTB b_s7 tapb vdd 0 tap_buffer
XDB tapb ctrb vdd 0 prescaler
XLB ctrb_in ctrb vdd 0 sg13g2_buf_1

.options method=gear reltol=1e-4 itl1=500 gminsteps=20
.tran 2p 212n 0 4p uic

.control
set num_threads=1
save v(xra.en_buf) v(xra.inj) v(a_en) v(xra.s0) v(xra.s1) v(xra.s2) v(xra.s3) v(xra.s4) v(xra.s5) v(xra.s6) v(a_s7) v(b_en) v(xrb.s0) v(xrb.s1) v(xrb.s2) v(xrb.s3) v(xrb.s4) v(xrb.s5) v(xrb.s6) v(b_s7)
run

* injector lead over the buffered enable edge, ring A's first enable
* The measures start after the supply ramp, where en_buf can glitch as the supply comes up.
let vh = @vlevel[dc]/2
let vlo = @vlevel[dc]*0.1
let vhi = @vlevel[dc]*0.9
meas tran en_edge trig v(xra.en_buf) val=$&vlo td=1.5n rise=1 targ v(xra.en_buf) val=$&vhi td=1.5n rise=1
meas tran inj_delay trig v(xra.en_buf) val=$&vh td=1.5n rise=1 targ v(xra.inj) val=$&vh td=1.5n rise=1
let lead = inj_delay/en_edge
echo "injector_lead = $&lead"

set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata enable.txt v(a_en) v(xra.s0) v(xra.s1) v(xra.s2) v(xra.s3) v(xra.s4) v(xra.s5) v(xra.s6) v(a_s7)
wrdata enable_slow.txt v(b_en) v(xrb.s0) v(xrb.s1) v(xrb.s2) v(xrb.s3) v(xrb.s4) v(xrb.s5) v(xrb.s6) v(b_s7)
.endc
.end
