// Example path 1: DFFHQNx1 -> 3 inverters -> DFFHQNx1 (calc_path, reports/paths.md, tests/path*.test)
module path_inv3 (clk, din, q);
  input clk, din;
  output q;
  wire n0, n1, n2, n3;
  DFFHQNx1_ASAP7_75t_R l0 (.CLK(clk), .D(din), .QN(n0));
  INVx1_ASAP7_75t_R u1 (.A(n0), .Y(n1));
  INVx1_ASAP7_75t_R u2 (.A(n1), .Y(n2));
  INVx1_ASAP7_75t_R u3 (.A(n2), .Y(n3));
  DFFHQNx1_ASAP7_75t_R c0 (.CLK(clk), .D(n3), .QN(q));
endmodule
