// ----------------------------------------------------------------------------
// verilog_float.v  floating-input benches of the cell models
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

// ----------------------------------------------------------------------------
// Combinational cells
// ----------------------------------------------------------------------------

module float_bf_inv_1;
  reg  A;
  wire Y;

  bf_inv_1 dut (.A(A), .Y(Y));

  task step(input string want);
    #1 $display("STEP A=%b : Y=%b : %s", A, Y, want);
  endtask

  initial begin
    A = 1'b0; step("Y=1");
    A = 1'b1; step("Y=0");
    A = 1'bz; step("Y=x");
    $display("DONE");
  end
endmodule

module float_bf_buf_1;
  reg  A;
  wire X;

  bf_buf_1 dut (.A(A), .X(X));

  task step(input string want);
    #1 $display("STEP A=%b : X=%b : %s", A, X, want);
  endtask

  initial begin
    A = 1'b0; step("X=0");
    A = 1'b1; step("X=1");
    A = 1'bz; step("X=x");
    $display("DONE");
  end
endmodule

module float_bf_nand2_1;
  reg  A, B;
  wire Y;

  bf_nand2_1 dut (.A(A), .B(B), .Y(Y));

  task step(input string want);
    #1 $display("STEP A=%b B=%b : Y=%b : %s", A, B, Y, want);
  endtask

  initial begin
    {A, B} = 2'b00; step("Y=1");
    {A, B} = 2'b01; step("Y=1");
    {A, B} = 2'b10; step("Y=1");
    {A, B} = 2'b11; step("Y=0");
    {A, B} = 2'bz1; step("Y=x");
    {A, B} = 2'b1z; step("Y=x");

    // a low side input holds Y high whatever the other does
    {A, B} = 2'bz0; step("Y=1");
    {A, B} = 2'b0z; step("Y=1");
    $display("DONE");
  end
endmodule

module float_bf_tbuf;
  reg  A, OE;
  wire Z;

  bf_tbuf dut (.A(A), .OE(OE), .Z(Z));

  task step(input string want);
    #1 $display("STEP A=%b OE=%b : Z=%b : %s", A, OE, Z, want);
  endtask

  initial begin
    {A, OE} = 2'b01; step("Z=0");
    {A, OE} = 2'b11; step("Z=1");
    {A, OE} = 2'b10; step("Z=z");
    {A, OE} = 2'b00; step("Z=z");
    {A, OE} = 2'bz1; step("Z=x");
    {A, OE} = 2'bz0; step("Z=z");

    // a floating enable leaves Z at its data level or floating
    {A, OE} = 2'b0z; step("Z=x");
    {A, OE} = 2'b1z; step("Z=x");
    $display("DONE");
  end
endmodule

module float_bf_mux4;
  reg  I0, I1, I2, I3, S0, S1;
  wire Z;

  bf_mux4 dut (.I0(I0), .I1(I1), .I2(I2), .I3(I3), .S0(S0), .S1(S1), .Z(Z));

  task step(input string want);
    #1 $display("STEP I0=%b I1=%b I2=%b I3=%b S0=%b S1=%b : Z=%b : %s", I0, I1, I2, I3, S0, S1, Z, want);
  endtask

  initial begin
    // each select state passes its own input
    {I0, I1, I2, I3, S0, S1} = 6'b100000; step("Z=1");
    {I0, I1, I2, I3, S0, S1} = 6'b011100; step("Z=0");
    {I0, I1, I2, I3, S0, S1} = 6'b010010; step("Z=1");
    {I0, I1, I2, I3, S0, S1} = 6'b101110; step("Z=0");
    {I0, I1, I2, I3, S0, S1} = 6'b001001; step("Z=1");
    {I0, I1, I2, I3, S0, S1} = 6'b110101; step("Z=0");
    {I0, I1, I2, I3, S0, S1} = 6'b000111; step("Z=1");
    {I0, I1, I2, I3, S0, S1} = 6'b111011; step("Z=0");

    // a floating selected input, or a floating select between unequal inputs
    {I0, I1, I2, I3, S0, S1} = 6'bz00000; step("Z=x");
    {I0, I1, I2, I3, S0, S1} = 6'b0z0010; step("Z=x");
    {I0, I1, I2, I3, S0, S1} = 6'b00z001; step("Z=x");
    {I0, I1, I2, I3, S0, S1} = 6'b000z11; step("Z=x");
    {I0, I1, I2, I3, S0, S1} = 6'b1000z0; step("Z=x");
    {I0, I1, I2, I3, S0, S1} = 6'b10000z; step("Z=x");

    // a floating unselected input leaves Z alone
    {I0, I1, I2, I3, S0, S1} = 6'b1zzz00; step("Z=1");
    $display("DONE");
  end
