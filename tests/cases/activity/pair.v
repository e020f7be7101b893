// Three nand2_1 gates: one input tied low by the netlist and one held low by the testbench.
module pair (
  input  a,
  input  b,
  input  hold,
  output y,
  output z,
  output w
);
  wire low;

  assign low = 1'b0;

  sky130_fd_sc_hd__nand2_1 u_left (.A(a), .B(b), .Y(y));
  sky130_fd_sc_hd__nand2_1 u_right (.A(b), .B(low), .Y(z));
  sky130_fd_sc_hd__nand2_1 u_held (.A(hold), .B(y), .Y(w));
endmodule
