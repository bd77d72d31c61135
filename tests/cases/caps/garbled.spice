* Case for rimos.caps: one capacitor value is not a number (3x)
.subckt ring3_sky130 VDD VSS VCTRL OUT1 OUT2 OUT3
Cw1 n1 VSS 2f
Cw2 n2 VSS 3x
Cw3 n3 VSS 2f
.ends ring3_sky130
