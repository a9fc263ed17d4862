* pair on a bench with every element kind the converter reads
* The mirror takes 1 uA and its output copy feeds a resistor load. The controlled and behavioural
* sources only carry figures, so that each kind shows in the operating point.

.param vsupply = 1.8
.param iin = 1u
VDD vdd 0 {vsupply}
VSS vss 0 0
IIN vdd in {iin}
XPAIR in out vss pair

* LOAD
RLOAD vdd out 100k
CLOAD out 0 10f

* CONTROLLED SOURCES
ECOPY copy 0 out 0 2
GSINK 0 sunk in 0 1u
RSUNK sunk 0 1k
BSQUARE square 0 V = v(out) * v(out)

* PMOS PAIR ON A RAMPED GATE
XP_1 pd pg vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.5
XP_2 pd pg vdd vdd sky130_fd_pr__pfet_01v8 W=1
+ L=0.5
VPG pg 0 dc {vsupply/2} PWL(0 0 1n {vsupply/2})
RPD pd 0 10k

* The output guess only speeds the operating point.
.nodeset v(out)=1.7
.option gmin=1e-12
.control
* FIGURES
op
let out_v = v(out)
echo "out = $&out_v"
let copy_v = v(copy)
echo "copy = $&copy_v"
let sunk_v = v(sunk)
echo "sunk = $&sunk_v"
let square_v = v(square)
echo "square = $&square_v"
let pd_v = v(pd)
echo "pd = $&pd_v"
let supply = -i(vdd)
echo "supply = $&supply"
.endc
.end
