* search probe with a model trial in place of a transient
* ---------------------------------------------------------------------------
* probe.sp.j2    constraint search driven by a model trial
* ---------------------------------------------------------------------------
{%- from "search.sp.j2" import search %}
v1 a 0 1
r1 a 0 1

* Each point's model passes at and above its boundary. The margin is the
* distance from the boundary times the slope of its side. It is left
* unmeasured below the boundary less the blind width, and everywhere when the
* point is not measured. The sign turns the passing side's margin against its
* verdict. Inside a failing band above the boundary the point fails with no
* margin, as a pulse whose ramps barely cross the threshold does.
.control
set num_threads=1
op
{%- for point in points %}

* Point {{ point.number }}
set unknown = 0
set status = 0
echo "c_reference = 0"
{%- call search(searched[loop.index0], settings) %}
    let pass = $offv ge {{ point.boundary }}
    let margin = ($offv - ({{ point.boundary }}))*{{ point.fail_slope }}
    if pass
      let margin = ($offv - ({{ point.boundary }}))*{{ point.pass_slope }}*{{ point.pass_sign }}
    end
    set pass = "$&pass"
    set margin = "$&margin"
    set margined = {{ point.measured }}
{%- for band in point.bands %}
    let inside = ($offv ge {{ band[0] }}) and ($offv lt {{ band[1] }})
    if inside
      set pass = 0
      set margined = 0
    end
{%- endfor %}
    if $pass = 0
      let blind = $offv lt {{ point.boundary }} - {{ point.blind }}
      if blind
        set margined = 0
      end
    end
{%- endcall %}
{%- endfor %}
.endc
.end
