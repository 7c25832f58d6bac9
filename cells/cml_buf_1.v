// cml_buf_1 logic model

module cml_buf_1 (A, A_N, Y, Y_N, VBN, VDD, VSS);
  input A;
  input A_N;
  output Y;
  output Y_N;
  input VBN;
  inout VDD;
  inout VSS;

  assign Y = A;
  assign Y_N = A_N;
endmodule
