// Parity trees at the input limit of the mapping check and one bit past it.
module wide16 (
  input  [15:0] a,
  output        y
);
  assign y = ^a;
endmodule

module wide17 (
  input  [16:0] a,
  output        y
);
  assign y = ^a;
endmodule
