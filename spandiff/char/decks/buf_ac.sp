* cml_buf_1 small-signal bandwidth at the input crossing

* spandiff.char includes the corner and the cells.

* Supplies
VDD vdd 0 {vdd}
VSS vss 0 0

* One bias cell feeds the VBN rail of every buffer
XBIAS vbn vdd vss cml_bias_1

* Inputs held at their crossing, with a small differential signal
VCTL ctl 0 dc 0 ac 1
BA a 0 v = {vdd} - 0.19 + 0.19 * v(ctl)
BAN a_n 0 v = {vdd} - 0.19 - 0.19 * v(ctl)

* Two driver stages, the cell under test and its load
X1 a a_n b b_n vbn vdd vss cml_buf_1
X2 b b_n c c_n vbn vdd vss cml_buf_1
XDUT c c_n y y_n vbn vdd vss cml_buf_1
X4 y y_n z z_n vbn vdd vss cml_buf_1
CB b 0 5f
CBN b_n 0 5f
CC c 0 5f
CCN c_n 0 5f
CY y 0 5f
CYN y_n 0 5f
CZ z 0 5f
CZN z_n 0 5f

.control
set num_threads=1
ac dec 100 1e8 1e12

* Gain of the cell under test alone, from its input pins to its output pins
let gain = abs((v(y) - v(y_n)) / (v(c) - v(c_n)))
let gain_low = gain[0]
let corner = gain_low / sqrt(2)
meas ac bandwidth_hz when gain=corner fall=1
echo dc_gain = $&gain_low
echo bandwidth_hz = $&bandwidth_hz
.endc

.end
