`timescale 1ns / 1ps
module knot_fill_1 ();
endmodule
