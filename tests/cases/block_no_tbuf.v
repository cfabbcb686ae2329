// ----------------------------------------------------------------------------
// block_no_tbuf.v  slice netlist that leaves bf_tbuf out
// ----------------------------------------------------------------------------

module slice_demo (a, y, bl, rbl, wl, rwl, req, en, done, VDD, VSS);
  input  a;
  output y;
  input  bl;
  output rbl;
  input  wl;
  input  rwl;
  input  req;
  input  en;
  output done;
  inout  VDD;
  inout  VSS;

  wire rwlb, take, fill, zero, one, line, req_late, done_n, spare;

  bf_tielo   tie_zero (.L(zero));
  bf_tiehi   tie_one  (.H(one));
  bf_inv_1   rwl_inv  (.A(rwl), .Y(rwlb));
  bf_cfgbit  bit0     (.WL(wl), .BL(bl), .RWL(rwl), .RWLB(rwlb),
                       .RBL(rbl), .Q(take), .QB(fill));
  bf_nand2_1 pick     (.A(a), .B(take), .Y(line));
  bf_buf_1   out      (.A(line), .X(y));
  bf_mux4    sel      (.I0(line), .I1(a), .I2(a), .I3(a), .S0(take), .S1(take), .Z(spare));
  bf_dlyasym delay    (.A(req), .Z(req_late));
  bf_nand2_1 gate     (.A(req_late), .B(en), .Y(done_n));
  bf_inv_1   done_inv (.A(done_n), .Y(done));
endmodule
