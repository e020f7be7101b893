// buf_1 driving clkinv_8 alone, timed from buf_1 A.
module buf_clkinv (
  input  start,
  output y
);
  wire n1;

  sky130_fd_sc_hd__buf_1    u_buf (.A(start), .X(n1));
  sky130_fd_sc_hd__clkinv_8 u_inv (.A(n1), .Y(y));
endmodule
