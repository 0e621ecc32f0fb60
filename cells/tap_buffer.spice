* tap_buffer: stage 7 tap to the prescaler clock

.subckt tap_buffer in out vdd vss

* input inverter
XM1 mid in vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1 $ strong pull-down, fast fall of mid on the pulse edge
XM2 mid in vdd vdd sg13_lv_pmos w=0.84u l=0.13u ng=1 $ weak pull-up, slow rise of mid stretches the pulse, input stays at 1.84 um

* output inverter
XM3 out mid vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 $ weak pull-down, late fall of out stretches the pulse
XM4 out mid vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 $ strong pull-up, drives four clock gates of the first stage

.ends tap_buffer
