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
    (A => Y) = (0.3383, 0.08235);
    (A_N => Y) = (0.3383, 0.08235);
    (B => Y) = (0.3166, 0.1012);
    (B_N => Y) = (0.3166, 0.1012);
    (C => Y) = (0.3484, 0.1115);
    (C_N => Y) = (0.3484, 0.1115);
    (A => Y_N) = (0.3177, 0.08086);
    (A_N => Y_N) = (0.3177, 0.08086);
    (B => Y_N) = (0.332, 0.06706);
    (B_N => Y_N) = (0.332, 0.06706);
    (C => Y_N) = (0.3805, 0.07968);
    (C_N => Y_N) = (0.3805, 0.07968);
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
    (A => Y) = (0.3278, 0.08072);
    (A_N => Y) = (0.3278, 0.08072);
    (B => Y) = (0.3077, 0.09924);
    (B_N => Y) = (0.3077, 0.09924);
    (C => Y) = (0.3381, 0.1092);
    (C_N => Y) = (0.3381, 0.1092);
    (A => Y_N) = (0.3076, 0.07926);
    (A_N => Y_N) = (0.3076, 0.07926);
    (B => Y_N) = (0.3218, 0.0661);
    (B_N => Y_N) = (0.3218, 0.0661);
    (C => Y_N) = (0.3687, 0.07826);
    (C_N => Y_N) = (0.3687, 0.07826);
  endspecify
