* ring3_bias with its stage loads, transient
.lib {{ models }} {{ process }}
.include {{ netlist }}
.temp {{ temp }}

* Bias
{{ bias }}

* Stage loads
* Every stage input is held at VSS, so each loop node rests at its clamp level
* and vbp and vbc see the gates of every source, cascode and interface device.
{% for line in loads -%}
{{ line }}
{% endfor %}
* Supplies
* The bias is fed through its own 0 V source so that its current reads alone.
Vsupply VDD 0 pwl({{ vdd_pwl }})
Vbias VDD VDDB 0
Vground VSS 0 0
Vcontrol VCTRL 0 pwl({{ vctrl_pwl }})

.control
set num_threads=1
* Gear integration: the trapezoidal rule leaves a 5 to 10% error on the
* steady current of the 0 V bias source.
option method=gear
set wr_singlescale
set wr_vecnames
save {{ probes | join(' ') }}
tran {{ step }} {{ stop }}
wrdata {{ output }} {{ probes | join(' ') }}
.endc
.end
