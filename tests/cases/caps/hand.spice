* Worked case for rimos.caps: three loop nodes with known capacitors
* Expected sums, each capacitor counted on every loop node it touches:
*   n1: 2f (VSS) + 1f (n2) + 0.5f (n3) + 1.5f (OUT1)            = 5.0 fF
*   n2: 3f (VSS) + 1f (n1) + 0.25f (n3) + 0.75f (vbp)            = 5.0 fF
*   n3: 4f (VSS) + 0.5f (n1) + 0.25f (n2) + 0.75f (VDD)
*       + 0.5e-15 in plain notation (m)                          = 6.0 fF
* spread (6.0 - 5.0) / 5.0 = 20 %
.subckt other a b
C1 a b 100f
.ends other
.subckt ring3_sky130 VDD VSS VCTRL OUT1 OUT2 OUT3
X1 n2 n1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
Cw1 n1 VSS 2f
Cw2 n1 n2 1f
Cw3 n3 n1 0.5f
Cw4 OUT1 n1 1.5e-15
Cw5 VSS n2 3f
Cw6 n2 n3 0.25f
Cw7 n2 vbp
+ 0.75f
Cw8 n3 VSS 4000a
Cw9 n3 VDD 0.75f
Cw10 m n3 0.5e-15
Cw11 vbp VSS 50f
.ends ring3_sky130
