// Random a and b on pair for 300 cycles from a fixed seed, with hold low all run.
`timescale 1ns / 1ps
module pair_rand;
  reg     a, b, hold;
  wire    y, z, w;
  integer cycle;
  integer seed;

  pair dut (.a(a), .b(b), .hold(hold), .y(y), .z(z), .w(w));

  initial begin
    seed = 7;
    a = 1'b0;
    b = 1'b0;
    hold = 1'b0;
    $dumpfile("pair_rand.vcd");
    $dumpvars(0, dut);
    for (cycle = 0; cycle < 300; cycle = cycle + 1) begin
      #10;
      a = $random(seed);
      b = $random(seed);
    end
    #10;
    $finish(1);
  end
endmodule
