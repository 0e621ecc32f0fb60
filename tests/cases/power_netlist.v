module braidmon_counter (clk_ref, q);
  input clk_ref;
  output q;
  wire [1:0] cnt;
  wire [2:0] phase;
  wire [1:0] state;
  wire _0_;
  sg13g2_dfrbpq_1 _10_ (
    .CLK(clk_ref),
    .D(_0_),
    .Q(cnt[0]),
    .RESET_B(1'b1)
  );
  sg13g2_dfrbpq_1 _11_ (
    .CLK(clk_ref),
    .D(cnt[0]),
    .Q(cnt[1]),
    .RESET_B(1'b1)
  );
  sg13g2_dfrbpq_1 _12_ (.CLK(clk_ref), .D(cnt[1]), .Q(phase[0]), .RESET_B(1'b1));
  sg13g2_dfrbpq_1 _13_ (.CLK(clk_ref), .D(phase[0]), .Q(phase[1]), .RESET_B(1'b1));
  sg13g2_dfrbpq_1 _14_ (.CLK(clk_ref), .D(phase[1]), .Q(phase[2]), .RESET_B(1'b1));
  sg13g2_dfrbpq_1 _15_ (.CLK(clk_ref), .D(phase[2]), .Q(state[0]), .RESET_B(1'b1));
  sg13g2_dfrbpq_1 _16_ (.CLK(clk_ref), .D(state[0]), .Q(state[1]), .RESET_B(1'b1));
  sg13g2_inv_1 _20_ (
    .A(cnt[0]),
    .Y(_0_)
  );
  assign q = state[1];
endmodule
