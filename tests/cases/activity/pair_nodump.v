// The same stimulus as pair_rand with no $dumpfile, so the run leaves no VCD.
`timescale 1ns / 1ps
module pair_nodump;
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
    for (cycle = 0; cycle < 300; cycle = cycle + 1) begin
      #10;
      a = $random(seed);
      b = $random(seed);
    end
    #10;
    $finish(1);
  end
endmodule
