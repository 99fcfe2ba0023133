// block_maj3_x4: dcvs_maj3_x4 driven through cmos2dcvs and read through diff2cmos, beside vref_bias, whose
// VREF pin gives every row the Metal3 Vref stripe on track 6 as in the every-cell block (block_mixed.v).
// With the stripe, the cell's old layout left pins C and C_N boxed in along Metal2 with one Via2 landing
// off the Vref track each, on the same track of neighbouring columns (Metal3 pads 0.19 apart, Mn.b 0.21):
// OpenROAD's detailed router stayed in pin access (no progress in 10 min). Without a stripe it routed,
// through C_N's landing on the Vref track. views/check_pin_access.py and engine v2 now reject such pins.
module block_maj3_x4 (a, b, c, y);
  input a, b, c;
  output y;
  wire ad, ad_n, bd, bd_n, cd, cd_n, m, m_n;
  cmos2dcvs u_a (.A(a), .Y(ad), .Y_N(ad_n));
  cmos2dcvs u_b (.A(b), .Y(bd), .Y_N(bd_n));
  cmos2dcvs u_c (.A(c), .Y(cd), .Y_N(cd_n));
  dcvs_maj3_x4 u_m (.A(ad), .A_N(ad_n), .B(bd), .B_N(bd_n), .C(cd), .C_N(cd_n), .Y(m), .Y_N(m_n));
  diff2cmos u_o (.A(m), .A_N(m_n), .Y(y));
  vref_bias u_vb ();
endmodule
