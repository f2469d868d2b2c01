module tied_pair (A, Y, VDD, VSS);
  input A;
  output Y;
  inout VDD, VSS;

  assign Y = A;
endmodule
