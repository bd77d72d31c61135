* ring3_bias without its vbp port
.subckt ring3_bias VDD VSS VCTRL vbc
XMPD vbc vbc VDD VDD sky130_fd_pr__pfet_01v8 w=4.0 l=1.0
.ends
.subckt ring3_stage VDD VSS vbp vbc in out
XMPS x vbp VDD VDD sky130_fd_pr__pfet_01v8 w=4.0 l=1.0
.ends
.subckt ring3_sky130 VDD VSS VCTRL OUT1 OUT2 OUT3
xbias VDD VSS VCTRL vbc ring3_bias
xs1 VDD VSS vbp vbc n3 n1 ring3_stage
.ends
