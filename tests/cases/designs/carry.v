// A four-bit ripple carry of fa_1 cells, timed from the carry in.
module carry (
  input  cin,
  input  [3:0] a,
  input  [3:0] b,
  output [3:0] sum,
  output cout
);
  wire c1, c2, c3;

  sky130_fd_sc_hd__fa_1 u_fa0 (.A(a[0]), .B(b[0]), .CIN(cin), .COUT(c1),   .SUM(sum[0]));
  sky130_fd_sc_hd__fa_1 u_fa1 (.A(a[1]), .B(b[1]), .CIN(c1),  .COUT(c2),   .SUM(sum[1]));
  sky130_fd_sc_hd__fa_1 u_fa2 (.A(a[2]), .B(b[2]), .CIN(c2),  .COUT(c3),   .SUM(sum[2]));
  sky130_fd_sc_hd__fa_1 u_fa3 (.A(a[3]), .B(b[3]), .CIN(c3),  .COUT(cout), .SUM(sum[3]));
endmodule
