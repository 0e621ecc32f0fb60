braidmon ring: settled period and spacing of ring_core with its tap load
.include $ROOT/cells/ring_core.spice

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

.options method=gear reltol=1e-4 itl1=500 gminsteps=20
.tran 2p 40n 0 4p uic

.control
set num_threads=1
save v(xdut.s0) v(xdut.s1) v(xdut.s2) v(xdut.s3) v(xdut.s4) v(xdut.s5) v(xdut.s6) v(s7)
run
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata ring.txt v(xdut.s0) v(xdut.s1) v(xdut.s2) v(xdut.s3) v(xdut.s4) v(xdut.s5) v(xdut.s6) v(s7)
.endc
.end
