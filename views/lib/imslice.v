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
    (A => Y) = (0.1055, 0.1154);
    (A => Y_N) = (0.07138, 0.06244);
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
    (A => Y) = (0.1425, 0.06024);
    (A_N => Y) = (0.1425, 0.06024);
    (A => Y_N) = (0.1444, 0.05973);
    (A_N => Y_N) = (0.1444, 0.05973);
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
    (A => Y) = (0.1269, 0.05588);
    (A_N => Y) = (0.1269, 0.05588);
    (A => Y_N) = (0.1277, 0.05574);
    (A_N => Y_N) = (0.1277, 0.05574);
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
    if (B == 1'b0 && B_N == 1'b1 && C == 1'b1 && C_N == 1'b0) (A => Y) = (0.3214, 0.08074);
    if (B == 1'b1 && B_N == 1'b0 && C == 1'b0 && C_N == 1'b1) (A => Y) = (0.3094, 0.07894);
    ifnone (A => Y) = (0.3214, 0.08074);
    if (B == 1'b0 && B_N == 1'b1 && C == 1'b1 && C_N == 1'b0) (A_N => Y) = (0.3214, 0.08074);
    if (B == 1'b1 && B_N == 1'b0 && C == 1'b0 && C_N == 1'b1) (A_N => Y) = (0.3094, 0.07894);
    ifnone (A_N => Y) = (0.3214, 0.08074);
    if (A == 1'b0 && A_N == 1'b1 && C == 1'b1 && C_N == 1'b0) (B => Y) = (0.3093, 0.1029);
    if (A == 1'b1 && A_N == 1'b0 && C == 1'b0 && C_N == 1'b1) (B => Y) = (0.3212, 0.06577);
    ifnone (B => Y) = (0.3212, 0.1029);
    if (A == 1'b0 && A_N == 1'b1 && C == 1'b1 && C_N == 1'b0) (B_N => Y) = (0.3093, 0.1029);
    if (A == 1'b1 && A_N == 1'b0 && C == 1'b0 && C_N == 1'b1) (B_N => Y) = (0.3212, 0.06577);
    ifnone (B_N => Y) = (0.3212, 0.1029);
    if (A == 1'b0 && A_N == 1'b1 && B == 1'b1 && B_N == 1'b0) (C => Y) = (0.3455, 0.1136);
    if (A == 1'b1 && A_N == 1'b0 && B == 1'b0 && B_N == 1'b1) (C => Y) = (0.3691, 0.07519);
    ifnone (C => Y) = (0.3691, 0.1136);
    if (A == 1'b0 && A_N == 1'b1 && B == 1'b1 && B_N == 1'b0) (C_N => Y) = (0.3455, 0.1136);
    if (A == 1'b1 && A_N == 1'b0 && B == 1'b0 && B_N == 1'b1) (C_N => Y) = (0.3691, 0.07519);
    ifnone (C_N => Y) = (0.3691, 0.1136);
    if (B == 1'b0 && B_N == 1'b1 && C == 1'b1 && C_N == 1'b0) (A => Y_N) = (0.2964, 0.0783);
    if (B == 1'b1 && B_N == 1'b0 && C == 1'b0 && C_N == 1'b1) (A => Y_N) = (0.3201, 0.0806);
    ifnone (A => Y_N) = (0.3201, 0.0806);
    if (B == 1'b0 && B_N == 1'b1 && C == 1'b1 && C_N == 1'b0) (A_N => Y_N) = (0.2964, 0.0783);
    if (B == 1'b1 && B_N == 1'b0 && C == 1'b0 && C_N == 1'b1) (A_N => Y_N) = (0.3201, 0.0806);
    ifnone (A_N => Y_N) = (0.3201, 0.0806);
    if (A == 1'b0 && A_N == 1'b1 && C == 1'b1 && C_N == 1'b0) (B => Y_N) = (0.3257, 0.06659);
    if (A == 1'b1 && A_N == 1'b0 && C == 1'b0 && C_N == 1'b1) (B => Y_N) = (0.3265, 0.1101);
    ifnone (B => Y_N) = (0.3265, 0.1101);
    if (A == 1'b0 && A_N == 1'b1 && C == 1'b1 && C_N == 1'b0) (B_N => Y_N) = (0.3257, 0.06659);
    if (A == 1'b1 && A_N == 1'b0 && C == 1'b0 && C_N == 1'b1) (B_N => Y_N) = (0.3265, 0.1101);
    ifnone (B_N => Y_N) = (0.3265, 0.1101);
    if (A == 1'b0 && A_N == 1'b1 && B == 1'b1 && B_N == 1'b0) (C => Y_N) = (0.3652, 0.07645);
    if (A == 1'b1 && A_N == 1'b0 && B == 1'b0 && B_N == 1'b1) (C => Y_N) = (0.3326, 0.1196);
    ifnone (C => Y_N) = (0.3652, 0.1196);
    if (A == 1'b0 && A_N == 1'b1 && B == 1'b1 && B_N == 1'b0) (C_N => Y_N) = (0.3652, 0.07645);
    if (A == 1'b1 && A_N == 1'b0 && B == 1'b0 && B_N == 1'b1) (C_N => Y_N) = (0.3326, 0.1196);
    ifnone (C_N => Y_N) = (0.3652, 0.1196);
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
    if (B == 1'b0 && B_N == 1'b1 && C == 1'b1 && C_N == 1'b0) (A => Y) = (0.2343, 0.06459);
    if (B == 1'b1 && B_N == 1'b0 && C == 1'b0 && C_N == 1'b1) (A => Y) = (0.2158, 0.06311);
    ifnone (A => Y) = (0.2343, 0.06459);
    if (B == 1'b0 && B_N == 1'b1 && C == 1'b1 && C_N == 1'b0) (A_N => Y) = (0.2343, 0.06459);
    if (B == 1'b1 && B_N == 1'b0 && C == 1'b0 && C_N == 1'b1) (A_N => Y) = (0.2158, 0.06311);
    ifnone (A_N => Y) = (0.2343, 0.06459);
    if (A == 1'b0 && A_N == 1'b1 && C == 1'b1 && C_N == 1'b0) (B => Y) = (0.2373, 0.07728);
    if (A == 1'b1 && A_N == 1'b0 && C == 1'b0 && C_N == 1'b1) (B => Y) = (0.226, 0.0534);
    ifnone (B => Y) = (0.2373, 0.07728);
    if (A == 1'b0 && A_N == 1'b1 && C == 1'b1 && C_N == 1'b0) (B_N => Y) = (0.2373, 0.07728);
    if (A == 1'b1 && A_N == 1'b0 && C == 1'b0 && C_N == 1'b1) (B_N => Y) = (0.226, 0.0534);
    ifnone (B_N => Y) = (0.2373, 0.07728);
    if (A == 1'b0 && A_N == 1'b1 && B == 1'b1 && B_N == 1'b0) (C => Y) = (0.2557, 0.08386);
    if (A == 1'b1 && A_N == 1'b0 && B == 1'b0 && B_N == 1'b1) (C => Y) = (0.2662, 0.06065);
    ifnone (C => Y) = (0.2662, 0.08386);
    if (A == 1'b0 && A_N == 1'b1 && B == 1'b1 && B_N == 1'b0) (C_N => Y) = (0.2557, 0.08386);
    if (A == 1'b1 && A_N == 1'b0 && B == 1'b0 && B_N == 1'b1) (C_N => Y) = (0.2662, 0.06065);
    ifnone (C_N => Y) = (0.2662, 0.08386);
    if (B == 1'b0 && B_N == 1'b1 && C == 1'b1 && C_N == 1'b0) (A => Y_N) = (0.2078, 0.06139);
    if (B == 1'b1 && B_N == 1'b0 && C == 1'b0 && C_N == 1'b1) (A => Y_N) = (0.2322, 0.06297);
    ifnone (A => Y_N) = (0.2322, 0.06297);
    if (B == 1'b0 && B_N == 1'b1 && C == 1'b1 && C_N == 1'b0) (A_N => Y_N) = (0.2078, 0.06139);
    if (B == 1'b1 && B_N == 1'b0 && C == 1'b0 && C_N == 1'b1) (A_N => Y_N) = (0.2322, 0.06297);
    ifnone (A_N => Y_N) = (0.2322, 0.06297);
    if (A == 1'b0 && A_N == 1'b1 && C == 1'b1 && C_N == 1'b0) (B => Y_N) = (0.2224, 0.05318);
    if (A == 1'b1 && A_N == 1'b0 && C == 1'b0 && C_N == 1'b1) (B => Y_N) = (0.2397, 0.07959);
    ifnone (B => Y_N) = (0.2397, 0.07959);
    if (A == 1'b0 && A_N == 1'b1 && C == 1'b1 && C_N == 1'b0) (B_N => Y_N) = (0.2224, 0.05318);
    if (A == 1'b1 && A_N == 1'b0 && C == 1'b0 && C_N == 1'b1) (B_N => Y_N) = (0.2397, 0.07959);
    ifnone (B_N => Y_N) = (0.2397, 0.07959);
    if (A == 1'b0 && A_N == 1'b1 && B == 1'b1 && B_N == 1'b0) (C => Y_N) = (0.258, 0.06144);
    if (A == 1'b1 && A_N == 1'b0 && B == 1'b0 && B_N == 1'b1) (C => Y_N) = (0.2512, 0.08822);
    ifnone (C => Y_N) = (0.258, 0.08822);
    if (A == 1'b0 && A_N == 1'b1 && B == 1'b1 && B_N == 1'b0) (C_N => Y_N) = (0.258, 0.06144);
    if (A == 1'b1 && A_N == 1'b0 && B == 1'b0 && B_N == 1'b1) (C_N => Y_N) = (0.2512, 0.08822);
    ifnone (C_N => Y_N) = (0.258, 0.08822);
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
    if (B == 1'b0 && B_N == 1'b1 && C == 1'b1 && C_N == 1'b0) (A => Y) = (0.2235, 0.05693);
    if (B == 1'b1 && B_N == 1'b0 && C == 1'b0 && C_N == 1'b1) (A => Y) = (0.1887, 0.0553);
    ifnone (A => Y) = (0.2235, 0.05693);
    if (B == 1'b0 && B_N == 1'b1 && C == 1'b1 && C_N == 1'b0) (A_N => Y) = (0.2235, 0.05693);
    if (B == 1'b1 && B_N == 1'b0 && C == 1'b0 && C_N == 1'b1) (A_N => Y) = (0.1887, 0.0553);
    ifnone (A_N => Y) = (0.2235, 0.05693);
    if (A == 1'b0 && A_N == 1'b1 && C == 1'b1 && C_N == 1'b0) (B => Y) = (0.2307, 0.07092);
    if (A == 1'b1 && A_N == 1'b0 && C == 1'b0 && C_N == 1'b1) (B => Y) = (0.209, 0.04813);
    ifnone (B => Y) = (0.2307, 0.07092);
    if (A == 1'b0 && A_N == 1'b1 && C == 1'b1 && C_N == 1'b0) (B_N => Y) = (0.2307, 0.07092);
    if (A == 1'b1 && A_N == 1'b0 && C == 1'b0 && C_N == 1'b1) (B_N => Y) = (0.209, 0.04813);
    ifnone (B_N => Y) = (0.2307, 0.07092);
    if (A == 1'b0 && A_N == 1'b1 && B == 1'b1 && B_N == 1'b0) (C => Y) = (0.2475, 0.07825);
    if (A == 1'b1 && A_N == 1'b0 && B == 1'b0 && B_N == 1'b1) (C => Y) = (0.2598, 0.05679);
    ifnone (C => Y) = (0.2598, 0.07825);
    if (A == 1'b0 && A_N == 1'b1 && B == 1'b1 && B_N == 1'b0) (C_N => Y) = (0.2475, 0.07825);
    if (A == 1'b1 && A_N == 1'b0 && B == 1'b0 && B_N == 1'b1) (C_N => Y) = (0.2598, 0.05679);
    ifnone (C_N => Y) = (0.2598, 0.07825);
    if (B == 1'b0 && B_N == 1'b1 && C == 1'b1 && C_N == 1'b0) (A => Y_N) = (0.1962, 0.06003);
    if (B == 1'b1 && B_N == 1'b0 && C == 1'b0 && C_N == 1'b1) (A => Y_N) = (0.2108, 0.06164);
    ifnone (A => Y_N) = (0.2108, 0.06164);
    if (B == 1'b0 && B_N == 1'b1 && C == 1'b1 && C_N == 1'b0) (A_N => Y_N) = (0.1962, 0.06003);
    if (B == 1'b1 && B_N == 1'b0 && C == 1'b0 && C_N == 1'b1) (A_N => Y_N) = (0.2108, 0.06164);
    ifnone (A_N => Y_N) = (0.2108, 0.06164);
    if (A == 1'b0 && A_N == 1'b1 && C == 1'b1 && C_N == 1'b0) (B => Y_N) = (0.2062, 0.05165);
    if (A == 1'b1 && A_N == 1'b0 && C == 1'b0 && C_N == 1'b1) (B => Y_N) = (0.2223, 0.07944);
    ifnone (B => Y_N) = (0.2223, 0.07944);
    if (A == 1'b0 && A_N == 1'b1 && C == 1'b1 && C_N == 1'b0) (B_N => Y_N) = (0.2062, 0.05165);
    if (A == 1'b1 && A_N == 1'b0 && C == 1'b0 && C_N == 1'b1) (B_N => Y_N) = (0.2223, 0.07944);
    ifnone (B_N => Y_N) = (0.2223, 0.07944);
    if (A == 1'b0 && A_N == 1'b1 && B == 1'b1 && B_N == 1'b0) (C => Y_N) = (0.2474, 0.06032);
    if (A == 1'b1 && A_N == 1'b0 && B == 1'b0 && B_N == 1'b1) (C => Y_N) = (0.245, 0.08739);
    ifnone (C => Y_N) = (0.2474, 0.08739);
    if (A == 1'b0 && A_N == 1'b1 && B == 1'b1 && B_N == 1'b0) (C_N => Y_N) = (0.2474, 0.06032);
    if (A == 1'b1 && A_N == 1'b0 && B == 1'b0 && B_N == 1'b1) (C_N => Y_N) = (0.245, 0.08739);
    ifnone (C_N => Y_N) = (0.2474, 0.08739);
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
    if (B == 1'b1 && B_N == 1'b0) (A => Y) = (0.2671, 0.09335);
    ifnone (A => Y) = (0.2671, 0.09335);
    if (B == 1'b1 && B_N == 1'b0) (A_N => Y) = (0.2671, 0.09335);
    ifnone (A_N => Y) = (0.2671, 0.09335);
    if (A == 1'b1 && A_N == 1'b0) (B => Y) = (0.202, 0.107);
    ifnone (B => Y) = (0.202, 0.107);
    if (A == 1'b1 && A_N == 1'b0) (B_N => Y) = (0.202, 0.107);
    ifnone (B_N => Y) = (0.202, 0.107);
    if (B == 1'b1 && B_N == 1'b0) (A => Y_N) = (0.2577, 0.1033);
    ifnone (A => Y_N) = (0.2577, 0.1033);
    if (B == 1'b1 && B_N == 1'b0) (A_N => Y_N) = (0.2577, 0.1033);
    ifnone (A_N => Y_N) = (0.2577, 0.1033);
    if (A == 1'b1 && A_N == 1'b0) (B => Y_N) = (0.2747, 0.06602);
    ifnone (B => Y_N) = (0.2747, 0.06602);
    if (A == 1'b1 && A_N == 1'b0) (B_N => Y_N) = (0.2747, 0.06602);
    ifnone (B_N => Y_N) = (0.2747, 0.06602);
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
    if (B == 1'b1 && B_N == 1'b0) (A => Y) = (0.1594, 0.06633);
    ifnone (A => Y) = (0.1594, 0.06633);
    if (B == 1'b1 && B_N == 1'b0) (A_N => Y) = (0.1594, 0.06633);
    ifnone (A_N => Y) = (0.1594, 0.06633);
    if (A == 1'b1 && A_N == 1'b0) (B => Y) = (0.1414, 0.07206);
    ifnone (B => Y) = (0.1414, 0.07206);
    if (A == 1'b1 && A_N == 1'b0) (B_N => Y) = (0.1414, 0.07206);
    ifnone (B_N => Y) = (0.1414, 0.07206);
    if (B == 1'b1 && B_N == 1'b0) (A => Y_N) = (0.1597, 0.06974);
    ifnone (A => Y_N) = (0.1597, 0.06974);
    if (B == 1'b1 && B_N == 1'b0) (A_N => Y_N) = (0.1597, 0.06974);
    ifnone (A_N => Y_N) = (0.1597, 0.06974);
    if (A == 1'b1 && A_N == 1'b0) (B => Y_N) = (0.1675, 0.05194);
    ifnone (B => Y_N) = (0.1675, 0.05194);
    if (A == 1'b1 && A_N == 1'b0) (B_N => Y_N) = (0.1675, 0.05194);
    ifnone (B_N => Y_N) = (0.1675, 0.05194);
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
    if (B == 1'b1 && B_N == 1'b0) (A => Y) = (0.1429, 0.06122);
    ifnone (A => Y) = (0.1429, 0.06122);
    if (B == 1'b1 && B_N == 1'b0) (A_N => Y) = (0.1429, 0.06122);
    ifnone (A_N => Y) = (0.1429, 0.06122);
    if (A == 1'b1 && A_N == 1'b0) (B => Y) = (0.1259, 0.06578);
    ifnone (B => Y) = (0.1259, 0.06578);
    if (A == 1'b1 && A_N == 1'b0) (B_N => Y) = (0.1259, 0.06578);
    ifnone (B_N => Y) = (0.1259, 0.06578);
    if (B == 1'b1 && B_N == 1'b0) (A => Y_N) = (0.1416, 0.06776);
    ifnone (A => Y_N) = (0.1416, 0.06776);
    if (B == 1'b1 && B_N == 1'b0) (A_N => Y_N) = (0.1416, 0.06776);
    ifnone (A_N => Y_N) = (0.1416, 0.06776);
    if (A == 1'b1 && A_N == 1'b0) (B => Y_N) = (0.1487, 0.05003);
    ifnone (B => Y_N) = (0.1487, 0.05003);
    if (A == 1'b1 && A_N == 1'b0) (B_N => Y_N) = (0.1487, 0.05003);
    ifnone (B_N => Y_N) = (0.1487, 0.05003);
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
    if (B == 1'b0 && B_N == 1'b1) (A => Y) = (0.1832, 0.08166);
    if (B == 1'b1 && B_N == 1'b0) (A => Y) = (0.1916, 0.07874);
    ifnone (A => Y) = (0.1916, 0.08166);
    if (B == 1'b0 && B_N == 1'b1) (A_N => Y) = (0.1832, 0.08166);
    if (B == 1'b1 && B_N == 1'b0) (A_N => Y) = (0.1916, 0.07874);
    ifnone (A_N => Y) = (0.1916, 0.08166);
    if (A == 1'b0 && A_N == 1'b1) (B => Y) = (0.3049, 0.1045);
    if (A == 1'b1 && A_N == 1'b0) (B => Y) = (0.2965, 0.106);
    ifnone (B => Y) = (0.3049, 0.106);
    if (A == 1'b0 && A_N == 1'b1) (B_N => Y) = (0.3049, 0.1045);
    if (A == 1'b1 && A_N == 1'b0) (B_N => Y) = (0.2965, 0.106);
    ifnone (B_N => Y) = (0.3049, 0.106);
    if (B == 1'b0 && B_N == 1'b1) (A => Y_N) = (0.2011, 0.07615);
    if (B == 1'b1 && B_N == 1'b0) (A => Y_N) = (0.1797, 0.07647);
    ifnone (A => Y_N) = (0.2011, 0.07647);
    if (B == 1'b0 && B_N == 1'b1) (A_N => Y_N) = (0.2011, 0.07615);
    if (B == 1'b1 && B_N == 1'b0) (A_N => Y_N) = (0.1797, 0.07647);
    ifnone (A_N => Y_N) = (0.2011, 0.07647);
    if (A == 1'b0 && A_N == 1'b1) (B => Y_N) = (0.3064, 0.1012);
    if (A == 1'b1 && A_N == 1'b0) (B => Y_N) = (0.3035, 0.09843);
    ifnone (B => Y_N) = (0.3064, 0.1012);
    if (A == 1'b0 && A_N == 1'b1) (B_N => Y_N) = (0.3064, 0.1012);
    if (A == 1'b1 && A_N == 1'b0) (B_N => Y_N) = (0.3035, 0.09843);
    ifnone (B_N => Y_N) = (0.3064, 0.1012);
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
    if (B == 1'b0 && B_N == 1'b1) (A => Y) = (0.1181, 0.05989);
    if (B == 1'b1 && B_N == 1'b0) (A => Y) = (0.1277, 0.0591);
    ifnone (A => Y) = (0.1277, 0.05989);
    if (B == 1'b0 && B_N == 1'b1) (A_N => Y) = (0.1181, 0.05989);
    if (B == 1'b1 && B_N == 1'b0) (A_N => Y) = (0.1277, 0.0591);
    ifnone (A_N => Y) = (0.1277, 0.05989);
    if (A == 1'b0 && A_N == 1'b1) (B => Y) = (0.2142, 0.07562);
    if (A == 1'b1 && A_N == 1'b0) (B => Y) = (0.2049, 0.07558);
    ifnone (B => Y) = (0.2142, 0.07562);
    if (A == 1'b0 && A_N == 1'b1) (B_N => Y) = (0.2142, 0.07562);
    if (A == 1'b1 && A_N == 1'b0) (B_N => Y) = (0.2049, 0.07558);
    ifnone (B_N => Y) = (0.2142, 0.07562);
    if (B == 1'b0 && B_N == 1'b1) (A => Y_N) = (0.1258, 0.06059);
    if (B == 1'b1 && B_N == 1'b0) (A => Y_N) = (0.1102, 0.06041);
    ifnone (A => Y_N) = (0.1258, 0.06059);
    if (B == 1'b0 && B_N == 1'b1) (A_N => Y_N) = (0.1258, 0.06059);
    if (B == 1'b1 && B_N == 1'b0) (A_N => Y_N) = (0.1102, 0.06041);
    ifnone (A_N => Y_N) = (0.1258, 0.06059);
    if (A == 1'b0 && A_N == 1'b1) (B => Y_N) = (0.2091, 0.07705);
    if (A == 1'b1 && A_N == 1'b0) (B => Y_N) = (0.2081, 0.076);
    ifnone (B => Y_N) = (0.2091, 0.07705);
    if (A == 1'b0 && A_N == 1'b1) (B_N => Y_N) = (0.2091, 0.07705);
    if (A == 1'b1 && A_N == 1'b0) (B_N => Y_N) = (0.2081, 0.076);
    ifnone (B_N => Y_N) = (0.2091, 0.07705);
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
    if (B == 1'b0 && B_N == 1'b1) (A => Y) = (0.09587, 0.05433);
    if (B == 1'b1 && B_N == 1'b0) (A => Y) = (0.1079, 0.05474);
    ifnone (A => Y) = (0.1079, 0.05474);
    if (B == 1'b0 && B_N == 1'b1) (A_N => Y) = (0.09587, 0.05433);
    if (B == 1'b1 && B_N == 1'b0) (A_N => Y) = (0.1079, 0.05474);
    ifnone (A_N => Y) = (0.1079, 0.05474);
    if (A == 1'b0 && A_N == 1'b1) (B => Y) = (0.19, 0.06916);
    if (A == 1'b1 && A_N == 1'b0) (B => Y) = (0.1843, 0.07079);
    ifnone (B => Y) = (0.19, 0.07079);
    if (A == 1'b0 && A_N == 1'b1) (B_N => Y) = (0.19, 0.06916);
    if (A == 1'b1 && A_N == 1'b0) (B_N => Y) = (0.1843, 0.07079);
    ifnone (B_N => Y) = (0.19, 0.07079);
    if (B == 1'b0 && B_N == 1'b1) (A => Y_N) = (0.1047, 0.05455);
    if (B == 1'b1 && B_N == 1'b0) (A => Y_N) = (0.09775, 0.05438);
    ifnone (A => Y_N) = (0.1047, 0.05455);
    if (B == 1'b0 && B_N == 1'b1) (A_N => Y_N) = (0.1047, 0.05455);
    if (B == 1'b1 && B_N == 1'b0) (A_N => Y_N) = (0.09775, 0.05438);
    ifnone (A_N => Y_N) = (0.1047, 0.05455);
    if (A == 1'b0 && A_N == 1'b1) (B => Y_N) = (0.1879, 0.07103);
    if (A == 1'b1 && A_N == 1'b0) (B => Y_N) = (0.1851, 0.0686);
    ifnone (B => Y_N) = (0.1879, 0.07103);
    if (A == 1'b0 && A_N == 1'b1) (B_N => Y_N) = (0.1879, 0.07103);
    if (A == 1'b1 && A_N == 1'b0) (B_N => Y_N) = (0.1851, 0.0686);
    ifnone (B_N => Y_N) = (0.1879, 0.07103);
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
    (A => Y) = (0.1847, 0.2114);
    (A_N => Y) = (0.1847, 0.2114);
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
    (A => Y) = (0.05981, 0.3508);
    (A_N => Y) = (0.05981, 0.3508);
    (A => Y_N) = (0.05671, 0.4305);
    (A_N => Y_N) = (0.05671, 0.4305);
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
    if (B == 1'b0 && B_N == 1'b1 && C == 1'b1 && C_N == 1'b0) (A => Y) = (0.2313, 0.2235);
    if (B == 1'b1 && B_N == 1'b0 && C == 1'b0 && C_N == 1'b1) (A => Y) = (0.2465, 0.2166);
    ifnone (A => Y) = (0.2465, 0.2235);
    if (B == 1'b0 && B_N == 1'b1 && C == 1'b1 && C_N == 1'b0) (A_N => Y) = (0.2313, 0.2235);
    if (B == 1'b1 && B_N == 1'b0 && C == 1'b0 && C_N == 1'b1) (A_N => Y) = (0.2465, 0.2166);
    ifnone (A_N => Y) = (0.2465, 0.2235);
    if (A == 1'b0 && A_N == 1'b1 && C == 1'b1 && C_N == 1'b0) (B => Y) = (0.291, 0.3089);
    if (A == 1'b1 && A_N == 1'b0 && C == 1'b0 && C_N == 1'b1) (B => Y) = (0.3626, 0.2278);
    ifnone (B => Y) = (0.3626, 0.3089);
    if (A == 1'b0 && A_N == 1'b1 && C == 1'b1 && C_N == 1'b0) (B_N => Y) = (0.291, 0.3089);
    if (A == 1'b1 && A_N == 1'b0 && C == 1'b0 && C_N == 1'b1) (B_N => Y) = (0.3626, 0.2278);
    ifnone (B_N => Y) = (0.3626, 0.3089);
    if (A == 1'b0 && A_N == 1'b1 && B == 1'b1 && B_N == 1'b0) (C => Y) = (0.2141, 0.2301);
    if (A == 1'b1 && A_N == 1'b0 && B == 1'b0 && B_N == 1'b1) (C => Y) = (0.2858, 0.1738);
    ifnone (C => Y) = (0.2858, 0.2301);
    if (A == 1'b0 && A_N == 1'b1 && B == 1'b1 && B_N == 1'b0) (C_N => Y) = (0.2141, 0.2301);
    if (A == 1'b1 && A_N == 1'b0 && B == 1'b0 && B_N == 1'b1) (C_N => Y) = (0.2858, 0.1738);
    ifnone (C_N => Y) = (0.2858, 0.2301);
    if (B == 1'b0 && B_N == 1'b1 && C == 1'b1 && C_N == 1'b0) (A => Y_N) = (0.2235, 0.2313);
    if (B == 1'b1 && B_N == 1'b0 && C == 1'b0 && C_N == 1'b1) (A => Y_N) = (0.2166, 0.2465);
    ifnone (A => Y_N) = (0.2235, 0.2465);
    if (B == 1'b0 && B_N == 1'b1 && C == 1'b1 && C_N == 1'b0) (A_N => Y_N) = (0.2235, 0.2313);
    if (B == 1'b1 && B_N == 1'b0 && C == 1'b0 && C_N == 1'b1) (A_N => Y_N) = (0.2166, 0.2465);
    ifnone (A_N => Y_N) = (0.2235, 0.2465);
    if (A == 1'b0 && A_N == 1'b1 && C == 1'b1 && C_N == 1'b0) (B => Y_N) = (0.3089, 0.291);
    if (A == 1'b1 && A_N == 1'b0 && C == 1'b0 && C_N == 1'b1) (B => Y_N) = (0.2278, 0.3626);
    ifnone (B => Y_N) = (0.3089, 0.3626);
    if (A == 1'b0 && A_N == 1'b1 && C == 1'b1 && C_N == 1'b0) (B_N => Y_N) = (0.3089, 0.291);
    if (A == 1'b1 && A_N == 1'b0 && C == 1'b0 && C_N == 1'b1) (B_N => Y_N) = (0.2278, 0.3626);
    ifnone (B_N => Y_N) = (0.3089, 0.3626);
    if (A == 1'b0 && A_N == 1'b1 && B == 1'b1 && B_N == 1'b0) (C => Y_N) = (0.2301, 0.2141);
    if (A == 1'b1 && A_N == 1'b0 && B == 1'b0 && B_N == 1'b1) (C => Y_N) = (0.1738, 0.2858);
    ifnone (C => Y_N) = (0.2301, 0.2858);
    if (A == 1'b0 && A_N == 1'b1 && B == 1'b1 && B_N == 1'b0) (C_N => Y_N) = (0.2301, 0.2141);
    if (A == 1'b1 && A_N == 1'b0 && B == 1'b0 && B_N == 1'b1) (C_N => Y_N) = (0.1738, 0.2858);
    ifnone (C_N => Y_N) = (0.2301, 0.2858);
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
    if (B == 1'b1 && B_N == 1'b0) (A => Y) = (0.154, 0.1683);
    ifnone (A => Y) = (0.154, 0.1683);
    if (B == 1'b1 && B_N == 1'b0) (A_N => Y) = (0.154, 0.1683);
    ifnone (A_N => Y) = (0.154, 0.1683);
    if (A == 1'b1 && A_N == 1'b0) (B => Y) = (0.1669, 0.2499);
    ifnone (B => Y) = (0.1669, 0.2499);
    if (A == 1'b1 && A_N == 1'b0) (B_N => Y) = (0.1669, 0.2499);
    ifnone (B_N => Y) = (0.1669, 0.2499);
    if (B == 1'b1 && B_N == 1'b0) (A => Y_N) = (0.1683, 0.154);
    ifnone (A => Y_N) = (0.1683, 0.154);
    if (B == 1'b1 && B_N == 1'b0) (A_N => Y_N) = (0.1683, 0.154);
    ifnone (A_N => Y_N) = (0.1683, 0.154);
    if (A == 1'b1 && A_N == 1'b0) (B => Y_N) = (0.2499, 0.1669);
    ifnone (B => Y_N) = (0.2499, 0.1669);
    if (A == 1'b1 && A_N == 1'b0) (B_N => Y_N) = (0.2499, 0.1669);
    ifnone (B_N => Y_N) = (0.2499, 0.1669);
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
    if (B == 1'b1 && B_N == 1'b0) (A => Y) = (0.1931, 0.1856);
    ifnone (A => Y) = (0.1931, 0.1856);
    if (B == 1'b1 && B_N == 1'b0) (A_N => Y) = (0.1931, 0.1856);
    ifnone (A_N => Y) = (0.1931, 0.1856);
    if (A == 1'b1 && A_N == 1'b0) (B => Y) = (0.1569, 0.2138);
    ifnone (B => Y) = (0.1569, 0.2138);
    if (A == 1'b1 && A_N == 1'b0) (B_N => Y) = (0.1569, 0.2138);
    ifnone (B_N => Y) = (0.1569, 0.2138);
    if (B == 1'b1 && B_N == 1'b0) (A => Y_N) = (0.1856, 0.1931);
    ifnone (A => Y_N) = (0.1856, 0.1931);
    if (B == 1'b1 && B_N == 1'b0) (A_N => Y_N) = (0.1856, 0.1931);
    ifnone (A_N => Y_N) = (0.1856, 0.1931);
    if (A == 1'b1 && A_N == 1'b0) (B => Y_N) = (0.2138, 0.1569);
    ifnone (B => Y_N) = (0.2138, 0.1569);
    if (A == 1'b1 && A_N == 1'b0) (B_N => Y_N) = (0.2138, 0.1569);
    ifnone (B_N => Y_N) = (0.2138, 0.1569);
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
    if (B == 1'b0 && B_N == 1'b1) (A => Y) = (0.203, 0.1972);
    if (B == 1'b1 && B_N == 1'b0) (A => Y) = (0.1978, 0.2083);
    ifnone (A => Y) = (0.203, 0.2083);
    if (B == 1'b0 && B_N == 1'b1) (A_N => Y) = (0.203, 0.1972);
    if (B == 1'b1 && B_N == 1'b0) (A_N => Y) = (0.1978, 0.2083);
    ifnone (A_N => Y) = (0.203, 0.2083);
    if (A == 1'b0 && A_N == 1'b1) (B => Y) = (0.235, 0.2034);
    if (A == 1'b1 && A_N == 1'b0) (B => Y) = (0.196, 0.2382);
    ifnone (B => Y) = (0.235, 0.2382);
    if (A == 1'b0 && A_N == 1'b1) (B_N => Y) = (0.235, 0.2034);
    if (A == 1'b1 && A_N == 1'b0) (B_N => Y) = (0.196, 0.2382);
    ifnone (B_N => Y) = (0.235, 0.2382);
    if (B == 1'b0 && B_N == 1'b1) (A => Y_N) = (0.1972, 0.203);
    if (B == 1'b1 && B_N == 1'b0) (A => Y_N) = (0.2083, 0.1978);
    ifnone (A => Y_N) = (0.2083, 0.203);
    if (B == 1'b0 && B_N == 1'b1) (A_N => Y_N) = (0.1972, 0.203);
    if (B == 1'b1 && B_N == 1'b0) (A_N => Y_N) = (0.2083, 0.1978);
    ifnone (A_N => Y_N) = (0.2083, 0.203);
    if (A == 1'b0 && A_N == 1'b1) (B => Y_N) = (0.2034, 0.235);
    if (A == 1'b1 && A_N == 1'b0) (B => Y_N) = (0.2382, 0.196);
    ifnone (B => Y_N) = (0.2382, 0.235);
    if (A == 1'b0 && A_N == 1'b1) (B_N => Y_N) = (0.2034, 0.235);
    if (A == 1'b1 && A_N == 1'b0) (B_N => Y_N) = (0.2382, 0.196);
    ifnone (B_N => Y_N) = (0.2382, 0.235);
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
    if (B == 1'b0 && B_N == 1'b1) (A => Y) = (0.2495, 0.2306);
    if (B == 1'b1 && B_N == 1'b0) (A => Y) = (0.2247, 0.2528);
    ifnone (A => Y) = (0.2495, 0.2528);
    if (B == 1'b0 && B_N == 1'b1) (A_N => Y) = (0.2495, 0.2306);
    if (B == 1'b1 && B_N == 1'b0) (A_N => Y) = (0.2247, 0.2528);
    ifnone (A_N => Y) = (0.2495, 0.2528);
    if (A == 1'b0 && A_N == 1'b1) (B => Y) = (0.2963, 0.223);
    if (A == 1'b1 && A_N == 1'b0) (B => Y) = (0.2194, 0.2946);
    ifnone (B => Y) = (0.2963, 0.2946);
    if (A == 1'b0 && A_N == 1'b1) (B_N => Y) = (0.2963, 0.223);
    if (A == 1'b1 && A_N == 1'b0) (B_N => Y) = (0.2194, 0.2946);
    ifnone (B_N => Y) = (0.2963, 0.2946);
    if (B == 1'b0 && B_N == 1'b1) (A => Y_N) = (0.2306, 0.2495);
    if (B == 1'b1 && B_N == 1'b0) (A => Y_N) = (0.2528, 0.2247);
    ifnone (A => Y_N) = (0.2528, 0.2495);
    if (B == 1'b0 && B_N == 1'b1) (A_N => Y_N) = (0.2306, 0.2495);
    if (B == 1'b1 && B_N == 1'b0) (A_N => Y_N) = (0.2528, 0.2247);
    ifnone (A_N => Y_N) = (0.2528, 0.2495);
    if (A == 1'b0 && A_N == 1'b1) (B => Y_N) = (0.223, 0.2963);
    if (A == 1'b1 && A_N == 1'b0) (B => Y_N) = (0.2946, 0.2194);
    ifnone (B => Y_N) = (0.2946, 0.2963);
    if (A == 1'b0 && A_N == 1'b1) (B_N => Y_N) = (0.223, 0.2963);
    if (A == 1'b1 && A_N == 1'b0) (B_N => Y_N) = (0.2946, 0.2194);
    ifnone (B_N => Y_N) = (0.2946, 0.2963);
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

