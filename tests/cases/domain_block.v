module knot_case_domain (
  D, CLK, SLEEP, X
`ifdef USE_POWER_PINS
  , VDD, VSS
`endif
);
  input D, CLK, SLEEP;
  output X;
`ifdef USE_POWER_PINS
  inout VDD, VSS;
`endif

  wire domain_ground;
  wire [2:0] stored;

  knot_footer_w8 footer (
`ifdef USE_POWER_PINS
    .VDD(VDD), .VSS(VSS),
`endif
    .SLEEP(SLEEP), .VGND(domain_ground)
  );

  knot_rdff_1 flop0 (
`ifdef USE_POWER_PINS
    .VDD(VDD), .VSS(VSS),
`endif
    .D(D), .CLK(CLK), .SLEEP(SLEEP), .Q(stored[0]), .VGND(domain_ground)
  );

  knot_rdff_1 flop1 (
`ifdef USE_POWER_PINS
    .VDD(VDD), .VSS(VSS),
`endif
    .D(D), .CLK(CLK), .SLEEP(SLEEP), .Q(stored[1]), .VGND(domain_ground)
  );

  knot_rdff_1 flop2 (
`ifdef USE_POWER_PINS
    .VDD(VDD), .VSS(VSS),
`endif
    .D(D), .CLK(CLK), .SLEEP(SLEEP), .Q(stored[2]), .VGND(domain_ground)
  );

  knot_maj3_1 voter (
`ifdef USE_POWER_PINS
    .VDD(VDD), .VSS(VSS),
`endif
    .A(stored[0]), .B(stored[1]), .C(stored[2]), .X(X), .VGND(domain_ground)
  );

  knot_tap_1 tap (
`ifdef USE_POWER_PINS
    .VDD(VDD), .VSS(VSS)
`endif
  );
endmodule
