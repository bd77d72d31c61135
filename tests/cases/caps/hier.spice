* Case for rimos.caps: the block instantiates a subcircuit, so the netlist is not flat
.subckt pair a b
C1 a b 1f
.ends pair
.subckt ring3_sky130 VDD VSS VCTRL OUT1 OUT2 OUT3
Cw1 n1 VSS 2f
Cw2 n2 VSS 2f
Cw3 n3 VSS 2f
X1 n1 VSS pair
.ends ring3_sky130