endmodule
`endcelldefine

`celldefine
// dcvs_maj3_x4 (dcvs): Y = A&B|A&C|B&C, Y_N = its complement; delays: centre entry of the typ Liberty tables
module dcvs_maj3_x4 (A, A_N, B, B_N, C, C_N, Y, Y_N);
  input A, A_N, B, B_N, C, C_N;
  output Y, Y_N;
  wire f = (((A & B) | (A & C)) | (B & C));
  wire pairs_ok = (A ^ A_N) & (B ^ B_N) & (C ^ C_N);  // every X/X_N pair complementary
  assign Y = (pairs_ok === 1'b1) ? f : 1'bx;
  assign Y_N = (pairs_ok === 1'b1) ? ~f : 1'bx;
  specify
    (A => Y) = (0.2232, 0.05758);
    (A_N => Y) = (0.2232, 0.05758);
    (B => Y) = (0.2376, 0.07363);
    (B_N => Y) = (0.2376, 0.07363);
    (C => Y) = (0.2537, 0.08096);
    (C_N => Y) = (0.2537, 0.08096);
    (A => Y_N) = (0.2004, 0.06047);
    (A_N => Y_N) = (0.2004, 0.06047);
    (B => Y_N) = (0.2099, 0.05172);
    (B_N => Y_N) = (0.2099, 0.05172);
    (C => Y_N) = (0.2499, 0.06036);
    (C_N => Y_N) = (0.2499, 0.06036);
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
    (A => Y) = (0.171, 0.06768);
    (A_N => Y) = (0.171, 0.06768);
    (B => Y) = (0.1522, 0.07484);
    (B_N => Y) = (0.1522, 0.07484);
    (A => Y_N) = (0.1717, 0.07114);
    (A_N => Y_N) = (0.1717, 0.07114);
    (B => Y_N) = (0.1837, 0.05289);
    (B_N => Y_N) = (0.1837, 0.05289);
  endspecify
endmodule
`endcelldefine

`celldefine
// dcvs_nand2_x4 (dcvs): Y = !(A&B), Y_N = its complement; delays: centre entry of the typ Liberty tables
module dcvs_nand2_x4 (A, A_N, B, B_N, Y, Y_N);
  input A, A_N, B, B_N;
  output Y, Y_N;
  wire f = ~(A & B);
  wire pairs_ok = (A ^ A_N) & (B ^ B_N);  // every X/X_N pair complementary
  assign Y = (pairs_ok === 1'b1) ? f : 1'bx;
  assign Y_N = (pairs_ok === 1'b1) ? ~f : 1'bx;
  specify
    (A => Y) = (0.1428, 0.06119);
    (A_N => Y) = (0.1428, 0.06119);
    (B => Y) = (0.1256, 0.06568);
    (B_N => Y) = (0.1256, 0.06568);
    (A => Y_N) = (0.1416, 0.06777);
    (A_N => Y_N) = (0.1416, 0.06777);
    (B => Y_N) = (0.1486, 0.05001);
    (B_N => Y_N) = (0.1486, 0.05001);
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
    (A => Y) = (0.1736, 0.07788);
    (A_N => Y) = (0.1736, 0.07788);
    (B => Y) = (0.3269, 0.1023);
    (B_N => Y) = (0.3269, 0.1023);
    (A => Y_N) = (0.2016, 0.0764);
    (A_N => Y_N) = (0.2016, 0.0764);
    (B => Y_N) = (0.322, 0.1069);
    (B_N => Y_N) = (0.322, 0.1069);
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
    (A => Y) = (0.1407, 0.06797);
    (A_N => Y) = (0.1407, 0.06797);
    (B => Y) = (0.2647, 0.08677);
    (B_N => Y) = (0.2647, 0.08677);
    (A => Y_N) = (0.1611, 0.06737);
    (A_N => Y_N) = (0.1611, 0.06737);
    (B => Y_N) = (0.2608, 0.09007);
    (B_N => Y_N) = (0.2608, 0.09007);
  endspecify
endmodule
`endcelldefine

`celldefine
// dcvs_xor2_x4 (dcvs): Y = A^B, Y_N = its complement; delays: centre entry of the typ Liberty tables
module dcvs_xor2_x4 (A, A_N, B, B_N, Y, Y_N);
  input A, A_N, B, B_N;
  output Y, Y_N;
  wire f = (A ^ B);
  wire pairs_ok = (A ^ A_N) & (B ^ B_N);  // every X/X_N pair complementary
  assign Y = (pairs_ok === 1'b1) ? f : 1'bx;
  assign Y_N = (pairs_ok === 1'b1) ? ~f : 1'bx;
  specify
    (A => Y) = (0.09588, 0.05433);
    (A_N => Y) = (0.09588, 0.05433);
    (B => Y) = (0.19, 0.06916);
    (B_N => Y) = (0.19, 0.06916);
    (A => Y_N) = (0.1047, 0.05455);
    (A_N => Y_N) = (0.1047, 0.05455);
    (B => Y_N) = (0.1878, 0.07102);
    (B_N => Y_N) = (0.1878, 0.07102);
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
// dsl_maj3_x1 (dsl): Y = A&B|A&C|B&C, Y_N = its complement; delays: centre entry of the typ Liberty tables
module dsl_maj3_x1 (A, A_N, B, B_N, C, C_N, Y, Y_N);
  input A, A_N, B, B_N, C, C_N;
  output Y, Y_N;
  wire f = (((A & B) | (A & C)) | (B & C));
  wire pairs_ok = (A ^ A_N) & (B ^ B_N) & (C ^ C_N);  // every X/X_N pair complementary
  assign Y = (pairs_ok === 1'b1) ? f : 1'bx;
  assign Y_N = (pairs_ok === 1'b1) ? ~f : 1'bx;
  specify
    (A => Y) = (0.1, 0.1);
    (A_N => Y) = (0.1, 0.1);
    (B => Y) = (0.1, 0.1);
    (B_N => Y) = (0.1, 0.1);
    (C => Y) = (0.1, 0.1);
    (C_N => Y) = (0.1, 0.1);
    (A => Y_N) = (0.1, 0.1);
    (A_N => Y_N) = (0.1, 0.1);
    (B => Y_N) = (0.1, 0.1);
    (B_N => Y_N) = (0.1, 0.1);
    (C => Y_N) = (0.1, 0.1);
    (C_N => Y_N) = (0.1, 0.1);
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
// dsl_nand2_x2 (dsl): Y = !(A&B), Y_N = its complement; delays: centre entry of the typ Liberty tables
module dsl_nand2_x2 (A, A_N, B, B_N, Y, Y_N);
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
// dsl_xor2_x2 (dsl): Y = A^B, Y_N = its complement; delays: centre entry of the typ Liberty tables
module dsl_xor2_x2 (A, A_N, B, B_N, Y, Y_N);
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

