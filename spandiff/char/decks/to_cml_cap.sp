* cmos_to_cml_1 input capacitance, beside sg13g2_buf_1

* spandiff.char includes the corner and the netlists of cmos_to_cml_1, cml_buf_1, cml_bias_1 and sg13g2_buf_1.

VDD vdd 0 {vdd}
VSS vss 0 0
XBIAS vbn vdd vss cml_bias_1

* Converter loaded as in the to_cml bench
VB b 0 dc 0
XIN b y y_n vbn vdd vss cmos_to_cml_1
XL y y_n z z_n vbn vdd vss cml_buf_1
CY y 0 5f
CYN y_n 0 5f

* Kit buf_1 input, loaded as in the to_cml bench
VK k 0 dc 0
XK q k vdd vss sg13g2_buf_1
CQ q 0 5f

.control
set num_threads=1
* Each analysis opens a plot of its own, so the supply is kept in a variable
op
let vdd_v = v(vdd)
set vdd_v = "$&vdd_v"
echo vdd_v = $vdd_v

* Input capacitance at 21 evenly spaced points of the input ramp
alter vb ac = 1
alter vk ac = 1
foreach share 0 0.05 0.1 0.15 0.2 0.25 0.3 0.35 0.4 0.45 0.5 0.55 0.6 0.65 0.7 0.75 0.8 0.85 0.9 0.95 1
  let level = $vdd_v * $share
  alter vb dc = $&level
  alter vk dc = $&level
  ac lin 1 1meg 1meg
  let cin = -imag(i(vb)) / (2 * pi * 1e6) * 1e15
  let kin = -imag(i(vk)) / (2 * pi * 1e6) * 1e15
  echo ac_cin_ff = $&cin
  echo ac_kit_cin_ff = $&kin
end
.endc

.end
