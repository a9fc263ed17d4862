# OR neuron cells: input branch and reference bank

These are the first two cells of the 4-input OR neuron of "Łukasiewicz fuzzy logic networks and their ultra low power hardware implementation", Section 5.1, eq. (20). Their sizes are first numbers written by hand in `designs/or_neuron/sizes.toml`, and the sizing tool replaces them. `swathsizer netlist` writes both netlists from the templates in `swathsizer/templates/`, and `layout/draw.tcl` draws both layouts in Magic from the same file.

## or_branch

One input branch. The NMOS diode at `sum` takes x_i + w_i (the neuron joins its pins `x<i>` and `w<i>` on `sum`, since a subcircuit cannot give one node two port names without an element between them). Three NMOS copies of the diode feed the output pair, the comparator and the OR-sum pair. Two PMOS copies on the bank gate give the comparator reference and the OR-sum reference. The output reference comes from `or_refbank` through `ref`.

| Pin | Direction | Description |
|---|---|---|
| `sum` | current in | x_i + w_i, into the NMOS diode |
| `y`, `y_dump` | current | output pair destination and its dump node |
| `co`, `co_dump` | current | OR-sum pair destination (the OR comparator node) and its dump node |
| `ref` | current in | this branch's output reference from `or_refbank` |
| `g` | digital in | output select, s_ai · s_OR from the neuron's gating logic |
| `s_a`, `s_ab` | digital out | comparator decision s_ai and its complement |
| `bank` | bias | PMOS bank gate |
| `vcasp` | bias | gate of the comparator reference cascode |
| `clamp_low`, `clamp_high` | bias | gates of the comparator node clamps |
| `en`, `en_b` | digital in | enable and its complement, high `en` to operate |
| `vdd`, `vss` | supply | 1.8 V |

| Devices | Group in sizes.toml | First size (um) | Instances |
|---|---|---|---|
| diode, output copy | `mirror` | 1.5/20 fingers | 4 and 4, ABBA in units of two fingers, a dummy at each end |
| comparator copy, OR-sum copy | `copies` | 1.5/20 | 1 and 1, a dummy at each outer end |
| comparator and OR-sum references | `references` | 4/20, two in series | 2 and 2, a dummy at each outer end |
| comparator reference cascode | `cascode` | 1/1 | 1 |
| comparator inverters | `inverter_n`, `inverter_p` | 0.42/1 and 0.42/4 | 2 each |
| comparator clamps | `clamp_n`, `clamp_p` | 2/0.6 | 1 each |
| steering switches | `switch_n`, `switch_p` | 1/0.6 | 4 each |
| make-before-break drives and delays | `logic_n`, `logic_p` | 0.42/0.6 and 0.84/0.6 | 15 each |
| power-down switches | `powerdown_n`, `powerdown_p` | 0.42/0.6 | 1 each |

The copies are a quarter of the diode and the references a quarter of a bank unit, in fingers as wide as the diode's and the bank's, so that narrow-width effects do not move the ratio. The references are series chains of two bank fingers, the structure of the bank's diode. `swathsizer netlist` refuses sizes whose two quarters differ by more than 0.5 %.

### Comparator

The comparator node `ca` is sunk by the comparator copy and sourced by the cascoded reference. An NMOS follower from `vdd` with its gate on `clamp_low` holds `ca` above the comparator copy's saturation limit, and a PMOS follower to `vss` with its gate on `clamp_high` holds it below the cascode's. Each carries the difference current, so neither copy leaves saturation and a decision does not kick the bank gate (second review of the plan, case 3). Two long-channel inverters give `s_a` and `s_ab`. The comparator has no hysteresis yet.

### Steering

No copy is ever switched open (design review, finding 1). The sources of the steering switches sit near the middle of the supply, so an NMOS switch needs its gate near `vdd` and a PMOS switch near `vss`. Driven by a select and its complement, both switches of a pair are off around the crossing, and the copy is open for that time. Each pair is therefore driven make-before-break from its select and a copy of it two gates later. A NOR and an inverter give the turn-on gates, which follow the earlier edge, and a NAND and an inverter give the turn-off gates, which follow the later edge. The OR-sum pair is driven from `s_a` and the output pair from `g`.

### Power-down

With `en` low, `sum` is pulled to `vss` and `ca` to `vdd`, so every input gate is off and every inverter input sits at a rail. The neuron pulls the bank gate to `vdd` (in `or_refbank`) and must hold `clamp_high` at `vdd` and `clamp_low` at `vss` in power-down, so that neither clamp conducts.

## or_refbank

The PMOS reference diode of four units, two in series by two in parallel (design review, finding 10), the four output references, the saturation-path copy, and the power-down pull-up of the bank gate.

| Pin | Direction | Description |
|---|---|---|
| `bank` | current out | the bank gate and diode drain, I_ref is sunk from it |
| `r1` to `r4` | current out | output references, one per branch |
| `t` | current out | saturation-path copy |
| `en` | digital in | high to operate, low pulls `bank` to `vdd` |
| `vdd` | supply | 1.8 V, also the n-well |

A unit is two fingers of 4/20 um. The row is in common centroid: each copy is two single fingers at mirrored places, and the diode's eight fingers sit in the middle (vdd, m, bank, m, vdd, m, bank, m, vdd), with a dummy at each end.

## Layout

`layout/rows.tcl` draws a cell as one or two rows of segments with a routing channel between them. A segment is a run of device groups inside one guard ring, a p-tap ring for NMOS and an n-tap ring in n-well for PMOS. A group is one call of Magic's SKY130 generator, fingers on shared diffusion, so that the cell script chooses the net of every strip and every gate. Every terminal drops a via to metal2 and a stub into the channel, where each net has one metal3 track, and each port is labelled on its track in the top cell. Stubs of the two rows share metal2, so an upper segment that would cross a lower stub is moved along the row.

| Cell | Size (um) | Area (um2) | Wiring (fF) |
|---|---|---|---|
| or_branch | 415.6 x 48.6 | 20179 | 850.6 |
| or_refbank | 424.5 x 16.0 | 6788 | 758.6 |

Sizes are the GDS bounding boxes and the rest are figures of `signoff run signoff/or_neuron.toml`, on the sizes committed with this note. Both cells pass drc, lvs and pex there. The area is far from the 3000 um2 stretch row of the whole neuron, which the review expected to stay unmet (finding 4).

## Known gaps

- The bank's diode of two in series by two in parallel reads 3.7 % high on every single-unit copy at tt_27, 3.9 % at ss_m40 and 3.6 % at ff_85 (`benches/review/run benches/review/bank_ratio.sp tt 27 ss -40 ff 85`). A diode of the copies' own structure reads within 0.02 %. Four active references make this about 15 % of I_ref on `y`, far beyond the static row. The fix trades the diode's share of the mismatch budget against area, so it is left to the sizing step, with a reviewer for the change of the plan.
- The comparator has no hysteresis, which the plan gives both comparators (finding 6).
- The bias voltages of `vcasp`, `clamp_low` and `clamp_high` come from the neuron, which is not built. The kick bench stands in with 0.4, 0.9 and 0.25 V.
