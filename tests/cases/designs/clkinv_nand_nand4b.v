// clkinv_8 driving nand2_1 A, and nand2_1 driving nand4b_4 B alone, their side inputs at ports, timed
// from clkinv_8 A, so that every edge after the start comes from a cell of the library.
module clkinv_nand_nand4b (
  input  start,
  input  nand_b,
  input  a_n,
  input  c,
  input  d,
  output y
);
  wire n1, n2;

  sky130_fd_sc_hd__clkinv_8 u_inv   (.A(start), .Y(n1));
  sky130_fd_sc_hd__nand2_1  u_nand  (.A(n1), .B(nand_b), .Y(n2));
  sky130_fd_sc_hd__nand4b_4 u_nand4 (.A_N(a_n), .B(n2), .C(c), .D(d), .Y(y));
endmodule
