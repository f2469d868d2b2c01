`timescale 1ns / 1ps
module knot_maj3_1 (A, B, C, X);
  input A, B, C;
  output X;
  assign X = (A & B) | (B & C) | (C & A);
endmodule
