braidmon model ring: transistor ring period and ring core supply current
* The ring bench's circuit, with the ring core on a supply source of its own.

* supplies ramp up from zero, so no operating point is solved through the latches
Vdd vdd 0 pwl(0 0 1n {vdd})
Vring vdd_ring 0 pwl(0 0 1n {vdd})
Vlevel level 0 {vdd}

* enable from a kit cell with its route
Venable enable_source 0 pwl(0 0 2n 0 2.2n {vdd})
Renable enable_source enable_drive 2k
XENABLE_CELL en enable_drive vdd 0 sg13g2_buf_2
Cw_route en 0 15f

* ring with its tap route, tap buffer, prescaler and counter input
XDUT en s7 vdd_ring 0 ring_core
Cw_tap_route s7 0 3f
XTAP_BUFFER s7 tap_clock vdd 0 tap_buffer
XPRESCALER tap_clock counter_clock vdd 0 prescaler
XCOUNTER_INPUT counter_input counter_clock vdd 0 sg13g2_buf_1

.options method=gear reltol=1e-4 itl1=500 gminsteps=20
.tran 2p 40n 0 4p uic

.control
set num_threads=1
save v(xdut.s0) v(xdut.s1) v(xdut.s2) v(xdut.s3) v(xdut.s4) v(xdut.s5) v(xdut.s6) v(s7) i(vring)
run
meas tran ring_current avg i(vring) from=20n to=40n
let ring_power_mw = -ring_current*@vlevel[dc]*1e3
echo "ring_power_mw" > ring_power.csv
echo "$&ring_power_mw" >> ring_power.csv
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata ring.txt v(xdut.s0) v(xdut.s1) v(xdut.s2) v(xdut.s3) v(xdut.s4) v(xdut.s5) v(xdut.s6) v(s7)
.endc
.end
