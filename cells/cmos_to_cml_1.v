// cmos_to_cml_1 logic model

module cmos_to_cml_1 (A, Y, Y_N, VBN, VDD, VSS);
  input A;
  output Y;
  output Y_N;
  input VBN;
  inout VDD;
  inout VSS;

  assign Y = A;
  assign Y_N = ~A;
endmodule
