* or_neuron, written by swathsizer netlist from {{ source }}; do not edit
{%- import "devices.j2" as d %}
{#- y_dump receives up to 3 I_ref net (four branch references less the saturation copy) and co_dump up
    to one, a quarter from each idle branch, so their sinks are 13 and 5 quarters of I_ref. #}
{%- set y_follower_fingers = 13 %}
{%- set co_follower_fingers = 5 %}

.subckt or_neuron x1 x2 x3 x4 w1 w2 w3 w4 iref y en vdd vss

* REFERENCE BANK
XBANK iref bank r1 r2 r3 r4 t vrn vcasp en vdd vss or_refbank
{{- d.inverter("E", "en", "en_b", logic_n, logic_p) }}

* INPUT BRANCHES
{#- x_i and w_i join at the branch's input node through a metal link, so that each keeps its pin.
    The comparator clamps sit on V_R,n and the PMOS cascode gate, which puts the low clamp a V_GS
    below V_R,n and well under every corner's inverter trip. Each branch makes its own cascode gate,
    and the saturation path takes the first branch's. #}
{%- for i in range(1, 5) %}
XBRANCH{{ i }} x{{ i }} y y_dump co co_dump r{{ i }} g{{ i }} s_a{{ i }} s_ab{{ i }} bank vcas{{ i }} vcasp vrn vcasp en en_b vdd vss or_branch
RJ{{ i }} x{{ i }} w{{ i }} sky130_fd_pr__res_generic_m1 W=1 L=1
{%- endfor %}

* LOCAL BIAS
{{- d.fet("BN", 1, "nb", "bank", "vdd", "vdd", bias_copy) }}
{{- d.fet("DN", 2, "nb", "nb", "vss", "vss", bias_diode) }}

* OR COMPARATOR
{#- co sinks the OR-sum copies of the active branches and takes their references and one of its own,
    all quarter size, so it compares the sum of s_ai (x_i + w_i) with (1 + sum of s_ai) I_ref. #}
{{- d.chain("CR", references.series, "pcr", "bank", "vdd", "vdd", references) }}
{{- d.fet("DUMMYP", 2, "vdd", "vdd", "vdd", "vdd", references) }}
{{- d.fet("KCR", 1, "co", "vcasp", "pcr", "vdd", cascode) }}
{{- d.fet("CLN", 1, "vdd", "vrn", "co", "vss", clamp_n) }}
{{- d.fet("CLP", 1, "vss", "vcasp", "co", "vdd", clamp_p) }}
{{- d.inverter("I1", "co", "s_or_b", inverter_n, inverter_p) }}
{{- d.inverter("I2", "s_or_b", "s_or", inverter_n, inverter_p) }}

* OR COMPARATOR HYSTERESIS
{#- As in the branches, about I_ref/800 is sunk from co while s_OR is low and steered to vdd otherwise. #}
{{- d.chain("HY", hysteresis.series, "hy", "nb", "vss", "vss", hysteresis) }}
{{- d.fet("HYC", 1, "co", "s_or_b", "hy", "vss", switch_n) }}
{{- d.fet("HYD", 1, "vdd", "s_or", "hy", "vss", switch_n) }}

* OUTPUT SELECTS
{#- The branches' outputs go to y only while s_OR and its copy two gates later are both high, and the
    saturation path only while both are low, so at each edge of s_OR one group leaves y before the
    other joins it. Every select comes from the one decided s_OR. #}
{{- d.inverter("D1", "s_or", "s_or_early_b", logic_n, logic_p) }}
{{- d.inverter("D2", "s_or_early_b", "s_or_late", logic_n, logic_p) }}
{{- d.nor("HIGH", "s_or_b", "s_or_early_b", "or_high", logic_n, logic_p) }}
{{- d.nor("LOW", "s_or", "s_or_late", "sat_select", logic_n, logic_p) }}
{%- for i in range(1, 5) %}
{{- d.nand("G" ~ i, "s_a" ~ i, "or_high", "g" ~ i ~ "_b", logic_n, logic_p) }}
{{- d.inverter("GI" ~ i, "g" ~ i ~ "_b", "g" ~ i, logic_n, logic_p) }}
{%- endfor %}

* SATURATION PATH
{#- The bank's sixth reference feeds a diode built like the branches' output copy under a cascode
    like theirs, so its copy's drain sits at the same V_DS. The copy sinks I_ref from y while s_OR is
    low and from y_dump otherwise. #}
{{- d.fet("KD", 1, "t", "vcas1", "sd", "vss", cascode_n) }}
{{- d.stack("D", mirror.fingers, mirror.series, "sd", "t", "vss", "vss", mirror) }}
{{- d.stack("SC", mirror.fingers, mirror.series, "sc", "t", "vss", "vss", mirror) }}
{{- d.fet("DUMMYM", 2, "vss", "vss", "vss", "vss", mirror) }}
{{- d.fet("KSC", 1, "sat", "vcas1", "sc", "vss", cascode_n) }}

* SATURATION STEERING
{#- Make-before-break within the pair, from the select and its copy two gates later. #}
{{- d.inverter("SL1", "sat_select", "sat_select_b", logic_n, logic_p) }}
{{- d.inverter("SL2", "sat_select_b", "sat_late", logic_n, logic_p) }}
{{- d.nor("SATNOR", "sat_select", "sat_late", "sat_on_b", logic_n, logic_p) }}
{{- d.inverter("SATON", "sat_on_b", "sat_on", logic_n, logic_p) }}
{{- d.nand("SATNAND", "sat_select", "sat_late", "sat_off", logic_n, logic_p) }}
{{- d.fet("SAY", 1, "y", "sat_on", "sat", "vss", switch_n) }}
{{- d.fet("SAD", 1, "y_dump", "sat_off", "sat", "vss", switch_n) }}

* DUMP HOLDERS
{#- Each dump node is held at V_R,n, where the next stage holds y, by an NMOS follower whose gate sits one
    V_GS above a replica of the bank's V_R,n stack. A constant sink of more than the largest current a
    dump node can receive keeps the follower conducting, so the node is held whichever way the dumped
    currents add. The followers and the sinks are fingers at one current each, a quarter of I_ref. #}
{{- d.fet("HB", 1, "hold", "bank", "vdd", "vdd", bias_copy) }}
{{- d.fet("HN", 1, "hold", "hold", "hold_x", "vss", holder_n) }}
{{- d.fet("HU", 1, "hold_x", "hold_x", "hold_m", "vss", replica_upper) }}
{{- d.fet("HL", 1, "hold_m", "hold_x", "vss", "vss", replica_lower) }}
{{- d.fet("HYF", y_follower_fingers, "vdd", "hold", "y_dump", "vss", holder_n) }}
{{- d.fet("HYS", y_follower_fingers, "y_dump", "nb", "vss", "vss", holder_sink) }}
{{- d.fet("HCF", co_follower_fingers, "vdd", "hold", "co_dump", "vss", holder_n) }}
{{- d.fet("HCS", co_follower_fingers, "co_dump", "nb", "vss", "vss", holder_sink) }}

* POWER-DOWN
{#- The bank and the branches clamp their own nodes. Here the local bias, the saturation diode, co, the
    holders' gate and the dump nodes go to vss. #}
{{- d.fet("PDB", 1, "nb", "en_b", "vss", "vss", powerdown_n) }}
{{- d.fet("PDT", 1, "t", "en_b", "vss", "vss", powerdown_n) }}
{{- d.fet("PDC", 1, "co", "en", "vdd", "vdd", powerdown_p) }}
{{- d.fet("PDH", 1, "hold", "en_b", "vss", "vss", powerdown_n) }}
{{- d.fet("PDY", 1, "y_dump", "en_b", "vss", "vss", powerdown_n) }}
{{- d.fet("PDCD", 1, "co_dump", "en_b", "vss", "vss", powerdown_n) }}
.ends
