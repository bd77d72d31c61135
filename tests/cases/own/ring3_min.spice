* ring3_sky130 cells cut down to the names the own checks read
.subckt ring3_bias VDD VSS VCTRL vbp vbc vcn
XMNV a VCTRL VSS VSS sky130_fd_pr__nfet_01v8 L=3.5 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' mult=2
XMNC vbp vcn a VSS sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd={0.29 / W} mult=4
XMPD vbp vbp VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=2 nf=1 mult=2
.ends
.subckt ring3_stage VDD VSS vbp vbc in out
XMPS x vbp VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=2 nf=1 mult=3
XMPC out vbc x VDD sky130_fd_pr__pfet_01v8 L=0.35 W=1 nf=1 mult=3
.ends
* Ports out of the usual order
.subckt ring3_iface in out VDD VSS vbp vcn
XMRN r in VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.68 nf=1 mult=2
.ends
.subckt ring3_sky130 VDD VSS VCTRL OUT1 OUT2 OUT3
xbias VDD VSS VCTRL vbp vbc vcn ring3_bias
xs1 VDD VSS vbp vbc n3 n1 ring3_stage
xs2 VDD VSS vbp vbc n1 n2 ring3_stage
xs3 VDD VSS vbp vbc n2 n3 ring3_stage
xi1 n1 OUT1 VDD VSS vbp vcn ring3_iface
xi2 n2 OUT2 VDD VSS vbp vcn ring3_iface
xi3 n3 OUT3 VDD VSS vbp vcn ring3_iface
.ends
