* Part of the extracted ring3_sky130 of the sign-off push bench: bias, stage and interface devices round n1
.subckt ring3_sky130 VDD VSS VCTRL OUT1 OUT2 OUT3
X1 xbias_a VCTRL VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=3.5
X2 OUT1 xi1_r VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X4 VSS n3 n1 VSS sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.13 as=0.1218 ps=1.13 w=0.84 l=0.2
X5 VSS n1 xi1_m VSS sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.13 as=0.1218 ps=1.13 w=0.84 l=0.2
X8 VSS n3 n1 VSS sky130_fd_pr__nfet_01v8 ad=0.2436 pd=2.26 as=0.1218 ps=1.13 w=0.84 l=0.2
X13 xs3_x vbp VDD VDD sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=1
X18 xi2_m vcn xi2_r VSS sky130_fd_pr__nfet_01v8 ad=0.348 pd=2.98 as=0.348 ps=2.98 w=1.2 l=0.15
X20 VSS n1 xi1_m VSS sky130_fd_pr__nfet_01v8 ad=0.2436 pd=2.26 as=0.1218 ps=1.13 w=0.84 l=0.2
X25 vbp vbp VDD VDD sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.29 ps=2.29 w=2 l=1
X26 VDD vbp vbp VDD sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.29 as=0.58 ps=4.58 w=2 l=1
X27 VDD vbp xi2_r VDD sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1
X29 VDD vbc vbc VDD sky130_fd_pr__pfet_01v8 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 w=0.84 l=4.5
X30 vbp vcn xbias_a VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X37 OUT1 xi1_r VDD VDD sky130_fd_pr__pfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.35
X42 VSS xbias_vns vbc VSS sky130_fd_pr__nfet_01v8 ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=2
X43 xs1_x vbc n1 VDD sky130_fd_pr__pfet_01v8 ad=0.2175 pd=1.79 as=0.435 ps=3.58 w=1.5 l=0.35
Cw1 OUT1 VSS 8.4053e-16
Cw5 OUT1 vcn 1.32052e-15
Cw36 VDD n1 7.0322e-16
Cw40 VDD vbp 3.21785e-14
Cw54 VSS n1 3.50575e-15
Cw77 n1 xi1_m 3.2992e-16
.ends
