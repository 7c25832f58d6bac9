* cml_bias_1 operating point and start-up

.include corner.inc
.include cml_buf_1.spice
.include cml_bias_1_sense.spice

.param in_swing=0.38

* Supply, held for the operating point and ramped from 0 in 100 ns for the transient
VDD vdd 0 dc {vdd} pwl(0 0 100n {vdd})
VSS vss 0 0

* Bias cell on a supply lead of its own, with the sources of XMN1, XMNS and XMNT on ports of their own
VBIAS vdd vdd_bias 0
VMN1 xmn1_s 0 0
VMNS xmns_s 0 0
VMNT xmnt_s 0 0
XBIAS vbn vdd_bias vss xmn1_s xmns_s xmnt_s cml_bias_1

* Buffer on its own ground, A high with the inputs following VDD
BA a 0 v = v(vdd)
BAN a_n 0 v = v(vdd) - in_swing * v(vdd) / {vdd}
VTAIL tail_gnd 0 0
XDUT a a_n y y_n vbn vdd tail_gnd cml_buf_1

.control
set num_threads=1
set rndseed=1
op

* Buffer
let tail_ua = i(vtail) * 1e6
let swing_v = v(y) - v(y_n)
let tail_node_v = v(xdut.tail)
echo figure tail_ua $&tail_ua
echo figure swing_v $&swing_v
echo figure tail_node_v $&tail_node_v

* Bias cell
let vbn_v = v(vbn)
let replica_t_v = v(xbias.t)
let t_offset_mv = (v(xbias.t) - v(xdut.tail)) * 1e3
let bias_supply_ua = i(vbias) * 1e6
let ref_ua = i(vmn1) * 1e6
echo figure vbn_v $&vbn_v
echo figure replica_t_v $&replica_t_v
echo figure t_offset_mv $&t_offset_mv
echo figure bias_supply_ua $&bias_supply_ua
echo figure ref_ua $&ref_ua

* Reference resistor and inversion of XMP2
let xr1_drop_v = v(vdd_bias) - v(xbias.sp)
let xr1_ohm = @n.xbias.xr1.nr1[r_dc]
let mp2_gm_id = @n.xbias.xmp2.nsg13_lv_pmos[gm] / i(vmn1)
echo figure xr1_drop_v $&xr1_drop_v
echo figure xr1_ohm $&xr1_ohm
echo figure mp2_gm_id $&mp2_gm_id

* Copy from XMN1 through XMNS to XMNT
let mirror_ua = i(vmns) * 1e6
let replica_ua = i(vmnt) * 1e6
let nb_v = v(xbias.nb)
let tr_v = v(xbias.tr)
let xmns_vdsat_v = @n.xbias.xmns.nsg13_lv_nmos[vdss]
echo figure mirror_ua $&mirror_ua
echo figure replica_ua $&replica_ua
echo figure nb_v $&nb_v
echo figure tr_v $&tr_v
echo figure xmns_vdsat_v $&xmns_vdsat_v

* Start-up from the supply ramp, to 90 % of the settled tail
let goal_ua = 0.9 * tail_ua
set goal = "$&goal_ua"
tran 0.1n 2u
let ramp_tail_ua = i(vtail) * 1e6
meas tran startup_s when ramp_tail_ua=$goal rise=1
let startup_ns = startup_s * 1e9
echo figure startup_ns $&startup_ns
.endc

.end
