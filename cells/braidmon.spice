* braidmon analog top: ring core, tap buffer, prescaler
.subckt braidmon en ctr_clk vdd vss
XRING en s7 vdd vss ring_core
XTAP s7 tap_clk vdd vss tap_buffer
Cw_tap_route s7 vss 3f ; ring core s7 pin to the tap buffer, estimate
XDIV tap_clk ctr_clk vdd vss prescaler
Cw_tap tap_clk vss 3f ; tap buffer to prescaler route, estimate
.ends braidmon
