// ----------------------------------------------------------------------------
// tbuf_assign.v  three-state model that passes a floating A through
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module bf_tbuf (A, OE, Z);
  input  A;
  input  OE;
  output Z;

  assign Z = OE ? A : 1'bz;

  // specify delays written by char/verilog.py from the tt Liberty
  specify
    (A => Z) = (0.0875, 0.0735);
    (OE => Z) = (0.0663, 0.0294, 0.0074, 0.0663, 0.0365, 0.0294);
  endspecify
endmodule
