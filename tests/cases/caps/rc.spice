* Case for rimos.caps: resistor pieces of an rc extraction are NET__k
* n1 = 1f + 1f (n1__1) + 0.5f (n1__2 to n2), the piece-to-piece resistor carries no capacitance
* n2 = 2f + 0.5f = 2.5 fF; n3 = 2.5 fF; spread 0 %
.subckt ring3_sky130 VDD VSS VCTRL OUT1 OUT2 OUT3
R1 n1 n1__1 10
Cw1 n1 VSS 1f
Cw2 n1__1 VSS 1f
Cw3 n1__2 n2 0.5f
Cw4 n1 n1__1 7f
Cw5 n2 VSS 2f
Cw6 n3 VSS 2.5f
.ends ring3_sky130
