// ----------------------------------------------------------------------------
// bf_cfgbit2.v  two configuration bits and a tap
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module bf_cfgbit2 (WL0, BL0, RWL0, RWLB0, RBL0, Q0, QB0,
                   WL1, BL1, RWL1, RWLB1, RBL1, Q1, QB1);
  input  WL0;
  input  BL0;
  input  RWL0;
  input  RWLB0;
  output RBL0;
  output Q0;
  output QB0;
  input  WL1;
  input  BL1;
  input  RWL1;
  input  RWLB1;
  output RBL1;
  output Q1;
  output QB1;

  bf_cfgbit bit0 (.WL(WL0), .BL(BL0), .RWL(RWL0), .RWLB(RWLB0), .RBL(RBL0), .Q(Q0), .QB(QB0));
  bf_cfgbit bit1 (.WL(WL1), .BL(BL1), .RWL(RWL1), .RWLB(RWLB1), .RBL(RBL1), .Q(Q1), .QB(QB1));
endmodule
