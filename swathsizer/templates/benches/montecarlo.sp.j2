* or_neuron mid-scale mismatch sample: every x and w at {{ mid_scale }} I_ref, y against eq. (20) signed
{%- import "benches/common.j2" as common %}
{{ common.supplies() }}
{{ common.neuron(v_y) }}

* INPUTS AT MID-SCALE
{{ common.mirrors(mid_currents) }}
{{ common.nodesets(nodesets) }}

.control
op
{{- common.eq20() }}
let error_pct = 100 * miss
print error_pct
.endc
.end
