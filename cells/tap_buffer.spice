* braidmon tap buffer: stage 7 to the prescaler clock
.subckt tap_buffer in out vdd vss

* input inverter
XMN_INPUT inverted in vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ; smallest device, s7 must stay close to the other ring nodes
XMP_INPUT inverted in vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ; twice the NMOS, so the pulse keeps its width

* output inverter
XMN_OUTPUT out inverted vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1 ; half the PMOS, so tap_clk switches near mid-supply
XMP_OUTPUT out inverted vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1 ; drives 3 um of stage 1 clock gates
.ends tap_buffer
