// ----------------------------------------------------------------------------
// bf_cfgbit.v  configuration bit
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

// ----------------------------------------------------------------------------
// Stored node
// ----------------------------------------------------------------------------

// S follows BL while WL is high and is kept while WL is low. An unknown WL may
// open the write gate with the keeper still on, so S is then kept only where BL
// agrees with it.
primitive bf_cfgbit_latch (S, WL, BL);
  output S;
  reg    S;
  input  WL;
  input  BL;

  table
  // WL BL : S : S+
     1  0  : ? : 0;
     1  1  : ? : 1;
     0  ?  : ? : -;
     x  0  : 0 : -;
     x  1  : 1 : -;
  endtable
endprimitive

// ----------------------------------------------------------------------------
// Cell
// ----------------------------------------------------------------------------

module bf_cfgbit (WL, BL, RWL, RWLB, RBL, Q, QB);
  input  WL;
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
  bf_cfgbit_latch store (S, WL, BL);
  not (QB, S);
  not (Q, QB);

  // read gate, on while either of its devices conducts
  not    (RWLB_N, RWLB);
  or     (READ, RWL, RWLB_N);
  bufif1 (RBL, Q, READ);

  // specify delays written by char/verilog.py from the tt Liberty
  specify
    (BL => Q) = (0.1255, 0.1135);
    (posedge WL => (Q : BL)) = (0.1709, 0.1271);
    (BL => QB) = (0.0856, 0.0942);
    (posedge WL => (QB : BL)) = (0.0978, 0.1398);
    (BL => RBL) = (0.1426, 0.1280);
    (RWL => RBL) = (0.0406, 0.0314, 0.0015, 0.0406, 0.0026, 0.0314);
    (posedge WL => (RBL : BL)) = (0.1880, 0.1415);
    $width(posedge WL, 0.0743);
    $setuphold(negedge WL, BL, 0.0437, -0.0109);
  endspecify
endmodule
