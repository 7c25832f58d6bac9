* cmos_to_cml_1 output amplitude at one toggle frequency

* spandiff.char.toggle sets freq (Hz) and periods, and includes the corner and the cells.
* VBN moves by a few millivolts once the tails switch and settles within nanoseconds, so each
* run toggles for 10 ns before the two periods that it measures.

* Supplies
VDD vdd 0 {vdd}
VSS vss 0 0

* One bias cell feeds the VBN rail of every CML cell
XBIAS vbn vdd vss cml_bias_1

* Square wave at freq, shaped by one sg13g2_buf_1 and driven into the converter by a second
VCTL ctl 0 dc 0 pulse(0 1 0 {0.1 / freq} {0.1 / freq} {0.4 / freq} {1 / freq})
BIN in 0 v = {vdd} * v(ctl)
XB1 i1 in vdd vss sg13g2_buf_1
XB2 a i1 vdd vss sg13g2_buf_1

* The converter under test drives one cml_buf_1 plus 5 fF on each output
XDUT a y y_n vbn vdd vss cmos_to_cml_1
XL y y_n z z_n vbn vdd vss cml_buf_1
CY y 0 5f
CYN y_n 0 5f
CZ z 0 5f
CZN z_n 0 5f

* Time points every 1/200 period over the measured periods
* Place breakpoints there, so that the settling runs at a coarse step and the peaks are still resolved.
VGRID grid 0 pulse(0 1 {(periods - 2) / freq} {0.005 / freq} {0.005 / freq} {0.005 / freq} {0.02 / freq})
RGRID grid 0 1meg

.csparam freq={freq}
.csparam periods={periods}

.control
set num_threads=1

* DC swing of the converter under test, with A low and high
dc vctl 0 1 1
let dc_y = abs(v(y)[1] - v(y)[0])
let dc_y_n = abs(v(y_n)[1] - v(y_n)[0])
echo dc_swing_y = $&dc_y
echo dc_swing_y_n = $&dc_y_n

* Amplitude over the last two periods
let period = 1 / freq
let tstop = periods * period
let tstart = tstop - 2 * period
let tstep = period / 20
set tstep = "$&tstep"
set tstart = "$&tstart"
set tstop = "$&tstop"
tran $tstep $tstop
meas tran y_max max v(y) from=$tstart to=$tstop
meas tran y_min min v(y) from=$tstart to=$tstop
meas tran y_n_max max v(y_n) from=$tstart to=$tstop
meas tran y_n_min min v(y_n) from=$tstart to=$tstop
let amp_y = y_max - y_min
let amp_y_n = y_n_max - y_n_min
echo amp_y = $&amp_y
echo amp_y_n = $&amp_y_n
wrdata waveform.txt v(y) v(y_n)
.endc

.end
