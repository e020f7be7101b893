// Three non-unate arcs on their own timed paths, xor3_1 A B C to X, mux2i_2 S to Y and fa_1 A B CIN to SUM.
module nonunate (
  input  a, b, c,
  input  d0, d1, s,
  input  ci,
  output x,
  output y,
  output sum,
  output cout,
  output z
);
  wire n1;

  sky130_fd_sc_hd__xor3_1  u_xor  (.A(a), .B(b), .C(c), .X(x));
  sky130_fd_sc_hd__mux2i_2 u_mux  (.A0(d0), .A1(d1), .S(s), .Y(y));
  sky130_fd_sc_hd__fa_1    u_fa   (.A(a), .B(b), .CIN(ci), .COUT(cout), .SUM(sum));

  // A unate pair, left as written
  sky130_fd_sc_hd__nand2_1 u_nand (.A(d0), .B(c), .Y(n1));
  sky130_fd_sc_hd__nand2_1 u_out  (.A(n1), .B(s), .Y(z));
endmodule
