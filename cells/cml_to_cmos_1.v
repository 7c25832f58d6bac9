// cml_to_cmos_1 logic model

module cml_to_cmos_1 (A, A_N, Y, VBN, VDD, VSS);
  input A;
  input A_N;
  output Y;
  input VBN;
  inout VDD;
  inout VSS;

  assign Y = A;
endmodule
