* Output-stage tail of cmos_to_cml_1 alone, drain swept at each gate voltage

* spandiff.char sets w, l and ng from the cell's netlist, and the drain and gate ranges (V) and
* their step from the waveform of the to_cml run.

* Read the current at the source with the bulk apart, as the to_cml bench reads its copy of the tail
VD d 0 0
VG g 0 0
VS s 0 0
VB b 0 0
XT d g s b sg13_lv_nmos w={w} l={l} ng={ng} m=1

.csparam d_low={d_low}
.csparam d_high={d_high}
.csparam g_low={g_low}
.csparam g_high={g_high}
.csparam step={step}

.control
set num_threads=1
set sweep = "$&d_low $&d_high $&step vg $&g_low $&g_high $&step"
dc vd $sweep
wrdata sweep.txt i(vs) v(g)
let points = length(v(d))
echo sweep_points = $&points
.endc

.end
