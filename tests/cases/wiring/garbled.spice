* Case for rimos.wiring: capacitor Cw2 has lost its value field
.subckt ring3_sky130 VDD VSS VCTRL OUT1 OUT2 OUT3
Cw1 n1 VSS 2f
Cw2 n2 VSS
Cw3 n3 VSS 2f
.ends ring3_sky130
