// Small design for the Yosys mapping check: an 8-bit counter with an enable (its flops share
// clock and enable, so clockgate can insert the ICG) and a 2-bit counter with an active-low
// asynchronous reset (maps to the asynchronous flop).
module counter_en (input clk, input en, input rst_n, output reg [7:0] q, output reg [1:0] r);
  always @(posedge clk)
    if (en) q <= q + 8'd1;
  always @(posedge clk or negedge rst_n)
    if (!rst_n) r <= 2'd0; else r <= r + 2'd1;
endmodule
