// cml_bias_1 model

// The cell drives the analogue bias VBN and has no logic function.
module cml_bias_1 (VBN, VDD, VSS);
  output VBN;
  inout VDD;
  inout VSS;
endmodule
