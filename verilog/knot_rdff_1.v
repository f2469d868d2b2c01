module knot_rdff_1 (D, CLK, SLEEP, Q, VGND);
  input D, CLK, SLEEP;
  output Q;
  inout VGND;
  reg state;
  assign Q = SLEEP ? state : 1'bz;
  always @(posedge CLK)
    if (SLEEP)
      state <= D;
endmodule
