* Wiring capacitance of one net from its AC current

* spandiff.char includes the corner and a netlist that holds only the cell's capacitors, as subcircuit
* wiring with the net as its one port and every other net tied to ground inside it.

VPROBE probe 0 dc 0 ac 1
XWIRING probe wiring

.control
set num_threads=1
ac lin 1 1meg 1meg

* The current flows out of the source's positive node, so its imaginary part is negative
let current = imag(i(vprobe))
let net_cap_ff = -current / (2 * pi * 1e6) * 1e15
echo net_cap_ff = $&net_cap_ff
.endc

.end
