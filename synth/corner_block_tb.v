// Testbench of corner_block with SDF
`timescale 1ps/1ps
module corner_block_tb;
  reg a0, a1, a2, a3, b0, b1, b2, b3, s, c;
  wire y0, y1, y2, y3;
  reg [8*256-1:0] sdf_file;
  integer k;

  corner_block dut (.a0(a0), .a1(a1), .a2(a2), .a3(a3), .b0(b0), .b1(b1), .b2(b2), .b3(b3),
                    .s(s), .c(c), .y0(y0), .y1(y1), .y2(y2), .y3(y3));

  // annotate the file given as +sdf=FILE, build/block.sdf when none is given
  initial begin
    if (!$value$plusargs("sdf=%s", sdf_file))
      sdf_file = "build/block.sdf";
    $sdf_annotate(sdf_file, dut);
    {a0, a1, a2, a3, b0, b1, b2, b3, s, c} = 10'b0;
    #1000;

    // walk a Gray code over the ten inputs, one step each 2 ns
    for (k = 1; k < 1024; k = k + 1) begin
      {a0, a1, a2, a3, b0, b1, b2, b3, s, c} = k ^ (k >> 1);
      #2000;
    end
    $finish;
  end

  always @(y0 or y1 or y2 or y3)
    $display("%0t y0=%b y1=%b y2=%b y3=%b", $time, y0, y1, y2, y3);
endmodule
