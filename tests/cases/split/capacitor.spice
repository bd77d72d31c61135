* Split cases: MOS capacitors on VDD, placed by the gate
.subckt ring3_sky130 VDD VSS VCTRL OUT1 OUT2 OUT3
* start-up capacitor of the bias, two fingers
X0 VDD xbias_su VDD VDD sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=4 l=4
X1 VDD xbias_su VDD VDD sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=4 l=4
* bias diode, placed by its drain as before
X2 vbp vbp VDD VDD sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.29 ps=2.29 w=2 l=1
.ends
