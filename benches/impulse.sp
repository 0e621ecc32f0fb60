braidmon impulse: phase offset from a supply impulse into one stage, two-pulse ring against one-pulse ring
* Both rings are bench circuits built from the product pulse gate and injector, so that
* stage 2 of each can take its supply through its own source impedance. The tapped stage
* of each is pulse_gate_tap, as stage 7 of the ring core. The gates abut
* in the drawn ring, so only the tap carries a route estimate.

.param t_two=1 t_one=1 dip=0.3

* supply ramps up from zero, so no operating point is solved through the latches
Vdd vdd 0 pwl(0 0 1n {vdd})
Vlevel level 0 {vdd}

* enable, one kit cell for both rings
Venable enable_source 0 pwl(0 0 2n 0 2.1n {vdd})
Renable enable_source enable_drive 2k
XENABLE_CELL en enable_drive vdd 0 sg13g2_buf_2
Cw_en en 0 20f

* two-pulse ring of eight gates
XENABLE_TWO en two_en vdd 0 enable_buffer
Cw_two_en two_en 0 20f
XINJECTOR_TWO two_en two_inj vdd 0 injector
Cw_two_inj two_inj 0 5f
XTWO0 two_s7 two_inj two_en two_s0 vdd 0 pulse_gate
XTWO1 two_s0 0 two_en two_s1 vdd 0 pulse_gate
XTWO2 two_s1 0 two_en two_s2 two_vdd 0 pulse_gate
XTWO3 two_s2 0 two_en two_s3 vdd 0 pulse_gate
XTWO4 two_s3 two_inj two_en two_s4 vdd 0 pulse_gate
XTWO5 two_s4 0 two_en two_s5 vdd 0 pulse_gate
XTWO6 two_s5 0 two_en two_s6 vdd 0 pulse_gate
XTWO7 two_s6 0 two_en two_s7 vdd 0 pulse_gate_tap
XTWO_TAP two_s7 two_tap vdd 0 tap_buffer
Cw_two_s7 two_s7 0 3f

* one-pulse ring of four gates, same gates and loads
XENABLE_ONE en one_en vdd 0 enable_buffer
Cw_one_en one_en 0 20f
XINJECTOR_ONE one_en one_inj vdd 0 injector
Cw_one_inj one_inj 0 5f
XONE0 one_s3 one_inj one_en one_s0 vdd 0 pulse_gate
XONE1 one_s0 0 one_en one_s1 vdd 0 pulse_gate
XONE2 one_s1 0 one_en one_s2 one_vdd 0 pulse_gate
XONE3 one_s2 0 one_en one_s3 vdd 0 pulse_gate_tap
XONE_TAP one_s3 one_tap vdd 0 tap_buffer
Cw_one_s3 one_s3 0 3f

* stage 2 supplies, each through 50 ohm, with the same 300 mV, 40 ps dip
Vtwo_supply two_supply 0 pwl(0 {vdd} {t_two} {vdd} {t_two+20p} {vdd-dip} {t_two+40p} {vdd})
Rtwo_supply two_supply two_vdd 50
Vone_supply one_supply 0 pwl(0 {vdd} {t_one} {vdd} {t_one+20p} {vdd-dip} {t_one+40p} {vdd})
Rone_supply one_supply one_vdd 50

.options method=gear reltol=1e-4 itl1=500 gminsteps=20
.tran 2p 120n 0 4p uic

.control
set num_threads=1
save v(two_s1) v(two_s2) v(two_s3) v(two_s7) v(one_s1) v(one_s2) v(one_s3)

* the same pulse phase in both rings: the dip bottoms halfway between stage 2's input
* and output edges of the first pulse after 70 ns, once the feet ramp has ended
run
let vh = @vlevel[dc]/2
meas tran t_two_in when v(two_s1)=$&vh rise=1 from=70n
meas tran t_two_out when v(two_s2)=$&vh rise=1 from=$&t_two_in
meas tran t_one_in when v(one_s1)=$&vh rise=1 from=70n
meas tran t_one_out when v(one_s2)=$&vh rise=1 from=$&t_one_in
let t_two_hit = (t_two_in + t_two_out)/2 - 20e-12
let t_one_hit = (t_one_in + t_one_out)/2 - 20e-12
alterparam t_two = $&t_two_hit
alterparam t_one = $&t_one_hit
reset
run
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata impulse.txt v(two_s7) v(one_s3) v(two_s3)
.endc
.end
