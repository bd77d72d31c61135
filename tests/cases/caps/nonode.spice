* Case for rimos.caps: loop node n3 appears nowhere
.subckt ring3_sky130 VDD VSS VCTRL OUT1 OUT2 OUT3
Cw1 n1 VSS 2f
Cw2 n2 VSS 2f
Cw3 n1 n2 1f
.ends ring3_sky130
