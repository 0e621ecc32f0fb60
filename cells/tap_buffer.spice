* braidmon tap buffer: stage 7 to the prescaler clock
.subckt tap_buffer in out vdd vss

* input inverter
XMN_INPUT inverted in vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; near the switching balance with the PMOS, to keep the pulse width
XMP_INPUT inverted in vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 ; 1.5 um of input gate (3.2 fF), the stage 7 load the model assumes

* output inverter
XMN_OUTPUT out inverted vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1 ; half the PMOS, so tap_clk switches near mid-supply
XMP_OUTPUT out inverted vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1 ; drives 3 um of stage 1 clock gates
.ends tap_buffer
