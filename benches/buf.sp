* cml_buf_1 swing, tail current and delay

* Supplies
VDD vdd 0 {vdd}
VSS vss 0 0
VDDT vddt 0 {vdd}
VSST vsst 0 0

* One bias cell feeds the VBN rail of every buffer
XBIAS vbn vdd vss cml_bias_1

* One rising and one falling input edge, 0.38 V differential at CML levels
VCTL ctl 0 dc -1 pulse(-1 1 200p 30p 30p 970p 2n)
BA a 0 v = {vdd} - 0.19 + 0.19 * v(ctl)
BAN a_n 0 v = {vdd} - 0.19 - 0.19 * v(ctl)

* Two driver stages, the cell under test and its load
X1 a a_n b b_n vbn vdd vss cml_buf_1
X2 b b_n c c_n vbn vdd vss cml_buf_1
XDUT c c_n y y_n vbn vddt vsst cml_buf_1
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

* DC levels at both input states (0 and 1), with Y following A
dc vctl -1 1 2
let swing_y = v(y)[1] - v(y)[0]
let swing_y_n = v(y_n)[0] - v(y_n)[1]
let tail_0 = i(vsst)[0] * 1e6
let tail_1 = i(vsst)[1] * 1e6
let drop_y = v(vddt)[1] - v(y)[1]
let drop_y_n = v(vddt)[0] - v(y_n)[0]
let supply_0 = -i(vddt)[0] * 1e6
let supply_1 = -i(vddt)[1] * 1e6
echo swing_v = $&swing_y
echo swing_v = $&swing_y_n
echo high_drop_v = $&drop_y
echo high_drop_v = $&drop_y_n
echo tail_ua = $&tail_0
echo tail_ua = $&tail_1
echo supply_ua = $&supply_0
echo supply_ua = $&supply_1

* Delay from input to output differential crossing, each edge judged
tran 1p 2.4n
let vin = v(c) - v(c_n)
let vout = v(y) - v(y_n)
meas tran rise_s trig vin val=0 rise=1 targ vout val=0 rise=1
meas tran fall_s trig vin val=0 fall=1 targ vout val=0 fall=1
let delay_rise = rise_s * 1e12
let delay_fall = fall_s * 1e12
echo delay_ps = $&delay_rise
echo delay_ps = $&delay_fall
echo delay_rise_ps = $&delay_rise
echo delay_fall_ps = $&delay_fall
wrdata waveform.txt v(c) v(c_n) v(y) v(y_n)
.endc

.end
