* {{ title }}
* ---------------------------------------------------------------------------
* delay.sp.j2    delay and slew of one arc and transition
* ---------------------------------------------------------------------------
{{ header }}
.include '{{ netlist }}'

* Supplies and side inputs
vvdd vdd 0 {vdd}
{%- for side in sides %}
v{{ side.node }} {{ side.node }} 0 {{ side.level }}
{%- endfor %}

* Input ramp from a DC start
.param first={{ first }}
.param start=0
.param finish={{ vdd }}
.param ramp={{ rise_ramp }}
.param load={{ points[0].load }}
vin {{ input }} 0 pwl(0 {start} {first} {start} {first+ramp} {finish})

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

* Load {{ point.load }}, input rising
alterparam load={{ point.load }}
alterparam start=0
alterparam finish={{ vdd }}
alterparam ramp={{ rise_ramp }}
reset
tran {{ point.step }} {{ point.stop }}
meas tran rise_start find v({{ output }}) at={{ first }}
meas tran rise_delay trig v({{ input }}) val={{ input_rise }} rise=1 targ v({{ output }}) val={{ after_rise_delay_level }} {{ after_rise }}=1
meas tran rise_slew trig v({{ output }}) val={{ after_rise_slew_from }} {{ after_rise }}=1 targ v({{ output }}) val={{ after_rise_slew_to }} {{ after_rise }}=1
meas tran rise_end find v({{ output }}) at={{ point.settled }}
{%- if probes %}
wrdata {{ point.rise_file }} {{ probes }}
{%- endif %}

* Load {{ point.load }}, input falling
alterparam start={{ vdd }}
alterparam finish=0
alterparam ramp={{ fall_ramp }}
reset
tran {{ point.step }} {{ point.stop }}
meas tran fall_start find v({{ output }}) at={{ first }}
meas tran fall_delay trig v({{ input }}) val={{ input_fall }} fall=1 targ v({{ output }}) val={{ after_fall_delay_level }} {{ after_fall }}=1
meas tran fall_slew trig v({{ output }}) val={{ after_fall_slew_from }} {{ after_fall }}=1 targ v({{ output }}) val={{ after_fall_slew_to }} {{ after_fall }}=1
meas tran fall_end find v({{ output }}) at={{ point.settled }}
{%- if probes %}
wrdata {{ point.fall_file }} {{ probes }}
{%- endif %}
{%- endfor %}
.endc
.end
