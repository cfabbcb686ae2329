// ----------------------------------------------------------------------------
// bf_dlyasym.v  asymmetric delay line
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module bf_dlyasym (A, Z);
  input  A;
  output Z;

  buf (Z, A);

  // specify delays written by char/verilog.py from the tt Liberty
  specify
    (A => Z) = (0.2585, 0.0868);
  endspecify
endmodule
