// Example path 2: DFFHQNx1 -> NAND2/NOR2/BUF mix of 5 stages -> SDFHx1 (D; scan enable tied low)
module path_mix5 (clk, din, q);
  input clk, din;
  output q;
  wire n0, n1, n2, n3, n4, n5;
  DFFHQNx1_ASAP7_75t_R l0 (.CLK(clk), .D(din), .QN(n0));
  NAND2x1_ASAP7_75t_R u1 (.A(n0), .B(1'b1), .Y(n1));
  NOR2x1_ASAP7_75t_R u2 (.A(n1), .B(1'b0), .Y(n2));
  BUFx2_ASAP7_75t_R u3 (.A(n2), .Y(n3));
  NAND2x1_ASAP7_75t_R u4 (.A(1'b1), .B(n3), .Y(n4));
  NOR2x1_ASAP7_75t_R u5 (.A(1'b0), .B(n4), .Y(n5));
  SDFHx1_ASAP7_75t_R c0 (.CLK(clk), .D(n5), .SE(1'b0), .SI(1'b0), .QN(q));
endmodule
