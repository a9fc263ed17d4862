* or_refbank, written by swathsizer netlist from {{ source }}; do not edit
{%- import "devices.j2" as d %}

.subckt or_refbank iref bank r1 r2 r3 r4 t vrn vcasp en vdd vss

* INPUT DEVICE AND REFERENCES
{#- The input device is a reference again, and each sits under a cascode on one cascode gate, so that
    every unit's drain is at one voltage. #}
{{- d.stack("I", unit.fingers, unit.series, "di", "bank", "vdd", "vdd", unit) }}
{{- d.stack("R1", unit.fingers, unit.series, "d1", "bank", "vdd", "vdd", unit) }}
{{- d.stack("R2", unit.fingers, unit.series, "d2", "bank", "vdd", "vdd", unit) }}
{{- d.stack("R3", unit.fingers, unit.series, "d3", "bank", "vdd", "vdd", unit) }}
{{- d.stack("R4", unit.fingers, unit.series, "d4", "bank", "vdd", "vdd", unit) }}
{{- d.stack("T", unit.fingers, unit.series, "dt", "bank", "vdd", "vdd", unit) }}
{{- d.fet("DUMMY", 4, "vdd", "vdd", "vdd", "vdd", unit) }}
{{- d.fet("KI", 1, "iref", "vcasr", "di", "vdd", cascode) }}
{{- d.fet("K1", 1, "r1", "vcasr", "d1", "vdd", cascode) }}
{{- d.fet("K2", 1, "r2", "vcasr", "d2", "vdd", cascode) }}
{{- d.fet("K3", 1, "r3", "vcasr", "d3", "vdd", cascode) }}
{{- d.fet("K4", 1, "r4", "vcasr", "d4", "vdd", cascode) }}
{{- d.fet("KT", 1, "t", "vcasr", "dt", "vdd", cascode) }}

* FOLLOWER
{#- The follower drives the gate line from the input node. Its fingers sit in a p-well of their own
    inside deep n-well, the body on the source, as in the branch. #}
{{- d.fet("F", follower.fingers, "vdd", "iref", "bank", "bank", follower) }}
{{- d.fet("FS", sink.fingers, "bank", "nb", "vss", "vss", sink) }}

* CASCODE GATES
{#- One more follower finger at the follower's density puts the units' cascode gate at the line's
    voltage, low enough that the input cascode stays saturated below the input node and high enough
    that every unit keeps its drain a few tenths of a volt from vdd. The branches' comparator
    cascodes and high clamps take a gate of their own, a diode well below it, so that the comparators'
    swing reaches neither the units' cascodes nor the input node, and each comparator reference keeps
    its drain below its cascode's source. #}
{{- d.fet("G", 1, "vdd", "iref", "vcasr", "vcasr", follower) }}
{{- d.fet("GS", sink.fingers // follower.fingers, "vcasr", "nb", "vss", "vss", sink) }}
{{- d.chain("PC", casp_diode.series, "vcasp", "vcasp", "vdd", "vdd", casp_diode) }}
{{- d.fet("PS", 1, "vcasp", "nb", "vss", "vss", sink) }}

* DAMPING ON THE INPUT NODE
{#- The input node has no capacitor of its own. A series R-C puts a zero below the line's pole, so
    the loop settles without ringing. #}
{%- for k in range(1, damping_resistor.series + 1) %}
XRD_{{ k }} {{ "iref" if k == 1 else "damp_" ~ (k - 1) }} {{ "damp" if k == damping_resistor.series else "damp_" ~ k }} vss sky130_fd_pr__{{ damping_resistor.device }} L={{ damping_resistor.l }} mult=1
{%- endfor %}
{{- d.fet("CD", 1, "vss", "damp", "vss", "vss", damping_capacitor) }}

* BIAS
{#- The follower's sinks are fingers of the bias diode at a quarter of I_ref each. The bias copies
    are single narrow units, which need not match, so that they load the line little. #}
{{- d.fet("BN", 1, "nb", "bank", "vdd", "vdd", bias_copy) }}
{{- d.fet("DN", 1, "nb", "nb", "vss", "vss", sink) }}

* V_R,N
{{- d.fet("BR", 1, "vrn", "bank", "vdd", "vdd", bias_copy) }}
{{- d.fet("VA", 1, "vrn", "vrn", "vrn_mid", "vss", casn_replica) }}
{{- d.fet("VB", 1, "vrn_mid", "vrn", "vss", "vss", vrn_low) }}

* START-UP KICK
{#- From the en edge the kick pulls the line down, and holds the cascode gate at vss so that the
    input node sees the input device at once. Once the input node passes an inverter's trip a latch
    releases the kick and holds it off until en falls, so that a dip of the input node during the
    wake does not arm it again. #}
{{- d.inverter("E", "en", "en_b", logic_n, logic_p) }}
{{- d.fet("KE", 1, "bank", "en", "kick_mid", "vss", kick) }}
{{- d.fet("KK", 1, "kick_mid", "kick", "vss", "vss", kick) }}
{{- d.fet("KCE", 1, "vcasr", "en", "cascode_kick", "vss", kick) }}
{{- d.fet("KCK", 1, "cascode_kick", "kick", "vss", "vss", kick) }}
{{- d.inverter("TRIP", "iref", "low", kick_inverter_n, kick_inverter_p) }}
{{- d.inverter("BUFFER", "low", "high", kick_inverter_n, kick_inverter_p) }}
{{- d.nor("L1", "en_b", "kick", "released", logic_n, logic_p) }}
{{- d.nor("L2", "high", "released", "kick", logic_n, logic_p) }}

* POWER-DOWN
{#- The line and the cascode gates go to vdd, which turns the units, the cascodes and the comparators'
    high clamps off. #}
{{- d.fet("PDB", 1, "bank", "en", "vdd", "vdd", powerdown_p) }}
{{- d.fet("PDI", 1, "iref", "en_b", "vss", "vss", powerdown_n) }}
{{- d.fet("PDC", 1, "vcasp", "en", "vdd", "vdd", powerdown_p) }}
{{- d.fet("PDR", 1, "vcasr", "en", "vdd", "vdd", powerdown_p) }}
{{- d.fet("PDN", 1, "nb", "en_b", "vss", "vss", powerdown_n) }}
{{- d.fet("PDV", 1, "vrn", "en_b", "vss", "vss", powerdown_n) }}
.ends
