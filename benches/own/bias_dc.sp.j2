* ring3_bias with its stage loads, DC sweep
.lib {{ models }} {{ process }}
.include {{ netlist }}
.temp {{ temp }}

* Bias
{{ bias }}

* Stage loads
{% for line in loads -%}
{{ line }}
{% endfor %}
* Supplies
Vsupply VDD 0 {{ vdd }}
Vbias VDD VDDB 0
Vground VSS 0 0
Vcontrol VCTRL 0 {{ vctrl }}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* Sweep from the first point
* Each point starts from the one before, so the sweep follows one branch.
save {{ probes | join(' ') }}
dc {{ source }} {{ start }} {{ stop }} {{ increment }}
wrdata {{ output }} {{ probes | join(' ') }}
.endc
.end
