// ----------------------------------------------------------------------------
// bf_buf_1.v  buffer, drive 1
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module bf_buf_1 (A, X);
  input  A;
  output X;

  buf (X, A);

  // specify delays written by char/verilog.py from the tt Liberty
  specify
    (A => X) = (0.0563, 0.0597);
  endspecify
endmodule
