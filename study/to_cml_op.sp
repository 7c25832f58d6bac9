* cmos_to_cml_1 operating point and input edges

* Supplies and input levels
VDD vdd 0 {vdd}
VSS vss 0 0
VHI hi 0 {vdd}
VLO lo 0 0

* Bias cell of the static converters
XBIAS vbn vdd vss cml_bias_1

* Converters at static inputs, each on its own supply, with the sources of XM7, XM10 and XM11 on
* grounds of their own
VDDHIGH vdd_high 0 {vdd}
VDDLOW vdd_low 0 {vdd}
VPHIGH ptail_high 0 0
VTHIGH tail_high 0 0
VRHIGH ref_high 0 0
VPLOW ptail_low 0 0
VTLOW tail_low 0 0
VRLOW ref_low 0 0
XHIGH hi y_high y_n_high vbn vdd_high vss ptail_high tail_high ref_high cmos_to_cml_1
XLOW lo y_low y_n_low vbn vdd_low vss ptail_low tail_low ref_low cmos_to_cml_1

* Converter at 1 GHz on a bias cell of its own, driven and loaded as in the to_cml bench
XBIASEDGE vbn_edge vdd vss cml_bias_1
VCTL ctl 0 dc 0 pulse(0 1 0 50p 50p 450p 1n)
BIN in 0 v = {vdd} * v(ctl)
XB1 i1 in vdd vss sg13g2_buf_1
XB2 a i1 vdd vss sg13g2_buf_1
XEDGE a y y_n vbn_edge vdd vss vss vss vss cmos_to_cml_1
XL y y_n z z_n vbn_edge vdd vss cml_buf_1
CY y 0 5f
CYN y_n 0 5f
CZ z 0 5f
CZN z_n 0 5f

* Hold a second converter idle on the same VBN, loaded as the first, as the bench does. The tails
* kick VBN at each edge by an amount that depends on the gate capacitance on VBN.
XIDLE lo iy iy_n vbn_edge vdd vss vss vss vss cmos_to_cml_1
XIDLEL iy iy_n iz iz_n vbn_edge vdd vss cml_buf_1
CIY iy 0 5f
CIYN iy_n 0 5f
CIZ iz 0 5f
CIZN iz_n 0 5f

.control
set num_threads=1
set rndseed=1
save all @n.xedge.xm7.nsg13_lv_nmos[ids] @n.xedge.xm10.nsg13_lv_nmos[ids]
op

* A high
let high_ptail_ua = i(vphigh) * 1e6
let high_ptail_vds_v = v(xhigh.ptail)
let high_ptail_vdsat_v = @n.xhigh.xm7.nsg13_lv_nmos[vdss]
let high_tail_ua = i(vthigh) * 1e6
let high_tail_vds_v = v(xhigh.tail)
let high_tail_vdsat_v = @n.xhigh.xm10.nsg13_lv_nmos[vdss]
let high_ref_ua = i(vrhigh) * 1e6
let high_ref_vds_v = v(xhigh.r)
let high_ref_vdsat_v = @n.xhigh.xm11.nsg13_lv_nmos[vdss]
let high_xm5_ua = @n.xhigh.xm5.nsg13_lv_nmos[ids] * 1e6
let high_xm6_ua = @n.xhigh.xm6.nsg13_lv_nmos[ids] * 1e6
let high_xm5_vgt_v = @n.xhigh.xm5.nsg13_lv_nmos[vgt]
let high_xm6_vgt_v = @n.xhigh.xm6.nsg13_lv_nmos[vgt]
let high_supply_ua = -i(vddhigh) * 1e6
let high_p_n_v = v(xhigh.p_n)
let high_p_v = v(xhigh.p)
let high_y_n_v = v(y_n_high)
let high_y_v = v(y_high)
echo high_ptail_ua = $&high_ptail_ua
echo high_ptail_vds_v = $&high_ptail_vds_v
echo high_ptail_vdsat_v = $&high_ptail_vdsat_v
echo high_tail_ua = $&high_tail_ua
echo high_tail_vds_v = $&high_tail_vds_v
echo high_tail_vdsat_v = $&high_tail_vdsat_v
echo high_ref_ua = $&high_ref_ua
echo high_ref_vds_v = $&high_ref_vds_v
echo high_ref_vdsat_v = $&high_ref_vdsat_v
echo high_xm5_ua = $&high_xm5_ua
echo high_xm6_ua = $&high_xm6_ua
echo high_xm5_vgt_v = $&high_xm5_vgt_v
echo high_xm6_vgt_v = $&high_xm6_vgt_v
echo high_supply_ua = $&high_supply_ua
echo high_p_n_v = $&high_p_n_v
echo high_p_v = $&high_p_v
echo high_y_n_v = $&high_y_n_v
echo high_y_v = $&high_y_v

