{%- import "frontier/devices.j2" as devices -%}
{{ devices.header("plain mirror branch " ~ title, library, process, temp, vdd) }}
VHOLD hold 0 {{ copy_drain }}
VPOWER_DOWN pd 0 {{ pd }}

* INPUT
IINPUT 0 sum {{ input }}
CPIN sum 0 {{ pin_capacitance }}
{{- devices.stack("INPUT", mirror, "sum", "sum", "0", "0") }}

* COPIES
{%- for copy in copies %}
V{{ copy.name | upper }} hold d{{ copy.name }} 0
{{- devices.stack(copy.name | upper, copy.group, "d" ~ copy.name, "sum", "0", "0") }}
{%- endfor %}

* POWER-DOWN CLAMP
XPOWER_DOWN sum pd 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.5

{{ devices.analysis(analysis, saves) }}
