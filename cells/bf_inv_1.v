// ----------------------------------------------------------------------------
// bf_inv_1.v  inverter, drive 1
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module bf_inv_1 (A, Y);
  input  A;
  output Y;

  not (Y, A);

  // specify delays written by char/verilog.py from the tt Liberty
  specify
    (A => Y) = (0.0293, 0.0258);
  endspecify
endmodule
