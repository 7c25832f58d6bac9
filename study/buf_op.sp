* cml_buf_1 operating point

.include corner.inc
.include cml_buf_1.spice
.include cml_bias_1_sense.spice

.param in_swing=0.38

* Supplies and inputs
VDD vdd 0 {vdd}
VSS vss 0 0
VA a 0 {vdd}
VAN a_n 0 {vdd-in_swing}
VX x 0 {vdd-in_swing/2}

* Bias cell, with the source of XMNT on a port of its own
VMNT xmnt_s 0 0
XBIAS vbn vdd vss xmnt_s cml_bias_1

* Buffers, each on its own ground
VTAIL tail_gnd 0 0
VCROSS cross_gnd 0 0
XDUT a a_n y y_n vbn vdd tail_gnd cml_buf_1
XCROSS x x y_x y_n_x vbn vdd cross_gnd cml_buf_1

.control
set num_threads=1
set rndseed=1
op

* Static levels
let tail_ua = i(vtail) * 1e6
let swing_v = v(vdd) - v(y_n)
let high_drop_v = v(vdd) - v(y)
let out_cm_v = (v(y) + v(y_n)) / 2
let tail_vds_v = v(xdut.tail)
let tail_vdsat_v = @n.xdut.xm3.nsg13_lv_nmos[vdss]
let pair_vgs_v = @n.xdut.xm1.nsg13_lv_nmos[vgs]
let vbn_v = v(vbn)
let load_ohm = @n.xdut.xr1.nr1[r_dc]
echo figure tail_ua $&tail_ua
echo figure swing_v $&swing_v
echo figure high_drop_v $&high_drop_v
echo figure out_cm_v $&out_cm_v
echo figure tail_vds_v $&tail_vds_v
echo figure tail_vdsat_v $&tail_vdsat_v
echo figure pair_vgs_v $&pair_vgs_v
echo figure vbn_v $&vbn_v
echo figure load_ohm $&load_ohm

* Inputs at the crossing
let cross_tail_ua = i(vcross) * 1e6
let cross_out_cm_v = (v(y_x) + v(y_n_x)) / 2
let cross_tail_vds_v = v(xcross.tail)
let cross_tail_vdsat_v = @n.xcross.xm3.nsg13_lv_nmos[vdss]
let cross_pair_vgs_v = @n.xcross.xm1.nsg13_lv_nmos[vgs]
echo figure cross_tail_ua $&cross_tail_ua
echo figure cross_out_cm_v $&cross_out_cm_v
echo figure cross_tail_vds_v $&cross_tail_vds_v
echo figure cross_tail_vdsat_v $&cross_tail_vdsat_v
echo figure cross_pair_vgs_v $&cross_pair_vgs_v

* Replica tail
let replica_ua = i(vmnt) * 1e6
let replica_vds_v = v(xbias.t)
let tail_w = @n.xdut.xm3.nsg13_lv_nmos[w]
let tail_nf = @n.xdut.xm3.nsg13_lv_nmos[nf]
let replica_w = @n.xbias.xmnt.nsg13_lv_nmos[w]
let replica_nf = @n.xbias.xmnt.nsg13_lv_nmos[nf]
let width_ratio = tail_w / replica_w
let finger_ratio = (tail_w / tail_nf) / (replica_w / replica_nf)
let length_ratio = @n.xdut.xm3.nsg13_lv_nmos[l] / @n.xbias.xmnt.nsg13_lv_nmos[l]
echo figure replica_ua $&replica_ua
echo figure replica_vds_v $&replica_vds_v
echo figure width_ratio $&width_ratio
echo figure finger_ratio $&finger_ratio
echo figure length_ratio $&length_ratio
.endc

.end
