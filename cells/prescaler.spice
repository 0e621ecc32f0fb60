* braidmon prescaler: four TSPC stages, tap clock divided by 16
.subckt prescaler clk out vdd vss

* stage 1, clocked by the tap
* Every stage evaluates in the low phase, the short one behind the ring's wide pulses.
* Stage 1 has about twice the widths of the later stages.
XSTAGE1 clk q1 vdd vss tspc_stage
+ x_data=0.8u x_clock=0.8u x_pullup=0.3u
+ y_precharge=0.6u ; clears y within the tap's high phase
+ y_pullup=0.8u y_clock=0.8u ; lifts y early in the short low phase
+ q_clock=0.8u q_pullup=0.8u ; lifts q1, the stage 2 clock, within one low phase
+ q_pulldown=1.0u ; pulls q1 fully low within one low phase, a whole clock edge for stage 2

* stages 2 to 4
* The cell's default widths are half of stage 1's, as these clocks are square waves at half
* the rate or less.
XSTAGE2 q1 q2 vdd vss tspc_stage
XSTAGE3 q2 q3 vdd vss tspc_stage
XSTAGE4 q3 q4 vdd vss tspc_stage

* stage routes
* Each stands for 10 to 15 um of route from one stage to the next, an estimate until drawn.
Cw_q1 q1 vss 2.1f
Cw_q2 q2 vss 2.1f
Cw_q3 q3 vss 2.1f

* output buffer
XMN_OUT out q4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; keeps the route load off the dynamic q4
XMP_OUT out q4 vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 ; twice the NMOS for equal edges into the kit buffer at the counter
.ends prescaler
