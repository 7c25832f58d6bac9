* cml_converter_row: one cml_bias_1 feeding cmos_to_cml_1, cml_buf_1 and cml_to_cmos_1 through the VBN rail
* These are the transmit converter, a buffer and the receive converter of a serial link's CML row.
* With the buffer counted at the 460 uA limit of its tail they draw about 1.34 mA, inside one
* feed step of the template, so the supplies are labelled on the bias cell only and an extraction
* with wire resistance feeds the row from that end.
.subckt cml_converter_row A2 Y2 Y2_N A3 A3_N Y3 Y3_N A4 A4_N Y4 VBN VDD VSS
*@ feed X1
X1 VBN VDD VSS cml_bias_1
X2 A2 Y2 Y2_N VBN VDD VSS cmos_to_cml_1
X3 A3 A3_N Y3 Y3_N VBN VDD VSS cml_buf_1
X4 A4 A4_N Y4 VBN VDD VSS cml_to_cmos_1
.ends cml_converter_row
