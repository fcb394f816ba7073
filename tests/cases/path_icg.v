// Example path 3: through the ICG: DFFHQNx1 clocked by ICGx2 GCLK -> INVx1, BUFx2 -> DFFHQNx1
// (ICG enable tied high, test enable low; the capture flop is clocked from the clock port directly).
module path_icg (clk, din, q);
  input clk, din;
  output q;
  wire gclk, n0, n1, n2;
  ICGx2_ASAP7_75t_R g0 (.CLK(clk), .ENA(1'b1), .SE(1'b0), .GCLK(gclk));
  DFFHQNx1_ASAP7_75t_R l0 (.CLK(gclk), .D(din), .QN(n0));
  INVx1_ASAP7_75t_R u1 (.A(n0), .Y(n1));
  BUFx2_ASAP7_75t_R u2 (.A(n1), .Y(n2));
  DFFHQNx1_ASAP7_75t_R c0 (.CLK(clk), .D(n2), .QN(q));
endmodule
