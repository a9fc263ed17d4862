{#- Parts every or_neuron bench shares. #}
{%- macro supplies(enable="{vdd}") %}
* SUPPLIES
* The bench mirrors and I_ref run from their own supply, so the vdd pin carries the block's current only.
.param vb = 1.8
VDD vdd 0 {vdd}
VSS vss 0 0
VBENCH bench 0 {vb}
VEN en 0 {{ enable }}
{%- endmacro %}
{%- macro neuron(v_y, reference="{iref}") %}
* NEURON
XDUT x1 x2 x3 x4 w1 w2 w3 w4 iref y en vdd vss or_neuron

* REFERENCE, SUNK FROM THE PIN
VPR iref iref_sink 0
IREF iref_sink 0 {{ reference }}

* HELD LOAD ON Y
* The next stage holds y at V_Y, with at most 100 fF on the pin.
VY y held 0
VHOLD held 0 {{ v_y }}
CL y 0 100f
{%- endmacro %}
{%- macro mirrors(currents) %}
* INPUT MIRRORS
* Each pin is driven by a PMOS mirror on the bench supply and read through a 0 V source. The mirror's
* input current is a behavioural sink in units of I_ref.
{%- for pin, current in currents %}
B{{ pin | upper }} g{{ pin }} 0 I = {iref} * ({{ current }})
XPD{{ pin | upper }} g{{ pin }} g{{ pin }} bench bench sky130_fd_pr__pfet_01v8 W=2 L=2
XPO{{ pin | upper }} d{{ pin }} g{{ pin }} bench bench sky130_fd_pr__pfet_01v8 W=2 L=2
VP{{ pin | upper }} d{{ pin }} {{ pin }} 0
{%- endfor %}
{%- endmacro %}
{%- macro nodesets(lines) %}
* The bank's kick latch starts released, and every node of the neuron and the bench near its
* operating point at mid-scale, tt, -40 C, at the seeded I_ref nearest to the run's, which swathsizer
* benches takes from runs of the montecarlo deck. ngspice under signoff solves each dc point afresh,
* and these starting values save most of its gmin steps.
{%- if lines %}
{%- for line in lines %}
{{ line }}
{%- endfor %}
{%- else %}
.nodeset v(xdut.xbank.released)=1.8 v(xdut.xbank.kick)=0 v(xdut.bank)=0.35 v(xdut.xbank.vcasr)=0.35 v(xdut.iref)=0.9
{%- endif %}
{%- endmacro %}
{%- macro eq20() %}
* eq. (20) from the delivered pin currents
let unit = i(vpr)
let a1 = i(vpx1) + i(vpw1) - unit
let a2 = i(vpx2) + i(vpw2) - unit
let a3 = i(vpx3) + i(vpw3) - unit
let a4 = i(vpx4) + i(vpw4) - unit
let total = (a1 gt 0) * a1 + (a2 gt 0) * a2 + (a3 gt 0) * a3 + (a4 gt 0) * a4
let active = total lt unit
let expected = active * total + (1 - active) * unit
let delivered = -i(vy)
let miss = (delivered - expected) / unit
{%- endmacro %}
