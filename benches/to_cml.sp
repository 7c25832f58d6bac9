* cmos_to_cml_1 delay, skew, swing, tail dip and input load, driven by sg13g2_buf_1

* Supplies; the converter under test and the kit buf_1 beside it have supplies of their own
VDD vdd 0 {vdd}
VSS vss 0 0
VDDT vddt 0 {vdd}
VDDK vddk 0 {vdd}

* One bias cell feeds the VBN rail of every CML cell
XBIAS vbn vdd vss cml_bias_1

* A 1 GHz square wave, shaped by one sg13g2_buf_1 and driven into the converter by a second
VCTL ctl 0 dc 0 pulse(0 1 0 50p 50p 450p 1n)
BIN in 0 v = {vdd} * v(ctl)
XB1 i1 in vdd vss sg13g2_buf_1
XB2 a i1 vdd vss sg13g2_buf_1

* The converter under test drives one cml_buf_1 plus 5 fF on each output
XDUT a y y_n vbn vddt vss cmos_to_cml_1
XL y y_n z z_n vbn vdd vss cml_buf_1
CY y 0 5f
CYN y_n 0 5f
CZ z 0 5f
CZN z_n 0 5f

* Tail current of the output stage: a copy of its 16-finger tail XM10, whose drain follows the
* tail node and whose gate follows VBN through B sources, so that neither net is loaded. The
* current is read at the copy's source, with its bulk apart, which leaves out the current that
* charges its drain as the tail node moves.
BTD td 0 v = v(xdut.tail)
BTG tg 0 v = v(vbn)
VTS ts 0 0
VTB tb 0 0
XTAIL td tg ts tb sg13_lv_nmos w=43.52u l=0.13u ng=16 m=1

* A kit buf_1 on its own supply, driven as the converter and loaded by one sg13g2_buf_1 input
* plus 5 fF
XBK ak i1 vdd vss sg13g2_buf_1
XK k ak vddk vss sg13g2_buf_1
CK k 0 5f
XKL kl k vdd vss sg13g2_buf_1

* Input capacitance, as charge over swing along a 2 ns ramp, of a second converter loaded as
* the first and of the A pin of a kit buf_1 loaded by 5 fF
* Ramp after the measured edges. The second converter's tails kick VBN as it switches, and a
* ramp during the measured edges deepened the tail dip and lengthened the skew of the converter
* under test.
VRC rc 0 pwl(0 0 4n 0 6n {vdd})
VRK rk 0 pwl(0 0 4n 0 6n {vdd})
XCIN rc cy cy_n vbn vdd vss cmos_to_cml_1
XCL cy cy_n cz cz_n vbn vdd vss cml_buf_1
CCY cy 0 5f
CCYN cy_n 0 5f
XCK ck rk vdd vss sg13g2_buf_1
CCK ck 0 5f

.control
set num_threads=1

* DC levels with A low (0) and high (1), with Y following A
dc vctl 0 1 1
let swing_y = v(y)[1] - v(y)[0]
let swing_y_n = v(y_n)[0] - v(y_n)[1]
let cm_y = (v(y)[0] + v(y)[1]) / 2
let cm_y_n = (v(y_n)[0] + v(y_n)[1]) / 2
let tail_low = i(vts)[0]
let tail_high = i(vts)[1]
* Keep the levels as variables, which the transient's plot still reads
set cm_y = $&cm_y
set cm_y_n = $&cm_y_n
set tail_low = $&tail_low
set tail_high = $&tail_high
echo swing_v = $&swing_y
echo swing_v = $&swing_y_n
let tail_low_ua = tail_low * 1e6
let tail_high_ua = tail_high * 1e6
echo tail_low_ua = $&tail_low_ua
echo tail_high_ua = $&tail_high_ua
* Each output's drop below VDD when high, and its common mode
let drop_y = v(vdd)[1] - v(y)[1]
let drop_y_n = v(vdd)[0] - v(y_n)[0]
echo high_drop_v = $&drop_y
echo high_drop_v = $&drop_y_n
echo cm_v = $&cm_y
echo cm_v = $&cm_y_n

* Six periods; the third rising and falling input edges are measured, and the ramps run in the
* last two
tran 0.5p 6.2n
let mid = 0.5 * v(vdd)
let vout = v(y) - v(y_n)

* Delay from the half-supply crossing of A to the differential crossing of the outputs
meas tran a_up when v(a)=mid rise=3
meas tran a_down when v(a)=mid fall=3
meas tran out_up when vout=0 rise=3
meas tran out_down when vout=0 fall=3
let delay_rise = (out_up - a_up) * 1e12
let delay_fall = (out_down - a_down) * 1e12
echo delay_ps = $&delay_rise
echo delay_ps = $&delay_fall
echo delay_rise_ps = $&delay_rise
echo delay_fall_ps = $&delay_fall

* Skew: at each edge, the time between Y and Y_N crossing their own common modes
meas tran y_up when v(y)=$cm_y rise=3
meas tran y_n_down when v(y_n)=$cm_y_n fall=3
meas tran y_down when v(y)=$cm_y fall=3
meas tran y_n_up when v(y_n)=$cm_y_n rise=3
let skew_rise = abs(y_up - y_n_down) * 1e12
let skew_fall = abs(y_down - y_n_up) * 1e12
echo skew_ps = $&skew_rise
echo skew_ps = $&skew_fall
echo skew_rise_ps = $&skew_rise
echo skew_fall_ps = $&skew_fall

* Tail dip: the least tail current from each input edge to the next, over the DC tail current
* of the state before the edge
meas tran a_next when v(a)=mid rise=4
meas tran tail_min_rise min i(vts) from=$&a_up to=$&a_down
meas tran tail_min_fall min i(vts) from=$&a_down to=$&a_next
let dip_rise = tail_min_rise / $tail_low
let dip_fall = tail_min_fall / $tail_high
echo tail_dip = $&dip_rise
echo tail_dip = $&dip_fall
echo tail_dip_rise = $&dip_rise
echo tail_dip_fall = $&dip_fall

* Supply current of the converter and of the kit buf_1, averaged over two whole periods
meas tran i_avg avg i(vddt) from=2n to=4n
meas tran k_avg avg i(vddk) from=2n to=4n
let supply = -i_avg * 1e6
let kit_supply = -k_avg * 1e6
echo supply_ua = $&supply
echo kit_supply_ua = $&kit_supply

* Delay of the kit buf_1 into one sg13g2_buf_1 input plus 5 fF
meas tran ak_up when v(ak)=mid rise=3
meas tran ak_down when v(ak)=mid fall=3
meas tran k_up when v(k)=mid rise=3
meas tran k_down when v(k)=mid fall=3
let kit_rise = (k_up - ak_up) * 1e12
let kit_fall = (k_down - ak_down) * 1e12
echo kit_delay_rise_ps = $&kit_rise
echo kit_delay_fall_ps = $&kit_fall

* Input capacitance: the charge that each ramp source delivers from before to after its ramp
meas tran q_dut integ i(vrc) from=3.9n to=6.2n
meas tran q_kit integ i(vrk) from=3.9n to=6.2n
let cin = -q_dut / v(vdd)[0] * 1e15
let kit_cin = -q_kit / v(vdd)[0] * 1e15
let cin_ratio = q_dut / q_kit
echo cin_ff = $&cin
echo kit_cin_ff = $&kit_cin
echo cin_ratio = $&cin_ratio

wrdata waveform.txt v(a) v(y) v(y_n) i(vts) v(xdut.tail) v(vbn) v(ak) v(k) i(vddt) i(vddk)
.endc

.end
