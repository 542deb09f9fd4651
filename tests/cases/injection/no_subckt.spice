* not a netlist: the subcircuit line lost its name and ports
.subckt
XFP b a VDD VDD sg13_lv_pmos w=0.3u l=0.13u
.ends
