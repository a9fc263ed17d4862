{#- Inner nodes take the stack's name, so stacks may share a drain. #}
{%- macro stack(name, group, d, g, s, b) %}
{%- for f in range(1, group.fingers + 1) %}
{%- for k in range(1, group.series + 1) %}
X{{ name }}_{{ f }}_{{ k }} {{ d if k == group.series else name ~ "_" ~ f ~ "_" ~ k }} {{ g }} {{ s if k == 1 else name ~ "_" ~ f ~ "_" ~ (k - 1) }} {{ b }} sky130_fd_pr__{{ group.device }} W={{ "%g" | format(group.w) }} L={{ "%g" | format(group.l) }}
{%- endfor %}
{%- endfor %}
{%- endmacro %}
{%- macro header(title, library, process, temp, vdd) -%}
* {{ title }}, written by swathsizer probes
.lib {{ library }} {{ process }}
.temp {{ temp }}
VDD vdd 0 {{ vdd }}
{%- endmacro %}
{%- macro analysis(lines, saves) -%}

* ANALYSIS
.save {{ saves | join(" ") }}
{%- for line in lines %}
{{ line }}
{%- endfor %}
.end
{%- endmacro %}
