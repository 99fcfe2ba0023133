// PLANTED FAULT (tests/test_blocks.py): cmos2diff, the DSL input cell, in front of a DCVS gate. Its
// outputs are open drains that only a DSL input load pulls up, so the dcvs_xor2 inputs never rise:
// the Verilog models still say y = a ^ b, the post-layout simulation must not.
module fault_cmos2diff_dcvs (a, b, y);
  input a, b;
  output y;
  wire a_t, a_c, b_t, b_c, x, x_n;
  cmos2diff ia (.A(a), .Y(a_t), .Y_N(a_c));
  cmos2diff ib (.A(b), .Y(b_t), .Y_N(b_c));
  dcvs_xor2_x1 g (.A(a_t), .A_N(a_c), .B(b_t), .B_N(b_c), .Y(x), .Y_N(x_n));
  diff2cmos oy (.A(x), .A_N(x_n), .Y(y));
endmodule
