`timescale 1ns / 1ps
module knot_fill_4 ();
endmodule
