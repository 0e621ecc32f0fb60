braidmon enable: start-up of ring_core through enable cycles
.include $ROOT/cells/ring_core.spice

* supply ramps up from zero, so no operating point is solved through the latches
Vdd vdd 0 pwl(0 0 1n {vdd})
Vlevel level 0 {vdd}

* ring A, en from a kit cell and its route, one short off time
Venable_a enable_source_a 0 pwl(0 0 2n 0 2.1n {vdd} 28n {vdd} 28.1n 0 48n 0 48.1n {vdd} 74n {vdd} 74.1n 0
+ 84n 0 84.1n {vdd} 110n {vdd} 110.1n 0 130n 0 130.1n {vdd})
Renable_a enable_source_a enable_drive_a 2k
XENABLE_CELL_A a_en enable_drive_a vdd 0 sg13g2_buf_1
Cw_enable_a a_en 0 20f
XRING_A a_en a_s7 vdd 0 ring_core
Cw_tap_route_a a_s7 0 3f
XTAP_BUFFER_A a_s7 a_tap_clock vdd 0 tap_buffer
XPRESCALER_A a_tap_clock a_counter_clock vdd 0 prescaler
XCOUNTER_INPUT_A a_counter_input a_counter_clock vdd 0 sg13g2_buf_1

* ring B, en through a 1 ns edge
Venable_b enable_source_b 0 pwl(0 0 2n 0 3n {vdd} 28n {vdd} 29n 0 48n 0 49n {vdd} 74n {vdd} 75n 0)
Renable_b enable_source_b b_en 500
Cw_enable_b b_en 0 20f
XRING_B b_en b_s7 vdd 0 ring_core
Cw_tap_route_b b_s7 0 3f
XTAP_BUFFER_B b_s7 b_tap_clock vdd 0 tap_buffer
XPRESCALER_B b_tap_clock b_counter_clock vdd 0 prescaler
XCOUNTER_INPUT_B b_counter_input b_counter_clock vdd 0 sg13g2_buf_1

.options method=gear reltol=1e-4 itl1=500 gminsteps=20
.tran 2p 156n 0 4p uic

.control
set num_threads=1
save v(xring_a.en_buf) v(xring_a.inj) v(a_en) v(xring_a.s0) v(xring_a.s1) v(xring_a.s2) v(xring_a.s3) v(xring_a.s4) v(xring_a.s5) v(xring_a.s6) v(a_s7) v(b_en) v(xring_b.s0) v(xring_b.s1) v(xring_b.s2) v(xring_b.s3) v(xring_b.s4) v(xring_b.s5) v(xring_b.s6) v(b_s7)
run

* feet level when the injector pulse reaches half swing, ring A's first enable
* The measure starts after the supply ramp, where en_buf can glitch as the supply comes up.
let vh = @vlevel[dc]/2
meas tran inj_rise when v(xring_a.inj)=$&vh td=1.5n rise=1
meas tran feet_at_inj find v(xring_a.en_buf) at=inj_rise
let feet = feet_at_inj/@vlevel[dc]
echo "feet_at_injection = $&feet"

set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata enable.txt v(a_en) v(xring_a.s0) v(xring_a.s1) v(xring_a.s2) v(xring_a.s3) v(xring_a.s4) v(xring_a.s5) v(xring_a.s6) v(a_s7)
wrdata enable_slow.txt v(b_en) v(xring_b.s0) v(xring_b.s1) v(xring_b.s2) v(xring_b.s3) v(xring_b.s4) v(xring_b.s5) v(xring_b.s6) v(b_s7)
.endc
.end
