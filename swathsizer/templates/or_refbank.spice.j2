* or_refbank, written by swathsizer netlist from {{ source }}; do not edit
{%- macro fet(name, count, d, g, s, b, group) %}
{%- for k in range(1, count + 1) %}
X{{ name }}_{{ k }} {{ d }} {{ g }} {{ s }} {{ b }} sky130_fd_pr__{{ group.device }} W={{ group.w }} L={{ group.l }}
{%- endfor %}
{%- endmacro %}

.subckt or_refbank bank r1 r2 r3 r4 t en vdd

* DIODE, TWO UNITS IN SERIES BY TWO IN PARALLEL
{{- fet("DA", 4, "m", "bank", "vdd", "vdd", unit) }}
{{- fet("DB", 4, "bank", "bank", "m", "vdd", unit) }}

* OUTPUT REFERENCES AND SATURATION-PATH COPY
{{- fet("R1", 2, "r1", "bank", "vdd", "vdd", unit) }}
{{- fet("R2", 2, "r2", "bank", "vdd", "vdd", unit) }}
{{- fet("R3", 2, "r3", "bank", "vdd", "vdd", unit) }}
{{- fet("R4", 2, "r4", "bank", "vdd", "vdd", unit) }}
{{- fet("T", 2, "t", "bank", "vdd", "vdd", unit) }}
{{- fet("DUMMY", 2, "vdd", "vdd", "vdd", "vdd", unit) }}

* POWER-DOWN PULL-UP
{{- fet("PU", 1, "bank", "en", "vdd", "vdd", pullup) }}
.ends