endmodule

module float_bf_dlyasym;
  reg  A;
  wire Z;

  bf_dlyasym dut (.A(A), .Z(Z));

  task step(input string want);
    #1 $display("STEP A=%b : Z=%b : %s", A, Z, want);
  endtask

  initial begin
    A = 1'b0; step("Z=0");
    A = 1'b1; step("Z=1");
    A = 1'bz; step("Z=x");
    A = 1'b0; step("Z=0");
    $display("DONE");
  end
endmodule

// ----------------------------------------------------------------------------
// Tie cells
// ----------------------------------------------------------------------------

module float_bf_tiehi;
  wire H;

  bf_tiehi dut (.H(H));

  initial begin
    #1 $display("STEP : H=%b : H=1", H);
    $display("DONE");
  end
endmodule

module float_bf_tielo;
  wire L;

  bf_tielo dut (.L(L));

  initial begin
    #1 $display("STEP : L=%b : L=0", L);
    $display("DONE");
  end
endmodule

// ----------------------------------------------------------------------------
// Configuration bits
// ----------------------------------------------------------------------------

module float_bf_cfgbit;
  reg  WL, BL, RWL, RWLB;
  wire RBL, Q, QB;

  bf_cfgbit dut (.WL(WL), .BL(BL), .RWL(RWL), .RWLB(RWLB), .RBL(RBL), .Q(Q), .QB(QB));

  task step(input string want);
    #1 $display("STEP WL=%b BL=%b RWL=%b RWLB=%b : Q=%b QB=%b RBL=%b : %s",
                WL, BL, RWL, RWLB, Q, QB, RBL, want);
  endtask

  // BL is set a step before WL falls, to keep clear of the setup check
  initial begin
    // write, hold and read
    {WL, BL, RWL, RWLB} = 4'b1101; step("Q=1 QB=0 RBL=z");
    {WL, BL, RWL, RWLB} = 4'b1010; step("Q=0 QB=1 RBL=0");
    {WL, BL, RWL, RWLB} = 4'b0010; step("Q=0 QB=1 RBL=0");
    {WL, BL, RWL, RWLB} = 4'b0110; step("Q=0 QB=1 RBL=0");
    {WL, BL, RWL, RWLB} = 4'b0101; step("Q=0 QB=1 RBL=z");

    // BL open and shut
    {WL, BL, RWL, RWLB} = 4'b0z10; step("Q=0 QB=1 RBL=0");
    {WL, BL, RWL, RWLB} = 4'b1z10; step("Q=x QB=x RBL=x");
    {WL, BL, RWL, RWLB} = 4'b1110; step("Q=1 QB=0 RBL=1");
    {WL, BL, RWL, RWLB} = 4'b0110; step("Q=1 QB=0 RBL=1");

    // WL, with BL against the stored value and with it
    {WL, BL, RWL, RWLB} = 4'b0010; step("Q=1 QB=0 RBL=1");
    {WL, BL, RWL, RWLB} = 4'bz010; step("Q=x QB=x RBL=x");
    {WL, BL, RWL, RWLB} = 4'b1010; step("Q=0 QB=1 RBL=0");
    {WL, BL, RWL, RWLB} = 4'bz010; step("Q=0 QB=1 RBL=0");

    // RWL and RWLB, each with the other device off and on
    {WL, BL, RWL, RWLB} = 4'b1110; step("Q=1 QB=0 RBL=1");
    {WL, BL, RWL, RWLB} = 4'b01z1; step("Q=1 QB=0 RBL=x");
    {WL, BL, RWL, RWLB} = 4'b01z0; step("Q=1 QB=0 RBL=1");
    {WL, BL, RWL, RWLB} = 4'b010z; step("Q=1 QB=0 RBL=x");
    {WL, BL, RWL, RWLB} = 4'b011z; step("Q=1 QB=0 RBL=1");
    $display("DONE");
  end
