* Regulated reference bank at the stretch currents: each reference against I_ref at 10 nA and 100 nA
* Operating points with en high, the references read through 0 V sources into V_Y. Each figure is the
* worst |reference - I_ref| of the five outputs, in % of I_ref, and the reference's own reading at that
* current, so that a bank stuck at another current shows.
.lib PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice CORNER
.temp TEMP
.include REPO/build/netlist/or_refbank.spice
VDD vdd 0 1.8
VSS vss 0 0
VEN en 0 1.8
IREF iref 0 100n
CPIN iref 0 50f
XBANK iref iref bank r1 r2 r3 r4 t vrn vcasn vcasp en vdd vss or_refbank
VY y 0 0.8
V1 r1 y 0
V2 r2 y 0
V3 r3 y 0
V4 r4 y 0
VT t y 0
* The start-up's latch and a bank with no current hold either state; these steer to the working one.
.nodeset v(xbank.released)=1.8 v(xbank.held)=0 v(xbank.arm)=0 v(xbank.flag)=1.8 v(bank)=0.7 v(xbank.fast)=0.7 v(iref)=0.4

.control
op
let worst = max(max(abs(i(v1) - 100n), abs(i(v2) - 100n)), max(max(abs(i(v3) - 100n), abs(i(v4) - 100n)), abs(i(vt) - 100n)))
let ratio = 100 * worst / 100n
let reading = i(v1) * 1e9
echo "ratio_hundred_pct = $&ratio"
echo "reference_hundred_na = $&reading"
alter iref dc = 10n
op
let worst = max(max(abs(i(v1) - 10n), abs(i(v2) - 10n)), max(max(abs(i(v3) - 10n), abs(i(v4) - 10n)), abs(i(vt) - 10n)))
let ratio = 100 * worst / 10n
let reading = i(v1) * 1e9
echo "ratio_ten_pct = $&ratio"
echo "reference_ten_na = $&reading"
.endc
.end
