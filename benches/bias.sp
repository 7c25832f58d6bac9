* cml_bias_1 tail current and start-up time

* Supply, held for the operating point and ramped from 0 in 100 ns for the transient
VDD vdd 0 dc {vdd} pwl(0 0 100n {vdd})
VSS vss 0 0

* One bias cell feeding four buffers, each on its own ground to measure its tail
XBIAS vbn vdd vss cml_bias_1
BA a 0 v = v(vdd)
BAN a_n 0 v = v(vdd) * (1 - 0.38 / {vdd})
VT1 t1 0 0
VT2 t2 0 0
VT3 t3 0 0
VT4 t4 0 0
X1 a a_n y1 y1_n vbn vdd t1 cml_buf_1
X2 a a_n y2 y2_n vbn vdd t2 cml_buf_1
X3 a a_n y3 y3_n vbn vdd t3 cml_buf_1
X4 a a_n y4 y4_n vbn vdd t4 cml_buf_1

.control
set num_threads=1

* Settled tail currents and the bias cell's supply current
op
let tail1 = i(vt1) * 1e6
let tail2 = i(vt2) * 1e6
let tail3 = i(vt3) * 1e6
let tail4 = i(vt4) * 1e6
let bias_supply = (-i(vdd) - i(vt1) - i(vt2) - i(vt3) - i(vt4)) * 1e6
let vbn_op = v(vbn)
echo tail_ua = $&tail1
echo tail_ua = $&tail2
echo tail_ua = $&tail3
echo tail_ua = $&tail4
echo bias_supply_ua = $&bias_supply
echo vbn_v = $&vbn_op
let goal1_ua = 0.9 * tail1
set goal1 = "$&goal1_ua"
let goal2_ua = 0.9 * tail2
set goal2 = "$&goal2_ua"
let goal3_ua = 0.9 * tail3
set goal3 = "$&goal3_ua"
let goal4_ua = 0.9 * tail4
set goal4 = "$&goal4_ua"

* Start-up from a 100 ns supply ramp, to 90 % of each settled tail
tran 0.5n 1u
let i1 = i(vt1) * 1e6
let i2 = i(vt2) * 1e6
let i3 = i(vt3) * 1e6
let i4 = i(vt4) * 1e6
meas tran start1_s when i1=$goal1 rise=1
meas tran start2_s when i2=$goal2 rise=1
meas tran start3_s when i3=$goal3 rise=1
meas tran start4_s when i4=$goal4 rise=1
let start1 = start1_s * 1e9
let start2 = start2_s * 1e9
let start3 = start3_s * 1e9
let start4 = start4_s * 1e9
echo startup_ns = $&start1
echo startup_ns = $&start2
echo startup_ns = $&start3
echo startup_ns = $&start4
wrdata waveform.txt v(vdd) v(vbn) i1 i2 i3 i4
.endc

.end
