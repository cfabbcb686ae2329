// ----------------------------------------------------------------------------
// bf_tbuf.v  tri-state routing buffer
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module bf_tbuf (A, OE, Z);
  input  A;
  input  OE;
  output Z;

  assign Z = OE ? A : 1'bz;

  // specify delays written by char/verilog.py from the tt Liberty
  specify
    (A => Z) = (0.0888, 0.0775);
    (OE => Z) = (0.0663, 0.0293, 0.0103, 0.0663, 0.0391, 0.0293);
  endspecify
endmodule
