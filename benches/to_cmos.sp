* cml_to_cmos_1 delay, duty cycle, supply current and output slew at 1 GHz

* Supplies; the converter under delay test has a supply of its own
VDD vdd 0 {vdd}
VSS vss 0 0
VDDT vddt 0 {vdd}

* One bias cell feeds the VBN rail of every CML cell
XBIAS vbn vdd vss cml_bias_1

* A 1 GHz square wave at CML levels, 0.38 V differential, through two cml_buf_1 stages
VCTL ctl 0 dc -1 pulse(-1 1 0 30p 30p 470p 1n)
BA a 0 v = {vdd} - 0.19 + 0.19 * v(ctl)
BAN a_n 0 v = {vdd} - 0.19 - 0.19 * v(ctl)
X1 a a_n b b_n vbn vdd vss cml_buf_1
X2 b b_n c c_n vbn vdd vss cml_buf_1
X2S b b_n s s_n vbn vdd vss cml_buf_1
CB b 0 5f
CBN b_n 0 5f
CC c 0 5f
CCN c_n 0 5f
CS s 0 5f
CSN s_n 0 5f

* The converter under delay test drives one sg13g2_buf_1 input plus 5 fF; that buf_1 is the
* reference driver, which drives four sg13g2_buf_1 inputs plus 5 fF
XDUT c c_n y vbn vddt vss cml_to_cmos_1
CY y 0 5f
XREF r y vdd vss sg13g2_buf_1
CR r 0 5f
XR1 r1 r vdd vss sg13g2_buf_1
XR2 r2 r vdd vss sg13g2_buf_1
XR3 r3 r vdd vss sg13g2_buf_1
XR4 r4 r vdd vss sg13g2_buf_1

* A kit buf_1 on a supply of its own, driven by one of those four and loaded as the converter
* under delay test: one sg13g2_buf_1 input plus 5 fF
VDDK vddk 0 {vdd}
XK k r1 vddk vss sg13g2_buf_1
CK k 0 5f
XKL kl k vdd vss sg13g2_buf_1

* The converter under slew test drives the same four sg13g2_buf_1 inputs plus 5 fF
XSLEW s s_n z vbn vdd vss cml_to_cmos_1
CZ z 0 5f
XZ1 z1 z vdd vss sg13g2_buf_1
XZ2 z2 z vdd vss sg13g2_buf_1
XZ3 z3 z vdd vss sg13g2_buf_1
XZ4 z4 z vdd vss sg13g2_buf_1

.control
set num_threads=1
* Five periods; the fourth rising and falling edges are measured
tran 1p 5n
let lo = 0.1 * v(vdd)
let mid = 0.5 * v(vdd)
let hi = 0.9 * v(vdd)
let vin = v(c) - v(c_n)
* Delay from the input's differential crossing to the output's half-supply crossing, each edge
meas tran in_up when vin=0 rise=4
meas tran in_down when vin=0 fall=4
meas tran y_up when v(y)=mid rise=4
meas tran y_down when v(y)=mid fall=4
meas tran y_next when v(y)=mid rise=5
let delay_rise = (y_up - in_up) * 1e12
let delay_fall = (y_down - in_down) * 1e12
echo delay_ps = $&delay_rise
echo delay_ps = $&delay_fall
echo delay_rise_ps = $&delay_rise
echo delay_fall_ps = $&delay_fall
* Duty cycle: the time from a rising to the next falling half-supply crossing, over the period
let duty = 100 * (y_down - y_up) / (y_next - y_up)
echo duty_pct = $&duty
* Supply current of the converter under delay test, averaged over two whole periods
meas tran i_avg avg i(vddt) from=3n to=5n
let supply = -i_avg * 1e6
echo supply_ua = $&supply
* The same figures of the kit buf_1 into the same load
meas tran r1_up when v(r1)=mid rise=4
meas tran r1_down when v(r1)=mid fall=4
meas tran k_up when v(k)=mid rise=4
meas tran k_down when v(k)=mid fall=4
let kit_rise = (k_up - r1_up) * 1e12
let kit_fall = (k_down - r1_down) * 1e12
echo kit_delay_rise_ps = $&kit_rise
echo kit_delay_fall_ps = $&kit_fall
meas tran k_avg avg i(vddk) from=3n to=5n
let kit_supply = -k_avg * 1e6
echo kit_supply_ua = $&kit_supply
* 10-90 % slews into four buf_1 inputs plus 5 fF, of the converter and of buf_1
meas tran z_r10 when v(z)=lo rise=4
meas tran z_r90 when v(z)=hi rise=4
meas tran z_f90 when v(z)=hi fall=4
meas tran z_f10 when v(z)=lo fall=4
meas tran r_r10 when v(r)=lo rise=4
meas tran r_r90 when v(r)=hi rise=4
meas tran r_f90 when v(r)=hi fall=4
meas tran r_f10 when v(r)=lo fall=4
let slew_rise = (z_r90 - z_r10) * 1e12
let slew_fall = (z_f10 - z_f90) * 1e12
let ref_rise = (r_r90 - r_r10) * 1e12
let ref_fall = (r_f10 - r_f90) * 1e12
let ratio_rise = slew_rise / ref_rise
let ratio_fall = slew_fall / ref_fall
echo slew_ratio = $&ratio_rise
echo slew_ratio = $&ratio_fall
echo slew_rise_ps = $&slew_rise
echo slew_fall_ps = $&slew_fall
echo ref_rise_ps = $&ref_rise
echo ref_fall_ps = $&ref_fall
wrdata waveform.txt v(c) v(c_n) v(y) v(z) v(r) i(vddt) v(r1) v(k)
.endc

.end
