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

.subckt or_branch sum sense y y_dump co co_dump ref g s_a s_ab bank vrn vcasn vcasp clamp_low clamp_high en en_b vdd vss

* INPUT DEVICE AND OUTPUT COPY
{#- The input device's gate is the OTA output; the copies sit on the gate line behind R_z. #}
{{- stack("M", mirror.fingers, mirror.series, "md", "fast", "vss", "vss", mirror) }}
{{- stack("O", output_copy.fingers, output_copy.series, "od", "gate", "vss", "vss", output_copy) }}
{{- fet("DUMMYM", 2, "vss", "vss", "vss", "vss", mirror) }}
{{- fet("KM", 1, "sum", "vcasn", "md", "vss", cascode_n) }}
{{- fet("KO", 1, "no", "vcasn", "od", "vss", cascode_n) }}

* COMPARATOR AND OR-SUM COPIES
{{- stack("C", copies.fingers, copies.series, "cd", "gate", "vss", "vss", copies) }}
{{- stack("S", copies.fingers, copies.series, "sd", "gate", "vss", "vss", copies) }}
{{- fet("DUMMYC", 2, "vss", "vss", "vss", "vss", copies) }}
{{- fet("KC", 1, "ca", "vcasn", "cd", "vss", copy_cascode) }}
{{- fet("KS", 1, "ns", "vcasn", "sd", "vss", copy_cascode) }}

* BIAS FROM THE BANK
{{- chain("BN", bank_copy.series, "nb", "bank", "vdd", "vdd", bank_copy) }}
{{- fet("DN", 2, "nb", "nb", "vss", "vss", ota_tail) }}

* OTA, DEGENERATED SO THAT ITS TAIL SETS THE SLEW AND NOT ITS TRANSCONDUCTANCE
{{- fet("TA", 2, "ta", "nb", "vss", "vss", ota_tail) }}
{{- fet("TB", 2, "tb", "nb", "vss", "vss", ota_tail) }}
{{- fet("PA", 1, "load", "sense", "ta", "vss", ota_pair) }}
{{- fet("PB", 1, "fast", "vrn", "tb", "vss", ota_pair) }}
{{- chain("RD", degeneration.series, "tb", "vdd", "ta", "vss", degeneration) }}
{{- fet("LA", 1, "load", "load", "vdd", "vdd", ota_load) }}
{{- fet("LB", 1, "fast", "load", "vdd", "vdd", ota_load) }}

* TRACKING ZERO
{#- R_z is fingers of the replica, whose gate sits one replica V_GS above the OTA output at a quarter
    of I_ref, so R_z follows I_ref. Two sinks return the replica's current. The replica's gate swings
    near vdd in a large step and its feed leaves saturation, so the feed is a local PMOS mirror and
    not a bank copy, whose gate would take the charge. #}
{{- fet("ZN", 2, "pz", "nb", "vss", "vss", ota_tail) }}
{{- fet("ZP", 1, "pz", "pz", "vdd", "vdd", zero_mirror) }}
{{- fet("ZC", 1, "vz", "pz", "vdd", "vdd", zero_mirror) }}
{{- fet("ZR", 1, "vz", "vz", "fast", "vss", zero) }}
{{- fet("Z", zero.fingers, "gate", "vz", "fast", "vss", zero) }}
{{- fet("ZS", 2, "fast", "nb", "vss", "vss", ota_tail) }}

* GATE-LINE CAPACITANCE
{{- fet("CG", gate_capacitor.fingers, "vdd", "gate", "vdd", "vdd", gate_capacitor) }}

* FLOOR OF THE OTA OUTPUT, NEAR THE GATE VOLTAGE FOR 1 % OF I_REF
{{- chain("BF", floor_copy.series, "vfl", "bank", "vdd", "vdd", floor_copy) }}
{{- fet("FR", 1, "vfl", "vfl", "fl", "vss", floor) }}
{{- fet("FD", 1, "fl", "fl", "vss", "vss", floor_diode) }}
{{- fet("FL", 1, "vdd", "vfl", "fast", "vss", floor) }}

* SLEW HELP WHILE SUM IS FAR ABOVE V_R
{#- A follower from sum charges the OTA output and a switch bypasses R_z, both only once sum stands a
    threshold above the gate line. They act on the OTA output, so their leakage is the OTA's to
    absorb and never flows in R_z. #}
{{- fet("HU", 1, "vdd", "sum", "fast", "vss", slew_up) }}
{{- fet("HB", 1, "fast", "sum", "gate", "vss", bypass) }}

* REFERENCE COPIES ON THE BANK GATE
{{- chain("PC", references.series, "pc", "bank", "vdd", "vdd", references) }}
{{- chain("PS", references.series, "ps", "bank", "vdd", "vdd", references) }}
{{- fet("DUMMYP", 4, "vdd", "vdd", "vdd", "vdd", references) }}
{{- fet("K", 1, "ca", "vcasp", "pc", "vdd", cascode) }}

* COMPARATOR CLAMPS
{{- fet("CLN", 1, "vdd", "clamp_low", "ca", "vss", clamp_n) }}
{{- fet("CLP", 1, "vss", "clamp_high", "ca", "vdd", clamp_p) }}

* COMPARATOR HYSTERESIS
{#- A long chain on the bias diode sinks about I_ref/800 from ca while s_a is high, 0.5 % of I_ref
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
{{- fet("PDF", 1, "fast", "en_b", "vss", "vss", powerdown_n) }}
{{- fet("PDG", 1, "gate", "en_b", "vss", "vss", powerdown_n) }}
{{- fet("PDV", 1, "vfl", "en_b", "vss", "vss", powerdown_n) }}
{{- fet("PDB", 1, "nb", "en_b", "vss", "vss", powerdown_n) }}
{{- fet("PDP", 1, "ca", "en", "vdd", "vdd", powerdown_p) }}
.ends
