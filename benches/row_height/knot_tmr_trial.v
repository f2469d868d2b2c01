`timescale 1ns / 1ps
module knot_tmr_trial (
  D, CLK, SLEEP, SlaveOutB, SlaveOutC, Q,
`ifdef USE_POWER_PINS
  VDD, VSS,
`endif
  VGND
);
  input D, CLK, SLEEP, SlaveOutB, SlaveOutC;
  output Q;
  inout VGND;
`ifdef USE_POWER_PINS
  inout VDD, VSS;
`endif

  reg state;
  wire vote = (state & SlaveOutB) | (state & SlaveOutC) | (SlaveOutB & SlaveOutC);
  bufif1 output_stage (Q, vote, SLEEP);

  always @(posedge CLK)
    if (SLEEP)
      state <= D;
endmodule
