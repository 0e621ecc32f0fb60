* prescaler: four TSPC divide-by-two stages, tap clock to ctr_clk

.subckt prescaler clk out vdd vss

* stage 1, clocked by the tap pulses
* Every stage is a falling-edge TSPC flip-flop with its output fed back to D. The tap pulse
* precharges y1 and sets x1, and the evaluation runs in the low phase. The ring's pulses are
* wide, so that is the short phase (100 ps of 283 ps at ff_cold).
XM1 x1_foot div1 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 $ with XM2 pulls x1 low within one 50 ps pulse
XM2 x1 clk x1_foot vss sg13_lv_nmos w=0.8u l=0.13u ng=1 $ next to x1, so x1_foot cannot share charge into x1 in the low phase
XM3 x1 div1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ weak, x1 rises only after y1 has settled
XM4 y1 clk vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 $ precharges y1 low within one pulse
XM5 y1 x1 y1_head vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 $ with XM6 lifts y1 to full swing before x1 rises
XM6 y1_head clk vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 $ on the supply side, so y1_head cannot share charge into y1
XM7 div1 clk div1_head vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 $ next to div1, so div1_head cannot share charge into div1 in a pulse
XM8 div1 y1 vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1 $ pulls div1 and the stage 2 clock fully low within a short high phase
XM9 div1_head y1 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 $ with XM7 lifts div1 and the stage 2 clock in one low phase

* stage 2
XM10 x2_foot div2 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 $ half of stage 1, clock at half the rate
XM11 x2 div1 x2_foot vss sg13_lv_nmos w=0.4u l=0.13u ng=1 $ half of stage 1, clock at half the rate
XM12 x2 div2 vdd vdd sg13_lv_pmos w=0.2u l=0.13u ng=1 $ weak, as in stage 1
XM13 y2 div1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ half of stage 1, clock high for a whole input period
XM14 y2 x2 y2_head vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 $ half of stage 1, clock at half the rate
XM15 y2_head div1 vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 $ half of stage 1, clock at half the rate
XM16 div2 div1 div2_head vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 $ half of stage 1, clock at half the rate
XM17 div2 y2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ half of stage 1, clock at half the rate
XM18 div2_head y2 vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 $ half of stage 1, clock at half the rate

* stage 3
XM19 x3_foot div3 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 $ as stage 2
XM20 x3 div2 x3_foot vss sg13_lv_nmos w=0.4u l=0.13u ng=1 $ as stage 2
XM21 x3 div3 vdd vdd sg13_lv_pmos w=0.2u l=0.13u ng=1 $ as stage 2
XM22 y3 div2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ as stage 2
XM23 y3 x3 y3_head vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 $ as stage 2
XM24 y3_head div2 vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 $ as stage 2
XM25 div3 div2 div3_head vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 $ as stage 2
XM26 div3 y3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ as stage 2
XM27 div3_head y3 vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 $ as stage 2

* stage 4
XM28 x4_foot div4 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 $ as stage 2
XM29 x4 div3 x4_foot vss sg13_lv_nmos w=0.4u l=0.13u ng=1 $ as stage 2
XM30 x4 div4 vdd vdd sg13_lv_pmos w=0.2u l=0.13u ng=1 $ as stage 2
XM31 y4 div3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ as stage 2
XM32 y4 x4 y4_head vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 $ as stage 2
XM33 y4_head div3 vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 $ as stage 2
XM34 div4 div3 div4_head vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 $ as stage 2
XM35 div4 y4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ as stage 2
XM36 div4_head y4 vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 $ as stage 2

* stage routes
* Each stands for 10 to 15 um of route from one stage to the next, estimate until drawn.
Cw_div1 div1 vss 2.1f
Cw_div2 div2 vss 2.1f
Cw_div3 div3 vss 2.1f

* output buffer
XM37 out div4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ keeps the route load off the dynamic div4
XM38 out div4 vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 $ twice the NMOS for equal edges into the kit buffer at the counter

.ends prescaler
