// ----------------------------------------------------------------------------
// cfgbit_always.v  configuration bit model with a behavioural latch
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module bf_cfgbit (WL, BL, RWL, RWLB, RBL, Q, QB);
  input  WL;
  input  BL;
  input  RWL;
  input  RWLB;
  output RBL;
  output Q;
  output QB;

  reg S;

  // transparent while WL is high, with RWLB unread as the row's complement of RWL
  always @(WL or BL)
    if (WL)
      S <= BL;

  assign Q   = S;
  assign QB  = ~S;
  assign RBL = RWL ? S : 1'bz;

  // specify delays written by char/verilog.py from the tt Liberty
  specify
    (BL => Q) = (0.1172, 0.1063);
    (posedge WL => (Q : BL)) = (0.1244, 0.1101);
    (BL => QB) = (0.0816, 0.0883);
    (posedge WL => (QB : BL)) = (0.0848, 0.0953);
    (BL => RBL) = (0.1451, 0.1298);
    (RWL => RBL) = (0.0514, 0.0397, 0.0017, 0.0514, 0.0088, 0.0397);
    (posedge WL => (RBL : BL)) = (0.1524, 0.1335);
    $width(posedge WL, 0.0587);
    $setuphold(negedge WL, BL, 0.0516, -0.0344);
  endspecify
endmodule
