{%- import "frontier/devices.j2" as devices -%}
{{ devices.header("follower reference bank " ~ title, library, process, temp, vdd) }}
VHOLD hold 0 {{ copy_drain }}
VEN en 0 {{ en }}
VENB enb 0 {{ enb }}

* INPUT
IREF a 0 {{ reference }}
CIN a 0 {{ input_capacitance }}
{{- devices.stack("INPUT", input, "a", "line", "vdd", "vdd") }}

* FOLLOWER AND SINK
* The follower sits in a p-well of its own, its body at its source.
{{- devices.stack("FOLLOWER", follower, "vdd", "a", "line", "line") }}
{{- devices.stack("SINK", sink, "line", "bias", "0", "0") }}
{{- devices.stack("BIAS", sink, "bias", "bias", "0", "0") }}
IBIAS vdd bias {{ follower_bias }}

* REFERENCES
{%- for k in range(1, references + 1) %}
VREF{{ k }} dref{{ k }} hold 0
{{- devices.stack("REFERENCE" ~ k, unit, "dref" ~ k, "line", "vdd", "vdd") }}
{%- endfor %}

* POWER-DOWN CLAMPS
{{- devices.stack("CLAMP", clamp, "line", "en", "vdd", "vdd") }}
XPOWER_DOWN_A a enb 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.5

* KICK
* The kick pulls the line down from the en edge until a first passes the inverter's trip. A latch reset
* by enb then holds it off, so that a dip of a during the wake does not arm it again.
{{- devices.stack("KICK_ENABLE", kick, "line", "en", "kick_middle", "0") }}
{{- devices.stack("KICK", kick, "kick_middle", "kick", "0", "0") }}
{{- devices.stack("INVERTER_P", kick_inverter_p, "low", "a", "vdd", "vdd") }}
{{- devices.stack("INVERTER_N", kick_inverter_n, "low", "a", "0", "0") }}
{{- devices.stack("BUFFER_P", kick_inverter_p, "high", "low", "vdd", "vdd") }}
{{- devices.stack("BUFFER_N", kick_inverter_n, "high", "low", "0", "0") }}
* released = NOR(enb, kick), kick = NOR(high, released)
{{- devices.stack("RELEASED_P1", logic_p, "released_middle", "enb", "vdd", "vdd") }}
{{- devices.stack("RELEASED_P2", logic_p, "released", "kick", "released_middle", "vdd") }}
{{- devices.stack("RELEASED_N1", logic_n, "released", "enb", "0", "0") }}
{{- devices.stack("RELEASED_N2", logic_n, "released", "kick", "0", "0") }}
{{- devices.stack("KICK_P1", logic_p, "kick_pull", "high", "vdd", "vdd") }}
{{- devices.stack("KICK_P2", logic_p, "kick", "released", "kick_pull", "vdd") }}
{{- devices.stack("KICK_N1", logic_n, "kick", "high", "0", "0") }}
{{- devices.stack("KICK_N2", logic_n, "kick", "released", "0", "0") }}

{{ devices.analysis(analysis, saves) }}
