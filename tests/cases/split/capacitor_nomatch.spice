* Split case: a MOS capacitor on VDD whose gate is on a loop node, which no rule places
.subckt ring3_sky130 VDD VSS VCTRL OUT1 OUT2 OUT3
X0 VDD n1 VDD VDD sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=4 l=4
.ends
