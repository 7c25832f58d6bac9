* cml_term_50
* Termination of a CML line pair: one rppd of about 49.9 Ohm from each of A and
* A_N to VDD at the typical corner, 54.4 Ohm at the slow corner and 45.7 Ohm at
* the fast one, so that the slow and the fast corner keep 0.6 to 0.7 Ohm inside
* 45 to 55 Ohm.
* Each line carries 8 mA at a 400 mV single-ended swing, so the resistor is
* 9.5 um wide (1.2 mA/um of rppd) and each head holds 28 contacts (0.3 mA
* each). VBN and VSS only pass through.
*@ current A 8m
*@ current A_N 8m
.subckt cml_term_50 A A_N VBN VDD VSS
*.PININFO A:I A_N:I VBN:B VDD:B VSS:B
XR1 VDD A VDD rppd w=9.5u l=1.555u m=1 b=0
XR2 VDD A_N VDD rppd w=9.5u l=1.555u m=1 b=0
.ends cml_term_50
