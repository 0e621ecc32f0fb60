module braidmon_counter (clk_ref, ctr_clk, d, rb, q);
  input clk_ref;
  input ctr_clk;
  input d;
  input rb;
  output q;
  sg13g2_dfrbpq_1 f (
    .CLK(clk_ref),
    .D(d),
    .Q(q),
    .RESET_B(rb)
  );
endmodule
