* ring3_sky130 supply pushing
X1 VDD VSS VCTRL OUT1 OUT2 OUT3 ring3_sky130

* Output loads
C1 OUT1 VSS 10f
C2 OUT2 VSS 10f
C3 OUT3 VSS 10f

* Supplies, VDD scaled per run
.param vscale=1
Vsupply VDD 0 pwl(0 0 2n {vdd*vscale})
Vground VSS 0 0
Vcontrol VCTRL 0 {vctrl}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Run at 0.9, 1.0 and 1.1 times VDD
alterparam vscale=0.9
reset
tran 20p 300n
wrdata push_lo.txt v(vdd) v(x1.n1) v(out1) v(out2) v(out3) i(vsupply)

alterparam vscale=1.0
reset
tran 20p 300n
wrdata push_nom.txt v(vdd) v(x1.n1) v(out1) v(out2) v(out3) i(vsupply)

alterparam vscale=1.1
reset
tran 20p 300n
wrdata push_hi.txt v(vdd) v(x1.n1) v(out1) v(out2) v(out3) i(vsupply)
.endc
.end
