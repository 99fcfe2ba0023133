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
    (A => Y) = (0.2931, 0.3137);
    (A => Y_N) = (0.2059, 0.181);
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
    (A => Y) = (0.3835, 0.2022);
    (A_N => Y) = (0.3835, 0.2022);
    (A => Y_N) = (0.3852, 0.2013);
    (A_N => Y_N) = (0.3852, 0.2013);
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
    (A => Y) = (0.308, 0.179);
    (A_N => Y) = (0.308, 0.179);
    (A => Y_N) = (0.3088, 0.1786);
    (A_N => Y_N) = (0.3088, 0.1786);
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
    if (B == 1'b0 && B_N == 1'b1 && C == 1'b1 && C_N == 1'b0) (A => Y) = (0.6895, 0.2593);
    if (B == 1'b1 && B_N == 1'b0 && C == 1'b0 && C_N == 1'b1) (A => Y) = (0.6733, 0.2571);
    ifnone (A => Y) = (0.6895, 0.2593);
    if (B == 1'b0 && B_N == 1'b1 && C == 1'b1 && C_N == 1'b0) (A_N => Y) = (0.6895, 0.2593);
    if (B == 1'b1 && B_N == 1'b0 && C == 1'b0 && C_N == 1'b1) (A_N => Y) = (0.6733, 0.2571);
    ifnone (A_N => Y) = (0.6895, 0.2593);
    if (A == 1'b0 && A_N == 1'b1 && C == 1'b1 && C_N == 1'b0) (B => Y) = (0.6332, 0.2726);
    if (A == 1'b1 && A_N == 1'b0 && C == 1'b0 && C_N == 1'b1) (B => Y) = (0.6783, 0.2146);
    ifnone (B => Y) = (0.6783, 0.2726);
    if (A == 1'b0 && A_N == 1'b1 && C == 1'b1 && C_N == 1'b0) (B_N => Y) = (0.6332, 0.2726);
    if (A == 1'b1 && A_N == 1'b0 && C == 1'b0 && C_N == 1'b1) (B_N => Y) = (0.6783, 0.2146);
    ifnone (B_N => Y) = (0.6783, 0.2726);
    if (A == 1'b0 && A_N == 1'b1 && B == 1'b1 && B_N == 1'b0) (C => Y) = (0.6587, 0.2762);
    if (A == 1'b1 && A_N == 1'b0 && B == 1'b0 && B_N == 1'b1) (C => Y) = (0.7189, 0.213);
    ifnone (C => Y) = (0.7189, 0.2762);
    if (A == 1'b0 && A_N == 1'b1 && B == 1'b1 && B_N == 1'b0) (C_N => Y) = (0.6587, 0.2762);
    if (A == 1'b1 && A_N == 1'b0 && B == 1'b0 && B_N == 1'b1) (C_N => Y) = (0.7189, 0.213);
    ifnone (C_N => Y) = (0.7189, 0.2762);
    if (B == 1'b0 && B_N == 1'b1 && C == 1'b1 && C_N == 1'b0) (A => Y_N) = (0.6681, 0.2565);
    if (B == 1'b1 && B_N == 1'b0 && C == 1'b0 && C_N == 1'b1) (A => Y_N) = (0.6876, 0.259);
    ifnone (A => Y_N) = (0.6876, 0.259);
    if (B == 1'b0 && B_N == 1'b1 && C == 1'b1 && C_N == 1'b0) (A_N => Y_N) = (0.6681, 0.2565);
    if (B == 1'b1 && B_N == 1'b0 && C == 1'b0 && C_N == 1'b1) (A_N => Y_N) = (0.6876, 0.259);
    ifnone (A_N => Y_N) = (0.6876, 0.259);
    if (A == 1'b0 && A_N == 1'b1 && C == 1'b1 && C_N == 1'b0) (B => Y_N) = (0.6927, 0.2142);
    if (A == 1'b1 && A_N == 1'b0 && C == 1'b0 && C_N == 1'b1) (B => Y_N) = (0.6468, 0.2745);
    ifnone (B => Y_N) = (0.6927, 0.2745);
    if (A == 1'b0 && A_N == 1'b1 && C == 1'b1 && C_N == 1'b0) (B_N => Y_N) = (0.6927, 0.2142);
    if (A == 1'b1 && A_N == 1'b0 && C == 1'b0 && C_N == 1'b1) (B_N => Y_N) = (0.6468, 0.2745);
    ifnone (B_N => Y_N) = (0.6927, 0.2745);
    if (A == 1'b0 && A_N == 1'b1 && B == 1'b1 && B_N == 1'b0) (C => Y_N) = (0.7274, 0.212);
    if (A == 1'b1 && A_N == 1'b0 && B == 1'b0 && B_N == 1'b1) (C => Y_N) = (0.6492, 0.2728);
    ifnone (C => Y_N) = (0.7274, 0.2728);
    if (A == 1'b0 && A_N == 1'b1 && B == 1'b1 && B_N == 1'b0) (C_N => Y_N) = (0.7274, 0.212);
    if (A == 1'b1 && A_N == 1'b0 && B == 1'b0 && B_N == 1'b1) (C_N => Y_N) = (0.6492, 0.2728);
    ifnone (C_N => Y_N) = (0.7274, 0.2728);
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
    if (B == 1'b0 && B_N == 1'b1 && C == 1'b1 && C_N == 1'b0) (A => Y) = (0.4606, 0.1965);
    if (B == 1'b1 && B_N == 1'b0 && C == 1'b0 && C_N == 1'b1) (A => Y) = (0.442, 0.1935);
    ifnone (A => Y) = (0.4606, 0.1965);
    if (B == 1'b0 && B_N == 1'b1 && C == 1'b1 && C_N == 1'b0) (A_N => Y) = (0.4606, 0.1965);
    if (B == 1'b1 && B_N == 1'b0 && C == 1'b0 && C_N == 1'b1) (A_N => Y) = (0.442, 0.1935);
    ifnone (A_N => Y) = (0.4606, 0.1965);
    if (A == 1'b0 && A_N == 1'b1 && C == 1'b1 && C_N == 1'b0) (B => Y) = (0.439, 0.1981);
    if (A == 1'b1 && A_N == 1'b0 && C == 1'b0 && C_N == 1'b1) (B => Y) = (0.44, 0.1618);
    ifnone (B => Y) = (0.44, 0.1981);
    if (A == 1'b0 && A_N == 1'b1 && C == 1'b1 && C_N == 1'b0) (B_N => Y) = (0.439, 0.1981);
    if (A == 1'b1 && A_N == 1'b0 && C == 1'b0 && C_N == 1'b1) (B_N => Y) = (0.44, 0.1618);
    ifnone (B_N => Y) = (0.44, 0.1981);
    if (A == 1'b0 && A_N == 1'b1 && B == 1'b1 && B_N == 1'b0) (C => Y) = (0.4491, 0.1961);
    if (A == 1'b1 && A_N == 1'b0 && B == 1'b0 && B_N == 1'b1) (C => Y) = (0.4714, 0.1601);
    ifnone (C => Y) = (0.4714, 0.1961);
    if (A == 1'b0 && A_N == 1'b1 && B == 1'b1 && B_N == 1'b0) (C_N => Y) = (0.4491, 0.1961);
    if (A == 1'b1 && A_N == 1'b0 && B == 1'b0 && B_N == 1'b1) (C_N => Y) = (0.4714, 0.1601);
    ifnone (C_N => Y) = (0.4714, 0.1961);
    if (B == 1'b0 && B_N == 1'b1 && C == 1'b1 && C_N == 1'b0) (A => Y_N) = (0.4393, 0.1914);
    if (B == 1'b1 && B_N == 1'b0 && C == 1'b0 && C_N == 1'b1) (A => Y_N) = (0.4588, 0.1945);
    ifnone (A => Y_N) = (0.4588, 0.1945);
    if (B == 1'b0 && B_N == 1'b1 && C == 1'b1 && C_N == 1'b0) (A_N => Y_N) = (0.4393, 0.1914);
    if (B == 1'b1 && B_N == 1'b0 && C == 1'b0 && C_N == 1'b1) (A_N => Y_N) = (0.4588, 0.1945);
    ifnone (A_N => Y_N) = (0.4588, 0.1945);
    if (A == 1'b0 && A_N == 1'b1 && C == 1'b1 && C_N == 1'b0) (B => Y_N) = (0.444, 0.1609);
    if (A == 1'b1 && A_N == 1'b0 && C == 1'b0 && C_N == 1'b1) (B => Y_N) = (0.4413, 0.197);
    ifnone (B => Y_N) = (0.444, 0.197);
    if (A == 1'b0 && A_N == 1'b1 && C == 1'b1 && C_N == 1'b0) (B_N => Y_N) = (0.444, 0.1609);
    if (A == 1'b1 && A_N == 1'b0 && C == 1'b0 && C_N == 1'b1) (B_N => Y_N) = (0.4413, 0.197);
    ifnone (B_N => Y_N) = (0.444, 0.197);
    if (A == 1'b0 && A_N == 1'b1 && B == 1'b1 && B_N == 1'b0) (C => Y_N) = (0.4706, 0.1586);
    if (A == 1'b1 && A_N == 1'b0 && B == 1'b0 && B_N == 1'b1) (C => Y_N) = (0.4475, 0.1942);
    ifnone (C => Y_N) = (0.4706, 0.1942);
    if (A == 1'b0 && A_N == 1'b1 && B == 1'b1 && B_N == 1'b0) (C_N => Y_N) = (0.4706, 0.1586);
    if (A == 1'b1 && A_N == 1'b0 && B == 1'b0 && B_N == 1'b1) (C_N => Y_N) = (0.4475, 0.1942);
    ifnone (C_N => Y_N) = (0.4706, 0.1942);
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
    if (B == 1'b0 && B_N == 1'b1 && C == 1'b1 && C_N == 1'b0) (A => Y) = (0.3859, 0.1665);
    if (B == 1'b1 && B_N == 1'b0 && C == 1'b0 && C_N == 1'b1) (A => Y) = (0.3538, 0.1624);
    ifnone (A => Y) = (0.3859, 0.1665);
    if (B == 1'b0 && B_N == 1'b1 && C == 1'b1 && C_N == 1'b0) (A_N => Y) = (0.3859, 0.1665);
    if (B == 1'b1 && B_N == 1'b0 && C == 1'b0 && C_N == 1'b1) (A_N => Y) = (0.3538, 0.1624);
    ifnone (A_N => Y) = (0.3859, 0.1665);
    if (A == 1'b0 && A_N == 1'b1 && C == 1'b1 && C_N == 1'b0) (B => Y) = (0.3749, 0.1704);
    if (A == 1'b1 && A_N == 1'b0 && C == 1'b0 && C_N == 1'b1) (B => Y) = (0.357, 0.1364);
    ifnone (B => Y) = (0.3749, 0.1704);
    if (A == 1'b0 && A_N == 1'b1 && C == 1'b1 && C_N == 1'b0) (B_N => Y) = (0.3749, 0.1704);
    if (A == 1'b1 && A_N == 1'b0 && C == 1'b0 && C_N == 1'b1) (B_N => Y) = (0.357, 0.1364);
    ifnone (B_N => Y) = (0.3749, 0.1704);
    if (A == 1'b0 && A_N == 1'b1 && B == 1'b1 && B_N == 1'b0) (C => Y) = (0.3849, 0.1722);
    if (A == 1'b1 && A_N == 1'b0 && B == 1'b0 && B_N == 1'b1) (C => Y) = (0.4005, 0.1391);
    ifnone (C => Y) = (0.4005, 0.1722);
    if (A == 1'b0 && A_N == 1'b1 && B == 1'b1 && B_N == 1'b0) (C_N => Y) = (0.3849, 0.1722);
    if (A == 1'b1 && A_N == 1'b0 && B == 1'b0 && B_N == 1'b1) (C_N => Y) = (0.4005, 0.1391);
    ifnone (C_N => Y) = (0.4005, 0.1722);
    if (B == 1'b0 && B_N == 1'b1 && C == 1'b1 && C_N == 1'b0) (A => Y_N) = (0.3681, 0.1701);
    if (B == 1'b1 && B_N == 1'b0 && C == 1'b0 && C_N == 1'b1) (A => Y_N) = (0.3718, 0.1733);
    ifnone (A => Y_N) = (0.3718, 0.1733);
    if (B == 1'b0 && B_N == 1'b1 && C == 1'b1 && C_N == 1'b0) (A_N => Y_N) = (0.3681, 0.1701);
    if (B == 1'b1 && B_N == 1'b0 && C == 1'b0 && C_N == 1'b1) (A_N => Y_N) = (0.3718, 0.1733);
    ifnone (A_N => Y_N) = (0.3718, 0.1733);
    if (A == 1'b0 && A_N == 1'b1 && C == 1'b1 && C_N == 1'b0) (B => Y_N) = (0.3661, 0.1424);
    if (A == 1'b1 && A_N == 1'b0 && C == 1'b0 && C_N == 1'b1) (B => Y_N) = (0.3644, 0.1772);
    ifnone (B => Y_N) = (0.3661, 0.1772);
    if (A == 1'b0 && A_N == 1'b1 && C == 1'b1 && C_N == 1'b0) (B_N => Y_N) = (0.3661, 0.1424);
    if (A == 1'b1 && A_N == 1'b0 && C == 1'b0 && C_N == 1'b1) (B_N => Y_N) = (0.3644, 0.1772);
    ifnone (B_N => Y_N) = (0.3661, 0.1772);
    if (A == 1'b0 && A_N == 1'b1 && B == 1'b1 && B_N == 1'b0) (C => Y_N) = (0.3969, 0.1416);
    if (A == 1'b1 && A_N == 1'b0 && B == 1'b0 && B_N == 1'b1) (C => Y_N) = (0.3845, 0.1749);
    ifnone (C => Y_N) = (0.3969, 0.1749);
    if (A == 1'b0 && A_N == 1'b1 && B == 1'b1 && B_N == 1'b0) (C_N => Y_N) = (0.3969, 0.1416);
    if (A == 1'b1 && A_N == 1'b0 && B == 1'b0 && B_N == 1'b1) (C_N => Y_N) = (0.3845, 0.1749);
    ifnone (C_N => Y_N) = (0.3969, 0.1749);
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
    if (B == 1'b1 && B_N == 1'b0) (A => Y) = (0.6278, 0.2926);
    ifnone (A => Y) = (0.6278, 0.2926);
    if (B == 1'b1 && B_N == 1'b0) (A_N => Y) = (0.6278, 0.2926);
    ifnone (A_N => Y) = (0.6278, 0.2926);
    if (A == 1'b1 && A_N == 1'b0) (B => Y) = (0.4909, 0.2931);
    ifnone (B => Y) = (0.4909, 0.2931);
    if (A == 1'b1 && A_N == 1'b0) (B_N => Y) = (0.4909, 0.2931);
    ifnone (B_N => Y) = (0.4909, 0.2931);
    if (B == 1'b1 && B_N == 1'b0) (A => Y_N) = (0.6237, 0.2997);
    ifnone (A => Y_N) = (0.6237, 0.2997);
    if (B == 1'b1 && B_N == 1'b0) (A_N => Y_N) = (0.6237, 0.2997);
    ifnone (A_N => Y_N) = (0.6237, 0.2997);
    if (A == 1'b1 && A_N == 1'b0) (B => Y_N) = (0.6302, 0.2191);
    ifnone (B => Y_N) = (0.6302, 0.2191);
    if (A == 1'b1 && A_N == 1'b0) (B_N => Y_N) = (0.6302, 0.2191);
    ifnone (B_N => Y_N) = (0.6302, 0.2191);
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
    if (B == 1'b1 && B_N == 1'b0) (A => Y) = (0.3888, 0.2168);
    ifnone (A => Y) = (0.3888, 0.2168);
    if (B == 1'b1 && B_N == 1'b0) (A_N => Y) = (0.3888, 0.2168);
    ifnone (A_N => Y) = (0.3888, 0.2168);
    if (A == 1'b1 && A_N == 1'b0) (B => Y) = (0.3345, 0.2045);
    ifnone (B => Y) = (0.3345, 0.2045);
    if (A == 1'b1 && A_N == 1'b0) (B_N => Y) = (0.3345, 0.2045);
    ifnone (B_N => Y) = (0.3345, 0.2045);
    if (B == 1'b1 && B_N == 1'b0) (A => Y_N) = (0.3901, 0.2208);
    ifnone (A => Y_N) = (0.3901, 0.2208);
    if (B == 1'b1 && B_N == 1'b0) (A_N => Y_N) = (0.3901, 0.2208);
    ifnone (A_N => Y_N) = (0.3901, 0.2208);
    if (A == 1'b1 && A_N == 1'b0) (B => Y_N) = (0.3823, 0.1677);
    ifnone (B => Y_N) = (0.3823, 0.1677);
    if (A == 1'b1 && A_N == 1'b0) (B_N => Y_N) = (0.3823, 0.1677);
    ifnone (B_N => Y_N) = (0.3823, 0.1677);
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
    if (B == 1'b1 && B_N == 1'b0) (A => Y) = (0.3201, 0.1939);
    ifnone (A => Y) = (0.3201, 0.1939);
    if (B == 1'b1 && B_N == 1'b0) (A_N => Y) = (0.3201, 0.1939);
    ifnone (A_N => Y) = (0.3201, 0.1939);
    if (A == 1'b1 && A_N == 1'b0) (B => Y) = (0.2761, 0.1801);
    ifnone (B => Y) = (0.2761, 0.1801);
    if (A == 1'b1 && A_N == 1'b0) (B_N => Y) = (0.2761, 0.1801);
    ifnone (B_N => Y) = (0.2761, 0.1801);
    if (B == 1'b1 && B_N == 1'b0) (A => Y_N) = (0.3199, 0.2024);
    ifnone (A => Y_N) = (0.3199, 0.2024);
    if (B == 1'b1 && B_N == 1'b0) (A_N => Y_N) = (0.3199, 0.2024);
    ifnone (A_N => Y_N) = (0.3199, 0.2024);
    if (A == 1'b1 && A_N == 1'b0) (B => Y_N) = (0.3102, 0.1522);
    ifnone (B => Y_N) = (0.3102, 0.1522);
    if (A == 1'b1 && A_N == 1'b0) (B_N => Y_N) = (0.3102, 0.1522);
    ifnone (B_N => Y_N) = (0.3102, 0.1522);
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
    if (B == 1'b0 && B_N == 1'b1) (A => Y) = (0.5366, 0.2662);
    if (B == 1'b1 && B_N == 1'b0) (A => Y) = (0.5337, 0.2642);
    ifnone (A => Y) = (0.5366, 0.2662);
    if (B == 1'b0 && B_N == 1'b1) (A_N => Y) = (0.5366, 0.2662);
    if (B == 1'b1 && B_N == 1'b0) (A_N => Y) = (0.5337, 0.2642);
    ifnone (A_N => Y) = (0.5366, 0.2662);
    if (A == 1'b0 && A_N == 1'b1) (B => Y) = (0.6537, 0.2858);
    if (A == 1'b1 && A_N == 1'b0) (B => Y) = (0.649, 0.2852);
    ifnone (B => Y) = (0.6537, 0.2858);
    if (A == 1'b0 && A_N == 1'b1) (B_N => Y) = (0.6537, 0.2858);
    if (A == 1'b1 && A_N == 1'b0) (B_N => Y) = (0.649, 0.2852);
    ifnone (B_N => Y) = (0.6537, 0.2858);
    if (B == 1'b0 && B_N == 1'b1) (A => Y_N) = (0.5436, 0.2614);
    if (B == 1'b1 && B_N == 1'b0) (A => Y_N) = (0.5346, 0.2607);
    ifnone (A => Y_N) = (0.5436, 0.2614);
    if (B == 1'b0 && B_N == 1'b1) (A_N => Y_N) = (0.5436, 0.2614);
    if (B == 1'b1 && B_N == 1'b0) (A_N => Y_N) = (0.5346, 0.2607);
    ifnone (A_N => Y_N) = (0.5436, 0.2614);
    if (A == 1'b0 && A_N == 1'b1) (B => Y_N) = (0.6567, 0.2814);
    if (A == 1'b1 && A_N == 1'b0) (B => Y_N) = (0.6516, 0.2808);
    ifnone (B => Y_N) = (0.6567, 0.2814);
    if (A == 1'b0 && A_N == 1'b1) (B_N => Y_N) = (0.6567, 0.2814);
    if (A == 1'b1 && A_N == 1'b0) (B_N => Y_N) = (0.6516, 0.2808);
    ifnone (B_N => Y_N) = (0.6567, 0.2814);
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
    if (B == 1'b0 && B_N == 1'b1) (A => Y) = (0.3442, 0.1948);
    if (B == 1'b1 && B_N == 1'b0) (A => Y) = (0.3422, 0.1915);
    ifnone (A => Y) = (0.3442, 0.1948);
    if (B == 1'b0 && B_N == 1'b1) (A_N => Y) = (0.3442, 0.1948);
    if (B == 1'b1 && B_N == 1'b0) (A_N => Y) = (0.3422, 0.1915);
    ifnone (A_N => Y) = (0.3442, 0.1948);
    if (A == 1'b0 && A_N == 1'b1) (B => Y) = (0.4338, 0.2125);
    if (A == 1'b1 && A_N == 1'b0) (B => Y) = (0.4261, 0.2105);
    ifnone (B => Y) = (0.4338, 0.2125);
    if (A == 1'b0 && A_N == 1'b1) (B_N => Y) = (0.4338, 0.2125);
    if (A == 1'b1 && A_N == 1'b0) (B_N => Y) = (0.4261, 0.2105);
    ifnone (B_N => Y) = (0.4338, 0.2125);
    if (B == 1'b0 && B_N == 1'b1) (A => Y_N) = (0.3427, 0.1965);
    if (B == 1'b1 && B_N == 1'b0) (A => Y_N) = (0.332, 0.1942);
    ifnone (A => Y_N) = (0.3427, 0.1965);
    if (B == 1'b0 && B_N == 1'b1) (A_N => Y_N) = (0.3427, 0.1965);
    if (B == 1'b1 && B_N == 1'b0) (A_N => Y_N) = (0.332, 0.1942);
    ifnone (A_N => Y_N) = (0.3427, 0.1965);
    if (A == 1'b0 && A_N == 1'b1) (B => Y_N) = (0.4308, 0.2124);
    if (A == 1'b1 && A_N == 1'b0) (B => Y_N) = (0.4277, 0.2124);
    ifnone (B => Y_N) = (0.4308, 0.2124);
    if (A == 1'b0 && A_N == 1'b1) (B_N => Y_N) = (0.4308, 0.2124);
    if (A == 1'b1 && A_N == 1'b0) (B_N => Y_N) = (0.4277, 0.2124);
    ifnone (B_N => Y_N) = (0.4308, 0.2124);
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
    if (B == 1'b0 && B_N == 1'b1) (A => Y) = (0.2571, 0.1611);
    if (B == 1'b1 && B_N == 1'b0) (A => Y) = (0.2615, 0.1622);
    ifnone (A => Y) = (0.2615, 0.1622);
    if (B == 1'b0 && B_N == 1'b1) (A_N => Y) = (0.2571, 0.1611);
    if (B == 1'b1 && B_N == 1'b0) (A_N => Y) = (0.2615, 0.1622);
    ifnone (A_N => Y) = (0.2615, 0.1622);
    if (A == 1'b0 && A_N == 1'b1) (B => Y) = (0.3539, 0.1869);
    if (A == 1'b1 && A_N == 1'b0) (B => Y) = (0.35, 0.1864);
    ifnone (B => Y) = (0.3539, 0.1869);
    if (A == 1'b0 && A_N == 1'b1) (B_N => Y) = (0.3539, 0.1869);
    if (A == 1'b1 && A_N == 1'b0) (B_N => Y) = (0.35, 0.1864);
    ifnone (B_N => Y) = (0.3539, 0.1869);
    if (B == 1'b0 && B_N == 1'b1) (A => Y_N) = (0.2578, 0.1615);
    if (B == 1'b1 && B_N == 1'b0) (A => Y_N) = (0.2597, 0.1614);
    ifnone (A => Y_N) = (0.2597, 0.1615);
    if (B == 1'b0 && B_N == 1'b1) (A_N => Y_N) = (0.2578, 0.1615);
    if (B == 1'b1 && B_N == 1'b0) (A_N => Y_N) = (0.2597, 0.1614);
    ifnone (A_N => Y_N) = (0.2597, 0.1615);
    if (A == 1'b0 && A_N == 1'b1) (B => Y_N) = (0.354, 0.1871);
    if (A == 1'b1 && A_N == 1'b0) (B => Y_N) = (0.3488, 0.1857);
    ifnone (B => Y_N) = (0.354, 0.1871);
    if (A == 1'b0 && A_N == 1'b1) (B_N => Y_N) = (0.354, 0.1871);
    if (A == 1'b1 && A_N == 1'b0) (B_N => Y_N) = (0.3488, 0.1857);
    ifnone (B_N => Y_N) = (0.354, 0.1871);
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
    (A => Y) = (0.4375, 0.3822);
    (A_N => Y) = (0.4375, 0.3822);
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

