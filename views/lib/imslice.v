// imslice behavioural models: written by views/verilog.py from cells/*.cell; do not edit.
`timescale 1ns/1ps

`celldefine
// cmos2dcvs (cmos2dcvs): Y = A, Y_N = its complement; delays: centre entry of the typ Liberty tables
module cmos2dcvs (A, Y, Y_N);
  input A;
  output Y, Y_N;
  wire f = A;
  wire pairs_ok = 1'b1;  // single-ended inputs
  assign Y = (pairs_ok === 1'b1) ? f : 1'bx;
  assign Y_N = (pairs_ok === 1'b1) ? ~f : 1'bx;
  specify
    (A => Y) = (0.1088, 0.1191);
    (A => Y_N) = (0.07159, 0.06301);
  endspecify
endmodule
`endcelldefine

`celldefine
// cmos2diff (cmos2diff): Y = A, Y_N = its complement; delays: centre entry of the typ Liberty tables
module cmos2diff (A, Y, Y_N);
  input A;
  output Y, Y_N;
  wire f = A;
  wire pairs_ok = 1'b1;  // single-ended inputs
  assign Y = (pairs_ok === 1'b1) ? f : 1'bx;
  assign Y_N = (pairs_ok === 1'b1) ? ~f : 1'bx;
  specify
    (A => Y) = (0.1, 0.1);
    (A => Y_N) = (0.1, 0.1);
  endspecify
endmodule
`endcelldefine

`celldefine
// dcvs_buf_x2 (dcvs_buf): Y = A, Y_N = its complement; delays: centre entry of the typ Liberty tables
module dcvs_buf_x2 (A, A_N, Y, Y_N);
  input A, A_N;
  output Y, Y_N;
  wire f = A;
  wire pairs_ok = (A ^ A_N);  // every X/X_N pair complementary
  assign Y = (pairs_ok === 1'b1) ? f : 1'bx;
  assign Y_N = (pairs_ok === 1'b1) ? ~f : 1'bx;
  specify
    (A => Y) = (0.1402, 0.05788);
    (A_N => Y) = (0.1402, 0.05788);
    (A => Y_N) = (0.1429, 0.05845);
    (A_N => Y_N) = (0.1429, 0.05845);
  endspecify
endmodule
`endcelldefine

`celldefine
// dcvs_buf_x4 (dcvs_buf): Y = A, Y_N = its complement; delays: centre entry of the typ Liberty tables
module dcvs_buf_x4 (A, A_N, Y, Y_N);
  input A, A_N;
  output Y, Y_N;
  wire f = A;
  wire pairs_ok = (A ^ A_N);  // every X/X_N pair complementary
  assign Y = (pairs_ok === 1'b1) ? f : 1'bx;
  assign Y_N = (pairs_ok === 1'b1) ? ~f : 1'bx;
  specify
    (A => Y) = (0.1149, 0.0519);
    (A_N => Y) = (0.1149, 0.0519);
    (A => Y_N) = (0.1152, 0.05214);
    (A_N => Y_N) = (0.1152, 0.05214);
  endspecify
endmodule
`endcelldefine

`celldefine
// dcvs_maj3_x1 (dcvs): Y = A&B|A&C|B&C, Y_N = its complement; delays: centre entry of the typ Liberty tables
module dcvs_maj3_x1 (A, A_N, B, B_N, C, C_N, Y, Y_N);
  input A, A_N, B, B_N, C, C_N;
  output Y, Y_N;
  wire f = (((A & B) | (A & C)) | (B & C));
  wire pairs_ok = (A ^ A_N) & (B ^ B_N) & (C ^ C_N);  // every X/X_N pair complementary
  assign Y = (pairs_ok === 1'b1) ? f : 1'bx;
  assign Y_N = (pairs_ok === 1'b1) ? ~f : 1'bx;
  specify
    (A => Y) = (0.3581, 0.08955);
    (A_N => Y) = (0.3581, 0.08955);
    (B => Y) = (0.3252, 0.1054);
    (B_N => Y) = (0.3252, 0.1054);
    (C => Y) = (0.3521, 0.1151);
    (C_N => Y) = (0.3521, 0.1151);
    (A => Y_N) = (0.3215, 0.07944);
    (A_N => Y_N) = (0.3215, 0.07944);
    (B => Y_N) = (0.3454, 0.06728);
    (B_N => Y_N) = (0.3454, 0.06728);
    (C => Y_N) = (0.3887, 0.08061);
    (C_N => Y_N) = (0.3887, 0.08061);
  endspecify
endmodule
`endcelldefine

`celldefine
// dcvs_maj3_x2 (dcvs): Y = A&B|A&C|B&C, Y_N = its complement; delays: centre entry of the typ Liberty tables
module dcvs_maj3_x2 (A, A_N, B, B_N, C, C_N, Y, Y_N);
  input A, A_N, B, B_N, C, C_N;
  output Y, Y_N;
  wire f = (((A & B) | (A & C)) | (B & C));
  wire pairs_ok = (A ^ A_N) & (B ^ B_N) & (C ^ C_N);  // every X/X_N pair complementary
  assign Y = (pairs_ok === 1'b1) ? f : 1'bx;
  assign Y_N = (pairs_ok === 1'b1) ? ~f : 1'bx;
  specify
    (A => Y) = (0.2395, 0.06507);
    (A_N => Y) = (0.2395, 0.06507);
    (B => Y) = (0.2431, 0.07819);
    (B_N => Y) = (0.2431, 0.07819);
    (C => Y) = (0.2617, 0.08533);
    (C_N => Y) = (0.2617, 0.08533);
    (A => Y_N) = (0.2128, 0.06199);
    (A_N => Y_N) = (0.2128, 0.06199);
    (B => Y_N) = (0.2276, 0.05359);
    (B_N => Y_N) = (0.2276, 0.05359);
    (C => Y_N) = (0.2635, 0.06182);
    (C_N => Y_N) = (0.2635, 0.06182);
  endspecify
endmodule
`endcelldefine

`celldefine
// dcvs_nand2_x1 (dcvs): Y = !(A&B), Y_N = its complement; delays: centre entry of the typ Liberty tables
module dcvs_nand2_x1 (A, A_N, B, B_N, Y, Y_N);
  input A, A_N, B, B_N;
  output Y, Y_N;
  wire f = ~(A & B);
  wire pairs_ok = (A ^ A_N) & (B ^ B_N);  // every X/X_N pair complementary
  assign Y = (pairs_ok === 1'b1) ? f : 1'bx;
  assign Y_N = (pairs_ok === 1'b1) ? ~f : 1'bx;
  specify
    (A => Y) = (0.2647, 0.09224);
    (A_N => Y) = (0.2647, 0.09224);
    (B => Y) = (0.2141, 0.106);
    (B_N => Y) = (0.2141, 0.106);
    (A => Y_N) = (0.2703, 0.09517);
    (A_N => Y_N) = (0.2703, 0.09517);
    (B => Y_N) = (0.288, 0.0647);
    (B_N => Y_N) = (0.288, 0.0647);
  endspecify
endmodule
`endcelldefine

`celldefine
// dcvs_nand2_x2 (dcvs): Y = !(A&B), Y_N = its complement; delays: centre entry of the typ Liberty tables
module dcvs_nand2_x2 (A, A_N, B, B_N, Y, Y_N);
  input A, A_N, B, B_N;
  output Y, Y_N;
  wire f = ~(A & B);
  wire pairs_ok = (A ^ A_N) & (B ^ B_N);  // every X/X_N pair complementary
  assign Y = (pairs_ok === 1'b1) ? f : 1'bx;
  assign Y_N = (pairs_ok === 1'b1) ? ~f : 1'bx;
  specify
    (A => Y) = (0.1609, 0.0664);
    (A_N => Y) = (0.1609, 0.0664);
    (B => Y) = (0.1419, 0.07194);
    (B_N => Y) = (0.1419, 0.07194);
    (A => Y_N) = (0.1612, 0.07015);
    (A_N => Y_N) = (0.1612, 0.07015);
    (B => Y_N) = (0.1676, 0.05208);
    (B_N => Y_N) = (0.1676, 0.05208);
  endspecify
endmodule
`endcelldefine

`celldefine
// dcvs_xor2_x1 (dcvs): Y = A^B, Y_N = its complement; delays: centre entry of the typ Liberty tables
module dcvs_xor2_x1 (A, A_N, B, B_N, Y, Y_N);
  input A, A_N, B, B_N;
  output Y, Y_N;
  wire f = (A ^ B);
  wire pairs_ok = (A ^ A_N) & (B ^ B_N);  // every X/X_N pair complementary
  assign Y = (pairs_ok === 1'b1) ? f : 1'bx;
  assign Y_N = (pairs_ok === 1'b1) ? ~f : 1'bx;
  specify
    (A => Y) = (0.185, 0.08324);
    (A_N => Y) = (0.185, 0.08324);
    (B => Y) = (0.2971, 0.105);
    (B_N => Y) = (0.2971, 0.105);
    (A => Y_N) = (0.2056, 0.07641);
    (A_N => Y_N) = (0.2056, 0.07641);
    (B => Y_N) = (0.3097, 0.1002);
    (B_N => Y_N) = (0.3097, 0.1002);
  endspecify
endmodule
`endcelldefine

`celldefine
// dcvs_xor2_x2 (dcvs): Y = A^B, Y_N = its complement; delays: centre entry of the typ Liberty tables
module dcvs_xor2_x2 (A, A_N, B, B_N, Y, Y_N);
  input A, A_N, B, B_N;
  output Y, Y_N;
  wire f = (A ^ B);
  wire pairs_ok = (A ^ A_N) & (B ^ B_N);  // every X/X_N pair complementary
  assign Y = (pairs_ok === 1'b1) ? f : 1'bx;
  assign Y_N = (pairs_ok === 1'b1) ? ~f : 1'bx;
  specify
    (A => Y) = (0.1151, 0.05955);
    (A_N => Y) = (0.1151, 0.05955);
    (B => Y) = (0.2094, 0.07589);
    (B_N => Y) = (0.2094, 0.07589);
    (A => Y_N) = (0.1243, 0.06003);
    (A_N => Y_N) = (0.1243, 0.06003);
    (B => Y_N) = (0.2062, 0.07737);
    (B_N => Y_N) = (0.2062, 0.07737);
  endspecify
endmodule
`endcelldefine

`celldefine
// diff2cmos (diff2cmos): Y = A; delays: centre entry of the typ Liberty tables
module diff2cmos (A, A_N, Y);
  input A, A_N;
  output Y;
  wire f = A;
  wire pairs_ok = (A ^ A_N);  // every X/X_N pair complementary
  assign Y = (pairs_ok === 1'b1) ? f : 1'bx;
  specify
    (A => Y) = (0.1795, 0.2341);
    (A_N => Y) = (0.1795, 0.2341);
  endspecify
endmodule
`endcelldefine

`celldefine
// dsl_load (dsl_load): Y = A, Y_N = its complement; delays: centre entry of the typ Liberty tables
module dsl_load (A, A_N, Y, Y_N);
  input A, A_N;
  output Y, Y_N;
  wire f = A;
  wire pairs_ok = (A ^ A_N);  // every X/X_N pair complementary
  assign Y = (pairs_ok === 1'b1) ? f : 1'bx;
  assign Y_N = (pairs_ok === 1'b1) ? ~f : 1'bx;
  specify
    (A => Y) = (0.1, 0.1);
    (A_N => Y) = (0.1, 0.1);
    (A => Y_N) = (0.1, 0.1);
    (A_N => Y_N) = (0.1, 0.1);
  endspecify
endmodule
`endcelldefine

`celldefine
// dsl_nand2_x1 (dsl): Y = !(A&B), Y_N = its complement; delays: centre entry of the typ Liberty tables
module dsl_nand2_x1 (A, A_N, B, B_N, Y, Y_N);
  input A, A_N, B, B_N;
  output Y, Y_N;
  wire f = ~(A & B);
  wire pairs_ok = (A ^ A_N) & (B ^ B_N);  // every X/X_N pair complementary
  assign Y = (pairs_ok === 1'b1) ? f : 1'bx;
  assign Y_N = (pairs_ok === 1'b1) ? ~f : 1'bx;
  specify
    (A => Y) = (0.1, 0.1);
    (A_N => Y) = (0.1, 0.1);
    (B => Y) = (0.1, 0.1);
    (B_N => Y) = (0.1, 0.1);
    (A => Y_N) = (0.1, 0.1);
    (A_N => Y_N) = (0.1, 0.1);
    (B => Y_N) = (0.1, 0.1);
    (B_N => Y_N) = (0.1, 0.1);
  endspecify
endmodule
`endcelldefine

`celldefine
// dsl_xor2_x1 (dsl): Y = A^B, Y_N = its complement; delays: centre entry of the typ Liberty tables
module dsl_xor2_x1 (A, A_N, B, B_N, Y, Y_N);
  input A, A_N, B, B_N;
  output Y, Y_N;
  wire f = (A ^ B);
  wire pairs_ok = (A ^ A_N) & (B ^ B_N);  // every X/X_N pair complementary
  assign Y = (pairs_ok === 1'b1) ? f : 1'bx;
  assign Y_N = (pairs_ok === 1'b1) ? ~f : 1'bx;
  specify
    (A => Y) = (0.1, 0.1);
    (A_N => Y) = (0.1, 0.1);
    (B => Y) = (0.1, 0.1);
    (B_N => Y) = (0.1, 0.1);
    (A => Y_N) = (0.1, 0.1);
    (A_N => Y_N) = (0.1, 0.1);
    (B => Y_N) = (0.1, 0.1);
    (B_N => Y_N) = (0.1, 0.1);
  endspecify
endmodule
`endcelldefine

`celldefine
// endcap_left: physical cell (endcap_left), no logic
module endcap_left ();
endmodule
`endcelldefine

`celldefine
// endcap_right: physical cell (endcap_right), no logic
module endcap_right ();
endmodule
`endcelldefine

`celldefine
// fill_1: physical cell (fill), no logic
module fill_1 ();
endmodule
`endcelldefine

`celldefine
// fill_2: physical cell (fill), no logic
module fill_2 ();
endmodule
`endcelldefine

`celldefine
// fill_4: physical cell (fill), no logic
module fill_4 ();
endmodule
`endcelldefine

`celldefine
// tap: physical cell (tap), no logic
module tap ();
endmodule
`endcelldefine

`celldefine
// vref_bias: style vref_bias has no behavioural model yet (outputs undriven)
module vref_bias ();
endmodule
`endcelldefine

`celldefine
// vref_trim: style vref_trim has no behavioural model yet (outputs undriven)
module vref_trim (T0, T1, T2);
  input T0, T1, T2;
endmodule
`endcelldefine

