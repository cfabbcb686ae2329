// ----------------------------------------------------------------------------
// block_cut_off.v  slice netlist cut off before endmodule
// ----------------------------------------------------------------------------

module slice_demo (a, y, VDD, VSS);
  input  a;
  output y;
  inout  VDD;
  inout  VSS;

  bf_inv_1 first (.A(a), .Y(y));
