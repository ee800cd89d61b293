threshold sweep of {{ instance }} at {{ corner }}
* ---------------------------------------------------------------------------
* vth.sp.j2    gate sweep of one device at low drain bias
* ---------------------------------------------------------------------------

{{ header }}
{{ subckt }}
* ---------------------------------------------------------------------------
* Bench
* ---------------------------------------------------------------------------

* Source and bulk are grounded. The PMOS bench runs at negative gate and drain
* voltages, and polarity turns every printed figure into a magnitude.
xdut d g 0 0 {{ subckt_name }}
vd   d 0 {{ polarity * vds }}
vg   g 0 0

.control
set num_threads=1
set numdgt=15

* coarse sweep
dc vg 0 {{ polarity * vdd }} {{ polarity * coarse_step }}
let coarse_vgs = {{ polarity }} * v(g)
let coarse_id  = {{ -polarity }} * i(vd)
meas dc coarse_cross find coarse_vgs when coarse_id={{ criterion }}

let point = 0
while point < length(coarse_vgs)
  let coarse_point_vgs = coarse_vgs[point]
  let coarse_point_id  = coarse_id[point]
  print coarse_point_vgs
  print coarse_point_id
  let point = point + 1
end

* fine window around the crossing
let gate_start = {{ polarity }} * (coarse_cross - {{ window }})
let gate_stop  = {{ polarity }} * (coarse_cross + {{ window }})
dc vg $&gate_start $&gate_stop {{ polarity * fine_step }}
let fine_vgs = {{ polarity }} * v(g)
let fine_id  = {{ -polarity }} * i(vd)

let point = 0
while point < length(fine_vgs)
  let fine_point_vgs = fine_vgs[point]
  let fine_point_id  = fine_id[point]
  print fine_point_vgs
  print fine_point_id
  let point = point + 1
end
.endc
.end
