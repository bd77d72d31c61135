* ring3_sky130 settled oscillation
X1 VDD VSS VCTRL OUT1 OUT2 OUT3 ring3_sky130

* Output loads
C1 OUT1 VSS 10f
C2 OUT2 VSS 10f
C3 OUT3 VSS 10f

* Supplies
Vsupply VDD 0 pwl(0 0 2n {vdd})
Vground VSS 0 0
Vcontrol VCTRL 0 {vctrl}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 20p 300n
* Write waveforms for rimos.measure tran
wrdata tran.txt v(vdd) v(x1.n1) v(out1) v(out2) v(out3) i(vsupply)
.endc
.end
