// Uniform random operands and select on alu4 for 4000 cycles, from a fixed seed.
`timescale 1ns / 1ps
module alu4_rand4k;
  reg  [3:0] a, b;
  reg        sel;
  wire [3:0] y;
  wire       cout, zero;
  integer    cycle;
  integer    seed;

  alu4 dut (.a(a), .b(b), .sel(sel), .y(y), .cout(cout), .zero(zero));

  initial begin
    seed = 1;
    a = 4'd0;
    b = 4'd0;
    sel = 1'b0;
    $dumpfile("alu4_rand4k.vcd");
    $dumpvars(0, dut);
    for (cycle = 0; cycle < 4000; cycle = cycle + 1) begin
      #10;
      a = $random(seed);
      b = $random(seed);
      sel = $random(seed);
    end
    #10;
    $finish(1);
  end
endmodule
