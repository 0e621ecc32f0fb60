* braidmon TSPC stage: falling-edge flip-flop with its output fed back, dividing by two
.subckt tspc_stage clk q vdd vss x_data=0.4u x_clock=0.4u x_pullup=0.2u y_precharge=0.3u
+ y_pullup=0.4u y_clock=0.4u q_clock=0.4u q_pulldown=0.3u q_pullup=0.4u

* x, the inverted output sampled in the high phase
XMN_X_DATA x_foot q vss vss sg13_lv_nmos w={x_data} l=0.13u ng=1
XMN_X_CLOCK x clk x_foot vss sg13_lv_nmos w={x_clock} l=0.13u ng=1 ; on the x side, keeping the charge of x_foot off x in the low phase
XMP_X_PULLUP x q vdd vdd sg13_lv_pmos w={x_pullup} l=0.13u ng=1 ; weak, x rises only after y has settled

* y, precharged low in the high phase
XMN_Y_PRECHARGE y clk vss vss sg13_lv_nmos w={y_precharge} l=0.13u ng=1
XMP_Y_PULLUP y x y_head vdd sg13_lv_pmos w={y_pullup} l=0.13u ng=1
XMP_Y_CLOCK y_head clk vdd vdd sg13_lv_pmos w={y_clock} l=0.13u ng=1 ; on the supply side, keeping the charge of y_head off y

* output, toggled in the low phase
XMP_Q_CLOCK q clk q_head vdd sg13_lv_pmos w={q_clock} l=0.13u ng=1 ; on the q side, keeping the charge of q_head off q in the high phase
XMN_Q_PULLDOWN q y vss vss sg13_lv_nmos w={q_pulldown} l=0.13u ng=1
XMP_Q_PULLUP q_head y vdd vdd sg13_lv_pmos w={q_pullup} l=0.13u ng=1
.ends tspc_stage
