* cml_term_50 line resistance to VDD

* Each line draws its rated 8 mA through its resistor from VDD. VBN only passes
* through the cell and is held at the bias cell's level.
VDD vdd 0 {vdd}
VSS vss 0 0
VBN vbn 0 0.49
IA a 0 8m
IAN a_n 0 8m
XDUT a a_n vbn vdd vss cml_term_50

.control
set num_threads=1
op
* DC resistance of each line, printed once for each, and their mismatch
let ohm_a = (v(vdd) - v(a)) / 8m
let ohm_an = (v(vdd) - v(a_n)) / 8m
let match = 100 * abs(ohm_a - ohm_an) / ((ohm_a + ohm_an) / 2)
echo line_ohm = $&ohm_a
echo line_ohm = $&ohm_an
echo mismatch_pct = $&match
.endc
.end
