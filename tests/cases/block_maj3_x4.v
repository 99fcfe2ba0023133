// block_maj3_x4: dcvs_maj3_x4 driven through cmos2dcvs and read through diff2cmos. It is not in
// block_mixed.v: with it there, OpenROAD's detailed router stays in pin access (no progress in 10 min,
// util 0.25/0.5/0.4); the figure block.dcvs_maj3_x4 in reports/targets.json stays on the list until
// `make block NETLIST=tests/cases/block_maj3_x4.v` writes reports/block_maj3_x4.md with every check passing.
module block_maj3_x4 (a, b, c, y);
  input a, b, c;
  output y;
  wire ad, ad_n, bd, bd_n, cd, cd_n, m, m_n;
  cmos2dcvs u_a (.A(a), .Y(ad), .Y_N(ad_n));
  cmos2dcvs u_b (.A(b), .Y(bd), .Y_N(bd_n));
  cmos2dcvs u_c (.A(c), .Y(cd), .Y_N(cd_n));
  dcvs_maj3_x4 u_m (.A(ad), .A_N(ad_n), .B(bd), .B_N(bd_n), .C(cd), .C_N(cd_n), .Y(m), .Y_N(m_n));
  diff2cmos u_o (.A(m), .A_N(m_n), .Y(y));
endmodule
