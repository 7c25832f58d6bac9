* rppd load resistance at the output's low level

* spandiff.char sets w, l and drop (V) from the cell's netlist and the buf run.

VHIGH high 0 {vdd}
VLOW low 0 {vdd - drop}
XR low high high rppd w={w} l={l} m=1 b=0

.csparam drop={drop}

.control
set num_threads=1
op
let load_ohm = drop / i(vlow)
echo load_ohm = $&load_ohm
.endc

.end
