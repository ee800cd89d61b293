* {{ title }}
* ---------------------------------------------------------------------------
* capacitance.sp.j2    input charge over one rise and one fall
* ---------------------------------------------------------------------------
{{ header }}
.include '{{ netlist }}'

* Supplies and side inputs
vvdd vdd 0 {vdd}
{%- for side in sides %}
v{{ side.node }} {{ side.node }} 0 {{ side.level }}
{%- endfor %}

* Input ramp, up then down
vin {{ input }} 0 pwl(0 0 {{ first }} 0 {{ first_end }} {vdd} {{ second }} {vdd} {{ second_end }} 0)

* Cell and loads
x{{ cell }} {{ connections }} {{ cell }}
{%- for load in loads %}
cload{{ loop.index }} {{ load.node }} 0 {{ load.value }}
{%- endfor %}

.control
set num_threads=1
tran {{ step }} {{ stop }}
meas tran level_first find v({{ output }}) at={{ second }}
meas tran level_second find v({{ output }}) at={{ settled }}
meas tran charge_rise integ i(vin) from={{ first }} to={{ second }}
meas tran charge_fall integ i(vin) from={{ second }} to={{ stop }}
.endc
.end
