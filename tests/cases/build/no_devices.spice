* a netlist with the ports of the template and no devices, as the kit's fill cells are written
.subckt no_devices VBN VDD VSS
.ends no_devices
