// Small designs for the Yosys mapping check.
// counter_en: an 8-bit counter with an enable; its flops share clock and enable, so
// `clockgate -liberty` inserts the ICG and `dfflibmap` maps the flops.
module counter_en (input clk, input en, output reg [7:0] q);
  always @(posedge clk)
    if (en) q <= q + 8'd1;
endmodule

// counter_arst: a 2-bit counter with an active-low asynchronous reset (maps to the
// asynchronous flop DFFASRHQNx1).
module counter_arst (input clk, input rst_n, output reg [1:0] r);
  always @(posedge clk or negedge rst_n)
    if (!rst_n) r <= 2'd0; else r <= r + 2'd1;
endmodule
