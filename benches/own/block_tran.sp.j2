* ring3_sky130 with driven supply and control, transient
.lib {{ models }} {{ process }}
.include {{ netlist }}
.temp {{ temp }}

{{ block }}

* Output loads
C1 OUT1 VSS 10f
C2 OUT2 VSS 10f
C3 OUT3 VSS 10f

* Supplies
Vsupply VDD 0 pwl({{ vdd_pwl }})
Vground VSS 0 0
Vcontrol VCTRL 0 pwl({{ vctrl_pwl }})

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save {{ probes | join(' ') }}
tran {{ step }} {{ stop }}
wrdata {{ output }} {{ probes | join(' ') }}
.endc
.end
