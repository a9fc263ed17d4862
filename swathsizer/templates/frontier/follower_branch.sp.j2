{%- import "frontier/devices.j2" as devices -%}
{{ devices.header("follower branch " ~ title, library, process, temp, vdd) }}
VHOLD hold 0 {{ copy_drain }}
VCASCODE cascode_gate 0 {{ cascode_gate }}
VPOWER_DOWN pd 0 {{ pd }}

* INPUT
IINPUT 0 sum {{ input }}
CPIN sum 0 {{ pin_capacitance }}
RDAMP sum damp {{ damping_resistance }}
CDAMP damp 0 {{ damping_capacitance }}
{{- devices.stack("CASCODE", cascode, "sum", "cascode_gate", "din", "0") }}
{{- devices.stack("INPUT", mirror, "din", "line", "0", "0") }}

* FOLLOWER AND SINK
* The follower sits in a p-well of its own, its body at its source.
{{- devices.stack("FOLLOWER", follower, "vdd", "sum", "line", "line") }}
{{- devices.stack("SINK", sink, "line", "bias", "0", "0") }}
{{- devices.stack("BIAS", sink, "bias", "bias", "0", "0") }}
IBIAS vdd bias {{ follower_current }}

* CASCODED COPIES
{%- for copy in copies %}
V{{ copy.name | upper }} hold d{{ copy.name }} 0
{{- devices.stack("CASCODE_" ~ copy.name | upper, copy.cascode, "d" ~ copy.name, "cascode_gate", "c" ~ copy.name, "0") }}
{{- devices.stack(copy.name | upper, copy.group, "c" ~ copy.name, "line", "0", "0") }}
{%- endfor %}

* POWER-DOWN CLAMPS
XPOWER_DOWN_LINE line pd 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.5
XPOWER_DOWN_SUM sum pd 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.5

{{ devices.analysis(analysis, saves) }}
