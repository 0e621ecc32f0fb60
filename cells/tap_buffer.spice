* tap_buffer: stage 7 tap to the prescaler clock

.subckt tap_buffer in out vdd vss

* input inverter
XM1 mid in vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ with XM2 near the switching balance, so the pulse keeps its width
XM2 mid in vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 $ input stays 1.5 um of gate (3.2 fF), as the model's stage 7 load assumes

* output inverter
XM3 out mid vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1
XM4 out mid vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1 $ drives 3 um of first-stage clock gates

.ends tap_buffer
