braidmon macro: whole macro on transistors with the counter co-simulated, 16-cycle window
.include $ROOT/cells/ring_core.spice
.include $ROOT/cells/braidmon.spice

* supply ramps up from zero, so no operating point is solved through the latches
Vdd vdd 0 pwl(0 0 1n {vdd})
Vlevel level 0 {vdd}

* bench clock and controls, 20 ps edges
Vclock clk_ref 0 pulse(0 {vdd} 0 20p 20p 4.98n 10n)
Vreset rst_n 0 pwl(0 0 25n 0 25.02n {vdd})
Vstart start 0 pwl(0 0 51n 0 51.02n {vdd} 111n {vdd} 111.02n 0)
Vwsel wsel 0 0

* analog macro, en and ctr_clk through kit cells with their routes
XENABLE_CELL en en_q vdd 0 sg13g2_buf_1
Cw_en en 0 20f
XDUT en ctr_raw vdd 0 braidmon
XCLOCK_CELL ctr_clk ctr_raw vdd 0 sg13g2_buf_1
Cw_counter_clock ctr_clk 0 20f
* The counter clocks 15 flops on ctr_clk (clear_pipe, window_pipe, count, count_over), at
* 2.80 fF each on the CLK pin of sg13g2_dfrbp_1 in the typical 1.2 V Liberty.
Cw_clock_pins ctr_clk 0 42f

* counter, co-simulated in Icarus
* The bridges stand for the counter's input and output pins, with explicit delays,
* because XSPICE defaults to 1 ns.
abridge [clk_ref rst_n start wsel ctr_clk] [clk_ref_d rst_n_d start_d wsel_d ctr_clk_d] to_digital
.model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
acounter [clk_ref_d rst_n_d start_d wsel_d ctr_clk_d]
+ [ring_en_d code9_d code8_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d done_d overflow_d stall_d] counter
.model counter d_cosim simulation="ivlng" sim_args=["$ROOT/build/counter/braidmon_counter_cosim.vvp"] delay=10p
aring [ring_en_d] [en_q] to_pin
.model to_pin dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=2f t_rise=150p t_fall=150p
aout [code9_d code8_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d done_d overflow_d stall_d]
+ [code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 done overflow stall] to_level
.model to_level dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=20p t_fall=20p

.options method=gear reltol=1e-4 itl1=500 gminsteps=20
.tran 5p 450n 0 5p uic

.control
set num_threads=1
save v(xdut.s7) v(ctr_clk) v(done) v(en) i(vdd) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9) v(stall)
run
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata macro.txt v(xdut.s7) v(ctr_clk) v(done) v(en) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9) v(stall) i(vdd)
.endc
.end
