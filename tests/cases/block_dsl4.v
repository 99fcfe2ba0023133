// block_dsl4: a DSL datapath as a user writes it: y = a ^ b ^ c ^ d ^ e through four dsl_xor2 in a chain,
// single-ended CMOS inputs through cmos2diff (the DSL input cell), the last DSL pair through dsl_load
// (termination) and diff2cmos to CMOS; vref_bias supplies VREF. Vectors in tests/cases/block_dsl4.vec.
module block_dsl4 (a, b, c, d, e, y);
  input a, b, c, d, e;
  output y;
  wire a_t, a_c, b_t, b_c, c_t, c_c, d_t, d_c, e_t, e_c;
  wire x1, x1_n, x2, x2_n, x3, x3_n, x4, x4_n, z, z_n;
  cmos2diff ia (.A(a), .Y(a_t), .Y_N(a_c));
  cmos2diff ib (.A(b), .Y(b_t), .Y_N(b_c));
  cmos2diff ic (.A(c), .Y(c_t), .Y_N(c_c));
  cmos2diff id (.A(d), .Y(d_t), .Y_N(d_c));
  cmos2diff ie (.A(e), .Y(e_t), .Y_N(e_c));
  dsl_xor2_x1 g1 (.A(a_t), .A_N(a_c), .B(b_t), .B_N(b_c), .Y(x1), .Y_N(x1_n));
  dsl_xor2_x1 g2 (.A(x1), .A_N(x1_n), .B(c_t), .B_N(c_c), .Y(x2), .Y_N(x2_n));
  dsl_xor2_x1 g3 (.A(x2), .A_N(x2_n), .B(d_t), .B_N(d_c), .Y(x3), .Y_N(x3_n));
  dsl_xor2_x1 g4 (.A(x3), .A_N(x3_n), .B(e_t), .B_N(e_c), .Y(x4), .Y_N(x4_n));
  dsl_load ld (.A(x4), .A_N(x4_n), .Y(z), .Y_N(z_n));
  diff2cmos oy (.A(z), .A_N(z_n), .Y(y));
  vref_bias vb ();
endmodule
