* Split case: a fet line cut off inside its parameters
.subckt ring3_sky130 VDD VSS VCTRL OUT1 OUT2 OUT3
* stage sources, drain and source in either order
X0 VDD vbp xs1_x VDD sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.29 as=0.58 ps=4.58 w=2 l=1
X1 xs2_x vbp VDD VDD sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.29 as=0.58 ps=4.58 w=2 l=1
* cascode, on VDD by its bulk only
X2 n1 vbc xs1_x VDD sky130_fd_pr__pfet_01v8 ad=0.145 pd=1.29 as=0.145 ps=1.29 w=1 l=0.35
* interface loads, the second on an internal node the interface does not have yet
X3 xi1_r vbp VDD VDD sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.29 as=0.58 ps=4.58 w=2 l=1
X4 VDD vbp xi2_q VDD sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.29 ps=2.29 w=2 l=1
* output inverter
X5 OUT1 xi1_r VDD VDD sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X6 VSS xi1_r OUT1 VSS sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
* bias
X7 vbp vbp VDD VDD sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.29 ps=2.29 w=2 l=1
X8 VDD VSS xbias_su VDD sky130_fd_pr__pfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=8
* not on VDD
X9 n1 n3 VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1386 pd=1.17 as=0.1386 ps=
C2 VSS n1 3.29311e-15
* wiring to VDD
Cw0 OUT1 VDD 3.9698e-16
Cw1 VDD vbp 3.16901e-14
.ends
