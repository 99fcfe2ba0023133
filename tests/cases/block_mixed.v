// block_mixed: block_adder8 (static DCVS) plus a DSL flag path, so that every cell of the library is used:
// en -> cmos2diff -> dsl_nand2 (with prop) -> dsl_xor2 (with cout) -> dsl_nand2_x2 -> dsl_xor2_x2 -> dsl_maj3
// -> dsl_load -> diff2cmos -> flag (x4 drives: mc2, xp3, ng45),
// and vref_bias driving the Vref net of the DSL cells (Metal3 track 6 stripes join every VREF pin), with
// vref_trim (trim bits from the ports) on the same net: a structural test that places and routes every
// cell; a real block has one bias cell per VREF net.
// g -> cmos2dcvs -> dcvs_buf_x2 -> dcvs_buf_x4 -> gb / gb_n (the DCVS input cell and buffers).
// Written by hand for the OpenROAD block flow (flow/); every logic cell of the library is used.
// Every differential pair is wired true to true: net x drives/feeds pin X, net x_n pin X_N.
// Nand tree over the propagate pairs: pa01 = !(p0&p1), pa03 = !(pa01&pa23) = p0p1|p2p3, prop = !(pa03&pa47).
module block_mixed (a, a_n, b, b_n, cin, cin_n, en, g, trim, s, s_n, cout, cout_n, prop, prop_n, flag, gb, gb_n);
  input  [7:0] a, a_n, b, b_n;
  input  cin, cin_n, en, g;
  input  [2:0] trim;
  output [7:0] s, s_n;
  output cout, cout_n, prop, prop_n, flag, gb, gb_n;
  wire g1, g1_n, g2, g2_n;
  wire en_d, en_d_n, dn, dn_n, dx, dx_n, dn2, dn2_n, dx2, dx2_n, dm, dm_n, dl, dl_n;
  wire [7:1] c, c_n;
  wire [7:0] p, p_n;
  wire pa01, pa01_n, pa23, pa23_n, pa45, pa45_n, pa67, pa67_n, pa03, pa03_n, pa47, pa47_n;
  dcvs_xor2_x1 xp0 (.A(a[0]), .A_N(a_n[0]), .B(b[0]), .B_N(b_n[0]), .Y(p[0]), .Y_N(p_n[0]));
  dcvs_xor2_x2 xs0 (.A(p[0]), .A_N(p_n[0]), .B(cin), .B_N(cin_n), .Y(s[0]), .Y_N(s_n[0]));
  dcvs_maj3_x1 mc0 (.A(a[0]), .A_N(a_n[0]), .B(b[0]), .B_N(b_n[0]), .C(cin), .C_N(cin_n), .Y(c[1]), .Y_N(c_n[1]));
  dcvs_xor2_x2 xp1 (.A(a[1]), .A_N(a_n[1]), .B(b[1]), .B_N(b_n[1]), .Y(p[1]), .Y_N(p_n[1]));
  dcvs_xor2_x1 xs1 (.A(p[1]), .A_N(p_n[1]), .B(c[1]), .B_N(c_n[1]), .Y(s[1]), .Y_N(s_n[1]));
  dcvs_maj3_x1 mc1 (.A(a[1]), .A_N(a_n[1]), .B(b[1]), .B_N(b_n[1]), .C(c[1]), .C_N(c_n[1]), .Y(c[2]), .Y_N(c_n[2]));
  dcvs_xor2_x1 xp2 (.A(a[2]), .A_N(a_n[2]), .B(b[2]), .B_N(b_n[2]), .Y(p[2]), .Y_N(p_n[2]));
  dcvs_xor2_x2 xs2 (.A(p[2]), .A_N(p_n[2]), .B(c[2]), .B_N(c_n[2]), .Y(s[2]), .Y_N(s_n[2]));
  dcvs_maj3_x4 mc2 (.A(a[2]), .A_N(a_n[2]), .B(b[2]), .B_N(b_n[2]), .C(c[2]), .C_N(c_n[2]), .Y(c[3]), .Y_N(c_n[3]));
  dcvs_xor2_x4 xp3 (.A(a[3]), .A_N(a_n[3]), .B(b[3]), .B_N(b_n[3]), .Y(p[3]), .Y_N(p_n[3]));
  dcvs_xor2_x1 xs3 (.A(p[3]), .A_N(p_n[3]), .B(c[3]), .B_N(c_n[3]), .Y(s[3]), .Y_N(s_n[3]));
  dcvs_maj3_x1 mc3 (.A(a[3]), .A_N(a_n[3]), .B(b[3]), .B_N(b_n[3]), .C(c[3]), .C_N(c_n[3]), .Y(c[4]), .Y_N(c_n[4]));
  dcvs_xor2_x1 xp4 (.A(a[4]), .A_N(a_n[4]), .B(b[4]), .B_N(b_n[4]), .Y(p[4]), .Y_N(p_n[4]));
  dcvs_xor2_x2 xs4 (.A(p[4]), .A_N(p_n[4]), .B(c[4]), .B_N(c_n[4]), .Y(s[4]), .Y_N(s_n[4]));
  dcvs_maj3_x2 mc4 (.A(a[4]), .A_N(a_n[4]), .B(b[4]), .B_N(b_n[4]), .C(c[4]), .C_N(c_n[4]), .Y(c[5]), .Y_N(c_n[5]));
  dcvs_xor2_x2 xp5 (.A(a[5]), .A_N(a_n[5]), .B(b[5]), .B_N(b_n[5]), .Y(p[5]), .Y_N(p_n[5]));
  dcvs_xor2_x1 xs5 (.A(p[5]), .A_N(p_n[5]), .B(c[5]), .B_N(c_n[5]), .Y(s[5]), .Y_N(s_n[5]));
  dcvs_maj3_x2 mc5 (.A(a[5]), .A_N(a_n[5]), .B(b[5]), .B_N(b_n[5]), .C(c[5]), .C_N(c_n[5]), .Y(c[6]), .Y_N(c_n[6]));
  dcvs_xor2_x1 xp6 (.A(a[6]), .A_N(a_n[6]), .B(b[6]), .B_N(b_n[6]), .Y(p[6]), .Y_N(p_n[6]));
  dcvs_xor2_x2 xs6 (.A(p[6]), .A_N(p_n[6]), .B(c[6]), .B_N(c_n[6]), .Y(s[6]), .Y_N(s_n[6]));
  dcvs_maj3_x2 mc6 (.A(a[6]), .A_N(a_n[6]), .B(b[6]), .B_N(b_n[6]), .C(c[6]), .C_N(c_n[6]), .Y(c[7]), .Y_N(c_n[7]));
  dcvs_xor2_x2 xp7 (.A(a[7]), .A_N(a_n[7]), .B(b[7]), .B_N(b_n[7]), .Y(p[7]), .Y_N(p_n[7]));
  dcvs_xor2_x1 xs7 (.A(p[7]), .A_N(p_n[7]), .B(c[7]), .B_N(c_n[7]), .Y(s[7]), .Y_N(s_n[7]));
  dcvs_maj3_x2 mc7 (.A(a[7]), .A_N(a_n[7]), .B(b[7]), .B_N(b_n[7]), .C(c[7]), .C_N(c_n[7]), .Y(cout), .Y_N(cout_n));
  dcvs_nand2_x1 ng01 (.A(p[0]), .A_N(p_n[0]), .B(p[1]), .B_N(p_n[1]), .Y(pa01), .Y_N(pa01_n));
  dcvs_nand2_x2 ng23 (.A(p[2]), .A_N(p_n[2]), .B(p[3]), .B_N(p_n[3]), .Y(pa23), .Y_N(pa23_n));
  dcvs_nand2_x4 ng45 (.A(p[4]), .A_N(p_n[4]), .B(p[5]), .B_N(p_n[5]), .Y(pa45), .Y_N(pa45_n));
  dcvs_nand2_x2 ng67 (.A(p[6]), .A_N(p_n[6]), .B(p[7]), .B_N(p_n[7]), .Y(pa67), .Y_N(pa67_n));
  dcvs_nand2_x1 ng03 (.A(pa01), .A_N(pa01_n), .B(pa23), .B_N(pa23_n), .Y(pa03), .Y_N(pa03_n));
  dcvs_nand2_x1 ng47 (.A(pa45), .A_N(pa45_n), .B(pa67), .B_N(pa67_n), .Y(pa47), .Y_N(pa47_n));
  dcvs_nand2_x2 ngall (.A(pa03), .A_N(pa03_n), .B(pa47), .B_N(pa47_n), .Y(prop), .Y_N(prop_n));
  cmos2diff u_c2d (.A(en), .Y(en_d), .Y_N(en_d_n));
  dsl_nand2_x1 u_dn (.A(prop), .A_N(prop_n), .B(en_d), .B_N(en_d_n), .Y(dn), .Y_N(dn_n));
  dsl_xor2_x1 u_dx (.A(dn), .A_N(dn_n), .B(cout), .B_N(cout_n), .Y(dx), .Y_N(dx_n));
  dsl_nand2_x2 u_dn2 (.A(dx), .A_N(dx_n), .B(en_d), .B_N(en_d_n), .Y(dn2), .Y_N(dn2_n));
  dsl_xor2_x2 u_dx2 (.A(dn2), .A_N(dn2_n), .B(dn), .B_N(dn_n), .Y(dx2), .Y_N(dx2_n));
  dsl_maj3_x1 u_dm (.A(dx2), .A_N(dx2_n), .B(dx), .B_N(dx_n), .C(en_d), .C_N(en_d_n), .Y(dm), .Y_N(dm_n));
  dsl_load u_dl (.A(dm), .A_N(dm_n), .Y(dl), .Y_N(dl_n));
  diff2cmos u_d2c (.A(dl), .A_N(dl_n), .Y(flag));
  vref_bias u_vb ();
  vref_trim u_vt (.T0(trim[0]), .T1(trim[1]), .T2(trim[2]));
  cmos2dcvs u_c2v (.A(g), .Y(g1), .Y_N(g1_n));
  dcvs_buf_x2 u_b2 (.A(g1), .A_N(g1_n), .Y(g2), .Y_N(g2_n));
  dcvs_buf_x4 u_b4 (.A(g2), .A_N(g2_n), .Y(gb), .Y_N(gb_n));
endmodule
