// cml_term_50: two rppd terminations to VDD; no logic. VBN and VSS pass through.
module cml_term_50 (A, A_N, VBN, VDD, VSS);
  inout A, A_N, VBN, VDD, VSS;
endmodule
