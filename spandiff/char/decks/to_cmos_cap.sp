* cml_to_cmos_1 static supply, output capacitance and input capacitance, beside sg13g2_buf_1

* spandiff.char includes the corner and the netlists of cml_to_cmos_1, cml_bias_1 and sg13g2_buf_1.

.param swing=0.38
VDD vdd 0 {vdd}
VSS vss 0 0
XBIAS vbn vdd vss cml_bias_1

* Converter with its output forced to the level of its state and loaded as in the to_cmos bench
VDDT vddt 0 {vdd}
VA a 0 dc {vdd - swing}
VAN a_n 0 dc {vdd}
XDUT a a_n y vbn vddt vss cml_to_cmos_1
VY y 0 dc 0
CY y 0 5f
XL l y vdd vss sg13g2_buf_1

* Converter whose A_N mirrors A about the middle of the swing, for its input capacitance
VB b 0 dc {vdd - swing}
VMID mid 0 dc {2 * vdd - swing}
EBN b_n mid b 0 -1
XIN b b_n w vbn vdd vss cml_to_cmos_1
CW w 0 5f
XWL wl w vdd vss sg13g2_buf_1

* Kit buf_1 input, for its capacitance
VK k 0 dc 0
XK q k vdd vss sg13g2_buf_1
CQ q 0 5f

.control
set num_threads=1
* Each analysis opens a plot of its own, so the levels are kept in variables
op
let vdd_v = v(vdd)
let low_v = vdd_v - 0.38
set vdd_v = "$&vdd_v"
set low_v = "$&low_v"
echo vdd_v = $vdd_v

* Static supply and output capacitance with A low and Y low
alter va dc = $low_v
alter van dc = $vdd_v
alter vy dc = 0
op
let static = -i(vddt) * 1e6
echo static_ua = $&static
alter vy ac = 1
ac lin 1 1meg 1meg
let cap = -imag(i(vy)) / (2 * pi * 1e6) * 1e15
echo out_cap_ff = $&cap

* The same with A high and Y high
alter vy ac = 0
alter va dc = $vdd_v
alter van dc = $low_v
alter vy dc = $vdd_v
op
let static = -i(vddt) * 1e6
echo static_ua = $&static
alter vy ac = 1
ac lin 1 1meg 1meg
let cap = -imag(i(vy)) / (2 * pi * 1e6) * 1e15
echo out_cap_ff = $&cap

* Input capacitance at 21 evenly spaced points of each swing, the converter's inputs in antiphase
alter vb ac = 1
alter vk ac = 1
foreach share 0 0.05 0.1 0.15 0.2 0.25 0.3 0.35 0.4 0.45 0.5 0.55 0.6 0.65 0.7 0.75 0.8 0.85 0.9 0.95 1
  let vb_v = $low_v + 0.38 * $share
  let vk_v = $vdd_v * $share
  alter vb dc = $&vb_v
  alter vk dc = $&vk_v
  ac lin 1 1meg 1meg
  let cin = -imag(i(vb)) / (2 * pi * 1e6) * 1e15
  let kin = -imag(i(vk)) / (2 * pi * 1e6) * 1e15
  echo ac_cin_ff = $&cin
  echo ac_kit_cin_ff = $&kin
end

* Charge over swing of both inputs along a 2 ns ramp
alter vb ac = 0
alter vk ac = 0
alter @vb[pulse] = [ $low_v $vdd_v 0.5n 2n 2n 10n 40n ]
alter @vk[pulse] = [ 0 $vdd_v 0.5n 2n 2n 10n 40n ]
tran 2p 3n
meas tran q_b integ i(vb) from=0.4n to=2.6n
meas tran q_k integ i(vk) from=0.4n to=2.6n
let cin_q = -q_b / 0.38 * 1e15
let kin_q = -q_k / $vdd_v * 1e15
echo cin_ff = $&cin_q
echo kit_cin_ff = $&kin_q
.endc

.end
