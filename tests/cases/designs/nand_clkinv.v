// nand2_1 driving clkinv_8 alone, its side input at a port, timed from nand2_1 A.
module nand_clkinv (
  input  start,
  input  nand_b,
  output y
);
  wire n1;

  sky130_fd_sc_hd__nand2_1  u_nand (.A(start), .B(nand_b), .Y(n1));
  sky130_fd_sc_hd__clkinv_8 u_inv  (.A(n1), .Y(y));
endmodule