endmodule

module float_bf_cfgbit2;
  reg  WL0, BL0, RWL0, RWLB0;
  reg  WL1, BL1, RWL1, RWLB1;
  wire RBL0, Q0, QB0, RBL1, Q1, QB1;

  bf_cfgbit2 dut (.WL0(WL0), .BL0(BL0), .RWL0(RWL0), .RWLB0(RWLB0), .RBL0(RBL0), .Q0(Q0), .QB0(QB0),
                  .WL1(WL1), .BL1(BL1), .RWL1(RWL1), .RWLB1(RWLB1), .RBL1(RBL1), .Q1(Q1), .QB1(QB1));

  task step(input string want);
    #1 $display("STEP WL0=%b BL0=%b RWL0=%b RWLB0=%b WL1=%b BL1=%b RWL1=%b RWLB1=%b : Q0=%b QB0=%b RBL0=%b Q1=%b QB1=%b RBL1=%b : %s",
                WL0, BL0, RWL0, RWLB0, WL1, BL1, RWL1, RWLB1, Q0, QB0, RBL0, Q1, QB1, RBL1, want);
  endtask

  // bit 0 stores 1 and bit 1 stores 0, and both are read
  task store;
    {WL0, BL0, RWL0, RWLB0, WL1, BL1, RWL1, RWLB1} = 8'b1110_1010;
    step("Q0=1 QB0=0 RBL0=1 Q1=0 QB1=1 RBL1=0");
    {WL0, BL0, RWL0, RWLB0, WL1, BL1, RWL1, RWLB1} = 8'b0110_0010;
    step("Q0=1 QB0=0 RBL0=1 Q1=0 QB1=1 RBL1=0");

    // BL against the stored value, to show a write through a floating enable
    {WL0, BL0, RWL0, RWLB0, WL1, BL1, RWL1, RWLB1} = 8'b0010_0110;
    step("Q0=1 QB0=0 RBL0=1 Q1=0 QB1=1 RBL1=0");
  endtask

  // each line below floats one input after a fresh store
  initial begin
    store; WL0   = 1'bz; step("Q0=x QB0=x RBL0=x Q1=0 QB1=1 RBL1=0");
    store; RWL0  = 1'bz; RWLB0 = 1'b1; step("Q0=1 QB0=0 RBL0=x Q1=0 QB1=1 RBL1=0");
    store; RWLB0 = 1'bz; RWL0  = 1'b0; step("Q0=1 QB0=0 RBL0=x Q1=0 QB1=1 RBL1=0");
    store; WL1   = 1'bz; step("Q0=1 QB0=0 RBL0=1 Q1=x QB1=x RBL1=x");
    store; RWL1  = 1'bz; RWLB1 = 1'b1; step("Q0=1 QB0=0 RBL0=1 Q1=0 QB1=1 RBL1=x");
    store; RWLB1 = 1'bz; RWL1  = 1'b0; step("Q0=1 QB0=0 RBL0=1 Q1=0 QB1=1 RBL1=x");

    // BL floats while its word line is open
    store; {WL0, BL0} = 2'b1z; step("Q0=x QB0=x RBL0=x Q1=0 QB1=1 RBL1=0");
    store; {WL1, BL1} = 2'b1z; step("Q0=1 QB0=0 RBL0=1 Q1=x QB1=x RBL1=x");
    $display("DONE");
  end
endmodule

// ----------------------------------------------------------------------------
// Cells with no logic
// ----------------------------------------------------------------------------

module float_bf_tap;
  bf_tap dut ();

  initial #1 $display("DONE");
endmodule

module float_bf_tapstack;
  bf_tapstack dut ();

  initial #1 $display("DONE");
endmodule

module float_bf_fill_1;
  bf_fill_1 dut ();

  initial #1 $display("DONE");
endmodule

module float_bf_fill_2;
  bf_fill_2 dut ();

  initial #1 $display("DONE");
endmodule

module float_bf_fill_4;
  bf_fill_4 dut ();

  initial #1 $display("DONE");
endmodule
