braidmon impulse: phase offset from a supply impulse into one stage, two-pulse ring against one-pulse ring
* Both rings are bench circuits built from the product pulse gate and injector, so that
* stage 2 of each can take its supply through its own source impedance. The gates abut
* in the drawn ring, so only the tap carries a route estimate.

.param t_a=1 t_b=1 dip=0.3

* supply ramps up from zero, so no operating point is solved through the latches
Vdd vdd 0 pwl(0 0 1n {vdd})
Vlevel level 0 {vdd}

* enable, one kit cell for both rings
Ven en_src 0 pwl(0 0 2n 0 2.1n {vdd})
Ren en_src en_in 2k
XEN en en_in vdd 0 sg13g2_buf_2
Cw_en en 0 20f

* two-pulse ring of eight gates
XMPA1 aenb en vdd vdd sg13_lv_pmos w=2u l=0.13u
XMNA1 aenb en 0 0 sg13_lv_nmos w=1u l=0.13u
XMPA2 aen aenb vdd vdd sg13_lv_pmos w=12u l=0.13u
XMNA2 aen aenb 0 0 sg13_lv_nmos w=6u l=0.13u
Cw_aen aen 0 20f
XAINJ aen ainj vdd 0 injector
Cw_ainj ainj 0 5f
XA0 a7 ainj aen a0 vdd 0 pulse_gate
XA1 a0 0 aen a1 vdd 0 pulse_gate
XA2 a1 0 aen a2 vda 0 pulse_gate
XA3 a2 0 aen a3 vdd 0 pulse_gate
XA4 a3 ainj aen a4 vdd 0 pulse_gate
XA5 a4 0 aen a5 vdd 0 pulse_gate
XA6 a5 0 aen a6 vdd 0 pulse_gate
XA7 a6 0 aen a7 vdd 0 pulse_gate
XATAP a7 atap vdd 0 tap_buffer
Cw_a7 a7 0 3f

* one-pulse ring of four gates, same gates and loads
XMPB1 benb en vdd vdd sg13_lv_pmos w=2u l=0.13u
XMNB1 benb en 0 0 sg13_lv_nmos w=1u l=0.13u
XMPB2 ben benb vdd vdd sg13_lv_pmos w=12u l=0.13u
XMNB2 ben benb 0 0 sg13_lv_nmos w=6u l=0.13u
Cw_ben ben 0 20f
XBINJ ben binj vdd 0 injector
Cw_binj binj 0 5f
XB0 b3 binj ben b0 vdd 0 pulse_gate
XB1 b0 0 ben b1 vdd 0 pulse_gate
XB2 b1 0 ben b2 vdb 0 pulse_gate
XB3 b2 0 ben b3 vdd 0 pulse_gate
XBTAP b3 btap vdd 0 tap_buffer
Cw_b3 b3 0 3f

* stage 2 supplies, each through 50 ohm, with the same 300 mV, 40 ps dip
Vsa sa 0 pwl(0 {vdd} {t_a} {vdd} {t_a+20p} {vdd-dip} {t_a+40p} {vdd})
Rsa sa vda 50
Vsb sb 0 pwl(0 {vdd} {t_b} {vdd} {t_b+20p} {vdd-dip} {t_b+40p} {vdd})
Rsb sb vdb 50

.options method=gear reltol=1e-4 itl1=500 gminsteps=20
.tran 2p 90n 0 4p uic

.control
set num_threads=1
save v(a1) v(a2) v(a3) v(a7) v(b1) v(b2) v(b3)

* the same pulse phase in both rings: the dip bottoms halfway between stage 2's input
* and output edges of the first pulse after 40 ns
run
let vh = @vlevel[dc]/2
meas tran t_a_in when v(a1)=$&vh rise=1 from=40n
meas tran t_a_out when v(a2)=$&vh rise=1 from=$&t_a_in
meas tran t_b_in when v(b1)=$&vh rise=1 from=40n
meas tran t_b_out when v(b2)=$&vh rise=1 from=$&t_b_in
let t_a_hit = (t_a_in + t_a_out)/2 - 20e-12
let t_b_hit = (t_b_in + t_b_out)/2 - 20e-12
alterparam t_a = $&t_a_hit
alterparam t_b = $&t_b_hit
reset
run
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata impulse.txt v(a7) v(b3) v(a3)
.endc
.end
