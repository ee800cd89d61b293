* {{ title }}
* ---------------------------------------------------------------------------
* constraint.sp.j2    constraint search over the points of one table
* ---------------------------------------------------------------------------
{%- from "search.sp.j2" import search %}
{{ header }}
.include '{{ netlist }}'

* Supplies
vvdd vdd 0 {vdd}

* Input vectors from a DC start, then the constrained and related edges. The
* edge times are set by the control loop before every transient.
.param first={{ first }}
.param vector={{ vector }}
.param {{ defaults }}
{%- for source in sources %}
v{{ source.node }} {{ source.node }} 0 pwl({{ source.points }})
{%- endfor %}

* Cell and load on the judged output
x{{ cell }} {{ connections }} {{ cell }}
cload {{ output }} 0 {{ load }}
{#- ----------------------------------------------------------------------
    One transient at the offset in $offv. Leaves $pass (1 or 0), $margin and
    $margined, and sets $unknown to 1 when the output did not start from its
    known level.
    ---------------------------------------------------------------------- #}
{%- macro transient(point, judged, tag) %}
destroy all
let a = {{ direction }}*($offv)
{%- if pulse %}
let t_c = {{ t0 }} + {{ point.lead }}
let t_e = t_c + a
let p1 = t_c - {{ point.lead }}
let p2 = t_c + {{ point.tail }}
let p3 = t_e - {{ point.lead }}
let p4 = t_e + {{ point.tail }}
let pv = 1
if p2 > p3

* A pulse shorter than its ramps: both ramps keep their slope and meet a
* 0.1 ps top, so that the 50 % crossings stay where the width puts them
  let p2 = (p1 + p4)/2 - 5e-14
  let p3 = p2 + 1e-13
  let pv = (p2 - p1)/({{ point.lead }} + {{ point.tail }})
end
alterparam p3 = $&p3
alterparam p4 = $&p4
alterparam pv = $&pv
let t_last = p4
{%- else %}
let lead = {{ point.lead }} - a
if lead < {{ point.related_lead }}
  let lead = {{ point.related_lead }}
end
let t_r = {{ t0 }} + lead
let t_c = t_r + a
let p1 = t_c - {{ point.lead }}
let p2 = t_c + {{ point.tail }}
let r1 = t_r - {{ point.related_lead }}
let r2 = t_r + {{ point.related_tail }}
alterparam r1 = $&r1
alterparam r2 = $&r2
let t_last = r2
if p2 > t_last
  let t_last = p2
end
{%- endif %}
alterparam p1 = $&p1
alterparam p2 = $&p2
let t_l = {{ launch }}
{%- if judged and switch %}
let t_dead = t_l + {{ delay_factor }}*($dref)
let t_keep = t_dead + 2*($sref)
if t_keep > t_last
  let t_last = t_keep
end
{%- endif %}
let t_end = t_last + {{ settle }}
let t_stop = t_end + {{ stop_offset }}
reset

* The stop as tran receives it, against which an abort is judged (runner.rs)
echo "c_stop = $&t_stop"
tran {{ step }} $&t_stop
let t_ran = time[length(time)-1]
if t_ran < t_end
  echo "c_short = $&t_ran"
end
let y = {{ judged_level }}
meas tran m_start find y at={{ t0 }}
{%- if not judged %}

* A reference whose output does not start low and reach its band after the
* events fails the point; the meas would fail the whole run
let y_top = vecmax(y*(time ge {{ t0 }}))
let dref = 0
let sref = 0
let pass = 0
if (m_start le {{ low }}) and (y_top ge {{ high }})
  meas tran m_t50 when y={{ threshold }} rise=1 td={{ t0 }}
  meas tran m_t90 when y={{ high }} rise=1 td={{ t0 }}
  let dref = m_t50 - t_l
  let sref = m_t90 - m_t50
  let t_hold = m_t90 + sref
  if t_hold lt t_end
    meas tran m_held min y from=$&t_hold to=$&t_end
    let pass = (m_held ge {{ high }}) and (dref gt 0)
  end
end
{%- elif switch %}
meas tran m_at find y at=$&t_dead
meas tran m_low min y from=$&t_dead to=$&t_end
meas tran m_high min y from=$&t_keep to=$&t_end
let pass = (m_at ge {{ threshold }}) and (m_low ge {{ threshold }}) and (m_high ge {{ high }})
if m_start > {{ low }}
  set unknown = 1
end

* Margin from the last crossing of the launched output, found from the
* samples because a failed meas would stop the run
let n_y = length(y)
let k_low = vecmax((y lt {{ threshold }})*vector(n_y))
set margined = 0
set margin = 0
if (k_low < n_y - 1) and (y[0] lt {{ threshold }})
  let y_a = y[k_low]
  let y_b = y[k_low + 1]
  let t_a = time[k_low]
  let t_b = time[k_low + 1]
  let t_x = t_a + ({{ threshold }} - y_a)*(t_b - t_a)/(y_b - y_a)
  let margin = {{ delay_factor }}*($dref) - (t_x - t_l)
  set margin = "$&margin"
  set margined = 1
end
{%- else %}
meas tran m_kept min y from={{ t0 }} to=$&t_end
let pass = m_kept ge {{ high }}
if m_start < {{ high }}
  set unknown = 1
end
set margined = 0
set margin = 0
{%- endif %}
set pass = "$&pass"
{%- if dump %}
wrdata {{ dump_prefix }}_{{ point.number }}_{{ tag }}.txt y v({{ constrained_node }}) v({{ related_node }})
{%- endif %}
{%- endmacro %}

.control
set num_threads=1
{%- for point in points %}

* ---------------------------------------------------------------------------
* Point {{ point.number }}: constrained transition {{ point.constrained }}, related transition {{ point.related }}
* ---------------------------------------------------------------------------
set unknown = 0
set status = 0
{%- if switch %}

* Reference with the edges {{ point.bracket_high }} apart
set offv = {{ point.bracket_high }}
{{- transient(point, false, 0) }}
set dref = "$&dref"
set sref = "$&sref"
if $pass = 0
  set status = 5
end
echo "c_reference = $dref"
{%- else %}
echo "c_reference = 0"
{%- endif %}
{%- if offsets %}

* Fixed offsets
{%- for offset in offsets %}
set offv = {{ offset }}
{{- transient(point, true, loop.index) }}
echo "c_trial = {{ point.number }}"
echo "c_offset = $offv"
echo "c_pass = $pass"
echo "c_margin = $margin"
echo "c_margined = $margined"
{%- endfor %}
echo "c_point = {{ point.number }}"
echo "c_status = $status"
echo "c_unknown = $unknown"
{%- else %}
{%- call search(searched[loop.index0], settings) %}
{{- transient(point, true, 0) }}
{%- endcall %}
{%- endif %}
{%- endfor %}
.endc
.end
