* {{ title }}
* ---------------------------------------------------------------------------
* ring.sp.j2    11-stage ring oscillator over a list of threshold shifts
* ---------------------------------------------------------------------------
{{ header }}
.param dvn=0
.param dvp=0

* Cell with the swept shifts on the stage-input devices
{{ subckt }}
* Supply and enable
vvdd vdd 0 {vdd}
{%- if enable %}
v{{ enable.node }} {{ enable.node }} 0 {{ enable.level }}
{%- endif %}

* Stages
{%- for stage in stages %}
x{{ stage.name }} {{ stage.connections }} {{ cell }}
{%- endfor %}

* Alternating start. The odd ring leaves one stage in conflict, which starts it.
.ic {{ start }}

.control
set num_threads=1
set numdgt=12
{%- for point in points %}

* Point {{ loop.index0 }}: dvn {{ point.dvn_mv }} mV, dvp {{ point.dvp_mv }} mV
alterparam dvn={{ point.dvn }}
alterparam dvp={{ point.dvp }}
reset
tran {{ step }} {{ stop }} 0 {{ step }} uic
wrdata {{ point.file }} v({{ node }})
echo point_done = {{ loop.index0 }}
{%- endfor %}
.endc
.end
