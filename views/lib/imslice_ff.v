// imslice flip-flops: behavioural models with specify (typ numbers). Do not edit.
`timescale 1ns/1ps

// dff_r: flip-flop (cells/seq/dff_r.cell), next state D; written by views/verilog_ff.py
module dff_r (D, D_N, CLK, RESET_B, Q, Q_N);
  input D, D_N, CLK, RESET_B;
  output reg Q;
  output Q_N;
  assign Q_N = ~Q;
  wire pairs_ok = (D_N === ~D);
  wire next_q = D;
  always @(posedge CLK or negedge RESET_B)
    if (!RESET_B) Q <= 1'b0;
    else Q <= pairs_ok ? next_q : 1'bx;
  specify
    (posedge CLK => (Q +: next_q)) = (0.245, 0.348);
    (posedge CLK => (Q_N -: next_q)) = (0.339, 0.254);
    (negedge RESET_B => (Q +: 1'b0)) = (0.272, 0.272);
    (negedge RESET_B => (Q_N -: 1'b0)) = (0.279, 0.279);
    $recovery(posedge RESET_B, posedge CLK, 0.289);
    $removal(posedge RESET_B, posedge CLK, 0.000);
    $width(posedge CLK, 0.256);
    $setup(D, posedge CLK, 0.000);
    $hold(posedge CLK, D, 0.166);
    $setup(D_N, posedge CLK, 0.000);
    $hold(posedge CLK, D_N, 0.166);
  endspecify
endmodule

// dff_s: flip-flop (cells/seq/dff_s.cell), next state D; written by views/verilog_ff.py
module dff_s (D, D_N, CLK, SET_B, Q, Q_N);
  input D, D_N, CLK, SET_B;
  output reg Q;
  output Q_N;
  assign Q_N = ~Q;
  wire pairs_ok = (D_N === ~D);
  wire next_q = D;
  always @(posedge CLK or negedge SET_B)
    if (!SET_B) Q <= 1'b1;
    else Q <= pairs_ok ? next_q : 1'bx;
  specify
    (posedge CLK => (Q +: next_q)) = (0.291, 0.328);
    (posedge CLK => (Q_N -: next_q)) = (0.321, 0.297);
    (negedge SET_B => (Q +: 1'b1)) = (0.264, 0.264);
    (negedge SET_B => (Q_N -: 1'b1)) = (0.254, 0.254);
    $recovery(posedge SET_B, posedge CLK, 0.320);
    $removal(posedge SET_B, posedge CLK, 0.000);
    $width(posedge CLK, 0.244);
    $setup(D, posedge CLK, 0.000);
    $hold(posedge CLK, D, 0.158);
    $setup(D_N, posedge CLK, 0.000);
    $hold(posedge CLK, D_N, 0.158);
  endspecify
endmodule

// dff_rs: flip-flop (cells/seq/dff_rs.cell), next state D; written by views/verilog_ff.py
module dff_rs (D, D_N, CLK, RESET_B, SET_B, Q, Q_N);
  input D, D_N, CLK, RESET_B, SET_B;
  output reg Q;
  output Q_N;
  assign Q_N = ~Q;
  wire pairs_ok = (D_N === ~D);
  wire next_q = D;
  always @(posedge CLK or negedge RESET_B or negedge SET_B)
    if (!RESET_B) Q <= 1'b0;
    else if (!SET_B) Q <= 1'b1;
    else Q <= pairs_ok ? next_q : 1'bx;
  specify
    (posedge CLK => (Q +: next_q)) = (0.325, 0.288);
    (posedge CLK => (Q_N -: next_q)) = (0.271, 0.318);
    (negedge RESET_B => (Q +: 1'b0)) = (0.334, 0.334);
    (negedge RESET_B => (Q_N -: 1'b0)) = (0.340, 0.340);
    $recovery(posedge RESET_B, posedge CLK, 0.340);
    $removal(posedge RESET_B, posedge CLK, 0.000);
    (negedge SET_B => (Q +: 1'b1)) = (0.275, 0.275);
    (negedge SET_B => (Q_N -: 1'b1)) = (0.257, 0.257);
    $recovery(posedge SET_B, posedge CLK, 0.314);
    $removal(posedge SET_B, posedge CLK, 0.000);
    $width(posedge CLK, 0.253);
    $setup(D, posedge CLK, 0.000);
    $hold(posedge CLK, D, 0.185);
    $setup(D_N, posedge CLK, 0.000);
    $hold(posedge CLK, D_N, 0.185);
  endspecify
endmodule

// edff: flip-flop (cells/seq/edff.cell), next state (EN&D)|(!EN&Q); written by views/verilog_ff.py
module edff (D, D_N, EN, EN_N, CLK, Q, Q_N);
  input D, D_N, EN, EN_N, CLK;
  output reg Q;
  output Q_N;
  assign Q_N = ~Q;
  wire pairs_ok = (D_N === ~D) & (EN_N === ~EN);
  wire next_q = (EN&D)|(~EN&Q);
  always @(posedge CLK)
    Q <= pairs_ok ? next_q : 1'bx;
  specify
    (posedge CLK => (Q +: next_q)) = (0.424, 0.407);
    (posedge CLK => (Q_N -: next_q)) = (0.407, 0.411);
    $width(posedge CLK, 0.341);
    $setup(D, posedge CLK, 0.000);
    $hold(posedge CLK, D, 0.230);
    $setup(D_N, posedge CLK, 0.000);
    $hold(posedge CLK, D_N, 0.230);
    $setup(EN, posedge CLK, 0.000);
    $hold(posedge CLK, EN, 0.212);
    $setup(EN_N, posedge CLK, 0.000);
    $hold(posedge CLK, EN_N, 0.212);
  endspecify
endmodule

// sdff: flip-flop (cells/seq/sdff.cell), next state (SE&SI)|(!SE&D); written by views/verilog_ff.py
module sdff (D, D_N, SI, SI_N, SE, SE_N, CLK, Q, Q_N);
  input D, D_N, SI, SI_N, SE, SE_N, CLK;
  output reg Q;
  output Q_N;
  assign Q_N = ~Q;
  wire pairs_ok = (D_N === ~D) & (SI_N === ~SI) & (SE_N === ~SE);
  wire next_q = (SE&SI)|(~SE&D);
  always @(posedge CLK)
    Q <= pairs_ok ? next_q : 1'bx;
  specify
    (posedge CLK => (Q +: next_q)) = (0.324, 0.353);
    (posedge CLK => (Q_N -: next_q)) = (0.340, 0.313);
    $width(posedge CLK, 0.269);
    $setup(D, posedge CLK, 0.000);
    $hold(posedge CLK, D, 0.183);
    $setup(D_N, posedge CLK, 0.000);
    $hold(posedge CLK, D_N, 0.183);
    $setup(SI, posedge CLK, 0.000);
    $hold(posedge CLK, SI, 0.193);
    $setup(SI_N, posedge CLK, 0.000);
    $hold(posedge CLK, SI_N, 0.193);
  endspecify
endmodule

// sdff_rs: flip-flop (cells/seq/sdff_rs.cell), next state (SE&SI)|(!SE&D); written by views/verilog_ff.py
module sdff_rs (D, D_N, SI, SI_N, SE, SE_N, CLK, RESET_B, SET_B, Q, Q_N);
  input D, D_N, SI, SI_N, SE, SE_N, CLK, RESET_B, SET_B;
  output reg Q;
  output Q_N;
  assign Q_N = ~Q;
  wire pairs_ok = (D_N === ~D) & (SI_N === ~SI) & (SE_N === ~SE);
  wire next_q = (SE&SI)|(~SE&D);
  always @(posedge CLK or negedge RESET_B or negedge SET_B)
    if (!RESET_B) Q <= 1'b0;
    else if (!SET_B) Q <= 1'b1;
    else Q <= pairs_ok ? next_q : 1'bx;
  specify
    (posedge CLK => (Q +: next_q)) = (0.491, 0.464);
    (posedge CLK => (Q_N -: next_q)) = (0.484, 0.481);
    (negedge RESET_B => (Q +: 1'b0)) = (0.338, 0.338);
    (negedge RESET_B => (Q_N -: 1'b0)) = (0.370, 0.370);
    $recovery(posedge RESET_B, posedge CLK, 0.352);
    $removal(posedge RESET_B, posedge CLK, 0.000);
    (negedge SET_B => (Q +: 1'b1)) = (0.314, 0.314);
    (negedge SET_B => (Q_N -: 1'b1)) = (0.300, 0.300);
    $recovery(posedge SET_B, posedge CLK, 0.328);
    $removal(posedge SET_B, posedge CLK, 0.000);
    $width(posedge CLK, 0.405);
    $setup(D, posedge CLK, 0.000);
    $hold(posedge CLK, D, 0.284);
    $setup(D_N, posedge CLK, 0.000);
    $hold(posedge CLK, D_N, 0.284);
    $setup(SI, posedge CLK, 0.000);
    $hold(posedge CLK, SI, 0.285);
    $setup(SI_N, posedge CLK, 0.000);
    $hold(posedge CLK, SI_N, 0.285);
  endspecify
endmodule

