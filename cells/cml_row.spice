* cml_row: one cml_bias_1 feeding three cml_buf_1 and a cml_term_50 through the VBN rail
* The feed budget of the template counts each buffer at the 460 uA limit of its tail, so a
* feed every 1.6 mA of cells holds three buffers and the bias cell, which sits next to the feed.
* The supplies are labelled on the bias cell only: an extraction with wire resistance then feeds
* the row from that end, and the far buffer sees the whole drop along the rails. The termination
* takes its line current from a feed of its own onto its VDD strap, so it draws none here.
.subckt cml_row A2 A2_N Y2 Y2_N A3 A3_N Y3 Y3_N A4 A4_N Y4 Y4_N A5 A5_N VBN VDD VSS
*@ feed X1
X1 VBN VDD VSS cml_bias_1
X2 A2 A2_N Y2 Y2_N VBN VDD VSS cml_buf_1
X3 A3 A3_N Y3 Y3_N VBN VDD VSS cml_buf_1
X4 A4 A4_N Y4 Y4_N VBN VDD VSS cml_buf_1
X5 A5 A5_N VBN VDD VSS cml_term_50
.ends cml_row
