{%- set awake = enable != "0" -%}
* or_neuron {{ "awake for the test of the figure's sense: en high, I_ref on" if awake else "powered down: en low, I_ref off" }}, the input mirrors off, supply current at the vdd pin
{%- import "benches/common.j2" as common %}
{{ common.supplies(enable=enable) }}
{{ common.neuron(v_y, reference="{iref}" if awake else "0") }}

* INPUTS OFF
{{ common.mirrors(off_currents) }}

.control
op
let idd_na = -1e9 * i(vdd)
print idd_na
.endc
.end
