* or_neuron static transfer: the 81 equal-input points, {{ table | length }} unequal points and mid-scale at both ends of the y compliance range
{%- import "benches/common.j2" as common %}
{{ common.supplies() }}
{{ common.neuron(v_y) }}

* GRID
* index walks the points: 0 to 80 the equal-input grid, then {{ equal }} to {{ last }} the rows of tests/cases/static_grid/unequal.csv. mid adds a
* constant to every pin for the mid-scale point.
VI index 0 0
VM mid 0 0
{{ common.mirrors(currents) }}
{{ common.nodesets(nodesets) }}

* signoff runs ngspice in HSPICE compatibility mode, where a dc sweep solves each point afresh, so
* the points need not follow one another. A tera-ohm shunt on every node helps the comparators' nodes.
* With ngspice's default gmin of 1e-12 S, its gmin stepping led one unequal point at ss_27 to a false
* solution with x1 at 2.78 V. 1e-15 S finds the working one there and moved the figures of sf_m40,
* fs_m40 and ff_85 by under 0.001 % of I_ref.
.option rshunt=1e12
.option gmin=1e-15
.control
define larger(a, b) (a + b + abs(a - b)) / 2
* EQUAL INPUTS
dc VI 0 {{ equal - 1 }} 1
{{- common.eq20() }}
let part = mean(abs(miss)) * length(miss)
let count = length(miss)
let supply = vecmax(-i(vdd))
let pins = vecmax(v(x1))
{%- for pin in pins[1:] %}
let pins = larger(pins, vecmax(v({{ pin }})))
{%- endfor %}
let worst = vecmax(abs(miss))

* UNEQUAL INPUTS
dc VI {{ equal - 1 }} {{ last }} 1
{{- common.eq20() }}
let row = (abs(v(index) - floor(v(index) + 0.5)) lt 0.01) * (v(index) gt {{ equal - 0.5 }})
let part = mean(row * abs(miss)) * length(miss)
let count = mean(row) * length(row)
let supply = vecmax(-row * i(vdd))
let pins = vecmax(row * v(x1))
{%- for pin in pins[1:] %}
let pins = larger(pins, vecmax(row * v({{ pin }})))
{%- endfor %}
let worst = vecmax(row * abs(miss))

* MID-SCALE AT BOTH ENDS OF THE COMPLIANCE RANGE
alter VI dc = 0
alter VM dc = {{ mid_scale }}
dc VHOLD {{ v_y_low }} {{ v_y_high }} {{ (v_y_high - v_y_low) | round(4) }}
{{- common.eq20() }}
let part = mean(abs(miss)) * length(miss)
let count = length(miss)
let supply = vecmax(-i(vdd))
let worst = vecmax(abs(miss))

* FIGURES
let error_mean_pct = 100 * (dc1.part + dc2.part + dc3.part) / (dc1.count + dc2.count + dc3.count)
let error_max_pct = 100 * larger(larger(dc1.worst, dc2.worst), dc3.worst)
let idd_max_ua = 1e6 * larger(larger(dc1.supply, dc2.supply), dc3.supply)
let pin_max_v = larger(dc1.pins, dc2.pins)
let points = dc1.count + dc2.count + dc3.count
print error_mean_pct error_max_pct idd_max_ua pin_max_v points
.endc
.end
