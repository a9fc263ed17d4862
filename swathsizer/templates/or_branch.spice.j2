* or_branch, written by swathsizer netlist from {{ source }}; do not edit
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
{%- macro resistor(name, a, b, body, group) %}
X{{ name }} {{ a }} {{ b }} {{ body }} sky130_fd_pr__{{ group.device }} L={{ group.l }} mult=1
{%- endmacro %}
{%- macro inverter(name, a, out, n, p) %}
{{- fet(name ~ "N", 1, out, a, "vss", "vss", n) }}
{{- fet(name ~ "P", 1, out, a, "vdd", "vdd", p) }}
{%- endmacro %}
{%- macro nand(name, a, b, out) %}
{{- fet(name ~ "N1", 1, out ~ "_stack", a, "vss", "vss", logic_n) }}
{{- fet(name ~ "N2", 1, out, b, out ~ "_stack", "vss", logic_n) }}
{{- fet(name ~ "P1", 1, out, a, "vdd", "vdd", logic_p) }}
{{- fet(name ~ "P2", 1, out, b, "vdd", "vdd", logic_p) }}
{%- endmacro %}
{%- macro nor(name, a, b, out) %}
{{- fet(name ~ "N1", 1, out, a, "vss", "vss", logic_n) }}
{{- fet(name ~ "N2", 1, out, b, "vss", "vss", logic_n) }}
{{- fet(name ~ "P1", 1, out ~ "_stack", a, "vdd", "vdd", logic_p) }}
{{- fet(name ~ "P2", 1, out, b, out ~ "_stack", "vdd", logic_p) }}
{%- endmacro %}
{#- A steering pair is driven make-before-break from a select a and its copy a_d two gates later:
    the switch that turns on follows the earlier edge and the one that turns off the later. #}
{%- macro drive(name, a, a_d, on_n, off_n, on_p, off_p) %}
{{- nor(name ~ "NOR", a, a_d, on_p) }}
{{- inverter(name ~ "ON", on_p, on_n, logic_n, logic_p) }}
{{- nand(name ~ "NAND", a, a_d, off_n) }}
{{- inverter(name ~ "OFF", off_n, off_p, logic_n, logic_p) }}
{%- endmacro %}

.subckt or_branch sum y y_dump co co_dump ref g s_a s_ab bank vcas vcasp clamp_low clamp_high en en_b vdd vss

* INPUT DEVICE AND COPIES
{#- The input device and its three copies share the gate line that the follower drives, and each sits
    under a cascode at its own density on the cascode gate, so that their drains match. #}
{{- stack("M", mirror.fingers, mirror.series, "md", "line", "vss", "vss", mirror) }}
{{- stack("O", output_copy.fingers, output_copy.series, "od", "line", "vss", "vss", output_copy) }}
{{- stack("C", comparator_copy.fingers, comparator_copy.series, "cd", "line", "vss", "vss", comparator_copy) }}
{{- stack("S", or_sum_copy.fingers, or_sum_copy.series, "sd", "line", "vss", "vss", or_sum_copy) }}
{{- fet("DUMMYM", 2, "vss", "vss", "vss", "vss", mirror) }}
{{- fet("KM", 1, "sum", "vcas", "md", "vss", cascode_n) }}
{{- fet("KO", 1, "no", "vcas", "od", "vss", cascode_n) }}
{{- fet("KC", 1, "ca", "vcas", "cd", "vss", comparator_cascode) }}
{{- fet("KS", 1, "ns", "vcas", "sd", "vss", or_sum_cascode) }}

* FOLLOWER
{#- The follower drives the gate line from the input node. It sits in a p-well of its own inside deep
    n-well, its body on its source, so that the pin stays a bare V_GS above the line. #}
{{- fet("F", follower.fingers, "vdd", "sum", "line", "line", follower) }}
{{- fet("FS", sink.fingers, "line", "nb", "vss", "vss", sink) }}

* DAMPING ON THE INPUT NODE
{{- resistor("RD", "sum", "damp", "vss", damping_resistor) }}
{{- fet("CD", 1, "vss", "damp", "vss", "vss", damping_capacitor) }}

* BIAS FROM THE BANK
{#- The bias copies are single narrow units near a quarter of I_ref. They need not match, and they
    load the bank's gate line little. #}
{{- fet("BN", 1, "nb", "bank", "vdd", "vdd", bias_copy) }}
{{- fet("DN", 1, "nb", "nb", "vss", "vss", sink) }}

* CASCODE GATE
{#- A bank copy into a cascode replica at the input cascode's density at I_ref, over the input device
    at a quarter of I_ref, puts every matched drain near the line voltage at a quarter of I_ref. #}
{{- fet("BC", 1, "vcas", "bank", "vdd", "vdd", bias_copy) }}
{{- fet("KR", 1, "vcas", "vcas", "cf", "vss", cascode_replica) }}
{{- stack("MR", mirror.fingers, mirror.series, "cf", "cf", "vss", "vss", mirror) }}

* REFERENCE COPIES ON THE BANK GATE
{#- The comparator's reference is a bank reference again, two unit fingers, and the OR-sum reference
    a quarter chain. #}
{{- stack("PC", comparator_reference.fingers, comparator_reference.series, "pc", "bank", "vdd", "vdd", comparator_reference) }}
{{- chain("PS", references.series, "ps", "bank", "vdd", "vdd", references) }}
{{- fet("DUMMYP", 2, "vdd", "vdd", "vdd", "vdd", comparator_reference) }}
{{- fet("K", 1, "ca", "vcasp", "pc", "vdd", cascode) }}

* COMPARATOR CLAMPS
{{- fet("CLN", 1, "vdd", "clamp_low", "ca", "vss", clamp_n) }}
{{- fet("CLP", 1, "vss", "clamp_high", "ca", "vdd", clamp_p) }}

* COMPARATOR HYSTERESIS
{#- A long chain on the bias diode sinks about I_ref/200 from ca while s_a is high, 0.5 % of I_ref
    at the input, so that an input exactly at the threshold resolves to one state. Otherwise it is
    steered to vdd and never left open. #}
{{- chain("HY", hysteresis.series, "hy", "nb", "vss", "vss", hysteresis) }}
{{- fet("HYC", 1, "ca", "s_a", "hy", "vss", switch_n) }}
{{- fet("HYD", 1, "vdd", "s_ab", "hy", "vss", switch_n) }}

* COMPARATOR INVERTERS
{{- inverter("I1", "ca", "s_a", inverter_n, inverter_p) }}
{{- inverter("I2", "s_a", "s_ab", inverter_n, inverter_p) }}

* OR-SUM STEERING
{{- inverter("I3", "s_ab", "s_a_late", logic_n, logic_p) }}
{{- drive("SUM", "s_a", "s_a_late", "sum_on_n", "sum_off_n", "sum_on_p", "sum_off_p") }}
{{- fet("SNC", 1, "co", "sum_on_n", "ns", "vss", switch_n) }}
{{- fet("SND", 1, "co_dump", "sum_off_n", "ns", "vss", switch_n) }}
{{- fet("SPC", 1, "co", "sum_on_p", "ps", "vdd", switch_p) }}
{{- fet("SPD", 1, "co_dump", "sum_off_p", "ps", "vdd", switch_p) }}

* OUTPUT STEERING
{{- inverter("G1", "g", "g_b", logic_n, logic_p) }}
{{- inverter("G2", "g_b", "g_late", logic_n, logic_p) }}
{{- drive("OUT", "g", "g_late", "out_on_n", "out_off_n", "out_on_p", "out_off_p") }}
{{- fet("ONY", 1, "y", "out_on_n", "no", "vss", switch_n) }}
{{- fet("OND", 1, "y_dump", "out_off_n", "no", "vss", switch_n) }}
{{- fet("OPY", 1, "y", "out_on_p", "ref", "vdd", switch_p) }}
{{- fet("OPD", 1, "y_dump", "out_off_p", "ref", "vdd", switch_p) }}

* POWER-DOWN
{{- fet("PDN", 1, "sum", "en_b", "vss", "vss", powerdown_n) }}
{{- fet("PDG", 1, "line", "en_b", "vss", "vss", powerdown_n) }}
{{- fet("PDB", 1, "nb", "en_b", "vss", "vss", powerdown_n) }}
{{- fet("PDV", 1, "vcas", "en_b", "vss", "vss", powerdown_n) }}
{{- fet("PDP", 1, "ca", "en", "vdd", "vdd", powerdown_p) }}
.ends
