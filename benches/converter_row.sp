* cml_converter_row: the two converters and the buffer between them, fed from the bias end

* The row's supplies are labelled on its bias cell only, so with wire resistance extracted the
* whole row is fed from that end. The transmit converter drives the buffer, and the buffer
* drives the receive converter.
VDD vdd 0 {vdd}
VSS vss 0 0
VCTL ctl 0 dc 1
BD d 0 v = v(vdd) * v(ctl)
XROW d t t_n t t_n b b_n b b_n y vbn vdd vss cml_converter_row

* A lone buffer on the row's VBN, on a ground of its own, gives the load resistance: its static
* swing over its tail current. The row buffer's tail current is its own static swing over that.
BA a 0 v = v(vdd)
BAN a_n 0 v = v(vdd) * (1 - 0.38 / {vdd})
VTL tl 0 0
XLONE a a_n yl yl_n vbn vdd tl cml_buf_1

.control
set num_threads=1

* Both input states, A low (point 0) and A high (point 1)
dc vctl 0 1 1

* Swing of each output of the transmit converter and of the buffer
let sw = abs(v(t)[1] - v(t)[0])
echo to_cml_swing_v = $&sw
let sw = abs(v(t_n)[1] - v(t_n)[0])
echo to_cml_swing_v = $&sw
let sw = abs(v(b)[1] - v(b)[0])
echo swing_v = $&sw
let sw = abs(v(b_n)[1] - v(b_n)[0])
echo swing_v = $&sw

* Tail current of the buffer in both states
let r_load = (v(yl)[1] - v(yl_n)[1]) / i(vtl)[1]
echo load_ohm = $&r_load
let tail = 1e6 * abs(v(b)[0] - v(b_n)[0]) / r_load
echo tail_ua = $&tail
let tail = 1e6 * abs(v(b)[1] - v(b_n)[1]) / r_load
echo tail_ua = $&tail

* Distance of the receive converter's output from the rail of each state, in percent of VDD
let low = 100 * v(y)[0] / v(vdd)[0]
let high = 100 * (v(vdd)[1] - v(y)[1]) / v(vdd)[1]
echo rail_gap_pct = $&low
echo rail_gap_pct = $&high
.endc

.end
