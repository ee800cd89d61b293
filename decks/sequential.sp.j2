* {{ title }}
* ---------------------------------------------------------------------------
* sequential.sp.j2    delay and slew of one edge of a sequential arc
* ---------------------------------------------------------------------------
{{ header }}
.include '{{ netlist }}'

* Supplies
vvdd vdd 0 {vdd}

* Input vectors from a DC start, then the timed edge of {{ related }}
.param first={{ first }}
.param vector={{ points[0].vector }}
.param ramp={{ ramp }}
.param load={{ points[0].load }}
{%- for source in sources %}
v{{ source.node }} {{ source.node }} 0 pwl({{ source.points }})
{%- endfor %}

* Cell and load
x{{ cell }} {{ connections }} {{ cell }}
cload {{ output }} 0 {load}

.control
set num_threads=1
{%- if probes %}
set wr_singlescale
set wr_vecnames
{%- endif %}
{%- for point in points %}

* Load {{ point.load }}
alterparam load={{ point.load }}
alterparam vector={{ point.vector }}
reset
tran {{ point.step }} {{ point.stop }}
meas tran before find v({{ output }}) at={{ point.timed }}
meas tran delay trig v({{ input }}) val={{ input_level }} td={{ point.timed }} {{ related_word }}=1 targ v({{ output }}) val={{ delay_level }} td={{ point.timed }} {{ output_word }}=1
meas tran slew trig v({{ output }}) val={{ slew_from }} td={{ point.timed }} {{ output_word }}=1 targ v({{ output }}) val={{ slew_to }} td={{ point.timed }} {{ output_word }}=1
meas tran after find v({{ output }}) at={{ point.settled }}
{%- if probes %}
wrdata {{ point.file }} {{ probes }}
{%- endif %}
{%- endfor %}
.endc
.end
