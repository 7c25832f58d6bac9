* cml_to_cmos_1 output levels at one toggle frequency

* spandiff.char.toggle sets freq (Hz) and periods, and includes the corner and the cells.
* VBN moves by a few millivolts once the tails switch and settles within nanoseconds, so each
* run toggles for 10 ns before the two periods that it measures.

* Supplies
VDD vdd 0 {vdd}
VSS vss 0 0

* One bias cell feeds the VBN rail of every CML cell
XBIAS vbn vdd vss cml_bias_1

* Square wave at freq, 0.38 V differential at CML levels
VCTL ctl 0 dc -1 pulse(-1 1 0 {0.1 / freq} {0.1 / freq} {0.4 / freq} {1 / freq})
BA a 0 v = {vdd} - 0.19 + 0.19 * v(ctl)
BAN a_n 0 v = {vdd} - 0.19 - 0.19 * v(ctl)

* Two driver stages
X1 a a_n b b_n vbn vdd vss cml_buf_1
X2 b b_n c c_n vbn vdd vss cml_buf_1
CB b 0 5f
CBN b_n 0 5f
CC c 0 5f
CCN c_n 0 5f

* The converter under test drives one sg13g2_buf_1 input plus 5 fF
XDUT c c_n y vbn vdd vss cml_to_cmos_1
CY y 0 5f
XLOAD z y vdd vss sg13g2_buf_1

* Time points every 1/200 period over the measured periods
* Place breakpoints there, so that the settling runs at a coarse step and the peaks are still resolved.
VGRID grid 0 pulse(0 1 {(periods - 2) / freq} {0.005 / freq} {0.005 / freq} {0.005 / freq} {0.02 / freq})
RGRID grid 0 1meg

.csparam freq={freq}
.csparam periods={periods}

.control
set num_threads=1

* Highest and lowest output over the last two periods
let period = 1 / freq
let tstop = periods * period
let tstart = tstop - 2 * period
let tstep = period / 20
set tstep = "$&tstep"
set tstart = "$&tstart"
set tstop = "$&tstop"
tran $tstep $tstop
meas tran vdd_v avg v(vdd) from=$tstart to=$tstop
meas tran y_max max v(y) from=$tstart to=$tstop
meas tran y_min min v(y) from=$tstart to=$tstop
echo vdd_v = $&vdd_v
echo y_max = $&y_max
echo y_min = $&y_min
wrdata waveform.txt v(y)
.endc

.end
