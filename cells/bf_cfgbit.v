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
    (BL => Q) = (0.1490, 0.1485);
    (posedge WL => (Q : BL)) = (0.1814, 0.1635);
    (BL => QB) = (0.1714, 0.1693);
    (posedge WL => (QB : BL)) = (0.1863, 0.2017);
    (BL => RBL) = (0.1721, 0.1684);
    (RWL => RBL) = (0.0608, 0.0458, 0.0094, 0.0608, 0.0318, 0.0458);
    (posedge WL => (RBL : BL)) = (0.2045, 0.1834);
    $width(posedge WL, 0.0665);
    $setuphold(negedge WL, BL, 0.0477, -0.0266);
  endspecify
endmodule
