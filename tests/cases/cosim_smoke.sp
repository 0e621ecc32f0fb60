braidmon counter co-simulation smoke test

* Bench sources with 20 ps edges
vclk clk_ref 0 pulse(0 1.2 0 20p 20p 4.98n 10n)
vring ring_src 0 pulse(0 1.2 1.3n 20p 20p 3.18n 6.4n)
vrst rst_n 0 pwl(0 0 25n 0 25.02n 1.2)
vstart start 0 pwl(0 0 51n 0 51.02n 1.2 111n 1.2 111.02n 0)
vwsel wsel 0 0

* Bridges and gates get explicit delays, as they would default to 1 ns
ain [clk_ref rst_n start wsel ring_src] [clk_ref_d rst_n_d start_d wsel_d ring_d] to_digital
.model to_digital adc_bridge in_low=0.6 in_high=0.6 rise_delay=10p fall_delay=10p

* The prescaler output runs only while the ring is enabled
agate [ring_d ring_en_d] ctr_clk_d ring_gate
.model ring_gate d_and rise_delay=10p fall_delay=10p input_load=1f

* Vector order: inputs {clk_ref rst_n start wsel ctr_clk}, outputs {ring_en code[9:0] done overflow stall}
acounter [clk_ref_d rst_n_d start_d wsel_d ctr_clk_d]
+ [ring_en_d code9_d code8_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d done_d overflow_d stall_d] counter
.model counter d_cosim simulation="ivlng" sim_args=["braidmon_counter_cosim.vvp"] delay=10p

aout [ring_en_d code9_d code8_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d done_d overflow_d stall_d]
+ [ring_en code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 done overflow stall] to_analog
.model to_analog dac_bridge out_low=0 out_high=1.2 out_undef=0.6 input_load=1f t_rise=20p t_fall=20p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 20p 450n
wrdata cosim_smoke.dat v(ring_en) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(done) v(overflow) v(stall)
.endc
.end
