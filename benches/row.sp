* cml_row rail budget: the tail current of the buffer at the far end of a row fed from one end

* The row's supplies are labelled on its bias cell only, so with wire resistance
* extracted the whole row is fed from that end. Every buffer of the row has its
* inputs held in one state, and the termination's lines are left open, since it
* takes its line current from a feed of its own.
VDD vdd 0 {vdd}
VSS vss 0 0
BA a 0 v = v(vdd)
BAN a_n 0 v = v(vdd) * (1 - 0.38 / {vdd})
XROW a a_n y2 y2_n a a_n y3 y3_n a a_n y4 y4_n t5 t5_n vbn vdd vss cml_row

* A lone buffer on the same VBN, on a ground of its own, gives the load
* resistance: its static swing over its tail current. A buffer's tail current
* in the row is then its own static swing over that resistance.
VTL tl 0 0
XLONE a a_n yl yl_n vbn vdd tl cml_buf_1

* VBN can be forced, to count each buffer at the 460 uA limit of its tail
VFORCE vforce 0 dc 0.5
RFORCE vbn vforce 1e12

.control
set num_threads=1

* With the row's own bias cell
op
let r_load = (v(yl) - v(yl_n)) / i(vtl)
let near_ua = 1e6 * (v(y2) - v(y2_n)) / r_load
let far_ua = 1e6 * (v(y4) - v(y4_n)) / r_load
let lone_ua = 1e6 * i(vtl)
let drop_pct = 100 * (near_ua - far_ua) / near_ua
echo load_ohm = $&r_load
echo lone_tail_ua = $&lone_ua
echo near_tail_ua = $&near_ua
echo far_tail_ua = $&far_ua
echo tail_drop_pct = $&drop_pct

* With VBN forced until the buffer next to the bias cell carries 460 uA
alter rforce = 1e-3
dc vforce 0.44 0.60 0.5m
let r_sweep = (v(yl) - v(yl_n)) / i(vtl)
let near_sweep = 1e6 * (v(y2) - v(y2_n)) / r_sweep
let far_sweep = 1e6 * (v(y4) - v(y4_n)) / r_sweep
meas dc vbn_limit when near_sweep = 460
meas dc far_limit find far_sweep at = vbn_limit
let drop_limit = 100 * (460 - far_limit) / 460
echo far_tail_at_limit_ua = $&far_limit
echo tail_drop_at_limit_pct = $&drop_limit
.endc
.end
