// ----------------------------------------------------------------------------
// bf_cfgbit.v  configuration bit
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

// ----------------------------------------------------------------------------
// Stored node
// ----------------------------------------------------------------------------

// S is written while WL is high and WLB low, and kept while WL is low and WLB
// high. Any other enable may turn on the write gate and the keeper together,
// so S is kept only where BL agrees with it.
primitive bf_cfgbit_latch (S, WL, WLB, BL);
  output S;
  reg    S;
  input  WL;
  input  WLB;
  input  BL;

  table
  // WL WLB BL : S : S+
     1  0   0  : ? : 0;
     1  0   1  : ? : 1;
     0  1   ?  : ? : -;
     0  0   0  : 0 : -;
     0  0   1  : 1 : -;
     1  1   0  : 0 : -;
     1  1   1  : 1 : -;
     x  ?   0  : 0 : -;
     x  ?   1  : 1 : -;
     ?  x   0  : 0 : -;
     ?  x   1  : 1 : -;
  endtable
endprimitive

// ----------------------------------------------------------------------------
// Cell
// ----------------------------------------------------------------------------

module bf_cfgbit (WL, WLB, BL, RWL, RWLB, RBL, Q, QB);
  input  WL;
  input  WLB;
  input  BL;
  input  RWL;
  input  RWLB;
  output RBL;
  output Q;
  output QB;

  wire S;
  wire RWLB_N;
  wire READ;

  // write gate, keeper and output inverters
  bf_cfgbit_latch store (S, WL, WLB, BL);
  not (QB, S);
  not (Q, QB);

  // read gate, on while either of its devices conducts
  not    (RWLB_N, RWLB);
  or     (READ, RWL, RWLB_N);
  bufif1 (RBL, Q, READ);

  // specify delays written by char/verilog.py from the tt Liberty
  specify
    (BL => Q) = (0.1172, 0.1063);
    (posedge WL => (Q : BL)) = (0.1244, 0.1101);
    (BL => QB) = (0.0816, 0.0883);
    (posedge WL => (QB : BL)) = (0.0848, 0.0953);
    (BL => RBL) = (0.1345, 0.1211);
    (RWL => RBL) = (0.0406, 0.0313, 0.0004, 0.0406, 0.0017, 0.0313);
    (posedge WL => (RBL : BL)) = (0.1417, 0.1248);
    $width(posedge WL, 0.0587);
    $setuphold(negedge WL, BL, 0.0516, -0.0344);
  endspecify
endmodule
