// ----------------------------------------------------------------------------
// bf_tbuf.v  tri-state routing buffer
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module bf_tbuf (A, OE, Z);
  input  A;
  input  OE;
  output Z;

  bufif1 (Z, A, OE);

  // specify delays written by char/verilog.py from the tt Liberty
  specify
    (A => Z) = (0.0791, 0.0678);
    (OE => Z) = (0.0581, 0.0246, 0.0017, 0.0581, 0.0266, 0.0246);
  endspecify
endmodule
