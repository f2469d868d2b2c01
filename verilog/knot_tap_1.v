`timescale 1ns / 1ps
module knot_tap_1 ();
endmodule
