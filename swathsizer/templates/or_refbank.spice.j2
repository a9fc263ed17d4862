* or_refbank, written by swathsizer netlist from {{ source }}; do not edit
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
{%- macro inverter(name, a, out) %}
{{- fet(name ~ "N", 1, out, a, "vss", "vss", logic_n) }}
{{- fet(name ~ "P", 1, out, a, "vdd", "vdd", logic_p) }}
{%- endmacro %}
{%- macro nor(name, a, b, out) %}
{{- fet(name ~ "N1", 1, out, a, "vss", "vss", logic_n) }}
{{- fet(name ~ "N2", 1, out, b, "vss", "vss", logic_n) }}
{{- fet(name ~ "P1", 1, out ~ "_stack", a, "vdd", "vdd", logic_p) }}
{{- fet(name ~ "P2", 1, out, b, out ~ "_stack", "vdd", logic_p) }}
{%- endmacro %}

.subckt or_refbank iref sense bank r1 r2 r3 r4 t vrn vcasn vcasp en vdd vss

* INPUT DEVICE AND REFERENCES, ONE UNIT EACH UNDER ONE CASCODE EACH
{#- The input device's gate is the OTA output; the references sit on the gate line behind R_z. #}
{{- stack("I", 2, unit.series, "di", "fast", "vdd", "vdd", unit) }}
{{- stack("R1", 2, unit.series, "d1", "bank", "vdd", "vdd", unit) }}
{{- stack("R2", 2, unit.series, "d2", "bank", "vdd", "vdd", unit) }}
{{- stack("R3", 2, unit.series, "d3", "bank", "vdd", "vdd", unit) }}
{{- stack("R4", 2, unit.series, "d4", "bank", "vdd", "vdd", unit) }}
{{- stack("T", 2, unit.series, "dt", "bank", "vdd", "vdd", unit) }}
{{- fet("DUMMY", 4, "vdd", "vdd", "vdd", "vdd", unit) }}
{{- fet("KI", 1, "iref", "vcasp", "di", "vdd", cascode) }}
{{- fet("K1", 1, "r1", "vcasp", "d1", "vdd", cascode) }}
{{- fet("K2", 1, "r2", "vcasp", "d2", "vdd", cascode) }}
{{- fet("K3", 1, "r3", "vcasp", "d3", "vdd", cascode) }}
{{- fet("K4", 1, "r4", "vcasp", "d4", "vdd", cascode) }}
{{- fet("KT", 1, "t", "vcasp", "dt", "vdd", cascode) }}

* OTA, DEGENERATED SO THAT ITS TAILS SET THE SLEW AND NOT ITS TRANSCONDUCTANCE
{{- fet("TA", 1, "ta", "bank", "vdd", "vdd", ota_tail) }}
{{- fet("TB", 1, "tb", "bank", "vdd", "vdd", ota_tail) }}
{{- fet("PA", 1, "load", "sense", "ta", "vdd", ota_pair) }}
{{- fet("PB", 1, "fast", "vrp", "tb", "vdd", ota_pair) }}
{{- chain("RD", degeneration.series, "tb", "vss", "ta", "vdd", degeneration) }}
{{- fet("LA", 1, "load", "load", "vss", "vss", ota_load) }}
{{- fet("LB", 1, "fast", "load", "vss", "vss", ota_load) }}

* INPUT NODE CAPACITANCE
{#- With the transcapacitance of the input device it sets how far above the device's transit
    frequency the loop gain stays. #}
{{- fet("CI", 1, "vdd", "iref", "vdd", "vdd", input_capacitor) }}

* NMOS BIAS
{{- chain("BN", bias_copy.series, "nb", "bank", "vdd", "vdd", bias_copy) }}
{{- fet("DN", 1, "nb", "nb", "vss", "vss", bias_sink) }}

* NMOS CASCODE GATE
{#- The upper device is a quarter of the branch's input cascode at its density. The lower one is long
    and in triode with its gate on vcasn, so the node between them, and with it every matched drain
    of the branches, sits a few tenths of a volt above vss. #}
{{- chain("BC", bias_copy.series, "vcasn", "bank", "vdd", "vdd", bias_copy) }}
{{- fet("CU", 1, "vcasn", "vcasn", "casn_mid", "vss", casn_replica) }}
{{- chain("CL", casn_low.series, "casn_mid", "vcasn", "vss", "vss", casn_low) }}

* V_R,N, A STACK LIKE THE CASCODE GATE'S WITH ONE LOWER DEVICE
{{- chain("BR", bias_copy.series, "vrn", "bank", "vdd", "vdd", bias_copy) }}
{{- fet("VA", 1, "vrn", "vrn", "vrn_mid", "vss", casn_replica) }}
{{- fet("VB", 1, "vrn_mid", "vrn", "vss", "vss", vrn_low) }}

* PMOS CASCODE GATE
{#- A diode at eight times the density of a bank unit, so every matched PMOS drain sits well below
    the unit's saturation voltage from vdd. #}
{{- chain("PC", casp_diode.series, "vcasp", "vcasp", "vdd", "vdd", casp_diode) }}
{{- fet("PS", 1, "vcasp", "nb", "vss", "vss", bias_sink) }}

* V_R,P
{{- fet("PR", 1, "vrp", "vrp", "vdd", "vdd", vrp_diode) }}
{{- fet("RS", 1, "vrp", "nb", "vss", "vss", bias_sink) }}

* TRACKING ZERO
{#- R_z is fingers of the replica, whose gate sits one replica V_GS above the OTA output, so R_z
    follows I_ref. The replica's feed is a local PMOS mirror and not a bank copy, so that its
    swing in a large step does not land on the gate line. #}
{{- fet("ZN", zero_feed.fingers, "pz", "nb", "vss", "vss", zero_feed) }}
{{- fet("ZP", 1, "pz", "pz", "vdd", "vdd", zero_mirror) }}
{{- fet("ZC", 1, "vz", "pz", "vdd", "vdd", zero_mirror) }}
{{- fet("ZR", 1, "vz", "vz", "fast", "vss", zero) }}
{{- fet("Z", zero.fingers, "bank", "vz", "fast", "vss", zero) }}
{{- fet("ZS", zero_feed.fingers, "fast", "nb", "vss", "vss", zero_feed) }}

* START-UP
{#- Armed by en, the start-up pulls the gate line and the PMOS cascode gate down until
    a bank copy sources more than a weak sink takes, about I_ref/4 at tt. A latch then holds it
    released with the sink switched off, so it draws nothing until en falls. #}
{{- inverter("E", "en", "en_b") }}
{{- fet("SB", startup_pull.fingers, "bank", "arm", "vss", "vss", startup_pull) }}
{{- fet("SC", 1, "vcasp", "arm", "vss", "vss", startup_pull) }}
{{- fet("SD", detector.fingers, "flag", "bank", "vdd", "vdd", detector) }}
{{- fet("SW", 1, "flag", "arm", "sink", "vss", powerdown_n) }}
{{- chain("SU", threshold.series, "sink", "vdd", "vss", "vss", threshold) }}
{{- nor("L1", "en_b", "held", "released") }}
{{- nor("L2", "flag", "released", "held") }}
{{- nor("A1", "en_b", "released", "arm") }}

* POWER-DOWN
{{- fet("PDB", 1, "bank", "en", "vdd", "vdd", powerdown_p) }}
{{- fet("PDF", 1, "fast", "en", "vdd", "vdd", powerdown_p) }}
{{- fet("PDI", 1, "iref", "en", "vdd", "vdd", powerdown_p) }}
{{- fet("PDC", 1, "vcasp", "en", "vdd", "vdd", powerdown_p) }}
{{- fet("PDP", 1, "vrp", "en", "vdd", "vdd", powerdown_p) }}
{{- fet("PDN", 1, "nb", "en_b", "vss", "vss", powerdown_n) }}
{{- fet("PDV", 1, "vcasn", "en_b", "vss", "vss", powerdown_n) }}
{{- fet("PDR", 1, "vrn", "en_b", "vss", "vss", powerdown_n) }}
{{- fet("PDZ", 1, "vz", "en_b", "vss", "vss", powerdown_n) }}
{{- fet("PDS", 1, "flag", "en_b", "vss", "vss", powerdown_n) }}
.ends
