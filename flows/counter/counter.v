// ----------------------------------------------------------------------------
// counter.v    Eight-bit counter with asynchronous reset and enable
// ----------------------------------------------------------------------------

module counter (clk, reset_n, enable, count);
  input            clk, reset_n, enable;
  output reg [7:0] count;

  always @(posedge clk or negedge reset_n)
    if (!reset_n)
      count <= 8'd0;
    else if (enable)
      count <= count + 8'd1;
endmodule
