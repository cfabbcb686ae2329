// ----------------------------------------------------------------------------
// bf_nand2_1.v  two-input NAND, drive 1
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module bf_nand2_1 (A, B, Y);
  input  A;
  input  B;
  output Y;

  nand (Y, A, B);

  // specify delays written by char/verilog.py from the tt Liberty
  specify
    (A => Y) = (0.0317, 0.0427);
    (B => Y) = (0.0340, 0.0462);
  endspecify
endmodule
