{#- Device macros that a cell template imports. Each takes its group or groups explicitly. #}
{%- macro fet(name, count, d, g, s, b, group) %}
{%- for k in range(1, count + 1) %}
X{{ name }}_{{ k }} {{ d }} {{ g }} {{ s }} {{ b }} sky130_fd_pr__{{ group.device }} W={{ group.w }} L={{ group.l }}
{%- endfor %}
{%- endmacro %}
{%- macro stack(name, count, series, d, g, s, b, group) %}
{#- count parallel fingers, each a chain of series segments with inner nodes named after the drain #}
{%- for f in range(1, count + 1) %}
{%- for k in range(1, series + 1) %}
X{{ name }}_{{ (f - 1) * series + k }} {{ d if k == series else d ~ "_" ~ f ~ "_" ~ k }} {{ g }} {{ s if k == 1 else d ~ "_" ~ f ~ "_" ~ (k - 1) }} {{ b }} sky130_fd_pr__{{ group.device }} W={{ group.w }} L={{ group.l }}
{%- endfor %}
{%- endfor %}
{%- endmacro %}
{%- macro chain(name, count, d, g, s, b, group) %}
{%- for k in range(1, count + 1) %}
X{{ name }}_{{ k }} {{ d if k == count else d ~ "_" ~ k }} {{ g }} {{ s if k == 1 else d ~ "_" ~ (k - 1) }} {{ b }} sky130_fd_pr__{{ group.device }} W={{ group.w }} L={{ group.l }}
{%- endfor %}
{%- endmacro %}
{%- macro inverter(name, a, out, n, p) %}
{{- fet(name ~ "N", 1, out, a, "vss", "vss", n) }}
{{- fet(name ~ "P", 1, out, a, "vdd", "vdd", p) }}
{%- endmacro %}
{%- macro nand(name, a, b, out, n, p) %}
{{- fet(name ~ "N1", 1, out ~ "_stack", a, "vss", "vss", n) }}
{{- fet(name ~ "N2", 1, out, b, out ~ "_stack", "vss", n) }}
{{- fet(name ~ "P1", 1, out, a, "vdd", "vdd", p) }}
{{- fet(name ~ "P2", 1, out, b, "vdd", "vdd", p) }}
{%- endmacro %}
{%- macro nor(name, a, b, out, n, p) %}
{{- fet(name ~ "N1", 1, out, a, "vss", "vss", n) }}
{{- fet(name ~ "N2", 1, out, b, "vss", "vss", n) }}
{{- fet(name ~ "P1", 1, out ~ "_stack", a, "vdd", "vdd", p) }}
{{- fet(name ~ "P2", 1, out, b, out ~ "_stack", "vdd", p) }}
{%- endmacro %}
