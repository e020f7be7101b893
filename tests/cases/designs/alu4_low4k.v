// Operands mostly low (each bit high one cycle in eight) and a select that flips one cycle in
// 64 on alu4 for 4000 cycles, from a fixed seed.
`timescale 1ns / 1ps
module alu4_low4k;
  reg  [3:0] a, b;
  reg        sel;
  wire [3:0] y;
  wire       cout, zero;
  integer    cycle;
  integer    seed;

  alu4 dut (.a(a), .b(b), .sel(sel), .y(y), .cout(cout), .zero(zero));

  initial begin
    seed = 7;
    a = 4'd0;
    b = 4'd0;
    sel = 1'b0;
    $dumpfile("alu4_low4k.vcd");
    $dumpvars(0, dut);
    for (cycle = 0; cycle < 4000; cycle = cycle + 1) begin
      #10;
      a = $random(seed) & $random(seed) & $random(seed);
      b = $random(seed) & $random(seed) & $random(seed);
      if (($random(seed) & 63) == 0) sel = ~sel;
    end
    #10;
    $finish(1);
  end
endmodule
