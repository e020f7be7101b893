// A four-bit add-or-and block: fa_1 ripple adder and mux2i_2 select instantiated, the rest synthesised.
module alu4 (
  input  [3:0] a,
  input  [3:0] b,
  input  sel,               // 0 gives a + b, 1 gives a & b
  output [3:0] y,
  output cout,
  output zero               // a & b is zero, whatever sel
);
  wire [4:0] carry;
  wire [3:0] sum;

  assign carry[0] = 1'b0;

  // ADDER AND SELECT
  genvar i;
  generate
    for (i = 0; i < 4; i = i + 1) begin : bit_slice
      sky130_fd_sc_hd__fa_1 u_fa (
        .A(a[i]), .B(b[i]), .CIN(carry[i]), .COUT(carry[i+1]), .SUM(sum[i])
      );
      // The inverting mux takes both operands inverted
      sky130_fd_sc_hd__mux2i_2 u_mux (
        .A0(~sum[i]), .A1(~(a[i] & b[i])), .S(sel), .Y(y[i])
      );
    end
  endgenerate

  assign cout = carry[4];
  assign zero = ~|(a & b);
endmodule
