// nand2_1 driving nand4b_4 B alone, their side inputs at ports, timed from nand2_1 A.
module nand_nand4b (
  input  start,
  input  nand_b,
  input  a_n,
  input  c,
  input  d,
  output y
);
  wire n1;

  sky130_fd_sc_hd__nand2_1  u_nand  (.A(start), .B(nand_b), .Y(n1));
  sky130_fd_sc_hd__nand4b_4 u_nand4 (.A_N(a_n), .B(n1), .C(c), .D(d), .Y(y));
endmodule
