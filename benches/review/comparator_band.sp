* Comparator switching band of the input branch: x + w swept up from 0.95 to 1.05 I_ref and back down,
* each sweep continued from its previous point so that the comparator keeps its state, with the bank
* on an ideal I_ref and the comparator clamps tied as the neuron ties them. Each figure is the input at
* which s_a crosses half the supply, in % of I_ref.
.lib PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice CORNER
.temp TEMP
.include REPO/build/netlist/or_refbank.spice
.include REPO/build/netlist/or_branch.spice
VDD vdd 0 1.8
VSS vss 0 0
VEN en 0 1.8
VENB en_b 0 0
VG g 0 1.8

* BANK
IBANK iref 0 1u
XBANK iref bank r1 r2 r3 r4 t vrn vcasp en vdd vss or_refbank
VR1 r1 rest 0
VR2 r2 rest 0
VR3 r3 rest 0
VR4 r4 rest 0
VRT t rest 0
VREST rest 0 0.8

* BRANCH
IIN 0 sum 1u
XBRANCH sum y y_dump co co_dump ref g s_a s_ab bank vcas vcasp vrn vcasp en en_b vdd vss or_branch
IREFPIN 0 ref 0
VY y 0 0.9
VYD y_dump 0 0.9
VCO co 0 0.9
VCOD co_dump 0 0.9

.nodeset v(xbank.released)=1.8 v(xbank.kick)=0 v(bank)=0.35 v(xbank.vcasr)=0.35 v(iref)=0.9

.control
dc IIN 0.95u 1.05u 0.5n
meas dc rising when v(s_a)=0.9 rise=1
dc IIN 1.05u 0.95u -0.5n
meas dc falling when v(s_a)=0.9 fall=1
let rising_pct = dc1.rising * 1e8
let falling_pct = dc2.falling * 1e8
let band_pct = rising_pct - falling_pct
echo "rising_pct = $&rising_pct"
echo "falling_pct = $&falling_pct"
echo "band_pct = $&band_pct"
.endc
.end
