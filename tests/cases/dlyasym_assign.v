// ----------------------------------------------------------------------------
// dlyasym_assign.v  delay line model that passes a floating A through
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module bf_dlyasym (A, Z);
  input  A;
  output Z;

  assign Z = A;

  // specify delays written by char/verilog.py from the tt Liberty
  specify
    (A => Z) = (0.2585, 0.0868);
  endspecify
endmodule
