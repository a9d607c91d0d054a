// ----------------------------------------------------------------------------
// gated_register.v    Register clocked through the written clock gate
// ----------------------------------------------------------------------------

module gated_register (clk, enable, test, d, reset_n, q);
  input  clk, enable, test, d, reset_n;
  output q;
  wire   gated_clk;

  sg13g2_slgcp_1 gate (.CLK(clk), .GATE(enable), .SCE(test), .GCLK(gated_clk));
  sg13g2_dfrbp_1 register (.CLK(gated_clk), .D(d), .RESET_B(reset_n), .Q(q), .Q_N());
endmodule
