`timescale 1ns / 1ps
module knot_footer_w8 (SLEEP, VGND);
  input SLEEP;
  inout VGND;
endmodule
