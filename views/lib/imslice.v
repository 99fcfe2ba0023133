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
    (A => Y) = (0.1003, 0.1254);
    (A => Y_N) = (0.1254, 0.1003);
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
    (A => Y) = (0.3246, 0.08336);
    (A_N => Y) = (0.3246, 0.08336);
    (B => Y) = (0.3036, 0.1002);
    (B_N => Y) = (0.3036, 0.1002);
    (C => Y) = (0.3274, 0.1089);
    (C_N => Y) = (0.3274, 0.1089);
    (A => Y_N) = (0.2986, 0.07856);
    (A_N => Y_N) = (0.2986, 0.07856);
    (B => Y_N) = (0.3133, 0.0657);
    (B_N => Y_N) = (0.3133, 0.0657);
    (C => Y_N) = (0.3577, 0.07868);
    (C_N => Y_N) = (0.3577, 0.07868);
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
    (A => Y) = (0.2388, 0.06497);
    (A_N => Y) = (0.2388, 0.06497);
    (B => Y) = (0.2432, 0.07822);
    (B_N => Y) = (0.2432, 0.07822);
    (C => Y) = (0.2601, 0.08486);
    (C_N => Y) = (0.2601, 0.08486);
    (A => Y_N) = (0.2123, 0.06198);
    (A_N => Y_N) = (0.2123, 0.06198);
    (B => Y_N) = (0.227, 0.05356);
    (B_N => Y_N) = (0.227, 0.05356);
    (C => Y_N) = (0.2629, 0.06179);
    (C_N => Y_N) = (0.2629, 0.06179);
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
    (A => Y) = (0.1595, 0.06628);
    (A_N => Y) = (0.1595, 0.06628);
    (B => Y) = (0.1412, 0.07197);
    (B_N => Y) = (0.1412, 0.07197);
    (A => Y_N) = (0.1596, 0.06978);
    (A_N => Y_N) = (0.1596, 0.06978);
    (B => Y_N) = (0.1672, 0.05195);
    (B_N => Y_N) = (0.1672, 0.05195);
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
    (A => Y) = (0.1832, 0.0817);
    (A_N => Y) = (0.1832, 0.0817);
    (B => Y) = (0.3051, 0.1046);
    (B_N => Y) = (0.3051, 0.1046);
    (A => Y_N) = (0.2011, 0.07615);
    (A_N => Y_N) = (0.2011, 0.07615);
    (B => Y_N) = (0.3066, 0.1012);
    (B_N => Y_N) = (0.3066, 0.1012);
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
    (A => Y) = (0.1164, 0.05944);
    (A_N => Y) = (0.1164, 0.05944);
    (B => Y) = (0.2056, 0.07473);
    (B_N => Y) = (0.2056, 0.07473);
    (A => Y_N) = (0.1246, 0.06025);
    (A_N => Y_N) = (0.1246, 0.06025);
    (B => Y_N) = (0.2019, 0.07626);
    (B_N => Y_N) = (0.2019, 0.07626);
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
    (A => Y) = (0.0715, 0.1596);
    (A_N => Y) = (0.0715, 0.1596);
    (A => Y_N) = (0.06631, 0.1517);
    (A_N => Y_N) = (0.06631, 0.1517);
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
    (A => Y) = (0.1473, 0.1569);
    (A_N => Y) = (0.1473, 0.1569);
    (B => Y) = (0.166, 0.1979);
    (B_N => Y) = (0.166, 0.1979);
    (A => Y_N) = (0.1569, 0.1473);
    (A_N => Y_N) = (0.1569, 0.1473);
    (B => Y_N) = (0.1979, 0.166);
    (B_N => Y_N) = (0.1979, 0.166);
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
    (A => Y) = (0.1922, 0.185);
    (A_N => Y) = (0.1922, 0.185);
    (B => Y) = (0.2137, 0.1895);
    (B_N => Y) = (0.2137, 0.1895);
    (A => Y_N) = (0.185, 0.1922);
    (A_N => Y_N) = (0.185, 0.1922);
    (B => Y_N) = (0.1895, 0.2137);
    (B_N => Y_N) = (0.1895, 0.2137);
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

