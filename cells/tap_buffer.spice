* tap_buffer: stage 7 tap to the prescaler clock

.subckt tap_buffer in out vdd vss

* input inverter
XM1 mid in vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1 $ strong pull-down, mid falls early in a narrow pulse
XM2 mid in vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ weak pull-up, keeps the input at 1.5 um (3.2 fF) and widens the pulse

* output inverter
XM3 out mid vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ weak pull-down, out falls late and widens the pulse
XM4 out mid vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1 $ strong pull-up into 3 um of first-stage clock gates

.ends tap_buffer
