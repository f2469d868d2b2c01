`timescale 1ns / 1ps
module knot_rdff_1 (D, CLK, SLEEP, Q);
  input D, CLK, SLEEP;
  output Q;
  reg state;
  assign Q = SLEEP ? state : 1'bz;
  always @(posedge CLK)
    if (SLEEP)
      state <= D;
endmodule
