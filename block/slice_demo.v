// ----------------------------------------------------------------------------
// slice_demo.v  one 4-bit digit slice of the row cells
// ----------------------------------------------------------------------------

module slice_demo (a, y, sel, bl, rbl, wl, rwl, req, en, done, VDD, VSS);
  input  [3:0] a;
  output [3:0] y;
  output       sel;
  input        bl;
  output       rbl;
  input  [3:0] wl;
  input  [3:0] rwl;
  input        req;
  input        en;
  output       done;
  inout        VDD;
  inout        VSS;

  wire [3:0] rwlb;
  wire [3:0] take;
  wire [3:0] fill;
  wire [3:0] line;
  wire       zero;
  wire       one;
  wire       req_late;
  wire       done_n;

  // Q of each bit puts a on its line, and QB the constant digit 1000
  bf_tielo tie_zero (.L(zero));
  bf_tiehi tie_one  (.H(one));

  // bit 0
  bf_inv_1   rwl_inv0 (.A(rwl[0]), .Y(rwlb[0]));
  bf_cfgbit  bit0     (.WL(wl[0]), .BL(bl), .RWL(rwl[0]), .RWLB(rwlb[0]),
                       .RBL(rbl), .Q(take[0]), .QB(fill[0]));
  bf_tbuf    pass0    (.A(a[0]), .OE(take[0]), .Z(line[0]));
  bf_tbuf    hold0    (.A(zero), .OE(fill[0]), .Z(line[0]));
  bf_buf_1   out0     (.A(line[0]), .X(y[0]));

  // bit 1
  bf_inv_1   rwl_inv1 (.A(rwl[1]), .Y(rwlb[1]));
  bf_cfgbit  bit1     (.WL(wl[1]), .BL(bl), .RWL(rwl[1]), .RWLB(rwlb[1]),
                       .RBL(rbl), .Q(take[1]), .QB(fill[1]));
  bf_tbuf    pass1    (.A(a[1]), .OE(take[1]), .Z(line[1]));
  bf_tbuf    hold1    (.A(zero), .OE(fill[1]), .Z(line[1]));
  bf_buf_1   out1     (.A(line[1]), .X(y[1]));

  // bit 2
  bf_inv_1   rwl_inv2 (.A(rwl[2]), .Y(rwlb[2]));
  bf_cfgbit  bit2     (.WL(wl[2]), .BL(bl), .RWL(rwl[2]), .RWLB(rwlb[2]),
                       .RBL(rbl), .Q(take[2]), .QB(fill[2]));
  bf_tbuf    pass2    (.A(a[2]), .OE(take[2]), .Z(line[2]));
  bf_tbuf    hold2    (.A(zero), .OE(fill[2]), .Z(line[2]));
  bf_buf_1   out2     (.A(line[2]), .X(y[2]));

  // bit 3
  bf_inv_1   rwl_inv3 (.A(rwl[3]), .Y(rwlb[3]));
  bf_cfgbit  bit3     (.WL(wl[3]), .BL(bl), .RWL(rwl[3]), .RWLB(rwlb[3]),
                       .RBL(rbl), .Q(take[3]), .QB(fill[3]));
  bf_tbuf    pass3    (.A(a[3]), .OE(take[3]), .Z(line[3]));
  bf_tbuf    hold3    (.A(one),  .OE(fill[3]), .Z(line[3]));
  bf_buf_1   out3     (.A(line[3]), .X(y[3]));

  // one of the four lines, picked by the first two bits
  bf_mux4    pick     (.I0(line[0]), .I1(line[1]), .I2(line[2]), .I3(line[3]),
                       .S0(take[0]), .S1(take[1]), .Z(sel));

  // bundled-data request, delayed to match the digit and gated by en
  bf_dlyasym delay    (.A(req), .Z(req_late));
  bf_nand2_1 gate     (.A(req_late), .B(en), .Y(done_n));
  bf_inv_1   done_inv (.A(done_n), .Y(done));
endmodule
