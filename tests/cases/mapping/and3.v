// A three-input AND whose first stage is an instantiated nand2_1, with a receiver that loads it.
module and3 (
  input  a,
  input  b,
  input  c,
  output y
);
  wire ab_n;

  sky130_fd_sc_hd__nand2_1  u_nand (.A(a), .B(b), .Y(ab_n));
  sky130_fd_sc_hd__clkinv_8 u_load (.A(ab_n), .Y());
  assign y = ~ab_n & c;
endmodule