* A low
let low_ptail_ua = i(vplow) * 1e6
let low_ptail_vds_v = v(xlow.ptail)
let low_ptail_vdsat_v = @n.xlow.xm7.nsg13_lv_nmos[vdss]
let low_tail_ua = i(vtlow) * 1e6
let low_tail_vds_v = v(xlow.tail)
let low_tail_vdsat_v = @n.xlow.xm10.nsg13_lv_nmos[vdss]
let low_ref_ua = i(vrlow) * 1e6
let low_ref_vds_v = v(xlow.r)
let low_ref_vdsat_v = @n.xlow.xm11.nsg13_lv_nmos[vdss]
let low_xm5_ua = @n.xlow.xm5.nsg13_lv_nmos[ids] * 1e6
let low_xm6_ua = @n.xlow.xm6.nsg13_lv_nmos[ids] * 1e6
let low_xm5_vgt_v = @n.xlow.xm5.nsg13_lv_nmos[vgt]
let low_xm6_vgt_v = @n.xlow.xm6.nsg13_lv_nmos[vgt]
let low_supply_ua = -i(vddlow) * 1e6
let low_p_n_v = v(xlow.p_n)
let low_p_v = v(xlow.p)
let low_y_n_v = v(y_n_low)
let low_y_v = v(y_low)
echo low_ptail_ua = $&low_ptail_ua
echo low_ptail_vds_v = $&low_ptail_vds_v
echo low_ptail_vdsat_v = $&low_ptail_vdsat_v
echo low_tail_ua = $&low_tail_ua
echo low_tail_vds_v = $&low_tail_vds_v
echo low_tail_vdsat_v = $&low_tail_vdsat_v
echo low_ref_ua = $&low_ref_ua
echo low_ref_vds_v = $&low_ref_vds_v
echo low_ref_vdsat_v = $&low_ref_vdsat_v
echo low_xm5_ua = $&low_xm5_ua
echo low_xm6_ua = $&low_xm6_ua
echo low_xm5_vgt_v = $&low_xm5_vgt_v
echo low_xm6_vgt_v = $&low_xm6_vgt_v
echo low_supply_ua = $&low_supply_ua
echo low_p_n_v = $&low_p_n_v
echo low_p_v = $&low_p_v
echo low_y_n_v = $&low_y_n_v
echo low_y_v = $&low_y_v

* VBN
let vbn_v = v(vbn)
echo vbn_v = $&vbn_v

* Four periods. Each window runs from one control edge to the next, so that it holds one input
* edge of A and begins in the settled state before it: the third rising edge from 2 ns and the
* third falling edge from 2.5 ns.
tran 0.5p 4n
let pdiff = v(xedge.p) - v(xedge.p_n)
let pcm = (v(xedge.p) + v(xedge.p_n)) / 2
let ocm = (v(y) + v(y_n)) / 2
let ptail_ids = @n.xedge.xm7.nsg13_lv_nmos[ids]
let tail_ids = @n.xedge.xm10.nsg13_lv_nmos[ids]

* Rising edge of A
meas tran pc_time_r when pdiff=0 rise=1 from=2n to=2.5n
meas tran pc_r find pcm at=$&pc_time_r
meas tran pt_set_r find ptail_ids at=2n
meas tran pt_min_r min ptail_ids from=2n to=2.5n
meas tran t_set_r find tail_ids at=2n
meas tran t_min_r min tail_ids from=2n to=2.5n
meas tran cm_min_r min ocm from=2n to=2.5n
meas tran cm_max_r max ocm from=2n to=2.5n
meas tran r_min_r min v(xedge.r) from=2n to=2.5n
meas tran r_max_r max v(xedge.r) from=2n to=2.5n
let rise_p_cross_v = pc_r
let rise_ptail_settled_ua = pt_set_r * 1e6
let rise_ptail_least_ua = pt_min_r * 1e6
let rise_tail_settled_ua = t_set_r * 1e6
let rise_tail_least_ua = t_min_r * 1e6
let rise_cm_least_v = cm_min_r
let rise_cm_greatest_v = cm_max_r
let rise_r_least_v = r_min_r
let rise_r_greatest_v = r_max_r
echo rise_p_cross_v = $&rise_p_cross_v
echo rise_ptail_settled_ua = $&rise_ptail_settled_ua
echo rise_ptail_least_ua = $&rise_ptail_least_ua
echo rise_tail_settled_ua = $&rise_tail_settled_ua
echo rise_tail_least_ua = $&rise_tail_least_ua
echo rise_cm_least_v = $&rise_cm_least_v
echo rise_cm_greatest_v = $&rise_cm_greatest_v
echo rise_r_least_v = $&rise_r_least_v
echo rise_r_greatest_v = $&rise_r_greatest_v

* Falling edge of A
meas tran pc_time_f when pdiff=0 fall=1 from=2.5n to=3n
meas tran pc_f find pcm at=$&pc_time_f
meas tran pt_set_f find ptail_ids at=2.5n
meas tran pt_min_f min ptail_ids from=2.5n to=3n
meas tran t_set_f find tail_ids at=2.5n
meas tran t_min_f min tail_ids from=2.5n to=3n
meas tran cm_min_f min ocm from=2.5n to=3n
meas tran cm_max_f max ocm from=2.5n to=3n
meas tran r_min_f min v(xedge.r) from=2.5n to=3n
meas tran r_max_f max v(xedge.r) from=2.5n to=3n
let fall_p_cross_v = pc_f
let fall_ptail_settled_ua = pt_set_f * 1e6
let fall_ptail_least_ua = pt_min_f * 1e6
let fall_tail_settled_ua = t_set_f * 1e6
let fall_tail_least_ua = t_min_f * 1e6
let fall_cm_least_v = cm_min_f
let fall_cm_greatest_v = cm_max_f
let fall_r_least_v = r_min_f
let fall_r_greatest_v = r_max_f
echo fall_p_cross_v = $&fall_p_cross_v
echo fall_ptail_settled_ua = $&fall_ptail_settled_ua
echo fall_ptail_least_ua = $&fall_ptail_least_ua
echo fall_tail_settled_ua = $&fall_tail_settled_ua
echo fall_tail_least_ua = $&fall_tail_least_ua
echo fall_cm_least_v = $&fall_cm_least_v
echo fall_cm_greatest_v = $&fall_cm_greatest_v
echo fall_r_least_v = $&fall_r_least_v
echo fall_r_greatest_v = $&fall_r_greatest_v

wrdata waveform.txt v(a) v(xedge.r) v(xedge.p) v(xedge.p_n) v(y) v(y_n) ptail_ids tail_ids
.endc

.end
