// block_ff2: two dff_r in a shift chain as a user writes it: the CMOS input d through cmos2dcvs (the DCVS
// input cell), f0 -> f1 on one clock and one active-low reset, the last pair back to CMOS through
// diff2cmos. The smallest block that places, routes and signs off laid-out flip-flops (make block-ff).
module block_ff2 (d, CLK, RESET_B, q);
  input d, CLK, RESET_B;
  output q;
  wire d_t, d_c, q0, q0_n, q1, q1_n;
  cmos2dcvs id (.A(d), .Y(d_t), .Y_N(d_c));
  dff_r f0 (.D(d_t), .D_N(d_c), .CLK(CLK), .RESET_B(RESET_B), .Q(q0), .Q_N(q0_n));
  dff_r f1 (.D(q0), .D_N(q0_n), .CLK(CLK), .RESET_B(RESET_B), .Q(q1), .Q_N(q1_n));
  diff2cmos oq (.A(q1), .A_N(q1_n), .Y(q));
endmodule
