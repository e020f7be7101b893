// A path through every characterised cell, with its side inputs at the ports.
module chain (
  input  start,
  input  nand_b,
  input  aoi_a2, aoi_b1, aoi_b2, aoi_c1,
  input  nand4_a_n, nand4_c, nand4_d,
  input  mux_a1, mux_s,
  input  xor_b, xor_c,
  input  fa_b, fa_cin,
  output cout,
  output sum
);
  wire n1, n2, n3, n4, n5, n6, n7;

  // BUF_1 WITH A FANOUT OF THREE
  sky130_fd_sc_hd__buf_1     u_buf      (.A(start), .X(n1));
  sky130_fd_sc_hd__clkinv_8  u_buf_rx1  (.A(n1), .Y());
  sky130_fd_sc_hd__buf_1     u_buf_rx2  (.A(n1), .X());

  sky130_fd_sc_hd__nand2_1   u_nand     (.A(n1), .B(nand_b), .Y(n2));

  // CLKINV_8 WITH A FANOUT OF THREE
  sky130_fd_sc_hd__clkinv_8  u_inv      (.A(n2), .Y(n3));
  sky130_fd_sc_hd__clkinv_8  u_inv_rx1  (.A(n3), .Y());
  sky130_fd_sc_hd__buf_1     u_inv_rx2  (.A(n3), .X());

  sky130_fd_sc_hd__a221oi_1  u_aoi      (.A1(n3), .A2(aoi_a2), .B1(aoi_b1), .B2(aoi_b2), .C1(aoi_c1), .Y(n4));
  sky130_fd_sc_hd__nand4b_4  u_nand4    (.A_N(nand4_a_n), .B(n4), .C(nand4_c), .D(nand4_d), .Y(n5));
  sky130_fd_sc_hd__mux2i_2   u_mux      (.A0(n5), .A1(mux_a1), .S(mux_s), .Y(n6));
  sky130_fd_sc_hd__xor3_1    u_xor      (.A(n6), .B(xor_b), .C(xor_c), .X(n7));
  sky130_fd_sc_hd__fa_1      u_fa       (.A(n7), .B(fa_b), .CIN(fa_cin), .COUT(cout), .SUM(sum));
endmodule
