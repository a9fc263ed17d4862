{%- import "frontier/devices.j2" as devices -%}
{%- set rail = "0" if group.device == "nfet_01v8" else "vdd" -%}
{{ devices.header(samples ~ " mismatch pairs of " ~ group.device ~ " stacks", library, section, temp, vdd) }}
.option seed={{ seed }}

* PAIRS
* Each copy's drain is held at its diode's gate by a unity VCVS and read through a 0 V source.
{%- for k in range(1, samples + 1) %}
{%- if rail == "0" %}
IREFERENCE{{ k }} vdd g{{ k }} {{ reference }}
VCOPY{{ k }} h{{ k }} d{{ k }} 0
{%- else %}
IREFERENCE{{ k }} g{{ k }} 0 {{ reference }}
VCOPY{{ k }} d{{ k }} h{{ k }} 0
{%- endif %}
EHOLD{{ k }} h{{ k }} 0 g{{ k }} 0 1
{{- devices.stack("DIODE" ~ k, group, "g" ~ k, "g" ~ k, rail, rail) }}
{{- devices.stack("COPY" ~ k, group, "d" ~ k, "g" ~ k, rail, rail) }}
{%- endfor %}

{{ devices.analysis(analysis, saves) }}
