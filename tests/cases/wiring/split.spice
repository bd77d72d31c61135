* Worked case for rimos.wiring: each loop node's capacitors split by the net at the other end
* Expected split, fF (a capacitor between two loop nodes counts in both rows):
*   n1: VSS  2 + 1 (on piece n1__2)                               = 3
*       VDD  0.5
*       loop 1 (n2) + 0.25 (n3, on n1__2)                          = 1.25
*       bias 0.4 (vbp) + 0.3 (xbias_a, 3e-16)                      = 0.7
*       rest 1.5 (xi1_m: 1 + 0.5 on piece xi1_m__1) + 0.6 (OUT1)
*            + 0.1 (VCTRL)                                         = 2.2
*       total 7.65; Cs1 (n1 to n1__2, 9f) is inside n1 and not counted
*   n2: VSS 3; VDD 0; loop 1 (n1) + 0.5 (n3) = 1.5; bias 0.75 (vcn)
*       rest 0.05 (VCTRL) + 0.3 (xi2_m) + 1.2 (OUT2) = 1.55; total 6.8
*   n3: VSS 4 (4000a); VDD 0.75; loop 0.25 (n1) + 0.5 (n2) = 0.75; bias 0.2 (vbc)
*       rest 0.5 (xs3_x); total 6.2
* Largest partners within the rest: n1 xi1_m 1.5, OUT1 0.6, VCTRL 0.1 (largest
* first in the file); n2 OUT2 1.2, xi2_m 0.3, VCTRL 0.05 (largest last in the
* file); n3 xs3_x 0.5 alone
.subckt ring3_sky130 VDD VSS VCTRL OUT1 OUT2 OUT3
X1 n2 n1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
X2 n3 n2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
X3 n1 n3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
R1 n1 n1__2 10
Cr1 n1 xi1_m 1f
Cr2 n1__2 xi1_m__1 0.5f
Cw1 n1 VSS 2f
Cw2 n1__2 VSS 1f
Cw3 VDD n1 0.5f
Cw4 n1 n2 1f
Cw5 n3 n1__2 0.25f
Cs1 n1 n1__2 9f
Cb1 n1 vbp 0.4f
Cb2 xbias_a n1 3e-16
Cr3 OUT1 n1 0.6f
Cr4 n1 VCTRL 0.1f
Cr5 n2 VCTRL 0.05f
Cw6 VSS n2 3f
Cw7 n2 n3
+ 0.5f
Cb3 n2 vcn 0.75f
Cr6 xi2_m n2 0.3f
Cw8 n3 VSS 4000a
Cw9 n3 VDD 0.75f
Cb4 vbc n3 0.2f
Cr7 n3 xs3_x 0.5f
Cx1 vbp VSS 50f
Cr8 n2 OUT2 1.2f
.ends ring3_sky130
