// ----------------------------------------------------------------------------
// bf_mux4.v  4:1 routing mux
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module bf_mux4 (I0, I1, I2, I3, S0, S1, Z);
  input  I0;
  input  I1;
  input  I2;
  input  I3;
  input  S0;
  input  S1;
  output Z;

  wire S0B;
  wire S1B;
  wire P0;
  wire P1;
  wire P2;
  wire P3;

  // Z is I0 for S1 S0 = 00, I1 for 01, I2 for 10 and I3 for 11
  not (S0B, S0);
  not (S1B, S1);
  and (P0, I0, S1B, S0B);
  and (P1, I1, S1B, S0);
  and (P2, I2, S1, S0B);
  and (P3, I3, S1, S0);
  or  (Z, P0, P1, P2, P3);

  // specify delays written by char/verilog.py from the tt Liberty
  specify
    (I0 => Z) = (0.1622, 0.1485);
    (I1 => Z) = (0.1614, 0.1502);
    (I2 => Z) = (0.1610, 0.1479);
    (I3 => Z) = (0.1596, 0.1494);
    if (S1 == 1'b0 && I0 == 1'b0 && I1 == 1'b1) (S0 => Z) = (0.2361, 0.2419);
    if (S1 == 1'b0 && I0 == 1'b1 && I1 == 1'b0) (S0 => Z) = (0.3200, 0.3008);
    if (S0 == 1'b0 && I0 == 1'b0 && I2 == 1'b1) (S1 => Z) = (0.1908, 0.1845);
    if (S0 == 1'b0 && I0 == 1'b1 && I2 == 1'b0) (S1 => Z) = (0.2238, 0.2015);
  endspecify
endmodule
