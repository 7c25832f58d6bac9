* cml_to_cmos_1 operating point

.param in_swing=0.38

* Supplies and input levels
VDD vdd 0 {vdd}
VSS vss 0 0
VHI hi 0 {vdd}
VLO lo 0 {vdd-in_swing}
VCM cm 0 {vdd-in_swing/2}

* Bias cell
XBIAS vbn vdd vss cml_bias_1

* Converters, each on its own supply, with the source of XM3 on a ground of its own
VDDHIGH vdd_high 0 {vdd}
VDDLOW vdd_low 0 {vdd}
VDDCM vdd_cm 0 {vdd}
VTHIGH tail_high 0 0
VTLOW tail_low 0 0
VTCM tail_cm 0 0
XHIGH hi lo y_high vbn vdd_high vss tail_high cml_to_cmos_1
XLOW lo hi y_low vbn vdd_low vss tail_low cml_to_cmos_1
XCM cm cm y_cm vbn vdd_cm vss tail_cm cml_to_cmos_1

* Buffer at static levels on its own ground
VTBUF tail_buf 0 0
XBUF hi lo buf_y buf_y_n vbn vdd tail_buf cml_buf_1

.control
set num_threads=1
set rndseed=1
op

* A high
let high_tail_ua = i(vthigh) * 1e6
let high_supply_ua = -i(vddhigh) * 1e6
let high_tail_vds_v = v(xhigh.tail)
let high_tail_vdsat_v = @n.xhigh.xm3.nsg13_lv_nmos[vdss]
let high_xm1_ua = @n.xhigh.xm1.nsg13_lv_nmos[ids] * 1e6
let high_xm2_ua = @n.xhigh.xm2.nsg13_lv_nmos[ids] * 1e6
let high_o_v = v(xhigh.o)
let high_d_v = v(xhigh.d)
let high_y_v = v(y_high)
echo high_tail_ua = $&high_tail_ua
echo high_supply_ua = $&high_supply_ua
echo high_tail_vds_v = $&high_tail_vds_v
echo high_tail_vdsat_v = $&high_tail_vdsat_v
echo high_xm1_ua = $&high_xm1_ua
echo high_xm2_ua = $&high_xm2_ua
echo high_o_v = $&high_o_v
echo high_d_v = $&high_d_v
echo high_y_v = $&high_y_v

* A low
let low_tail_ua = i(vtlow) * 1e6
let low_supply_ua = -i(vddlow) * 1e6
let low_tail_vds_v = v(xlow.tail)
let low_tail_vdsat_v = @n.xlow.xm3.nsg13_lv_nmos[vdss]
let low_xm1_ua = @n.xlow.xm1.nsg13_lv_nmos[ids] * 1e6
let low_xm2_ua = @n.xlow.xm2.nsg13_lv_nmos[ids] * 1e6
let low_o_v = v(xlow.o)
let low_d_v = v(xlow.d)
let low_y_v = v(y_low)
echo low_tail_ua = $&low_tail_ua
echo low_supply_ua = $&low_supply_ua
echo low_tail_vds_v = $&low_tail_vds_v
echo low_tail_vdsat_v = $&low_tail_vdsat_v
echo low_xm1_ua = $&low_xm1_ua
echo low_xm2_ua = $&low_xm2_ua
echo low_o_v = $&low_o_v
echo low_d_v = $&low_d_v
echo low_y_v = $&low_y_v

* Inputs at their common mode
let cm_tail_ua = i(vtcm) * 1e6
let cm_supply_ua = -i(vddcm) * 1e6
let cm_tail_vds_v = v(xcm.tail)
let cm_tail_vdsat_v = @n.xcm.xm3.nsg13_lv_nmos[vdss]
let cm_xm1_ua = @n.xcm.xm1.nsg13_lv_nmos[ids] * 1e6
let cm_xm2_ua = @n.xcm.xm2.nsg13_lv_nmos[ids] * 1e6
let cm_o_v = v(xcm.o)
let cm_d_v = v(xcm.d)
let cm_y_v = v(y_cm)
echo cm_tail_ua = $&cm_tail_ua
echo cm_supply_ua = $&cm_supply_ua
echo cm_tail_vds_v = $&cm_tail_vds_v
echo cm_tail_vdsat_v = $&cm_tail_vdsat_v
echo cm_xm1_ua = $&cm_xm1_ua
echo cm_xm2_ua = $&cm_xm2_ua
echo cm_o_v = $&cm_o_v
echo cm_d_v = $&cm_d_v
echo cm_y_v = $&cm_y_v

* Each device at the common mode, with the Vds of a PMOS as a magnitude
let xm1_vds_v = @n.xcm.xm1.nsg13_lv_nmos[vds]
let xm1_vdsat_v = @n.xcm.xm1.nsg13_lv_nmos[vdss]
let xm2_vds_v = @n.xcm.xm2.nsg13_lv_nmos[vds]
let xm2_vdsat_v = @n.xcm.xm2.nsg13_lv_nmos[vdss]
let xm3_vds_v = @n.xcm.xm3.nsg13_lv_nmos[vds]
let xm3_vdsat_v = @n.xcm.xm3.nsg13_lv_nmos[vdss]
let xm4_vds_v = abs(@n.xcm.xm4.nsg13_lv_pmos[vds])
let xm4_vdsat_v = @n.xcm.xm4.nsg13_lv_pmos[vdss]
let xm5_vds_v = abs(@n.xcm.xm5.nsg13_lv_pmos[vds])
let xm5_vdsat_v = @n.xcm.xm5.nsg13_lv_pmos[vdss]
let xm6_vds_v = abs(@n.xcm.xm6.nsg13_lv_pmos[vds])
let xm6_vdsat_v = @n.xcm.xm6.nsg13_lv_pmos[vdss]
let xm7_vds_v = @n.xcm.xm7.nsg13_lv_nmos[vds]
let xm7_vdsat_v = @n.xcm.xm7.nsg13_lv_nmos[vdss]
echo xm1_vds_v = $&xm1_vds_v
echo xm1_vdsat_v = $&xm1_vdsat_v
echo xm2_vds_v = $&xm2_vds_v
echo xm2_vdsat_v = $&xm2_vdsat_v
echo xm3_vds_v = $&xm3_vds_v
echo xm3_vdsat_v = $&xm3_vdsat_v
echo xm4_vds_v = $&xm4_vds_v
echo xm4_vdsat_v = $&xm4_vdsat_v
echo xm5_vds_v = $&xm5_vds_v
echo xm5_vdsat_v = $&xm5_vdsat_v
echo xm6_vds_v = $&xm6_vds_v
echo xm6_vdsat_v = $&xm6_vdsat_v
echo xm7_vds_v = $&xm7_vds_v
echo xm7_vdsat_v = $&xm7_vdsat_v

* Buffer and VBN
let buf_tail_ua = i(vtbuf) * 1e6
let buf_tail_vds_v = v(xbuf.tail)
let buf_tail_vdsat_v = @n.xbuf.xm3.nsg13_lv_nmos[vdss]
let vbn_v = v(vbn)
echo buf_tail_ua = $&buf_tail_ua
echo buf_tail_vds_v = $&buf_tail_vds_v
echo buf_tail_vdsat_v = $&buf_tail_vdsat_v
echo vbn_v = $&vbn_v
.endc

.end
