* {{ title }}
* ---------------------------------------------------------------------------
* paths.sp.j2    one register-to-register path of a mapped design
* ---------------------------------------------------------------------------
{{ header }}
.global vdd
{%- for netlist in netlists %}
.include '{{ netlist }}'
{%- endfor %}

* Cells with their pins in the order of the Yosys netlist
{%- for wrapper in wrappers %}
.subckt {{ wrapper.name }} {{ wrapper.ports }}
xcell {{ wrapper.connections }} {{ wrapper.cell }}
.ends {{ wrapper.name }}
{%- endfor %}

* Mapped design
{{ design }}

* Supply, clock, reset and the inputs of the launching registers
vvdd vdd 0 {vdd}
vclock {{ clock }} 0 pwl({{ clock_points }})
vreset {{ reset }} 0 pwl({{ reset_points }})
{%- for source in sources %}
vinput{{ loop.index }} {{ source.node }} 0 pwl({{ source.points }})
{%- endfor %}

.control
set num_threads=1
tran {{ step }} {{ stop }}
meas tran launch when v({{ clock }})={{ clock_level }} rise=2
{%- for point in points %}
meas tran before{{ loop.index }} find v({{ point.node }}) at={{ settled }}
meas tran arrival{{ loop.index }} when v({{ point.node }})={{ point.level }} {{ point.edge }}=1 td={{ settled }}
meas tran last{{ loop.index }} when v({{ point.node }})={{ point.level }} {{ point.edge }}=last td={{ settled }}
meas tran after{{ loop.index }} find v({{ point.node }}) at={{ stop }}
{%- endfor %}
.endc
.end
