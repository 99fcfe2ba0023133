// imslice behavioural models: written by views/verilog.py from cells/*.cell; do not edit.
`timescale 1ns/1ps

`celldefine
// dcvs_maj3_x1: Y = A&B|A&C|B&C, Y_N = !(A&B|A&C|B&C); delays: centre entry of the typ Liberty tables
module dcvs_maj3_x1 (A, A_N, B, B_N, C, C_N, Y, Y_N);
  input A, A_N, B, B_N, C, C_N;
  output Y, Y_N;
  wire f = (((A & B) | (A & C)) | (B & C));
  wire pairs_ok = (A ^ A_N) & (B ^ B_N) & (C ^ C_N);  // every X/X_N pair complementary
  assign Y = (pairs_ok === 1'b1) ? f : 1'bx;
  assign Y_N = (pairs_ok === 1'b1) ? ~f : 1'bx;
  specify
    (A => Y) = (0.5298, 0.3074);
    (A_N => Y) = (0.5298, 0.3074);
    (B => Y) = (0.2989, 0.3179);
    (B_N => Y) = (0.2989, 0.3179);
    (C => Y) = (0.3069, 0.2751);
    (C_N => Y) = (0.3069, 0.2751);
    (A => Y_N) = (0.547, 0.2615);
    (A_N => Y_N) = (0.547, 0.2615);
    (B => Y_N) = (0.5562, 0.103);
    (B_N => Y_N) = (0.5562, 0.103);
    (C => Y_N) = (0.5405, 0.1098);
    (C_N => Y_N) = (0.5405, 0.1098);
  endspecify
endmodule
`endcelldefine

`celldefine
// dcvs_maj3_x2: Y = A&B|A&C|B&C, Y_N = !(A&B|A&C|B&C); delays: centre entry of the typ Liberty tables
module dcvs_maj3_x2 (A, A_N, B, B_N, C, C_N, Y, Y_N);
  input A, A_N, B, B_N, C, C_N;
  output Y, Y_N;
  wire f = (((A & B) | (A & C)) | (B & C));
  wire pairs_ok = (A ^ A_N) & (B ^ B_N) & (C ^ C_N);  // every X/X_N pair complementary
  assign Y = (pairs_ok === 1'b1) ? f : 1'bx;
  assign Y_N = (pairs_ok === 1'b1) ? ~f : 1'bx;
  specify
    (A => Y) = (0.2997, 0.1403);
    (A_N => Y) = (0.2997, 0.1403);
    (B => Y) = (0.2129, 0.1543);
    (B_N => Y) = (0.2129, 0.1543);
    (C => Y) = (0.2198, 0.1398);
    (C_N => Y) = (0.2198, 0.1398);
    (A => Y_N) = (0.3071, 0.1206);
    (A_N => Y_N) = (0.3071, 0.1206);
    (B => Y_N) = (0.3193, 0.07457);
    (B_N => Y_N) = (0.3193, 0.07457);
    (C => Y_N) = (0.3169, 0.07922);
    (C_N => Y_N) = (0.3169, 0.07922);
  endspecify
endmodule
`endcelldefine

`celldefine
// dcvs_nand2_x1: Y = !(A&B), Y_N = !(!(A&B)); delays: centre entry of the typ Liberty tables
module dcvs_nand2_x1 (A, A_N, B, B_N, Y, Y_N);
  input A, A_N, B, B_N;
  output Y, Y_N;
  wire f = ~(A & B);
  wire pairs_ok = (A ^ A_N) & (B ^ B_N);  // every X/X_N pair complementary
  assign Y = (pairs_ok === 1'b1) ? f : 1'bx;
  assign Y_N = (pairs_ok === 1'b1) ? ~f : 1'bx;
  specify
    (A => Y) = (0.2552, 0.1019);
    (A_N => Y) = (0.2552, 0.1019);
    (B => Y) = (0.1803, 0.1083);
    (B_N => Y) = (0.1803, 0.1083);
    (A => Y_N) = (0.2528, 0.1076);
    (A_N => Y_N) = (0.2528, 0.1076);
    (B => Y_N) = (0.2587, 0.06729);
    (B_N => Y_N) = (0.2587, 0.06729);
  endspecify
endmodule
`endcelldefine

`celldefine
// dcvs_nand2_x2: Y = !(A&B), Y_N = !(!(A&B)); delays: centre entry of the typ Liberty tables
module dcvs_nand2_x2 (A, A_N, B, B_N, Y, Y_N);
  input A, A_N, B, B_N;
  output Y, Y_N;
  wire f = ~(A & B);
  wire pairs_ok = (A ^ A_N) & (B ^ B_N);  // every X/X_N pair complementary
  assign Y = (pairs_ok === 1'b1) ? f : 1'bx;
  assign Y_N = (pairs_ok === 1'b1) ? ~f : 1'bx;
  specify
    (A => Y) = (0.1705, 0.07301);
    (A_N => Y) = (0.1705, 0.07301);
    (B => Y) = (0.1382, 0.07736);
    (B_N => Y) = (0.1382, 0.07736);
    (A => Y_N) = (0.1695, 0.07736);
    (A_N => Y_N) = (0.1695, 0.07736);
    (B => Y_N) = (0.1741, 0.05566);
    (B_N => Y_N) = (0.1741, 0.05566);
  endspecify
endmodule
`endcelldefine

`celldefine
// dcvs_xor2_x1: Y = A^B, Y_N = !(A^B); delays: centre entry of the typ Liberty tables
module dcvs_xor2_x1 (A, A_N, B, B_N, Y, Y_N);
  input A, A_N, B, B_N;
  output Y, Y_N;
  wire f = (A ^ B);
  wire pairs_ok = (A ^ A_N) & (B ^ B_N);  // every X/X_N pair complementary
  assign Y = (pairs_ok === 1'b1) ? f : 1'bx;
  assign Y_N = (pairs_ok === 1'b1) ? ~f : 1'bx;
  specify
    (A => Y) = (0.1851, 0.08529);
    (A_N => Y) = (0.1851, 0.08529);
    (B => Y) = (0.2869, 0.11);
    (B_N => Y) = (0.2869, 0.11);
    (A => Y_N) = (0.1943, 0.08374);
    (A_N => Y_N) = (0.1943, 0.08374);
    (B => Y_N) = (0.2856, 0.1113);
    (B_N => Y_N) = (0.2856, 0.1113);
  endspecify
endmodule
`endcelldefine

`celldefine
// dcvs_xor2_x2: Y = A^B, Y_N = !(A^B); delays: centre entry of the typ Liberty tables
module dcvs_xor2_x2 (A, A_N, B, B_N, Y, Y_N);
  input A, A_N, B, B_N;
  output Y, Y_N;
  wire f = (A ^ B);
  wire pairs_ok = (A ^ A_N) & (B ^ B_N);  // every X/X_N pair complementary
  assign Y = (pairs_ok === 1'b1) ? f : 1'bx;
  assign Y_N = (pairs_ok === 1'b1) ? ~f : 1'bx;
  specify
    (A => Y) = (0.1232, 0.06416);
    (A_N => Y) = (0.1232, 0.06416);
    (B => Y) = (0.2003, 0.07897);
    (B_N => Y) = (0.2003, 0.07897);
    (A => Y_N) = (0.1301, 0.06346);
    (A_N => Y_N) = (0.1301, 0.06346);
    (B => Y_N) = (0.1993, 0.08001);
    (B_N => Y_N) = (0.1993, 0.08001);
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

