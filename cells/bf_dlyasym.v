// ----------------------------------------------------------------------------
// bf_dlyasym.v  asymmetric delay line
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module bf_dlyasym (A, Z);
  input  A;
  output Z;

  assign Z = A;
endmodule
