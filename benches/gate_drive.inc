* braidmon gate benches: enable chain and pulse driver

* enable through the kit cell and the ring's own buffer
* The buffer ramps en_buf up over about 10 ns at ss_cold, so the benches start their pulses
* at 16 ns, on fully-on feet.
.subckt enable_chain enable_cell en_buf vdd vss
Venable enable_source vss pwl(0 0 1.2n 0 1.4n {vdd})
Renable enable_source enable_drive 2k
XENABLE_CELL enable_cell enable_drive vdd vss sg13g2_buf_2
XENABLE_BUFFER enable_cell en_buf vdd vss enable_buffer
Cw_enable en_buf vss 20f
.ends enable_chain

* source pulses into a driver pulse gate
* A 120 ps source pulse through a 2/1 um trigger fired the driver only weakly at the slow
* corners and widened its pulse, so the source pulse is 200 ps wide and the trigger 4/2 um.
.subckt pulse_driver pulse en_buf vdd vss start=2.5n spacing=1 count=1
Vsource source vss pulse(0 {vdd} {start} 20p 20p 200p {spacing} {count})
Rsource source drive 1k
XMP_INVERT inverted drive vdd vdd sg13_lv_pmos w=2u l=0.13u
XMN_INVERT inverted drive vss vss sg13_lv_nmos w=1u l=0.13u
XMP_TRIGGER trigger inverted vdd vdd sg13_lv_pmos w=4u l=0.13u
XMN_TRIGGER trigger inverted vss vss sg13_lv_nmos w=2u l=0.13u
XDRIVER trigger vss en_buf pulse vdd vss pulse_gate
.ends pulse_driver
