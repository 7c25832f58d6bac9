* Arrays of abutted slices: each slice works beside itself and beside its mirror image

VDD vdd 0 {vdd}
VSS vss 0 0
BA a 0 v = v(vdd)
BAN a_n 0 v = v(vdd) * (1 - 0.38 / {vdd})

* One cml_bias_1 feeds the buffer arrays and a lone buffer on a ground of its
* own, whose static swing over its tail current gives the load resistance. The
* tail current of a buffer in an array is its own static swing over that.
XBIAS vbn vdd vss cml_bias_1
VTL tl 0 0
XLONE a a_n yl yl_n vbn vdd tl cml_buf_1
XB a a_n y1 y1_n a a_n y2 y2_n vbn vdd vss cml_buf_1_x2
XBM a a_n y3 y3_n a a_n y4 y4_n vbn vdd vss cml_buf_1_x2m

* Each bias array feeds one buffer on a ground of its own
XP vbp vdd vss cml_bias_1_x2
VTP tp 0 0
XQP a a_n qp qp_n vbp vdd tp cml_buf_1
XPM vbpm vdd vss cml_bias_1_x2m
VTPM tpm 0 0
XQPM a a_n qpm qpm_n vbpm vdd tpm cml_buf_1

* The converter arrays, each slice in the other logic state from its neighbour
VCTL ctl 0 dc 1
BP p 0 v = v(vdd) - 0.19 + 0.19 * v(ctl)
BPN p_n 0 v = v(vdd) - 0.19 - 0.19 * v(ctl)
XC p p_n c1 p_n p c2 vbn vdd vss cml_to_cmos_1_x2
XCM p p_n c3 p_n p c4 vbn vdd vss cml_to_cmos_1_x2m

* The CMOS-to-CML arrays, each slice in the other logic state from its neighbour
BD d 0 v = v(vdd) * (1 + v(ctl)) / 2
BDN d_n 0 v = v(vdd) * (1 - v(ctl)) / 2
XK d k1 k1_n d_n k2 k2_n vbn vdd vss cmos_to_cml_1_x2
XKM d k3 k3_n d_n k4 k4_n vbn vdd vss cmos_to_cml_1_x2m

* Each line of the termination arrays at its rated 8 mA
XT l1 l1_n l2 l2_n vbn vdd vss cml_term_50_x2
XTM l3 l3_n l4 l4_n vbn vdd vss cml_term_50_x2m
I1 l1 0 8m
I1N l1_n 0 8m
I2 l2 0 8m
I2N l2_n 0 8m
I3 l3 0 8m
I3N l3_n 0 8m
I4 l4 0 8m
I4N l4_n 0 8m

.control
set num_threads=1
op
let r_load = (v(yl) - v(yl_n)) / i(vtl)
echo load_ohm = $&r_load
let t1 = 1e6 * (v(y1) - v(y1_n)) / r_load
let t2 = 1e6 * (v(y2) - v(y2_n)) / r_load
let t3 = 1e6 * (v(y3) - v(y3_n)) / r_load
let t4 = 1e6 * (v(y4) - v(y4_n)) / r_load
let tp = 1e6 * i(vtp)
let tpm = 1e6 * i(vtpm)
echo tail_ua = $&t1
echo tail_ua = $&t2
echo tail_ua = $&t3
echo tail_ua = $&t4
echo tail_ua = $&tp
echo tail_ua = $&tpm
let o1 = (v(vdd) - v(l1)) / 8m
let o1n = (v(vdd) - v(l1_n)) / 8m
let o2 = (v(vdd) - v(l2)) / 8m
let o2n = (v(vdd) - v(l2_n)) / 8m
let o3 = (v(vdd) - v(l3)) / 8m
let o3n = (v(vdd) - v(l3_n)) / 8m
let o4 = (v(vdd) - v(l4)) / 8m
let o4n = (v(vdd) - v(l4_n)) / 8m
echo line_ohm = $&o1
echo line_ohm = $&o1n
echo line_ohm = $&o2
echo line_ohm = $&o2n
echo line_ohm = $&o3
echo line_ohm = $&o3n
echo line_ohm = $&o4
echo line_ohm = $&o4n

* Each converter output's distance from the rail of its state, at both input states
* (point 0: P low, so C1 and C3 low; point 1: P high)
dc vctl -1 1 2
let low = 100 * v(c1)[0] / v(vdd)[0]
let high = 100 * (v(vdd)[1] - v(c1)[1]) / v(vdd)[1]
echo rail_gap_pct = $&low
echo rail_gap_pct = $&high
let low = 100 * v(c2)[1] / v(vdd)[1]
let high = 100 * (v(vdd)[0] - v(c2)[0]) / v(vdd)[0]
echo rail_gap_pct = $&low
echo rail_gap_pct = $&high
let low = 100 * v(c3)[0] / v(vdd)[0]
let high = 100 * (v(vdd)[1] - v(c3)[1]) / v(vdd)[1]
echo rail_gap_pct = $&low
echo rail_gap_pct = $&high
let low = 100 * v(c4)[1] / v(vdd)[1]
let high = 100 * (v(vdd)[0] - v(c4)[0]) / v(vdd)[0]
echo rail_gap_pct = $&low
echo rail_gap_pct = $&high

* Each output's swing in the CMOS-to-CML arrays, from its levels at both input states
let sw = abs(v(k1)[1] - v(k1)[0])
echo to_cml_swing_v = $&sw
let sw = abs(v(k1_n)[1] - v(k1_n)[0])
echo to_cml_swing_v = $&sw
let sw = abs(v(k2)[1] - v(k2)[0])
echo to_cml_swing_v = $&sw
let sw = abs(v(k2_n)[1] - v(k2_n)[0])
echo to_cml_swing_v = $&sw
let sw = abs(v(k3)[1] - v(k3)[0])
echo to_cml_swing_v = $&sw
let sw = abs(v(k3_n)[1] - v(k3_n)[0])
echo to_cml_swing_v = $&sw
let sw = abs(v(k4)[1] - v(k4)[0])
echo to_cml_swing_v = $&sw
let sw = abs(v(k4_n)[1] - v(k4_n)[0])
echo to_cml_swing_v = $&sw
.endc
.end
