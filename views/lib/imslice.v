// imslice behavioural models: written by views/verilog.py from cells/*.cell; do not edit.
`timescale 1ns/1ps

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
// dcvs_maj3_x1 (dcvs): Y = A&B|A&C|B&C, Y_N = its complement; delays: centre entry of the typ Liberty tables
module dcvs_maj3_x1 (A, A_N, B, B_N, C, C_N, Y, Y_N);
  input A, A_N, B, B_N, C, C_N;
  output Y, Y_N;
  wire f = (((A & B) | (A & C)) | (B & C));
  wire pairs_ok = (A ^ A_N) & (B ^ B_N) & (C ^ C_N);  // every X/X_N pair complementary
  assign Y = (pairs_ok === 1'b1) ? f : 1'bx;
  assign Y_N = (pairs_ok === 1'b1) ? ~f : 1'bx;
  specify
    (A => Y) = (0.7236, 0.4069);
    (A_N => Y) = (0.7236, 0.4069);
    (B => Y) = (0.3901, 0.4678);
    (B_N => Y) = (0.3901, 0.4678);
    (C => Y) = (0.4662, 0.6118);
    (C_N => Y) = (0.4662, 0.6118);
    (A => Y_N) = (0.7456, 0.3284);
    (A_N => Y_N) = (0.7456, 0.3284);
    (B => Y_N) = (0.8076, 0.1169);
    (B_N => Y_N) = (0.8076, 0.1169);
    (C => Y_N) = (1.033, 0.1449);
    (C_N => Y_N) = (1.033, 0.1449);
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
    (A => Y) = (0.3836, 0.1748);
    (A_N => Y) = (0.3836, 0.1748);
    (B => Y) = (0.2593, 0.1915);
    (B_N => Y) = (0.2593, 0.1915);
    (C => Y) = (0.2889, 0.1806);
    (C_N => Y) = (0.2889, 0.1806);
    (A => Y_N) = (0.4056, 0.1386);
    (A_N => Y_N) = (0.4056, 0.1386);
    (B => Y_N) = (0.4177, 0.08053);
    (B_N => Y_N) = (0.4177, 0.08053);
    (C => Y_N) = (0.4417, 0.09357);
    (C_N => Y_N) = (0.4417, 0.09357);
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
    (A => Y) = (0.3325, 0.1218);
    (A_N => Y) = (0.3325, 0.1218);
    (B => Y) = (0.2398, 0.1399);
    (B_N => Y) = (0.2398, 0.1399);
    (A => Y_N) = (0.3434, 0.1261);
    (A_N => Y_N) = (0.3434, 0.1261);
    (B => Y_N) = (0.3707, 0.07421);
    (B_N => Y_N) = (0.3707, 0.07421);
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
    (A => Y) = (0.221, 0.08276);
    (A_N => Y) = (0.221, 0.08276);
    (B => Y) = (0.1808, 0.09399);
    (B_N => Y) = (0.1808, 0.09399);
    (A => Y_N) = (0.2244, 0.08594);
    (A_N => Y_N) = (0.2244, 0.08594);
    (B => Y_N) = (0.2397, 0.06034);
    (B_N => Y_N) = (0.2397, 0.06034);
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
    (A => Y) = (0.212, 0.0969);
    (A_N => Y) = (0.212, 0.0969);
    (B => Y) = (0.4496, 0.1408);
    (B_N => Y) = (0.4496, 0.1408);
    (A => Y_N) = (0.2627, 0.09198);
    (A_N => Y_N) = (0.2627, 0.09198);
    (B => Y_N) = (0.4341, 0.1486);
    (B_N => Y_N) = (0.4341, 0.1486);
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
    (A => Y) = (0.144, 0.07026);
    (A_N => Y) = (0.144, 0.07026);
    (B => Y) = (0.2738, 0.09151);
    (B_N => Y) = (0.2738, 0.09151);
    (A => Y_N) = (0.165, 0.06941);
    (A_N => Y_N) = (0.165, 0.06941);
    (B => Y_N) = (0.2699, 0.09488);
    (B_N => Y_N) = (0.2699, 0.09488);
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
    (A => Y) = (0.1, 0.1);
    (A_N => Y) = (0.1, 0.1);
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

