// ----------------------------------------------------------------------------
// bf_cfgbit.v  configuration bit
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module bf_cfgbit (WL, BL, RWL, RBL, Q, QB);
  input  WL;
  input  BL;
  input  RWL;
  output RBL;
  output Q;
  output QB;

  reg S;

  // transparent while WL is high
  always @(WL or BL)
    if (WL)
      S <= BL;

  assign Q   = S;
  assign QB  = ~S;
  assign RBL = RWL ? S : 1'bz;

  // specify delays written by char/verilog.py from the tt Liberty
  specify
    (BL => Q) = (0.1456, 0.1464);
    (posedge WL => (Q : BL)) = (0.1823, 0.1592);
    (BL => QB) = (0.1684, 0.1649);
    (posedge WL => (QB : BL)) = (0.1811, 0.2017);
    (BL => RBL) = (0.1628, 0.1610);
    (RWL => RBL) = (0.0595, 0.0451, 0.0091, 0.0595, 0.0336, 0.0451);
    (posedge WL => (RBL : BL)) = (0.1996, 0.1738);
    $width(posedge WL, 0.0626);
    $setuphold(negedge WL, BL, 0.0477, -0.0148);
  endspecify
endmodule
