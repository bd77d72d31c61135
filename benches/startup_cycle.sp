* ring3_sky130 start-up after a short power-down
X1 VDD VSS VCTRL OUT1 OUT2 OUT3 ring3_sky130

* Output loads
C1 OUT1 VSS 10f
C2 OUT2 VSS 10f
C3 OUT3 VSS 10f

* Supplies
* VDD ramps up in 20 ns, runs to 400 ns, falls to 0 V in 20 ns, stays there for toff and
* ramps up again in 20 ns. The bias keeps whatever charge the off time leaves on it.
.param toff=2u
Vsupply VDD 0 pwl(0 0 20n {vdd} 400n {vdd} 420n 0 {420n + toff} 0 {440n + toff} {vdd})
Vground VSS 0 0
Vcontrol VCTRL 0 {vctrl}
.csparam wave_start={410n + toff}
.csparam wave_stop={740n + toff}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* Keep only the off time's end, the second ramp and 300 ns after it
tran 20p $&wave_stop $&wave_start
wrdata startup.txt v(vdd) v(x1.n1) v(out1) v(out2) v(out3) i(vsupply)
.endc
.end
