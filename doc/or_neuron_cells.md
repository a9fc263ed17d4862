# OR neuron cells: input branch and reference bank

These are the first two cells of the 4-input OR neuron of "Łukasiewicz fuzzy logic networks and their ultra low power hardware implementation", Section 5.1, eq. (20). Their sizes are written by `swathsizer size requirements/or_neuron.toml` into `designs/or_neuron/sizes.toml`, and `doc/sizing.md` gives the tool's predictions and why it chose them. `swathsizer netlist` writes both netlists from the templates in `swathsizer/templates/`, and `layout/draw.tcl` draws both layouts in Magic from the same file.

## or_branch

One follower-driven input branch, the form that `swathsizer size` chose on the speed-matching frontier (`doc/sizing.md`). The neuron joins the pins `x<i>` and `w<i>` on `sum`. An nfet_01v8 follower in a p-well of its own inside deep n-well, its body on its source, drives the gate line `line` from `sum`, and a sink of eight 0.5/2 µm fingers on a bias diode pulls about 2 µA through it. The input device, its output copy, the comparator copy and the OR-sum copy sit on `line`, each under a cascode at its own density on `vcas`, so their drains match. A series 140 kΩ xhigh_po resistor and a 0.25 pF nfet gate from `sum` to vss damp the loop. The branch makes its own cascode gate from a narrow bank copy into a cascode replica over a copy of the input device, and the follower's sink bias from another. Two PMOS copies on the bank gate give the comparator reference (two bank unit fingers, a whole reference) and the OR-sum reference (a quarter chain), and the output reference comes from `or_refbank` through `ref`. The steering, clamps, make-before-break drives and hysteresis are those of the regulated cell, with the hysteresis chain shortened to five segments for the full comparator copy.

| Pin | Direction | Description |
|---|---|---|
| `sum` | current in | x_i + w_i, into the input cascode |
| `y`, `y_dump` | current in | the output copy's destination and its dump, held at V_Y |
| `co`, `co_dump` | current in | the OR-sum copy's destination and its dump |
| `ref` | current out | the branch's output reference from the bank, steered with the copy |
| `g` | digital in | output select, s_ai and s_OR from the neuron |
| `s_a`, `s_ab` | digital out | the comparator's decision and its complement |
| `bank` | analog in | the bank's gate line |
| `vcas` | analog out | the branch's cascode gate, which the neuron's saturation path also takes |
| `vcasp`, `clamp_low`, `clamp_high` | analog in | the PMOS cascode gate and the comparator clamps' gates |
| `en`, `en_b` | digital in | enable and its complement |
| `vdd`, `vss` | supply | 1.8 V |

| Group | Device | W (µm) | L (µm) | Fingers | Segments |
|---|---|---|---|---|---|
| mirror, output_copy, comparator_copy | nfet_01v8 | 1.5 | 10 | 2 | 2 |
| or_sum_copy | nfet_01v8 | 1.54 | 10 | 1 | 4 |
| cascode_n, comparator_cascode | nfet_01v8 | 4 | 1 | 1 | 1 |
| or_sum_cascode, cascode_replica | nfet_01v8 | 1 | 1 | 1 | 1 |
| follower | nfet_01v8 in deep n-well | 40 | 0.5 | 2 | 1 |
| sink (and its bias diode, one finger) | nfet_01v8 | 0.5 | 2 | 8 | 1 |
| damping_resistor | res_xhigh_po_0p35 | 0.35 | 19.02 | 1 | 1 |
| damping_capacitor | nfet_01v8 gate | 5.69 | 5.69 | 1 | 1 |
| comparator_reference | pfet_01v8 | 1.5 | 20 | 2 | 1 |
| references (the OR-sum reference) | pfet_01v8 | 1.54 | 20 | 1 | 2 |
| bias_copy (the sink's and the cascode gate's bias) | pfet_01v8 | 0.6 | 20 | 1 | 1 |

The frontier chose a matched device of 3/10 µm × 2 in one finger, quarter copies by width, 120 kΩ and a follower of one 40/0.5 µm finger. Three things changed on the way to the cell, each from a run on the drawn netlist:

- A quarter copy by width reads low from the kit's width bins, by an amount that moves with the process: 0.75/10 × 2 read 0.214 to 0.272 of 3/10 × 2 over the five processes at −40, 27 and 85 °C (ngspice operating points), and the OR comparator of the neuron then missed eq. (20) by up to 44 % of I_ref near its threshold (static bench at tt_27, 2.90 % mean). The input device is therefore drawn as two fingers of half the width, with the same W/L and gate area, and the OR-sum quarter is one such finger in four segments, widened 2.5 % for what the longer stack loses (0.239 to 0.255 of the input device over the same corners). An OR-sum quarter of eight 3/10 segments held the ratio too but put 4 times the input device's gate area on the line and took 505 to 622 ns on the schematic.
- One 40/0.5 µm follower finger put `sum` at 1.509 V at 2 I_ref at fs_m40, above the 1.5 V of `input_pin_voltage`. Two fingers give 1.495 V there, and three 1.482 V but 387 ns at fs_85, so the requirement file takes two.
- With the half-width fingers the frontier's 120 kΩ took 375 ns at fs_85. A sweep of 80 to 200 kΩ and 0.19 to 0.33 pF at four corners put 140 kΩ with 0.25 pF best, which the requirement file's `[drawn]` table gives.

### Results

The `step` bench (`benches/or_branch/step.sp`) holds the branch in power-down with 9 units of I_ref/8 at its pin until 1 µs, then steps x + w through 9, 7, 9, 16, 9, 0 and 9 units in 2 µs segments. It prints the wake from vss gates apart, each step's settling to 1 % of I_ref of its operating point, the step to 0 until `s_a` falls, `settle_ns` as the worst step, the ratio at 1, 8 and 16 units and the pin at 16 units. Figures from `signoff sim signoff/or_neuron.toml step --schematic` and `signoff sim signoff/or_neuron.toml step` (extracted cells) on the sizes of this commit:

| Corner | settle, schematic (ns) | settle, extracted (ns) | slowest extracted step | wake from vss, extracted (ns) | pin at 2 I_ref (V) |
|---|---|---|---|---|---|
| tt_m40 | 269 | 931 | 0 to 9 | 1020 | 1.440 |
| tt_27 | 266 | 830 | 0 to 9 | 866 | 1.375 |
| tt_85 | 294 | 767 | 0 to 9 | 777 | 1.322 |
| ss_m40 | 267 | 974 | 0 to 9 | 1042 | 1.480 |
| ss_27 | 269 | 856 | 0 to 9 | 803 | 1.416 |
| ss_85 | 304 | 782 | 0 to 9 | 824 | 1.363 |
| ff_m40 | 267 | 892 | 0 to 9 | 1079 | 1.400 |
| ff_27 | 261 | 805 | 0 to 9 | 833 | 1.334 |
| ff_85 | 290 | 753 | 0 to 9 | 743 | 1.280 |
| sf_m40 | 278 | 954 | 0 to 9 | 1017 | 1.377 |
| sf_27 | 266 | 858 | 0 to 9 | 747 | 1.312 |
| sf_85 | 297 | 796 | 0 to 9 | 763 | 1.258 |
| fs_m40 | 292 | 900 | 0 to 9 | 1024 | 1.503 |
| fs_27 | 304 | 797 | 0 to 9 | 989 | 1.438 |
| fs_85 | 319 | 733 | 0 to 9 | 794 | 1.385 |

The pin column is the extracted run's. The ratio row (at most 0.1 %) is met at every corner, worst 0.014 % on the schematic (ss_m40) and 0.015 % extracted (fs_m40). The settling row (at most 350 ns) is met on the schematic, worst 319 ns at fs_85, and missed on the extracted cell at every corner, 733 to 974 ns. The steps that do not cross I_ref (9 to 16 and 16 to 9) take 202 to 325 ns extracted, and the step to 0 reaches the comparator's fall in 150 to 174 ns. The steps across I_ref and from 0, which flip the comparator, take 638 to 974 ns. The extracted pin at 2 I_ref reads 1.507 V at fs_m40 in this bench, where the static bench's `input_pin_voltage` figure is on the schematic. The kick row `decision_settling_bank_kick` reads 0.15 to 0.67 % on the schematic and 0.14 to 0.37 % on the extracted cells, worst at fs_m40 in both, against its 0.25 % (signoff sim of the kick bench, design review, N26 and N28). These runs are on the follower bank, and the figures of the branch on the regulated bank are in the history of this note.

The tool's model of the drawn branch (the frontier's follower model with the drawn devices, `tests/test_drawn_predict.py`) holds the wake within 11 % at ss_m40 and ff_85 and the steps to and from 2 I_ref within 8 % at ss_m40. It reads the small steps 5.2 and 3.7 times fast, the step from 0 2.6 and 2.4 times fast, and the steps to and from 2 I_ref at ff_85 1.4 times fast. These are listed misses of that test.

### Comparator switching band

`benches/review/comparator_band.sp` sweeps x + w up from 0.95 I_ref and back down, each sweep continued from its last point, with the branch on the bank and an ideal I_ref, and prints where `s_a` crosses half the supply (`benches/review/run benches/review/comparator_band.sp tt -40 tt 27 ss -40 ff 85`, schematic netlists, on the follower bank):

| Corner | rising (% of I_ref) | falling (% of I_ref) | band (% of I_ref) |
|---|---|---|---|
| tt_m40 | 100.43 | 99.78 | 0.65 |
| tt_27 | 100.32 | 99.68 | 0.65 |
| ss_m40 | 100.42 | 99.63 | 0.79 |
| ff_85 | 100.27 | 99.63 | 0.65 |

Both thresholds sit within 0.45 % of I_ref of I_ref at these corners without mismatch. With the regulated bank they sat 0.03 to 0.72 % below it (rising 99.88 to 99.97 %, falling 99.28 to 99.33 %). The cause of the shift of about 0.5 % was not traced. No mismatch run of the band was made here.

### Branch settling: recorded attempts

The row `branch_settling` is met on the schematic and missed on the extracted cell, and stays in `signoff/pending` with its best extracted figure, 733 ns at fs_85 on the follower bank.

1. The frontier's point as chosen, quarter copies by width: the OR comparator missed eq. (20) by up to 44 % of I_ref on the schematic (above), so the cell was not laid out in that form.
2. OR-sum quarter of eight 3/10 µm segments: 505 to 622 ns on the schematic at the 15 corners (signoff sim of the step bench).
3. Two half-width fingers, the OR-sum quarter one finger in four segments, 140 kΩ: 267 to 315 ns on the schematic and 690 to 924 ns extracted, on the regulated bank. Removing the extracted capacitors of the branch one group at a time in the tt_27 deck (runs made while writing this note, not kept) gave 789 ns with all of them, 593 ns without the 6.4 fF from `ca` to `sum`, 390 ns without every capacitor on `ca` (about 45 fF), and 272 ns without any. The comparator node swings rail to rail at each decision, and its wiring slows that swing and couples it into the input node and the comparator copy on the line.
4. Probes of the comparator in the same tt_27 deck (not kept): `clamp_low` raised from V_R,n to 1.1, 1.2 and 1.3 V gave 679 and 748 ns and, at 1.3 V, a comparator that no longer flips. With `clamp_low` on `vcas` and the first inverter turned round (0.42/4 µm nfet, 0.42/1 µm pfet) the worst step took 549 ns, and 321 ns once the capacitors from `y`, `no` and `od` to other nets were removed as well. Those are about 1.6 fF from `y` to the OR-sum steering's gate nodes, which put a 0.5 µA spike of a few ns on `y` at each decision. That inverter's trip runs from 0.65 to 0.97 V over the corners (ngspice DC sweeps), too near the raised clamp, so `s_a` resolved slowly at tt_27 and would not flip at the sf corners, and the change was not kept.

Untried: a layout that keeps `y` and the output path away from the steering's gate nodes and keeps `ca` short, a level shift between `ca` and its inverter so that the clamp can stay above the comparator cascode, and the comparator copy off the fast line.

### The neuron with this branch

The neuron's benches on the schematic with this branch and the follower bank (`signoff sim signoff/or_neuron.toml static --schematic`, `montecarlo --schematic` and `powerdown --schematic`):

| Row | Limit | Worst | Where | State |
|---|---|---|---|---|
| `static_error` | 1 % of I_ref | 0.072 % | sf_m40 | met |
| `supply_current` | 40 µA | 41.13 µA | fs_m40, 39.05 µA at best (sf_m40), 9 corners over | missed |
| `mc_error` | 4 % of I_ref | 7.00 % | tt_m40, 3 sigma of 20 samples | missed |
| `input_pin_voltage` | 1.5 V | 1.4975 V | fs_m40 | met |
| `powerdown_current` | 100 nA | 0.54 nA | sf_27 | met |
| `static_error_100n` (stretch) | 1 % of I_ref | 0.83 % | ss_m40 | met |
| `static_error_10n` (stretch) | 1 % of I_ref | 245 % | tt_27, 0.46 % at best (ss_m40) | missed |

With the regulated bank the same benches read 0.579 % of static error (fs_m40), 40.45 to 41.99 µA of supply and 5.36 % of 3 sigma. The follower bank's 3/20 µm units are the frontier's choice for the wake and supply rows, and its pair sigma of 0.536 % against the regulated bank's two 5.5/20 µm fingers moves the 3 sigma from 5.36 to 7.00 %, where the frontier predicted 6.54 % (design review, N13 and N22). The static error falls from 0.58 to 0.07 %. With the regulated bank the OR-sum quarter read up to 2 % high at −40 °C, which was not checked again against the follower bank's fingers. The supply is 0.9 to 1.1 µA over the row at 9 corners and met at 6 (design review, N25). The 10 nA stretch point turned with the static bench's gmin (0.31 % at tt_27 with ngspice's default gmin, 245 % with 1e-15 S), so its figure there is not a measure of the design.

### The regulated branch, as measured

The regulated branch left the neuron and CI with this change. Its template, layout and review decks are in the history before it, and its measured figures stay here.


One regulated input branch. The neuron joins the pins `x<i>` and `w<i>` on `sum`, and a small OTA holds `sum` at V_R,n by driving the input device's gate. The input device and its 1:1 output copy are four fingers of 2.5/20 µm, and the comparator copy and the OR-sum copy are one finger each, a quarter. All four sit under identical NMOS cascodes on `vcasn`, so every matched drain sits at one voltage whatever the current. The copies' gate line hangs behind R_z with explicit MOS capacitance. Two PMOS copies on the bank gate give the comparator reference and the OR-sum reference, and the output reference comes from `or_refbank` through `ref`. The steering, clamps, make-before-break drives and power-down of the first cell stay as they were.

| Pin | Direction | Description |
|---|---|---|
| `sum` | current in | x_i + w_i, into the input cascode, held at V_R,n |
| `sense` | analog in | the OTA's input, joined to `sum` by the level above; the review decks break the loop there |
| `y`, `y_dump` | current | output pair destination and its dump node |
| `co`, `co_dump` | current | OR-sum pair destination (the OR comparator node) and its dump node |
| `ref` | current in | this branch's output reference from `or_refbank` |
| `g` | digital in | output select, s_ai · s_OR from the neuron's gating logic |
| `s_a`, `s_ab` | digital out | comparator decision s_ai and its complement |
| `bank` | bias | PMOS bank gate, also the source of the OTA's bias |
| `vrn` | bias | V_R,n, the voltage the OTA holds `sum` at |
| `vcasn` | bias | gate of the NMOS cascodes of the matched devices |
| `vcasp` | bias | gate of the comparator reference cascode |
| `clamp_low`, `clamp_high` | bias | gates of the comparator node clamps, tied to `vrn` and `vcasp` |
| `en`, `en_b` | digital in | enable and its complement, high `en` to operate |
| `vdd`, `vss` | supply | 1.8 V |

The bank gives `bank`, `vrn`, `vcasn` and `vcasp` (see or_refbank), and the `step` and `kick` benches tie `clamp_low` to `vrn` and `clamp_high` to `vcasp`, as the neuron does (design review, N12 and N15). They hold `y` at V_R,n. So do the branch's review decks below.

| Devices | Group in sizes.toml | Size (µm) | Instances |
|---|---|---|---|
| input device, output copy | `mirror` | 2.5/20 | 4 and 4, with 2 dummies |
| comparator copy, OR-sum copy | `copies` | 2.5/20 | 1 and 1, with 2 dummies |
| cascodes of input device and output copy | `cascode_n` | 2/2 | 1 each |
| cascodes of the quarter copies | `copy_cascode` | 0.5/2 | 1 each |
| comparator and OR-sum references | `references` | 5.5/20, two in series | 2 and 2, with 4 dummies |
| comparator reference cascode | `cascode` | 1/1 | 1 |
| OTA bias from the bank | `bank_copy` | pfet 2.75/20 | 1 |
| OTA tails, bias diode, replica sinks | `ota_tail` | 1/4 | 2 per side, 2, 2 |
| OTA input pair | `ota_pair` | 4/1 | 2 |
| OTA load mirror | `ota_load` | pfet 0.42/1 | 2 |
| OTA degeneration | `degeneration` | 0.5/20, five in series | 5 |
| R_z and its replica | `zero` | 0.5/2 | 8 and 1 |
| replica's feed | `zero_mirror` | pfet 1/2 | 2 |
| gate-line capacitors | `gate_capacitor` | pfet 24/10 | 22 |
| floor follower and its replica | `floor` | 1/2 | 1 and 1 |
| floor diode and its feed | `floor_diode`, `floor_copy` | 10/4, pfet 2.75/20 two in series | 1 and 2 |
| slew follower, R_z bypass | `slew_up`, `bypass` | 0.42/1, 0.42/0.5 | 1 each |
| comparator inverters, clamps, steering, drives, power-down | as before | as before | as before |

The netlist holds 137 devices with 7217 µm² of gate: 1580 µm² in the matched groups with their dummies, 5280 µm² in the gate-line capacitors and the rest in the OTA and its biases (`build/netlist/or_branch.spice` from the committed sizes). `swathsizer netlist` refuses copies, references or copy cascodes whose fraction differs by more than 0.5 %.

#### Loop

The loop runs from `sum` through the OTA to the input device's gate (`fast`) and back through the input device into `sum`. Both nodes integrate, so the loop needs a zero. R_z runs from `fast` to the gate line, which carries the three copies and 22 MOS capacitors, so the loop sees the zero of R_z with the gate line and the pole of R_z with the input device's gate. R_z is eight fingers of a replica that sits diode-connected one V_GS above `fast`, fed with I_ref/4 from a local PMOS mirror on the OTA's NMOS bias, so its conductance follows I_ref and not x + w. The OTA is an NMOS pair on I_ref/4 per side, degenerated by five triode devices, so that its tail, not its transconductance, sets its slew.

Operating points at x + w = 1.125·I_ref with the loop closed, on the bank and its biases (`benches/review/run benches/review/branch_poles.sp tt -40 tt 27 ss -40 ff 85`). The zero is R_z with the gate line and the pole R_z with the input device's gate:

| Corner | g_m of input device (µS) | its C_gg (pF) | its f_T (MHz) | gate line (pF) | R_z (kΩ) | zero (MHz) | pole (MHz) |
|---|---|---|---|---|---|---|---|
| tt_m40 | 2133 | 2083 | 3998 | 2241 | 1385 | 0.003 | 7.7 |
| tt_27 | 2707 | 3041 | 3998 | 3260 | 2131 | 0.002 | 8.8 |
| tt_85 | 3127 | 3420 | 4000 | 3842 | 2596 | 0.003 | 10.0 |
| ss_m40 | 2040 | 2014 | 3998 | 2334 | 1323 | 0.005 | 7.2 |
| ss_27 | 2661 | 3045 | 3999 | 3287 | 2100 | 0.003 | 8.4 |
| ss_85 | 3195 | 3477 | 3999 | 3979 | 2616 | 0.003 | 9.6 |
| ff_m40 | 2204 | 2127 | 3999 | 2184 | 1441 | 0.003 | 8.2 |
| ff_27 | 2721 | 3018 | 3999 | 3210 | 2142 | 0.001 | 9.4 |
| ff_85 | 3071 | 3358 | 3999 | 3725 | 2576 | 0.002 | 10.5 |
| sf_m40 | 2144 | 2060 | 3998 | 2294 | 1348 | 0.002 | 8.1 |
| sf_27 | 2727 | 3031 | 3999 | 3263 | 2123 | 0.002 | 9.2 |
| sf_85 | 3158 | 3426 | 4000 | 3851 | 2635 | 0.003 | 10.4 |
| fs_m40 | 2132 | 2121 | 3999 | 2283 | 1434 | 0.005 | 7.3 |
| fs_27 | 2663 | 3047 | 4000 | 3250 | 2116 | 0.004 | 8.5 |
| fs_85 | 3129 | 3431 | 3998 | 3872 | 2607 | 0.004 | 9.7 |

The gate-line capacitors are pfet_01v8 to `vdd`, with about 1 V across them. At the cold corners that is near threshold, and they give less than at the warm ones.

Phase margin and crossing of the broken loop, on the bank and its biases (`benches/review/run benches/review/branch_loop.sp tt -40 tt 27 ss -40 ff 85`):

| Corner | 0.125·I_ref | 1.125·I_ref | 2·I_ref |
|---|---|---|---|
| tt_m40 | 49.9° at 0.45 MHz | 57.8° at 2.35 MHz | 53.3° at 3.31 MHz |
| tt_27 | 52.7° at 0.32 MHz | 66.9° at 1.75 MHz | 63.4° at 2.54 MHz |
| ss_m40 | 50.3° at 0.43 MHz | 60.3° at 2.22 MHz | 56.0° at 3.18 MHz |
| ff_85 | 52.9° at 0.27 MHz | 68.8° at 1.49 MHz | 65.4° at 2.17 MHz |

At I_ref = 10 nA, on the bank at 10 nA, a step of x + w from 5 to 15 nA no longer settles within 0.1 nA. The copy rings with 193, 125, 231 and 633 pA peak to peak in the last 100 µs at tt_m40, tt_27, ss_m40 and ff_85, and the deck reads 496, 93, 499 and 500 µs (`benches/review/run benches/review/branch_step_10n.sp tt -40 tt 27 ss -40 ff 85`). With the first hand sizes and a one-unit bank diode with 0.8 V stand-in biases it settled in 33 to 41 µs with no ripple. The same deck with a behavioural branch on this bank reads no ripple (`tests/test_review.py`), so the ringing is the branch's own loop on the bank's 10 nA biases. Its broken loop at 10 nA keeps 42 to 45° at 0.125·I_ref but 0.2 to 22° at 2·I_ref (`benches/review/run benches/review/branch_loop_10n.sp tt -40 tt 27 ss -40 ff 85`, design review, N14).

#### Floor and slew help

A follower holds `fast` no lower than a floor diode's voltage. The diode is 10/4 µm at I_ref/8, the density of the input device at about 1 % of I_ref. With x + w = 0 the output copy carries 4.6 to 7.0 nA in the `step` runs on the extracted cell, 0.5 to 0.7 % of I_ref. While `sum` stands a threshold above the gate line, as it does after a step from 0, a follower from `sum` charges `fast` and a switch shorts R_z. Both act on `fast`, so their leakage never flows in R_z (design review, N7). Nothing speeds the fall to 0: the OTA's 0.25 µA side discharges the whole gate line. A switch onto the floor diode, driven from an inverter on `sum`, was tried and went into a limit cycle after steps of 0.25·I_ref, because `sum` also falls low while the loop recovers.

#### Power-down

With `en` low, `sum`, `fast`, the gate line, the floor follower's gate and the NMOS bias are pulled to `vss`, and `ca` to `vdd`. The bank gate goes to `vdd` in `or_refbank`, which turns off every bank copy here. The bank also parks `vcasp`, and with it `clamp_high`, at `vdd`, and `vcasn`, with `clamp_low`, at `vss`.

#### Results

The `step` bench (`benches/or_branch/step.sp`) drives x + w from bench PMOS units of I_ref/8, steered between `sum` and a dump, and reads the output copy on `y`. The branch takes its gate line and biases from `or_refbank`, and its output reference is an ideal I_ref, so the ratio is the branch's own. It times five steps against operating points at the final inputs, and reads the ratio at 1, 8 and 16 units. Worst figures over the 15 corners:

| Corner | 7 to 9 (ns) | 9 to 7 (ns) | 9 to 0 (ns) | 0 to 9 (ns) | 15 to 16 (ns) | ratio (% of I_ref) | x + w = 0 (nA) |
|---|---|---|---|---|---|---|---|
| tt_m40 | 1264 | 970 | 3514 | 1582 | 356 | 0.008 | 4.6 |
| tt_27 | 1248 | 791 | 4000 | 1599 | 566 | 0.005 | 5.1 |
| tt_85 | 1437 | 1030 | 4000 | 1869 | 770 | 0.004 | 5.6 |
| ss_m40 | 1294 | 952 | 3431 | 1603 | 438 | 0.012 | 3.7 |
| ss_27 | 1308 | 768 | 4000 | 1774 | 626 | 0.008 | 4.2 |
| ss_85 | 1715 | 1023 | 3999 | 2073 | 845 | 0.007 | 4.8 |
| ff_m40 | 1255 | 989 | 3588 | 1551 | 343 | 0.005 | 5.7 |
| ff_27 | 1225 | 818 | 3999 | 1484 | 566 | 0.004 | 6.1 |
| ff_85 | 881 | 1038 | 3999 | 1729 | 748 | 0.004 | 6.5 |
| sf_m40 | 1390 | 849 | 3520 | 1551 | 320 | 0.004 | 5.1 |
| sf_27 | 1731 | 793 | 3999 | 1413 | 541 | 0.004 | 5.6 |
| sf_85 | 876 | 1026 | 4000 | 1695 | 727 | 0.004 | 6.2 |
| fs_m40 | 1180 | 1113 | 3511 | 1470 | 553 | 0.016 | 4.1 |
| fs_27 | 1145 | 938 | 3998 | 1888 | 738 | 0.01 | 4.6 |
| fs_85 | 1691 | 1047 | 3999 | 2159 | 923 | 0.008 | 5.1 |

These are the extracted cells' figures in `signoff run signoff/or_neuron.toml` on the committed sizes and layout. The ratio row (at most 0.1 %) is met at every corner, worst 0.005 % at ss_m40 and fs_m40. The settling row (at most 350 ns) is missed at every corner. The step to 0 never comes within 10 nA of its operating point inside the 4 µs segment at any corner, which the bench reports as about 4000 ns. The other steps take 1323 to 3979 ns, about twice the hand-sized cell's, since the tool's input device is 2.5 times wider and its gate line 6 times larger. The kick row `decision_settling_bank_kick` stays met on the extracted cells, 0.148 to 0.171 % against its 0.25 %.

The tool counts 1.94 µA of `vdd` current per branch at x + w = 1.125·I_ref (`branch_supply` in `swathsizer/timing.py`). No run of the branch alone reads it yet.

#### Branch settling: three recorded attempts

The row `branch_settling` (at most 350 ns) is not met, and stays in `signoff/pending` with its best figure.

1. A behavioural OTA with the real matched devices at tt_27, made while drawing the cell and not kept in the project. A grid over OTA transconductance (0.5 to 5 µS), R_z (20 to 200 kΩ) and added gate-line capacitance (1 to 4 pF) gave at best 571 ns over the three small steps, with 2 µS, 50 kΩ and 4 pF. The same grid with the output copy on the OTA output gave 1.7 µs at best, and with the zero at `sum` instead of on the gate line 0.89 µs. A plain mirror of the same devices gave about 400 ns, with its output copy 4 % off because its drain is not matched.
2. The transistor-level cell with helpers on the gate line: a follower from `sum` and a switch from an inverter on `sum` onto the floor diode. The helpers went into a limit cycle between them after ordinary steps, and a 20/0.15 µm pull-down leaked enough at ff_85 to put the ratio 1.09 % off (design review, N7).
3. The cell with helpers on `fast` only, at the first hand sizes. Small steps 328 to 1176 ns, 1.1 to 2.0 µs from 0 and 3.5 to 4.0 µs to 0 on the schematic. Four times the OTA tail brought the step to 0 to 2.1 to 2.6 µs at tt_m40 and tt_27 and made the small steps slower, so it was not kept. The sizing tool's wider devices and larger gate line then made every step slower (the table above).

The bound is the input device's transit frequency at the plan's mismatch (design review, N5).

## or_refbank

The follower bank. An NMOS follower drives the PMOS gate line from the input node `iref`, where the I_ref source meets the input device, so the loop's dominant pole is the input node with a series R-C to `vss`, and the line is a follower's output. The input device is one unit of exactly the references' structure under a cascode like theirs, and every unit's drain sits at one voltage under its cascode on `vcasr`, one more follower finger at the line's voltage. A kick armed by `en` pulls the line and `vcasr` down until the input node passes an inverter's trip, and a latch then holds it off. The bank makes the branches' V_R,n and their comparators' cascode gate `vcasp` from the line, with no other reference.

| Pin | Direction | Description |
|---|---|---|
| `iref` | current out | I_ref is sunk from it, the loop's input node |
| `bank` | bias out | the PMOS gate line, to the branches' and the neuron's reference copies and bias copies |
| `r1` to `r4` | current out | output references, one unit per branch |
| `t` | current out | saturation-path copy |
| `vrn` | bias out | V_R,n, the branches' `clamp_low` |
| `vcasp` | bias out | gate of the comparators' PMOS cascodes, and the branches' `clamp_high` |
| `en` | digital in | high to operate |
| `vdd`, `vss` | supply | 1.8 V |

| Devices | Group in sizes.toml | Size (µm) | Instances |
|---|---|---|---|
| input device, references, saturation copy | `unit` | pfet 1.5/20, two fingers a unit | 6 units, with 4 dummies |
| their cascodes, on `vcasr` | `cascode` | pfet 20/0.5 | 6 |
| follower, its body on the line in deep n-well | `follower` | 2.5/0.5 | 4 fingers |
| cascode gate's follower, its body on `vcasr` | `follower` | 2.5/0.5 | 1 |
| sinks and their bias diode, a quarter of I_ref each | `sink` | 0.5/2 | 12, 3, 1 and 1 for `vcasp` |
| damping resistor, `iref` to `damp` | `damping_resistor` | xhigh_po 0.35 x 13.59, three in series | 3 |
| damping capacitor, a gate to `vss` | `damping_capacitor` | 7.19/7.19 | 1 |
| bias copies for the sinks and V_R,n | `bias_copy` | pfet 0.6/20 | 2 |
| V_R,n stack | `casn_replica`, `vrn_low` | 0.5/2 over 0.5/20 | 1 and 1 |
| comparators' cascode gate diode | `casp_diode` | pfet 0.5/20, two in series | 2 |
| kick pulls on the line and on `vcasr` | `kick` | 1/0.5 | 2 and 2 in series |
| kick's trip inverter and buffer on `iref` | `kick_inverter_n`, `kick_inverter_p` | 0.42/1 | 2 and 2 |
| latch, enable inverter, power-down | `logic_n`, `logic_p`, `powerdown_n`, `powerdown_p` | 0.42/0.6, pfet 0.84/0.6 | 5 and 5, 3 and 3 |

The unit is the frontier's 3/20 µm (`doc/sizing.md`), drawn as two fingers of half its width so that a quarter reference is one finger in two segments. The follower is the frontier's 10/0.5 µm at 3 µA, drawn as four fingers so that the cascode gate's follower is one more at the same density. The netlist holds 75 transistors and 3 resistors with 685 µm² of gate, 480 µm² of it in the matched units with their dummies (`build/netlist/or_refbank.spice` from the committed sizes).

### Loop, cascodes and biases

The loop runs from `iref` through the follower to the line and back through the input device into `iref`. The input node has no capacitor of its own. The series R-C of 300 kΩ and 0.4 pF puts a zero below the pole of the follower against the line, which carries 16.5 units of gate with four branches and the neuron's devices on it. The R-C trades the small-signal damping against the wake (design review, N29).

The units' cascode gate `vcasr` is one follower finger at the follower's density, so it sits at the line's voltage, and every unit's drain a cascode's V_SG above it, 0.38 to 0.63 V below `vdd` over the corners. That leaves the input cascode saturated under the input node, which sits a follower's V_GS above the line, 0.15 to 0.48 V below the input cascode's source. Both ranges are operating points of device probes made while designing the cell, at seven corners, and not kept. The comparators' cascode gate `vcasp` is a separate diode at many times a unit's density, 0.13 V at fs_m40 in the extracted step bench, so that a comparator node's swing reaches neither the units' cascodes nor the input node, and a comparator reference keeps its drain below its cascode's source (N28).

The follower's sinks are fingers of a bias diode fed by a narrow bias copy on the line, so their current grows as the line falls. The bias copies need not match, and single narrow units load the line a fifth as much as a chain of unit fingers would (N27). A 0.6/20 µm copy reads 0.25 to 0.27 µA against a unit at 1 µA over seven corners, where 0.75/20 µm read 0.29 to 0.31 µA (ngspice operating points), and the neuron's static bench on the schematic drew 42.4 to 44.6 µA with 0.75/20 µm copies against 39.0 to 41.1 µA with 0.6/20 µm (signoff sim, runs made while drawing the cell).

### Kick and power-down

With `en` low the line, `vcasr` and `vcasp` are pulled to `vdd`, which turns the units, their cascodes and the comparators' high clamps off, and `iref`, the sinks' bias and V_R,n go to `vss`. When `en` rises, two devices in series pull the line down and two more hold `vcasr` at `vss`, so the input node sees the input device at once. When the input node passes the trip of an inverter on it, a NOR latch releases the kick and holds it off until `en` falls. Without the kick the bank stays in its zero state (`benches/review/bank_no_kick.sp` below). The kick lets go once, when the input node passes the trip, and the input device's own current can take it there before any I_ref flows. I_ref must therefore be flowing when `en` rises, or ramp in with it as in the `bank_wake` bench. An I_ref that starts later finds the kick released, and the bank then wakes from a second zero state far slower than the enable-to-valid row (N30).

### Results

The `bank_wake` bench (`benches/or_refbank/wake.sp`) raises `en` from full power-down while I_ref ramps from 0 to 1 µA in 100 ns, from a bench NMOS mirror. The line and `vcasp` carry four `or_branch` cells, whose inputs ramp to mid-scale with I_ref, and the neuron's own devices on them. Each reference is held at V_Y = 0.9 V through a 0 V source. The bench times the release of the kick and the last moment any reference is outside 0.25 % of its value in a separate operating point, and reads the ratio and the supply in that operating point and the supply with `en` low. Extracted cells, `signoff sim signoff/or_neuron.toml bank_wake` on the committed sizes:

| Corner | Kick released (ns) | Wake (ns) | At 1.5 µs (% of I_ref) | Ratio (%) | Power-down (nA) | Supply (µA) |
|---|---|---|---|---|---|---|
| tt_m40 | 230 | 1092 | 99.99 | 0.0045 | 0.107 | 10.58 |
| tt_27 | 250 | 1161 | 100.00 | 0.0034 | 0.109 | 10.65 |
| tt_85 | 266 | 1218 | 100.02 | 0.0037 | 0.166 | 10.80 |
| ss_m40 | 256 | 1235 | 99.98 | 0.0060 | 0.107 | 10.33 |
| ss_27 | 277 | 1284 | 99.99 | 0.0045 | 0.108 | 10.40 |
| ss_85 | 294 | 1319 | 100.01 | 0.0047 | 0.148 | 10.53 |
| ff_m40 | 205 | 863 | 100.00 | 0.0029 | 0.107 | 10.82 |
| ff_27 | 226 | 869 | 100.00 | 0.0022 | 0.110 | 10.89 |
| ff_85 | 241 | 1068 | 100.01 | 0.0026 | 0.196 | 11.06 |
| sf_m40 | 251 | 1234 | 99.97 | 0.0033 | 0.107 | 10.39 |
| sf_27 | 266 | 1260 | 99.99 | 0.0025 | 0.113 | 10.50 |
| sf_85 | 279 | 1281 | 100.02 | 0.0010 | 0.244 | 10.68 |
| fs_m40 | 214 | 903 | 100.01 | 0.0102 | 0.107 | 10.76 |
| fs_27 | 238 | 905 | 100.01 | 0.0082 | 0.107 | 10.79 |
| fs_85 | 257 | 1100 | 100.01 | 0.0080 | 0.136 | 10.91 |

- `bank_wake` (at most 1.5 µs) is met at every corner, 863 ns at best (ff_m40) and 1319 ns at worst (ss_85), 12 % inside the row.
- `bank_ratio` (at most 0.1 %) is met, worst 0.010 % at fs_m40.
- `bank_powerdown_na` (at most 20 nA at the five 27 °C corners) is met, worst 0.11 nA at sf_27. At 85 °C it reads up to 0.24 nA.
- The kick lets go 206 to 295 ns after `en`, slowest at ss_85.
- The bank draws 10.3 to 11.1 µA from `vdd` with `en` high, the six units' 6 µA included, so its loops and biases draw 4.3 to 5.1 µA, where the tool counts 4.5 µA.

The tool's model of the bank as drawn predicts 1070 ns at ss_m40 and 1030 ns at ff_85, against the bench's 1235 and 1068 ns, 13 and 4 % fast (`tests/test_drawn_predict.py`, design review N27). At the sizing corners the model reads 1.03 to 1.07 µs (`doc/sizing.md`), where the bench spreads from 863 to 1319 ns over the 15 corners, since the model has no branch whose comparator kicks the line during the wake.

### Review decks

`benches/review/run` on the schematic netlists at tt_m40, tt_27, ss_m40 and ff_85, with the four branches and the neuron's devices on the lines as in the `bank_wake` bench. The 10 nA and no-kick columns ran while those decks still gave the neuron's two bias copies 0.75/20 µm where its sizes give 0.6/20 µm, and were not run again. The 1 µA steps ran again with 0.6/20 µm and moved by under 5 ns and 0.1 % of overshoot:

| Corner | 10 % step, settle to 0.25 % (ns) | overshoot (% of the step) | 10 nA, settle (µs) | 10 nA, overshoot (%) | no kick, reference at 5 µs (% of I_ref) | no kick, line at 5 µs (V) |
|---|---|---|---|---|---|---|
| tt_m40 | 347 | 7.8 | 67.6 | 73 | 0.00009 | 1.795 |
| tt_27 | 469 | 8.3 | 73.8 | 70 | 0.00008 | 1.793 |
| ss_m40 | 397 | 8.3 | 67.6 | 72 | 0.00009 | 1.795 |
| ff_85 | 531 | 9.0 | 83.2 | 71 | 0.00008 | 1.793 |

- `benches/review/bank_step.sp` steps I_ref by +10 % and back and by −10 % and back, 4 µs apart. Every step settles to 0.25 % within 531 ns after an overshoot of 7.8 to 9.0 % of the step, which for a second-order response is a damping factor near 0.6, one visible overshoot. The deck does not measure the excursions after the first.
- `benches/review/bank_step_10n.sp` does the same at the 10 nA stretch point, 400 µs apart. There the bank rings, with an overshoot of 70 to 73 % of the step. The damping resistor is fixed while the follower's and the units' transconductances fall a hundred times with I_ref, which we take to be the cause without a run that shows it. A resistor that tracks I_ref, as the regulated cells' did (R7), is the untried fix.
- `benches/review/bank_no_kick.sp` wakes a copy of the built bank without the kick's pull-downs. At every corner the line stays within 8 mV of `vdd` and the references at 1e-6 of I_ref for the whole 10 µs window. Nothing else leaves the zero state: the follower's gate starts at `vss` and its sink's bias comes from the line, so the kick is what starts the bank.

### The regulated bank, as measured

The regulated bank left the neuron and CI when the follower bank was drawn. Its text and figures below are those of its own runs, and its review decks and `tests/test_predict.py` are in the history (design review, N27).

The regulated reference bank. An OTA holds `iref` at V_R,p by driving the gate of the bank's input device, and the PMOS gate line that carries every reference of the neuron hangs behind R_z, as in the branch. The input device is one unit under one cascode, exactly the structure of each 1:1 reference (design review, N1), and every unit's drain sits at one voltage under its own cascode on `vcasp`. A start-up armed by `en` takes the bank out of its zero-current state. The bank also makes V_R,n, V_R,p, the cascode gates and the OTA biases of the branches and of itself from I_ref, with no other reference.

| Pin | Direction | Description |
|---|---|---|
| `iref` | current out | I_ref is sunk from it, held at V_R,p |
| `sense` | analog in | the OTA's input, joined to `iref` by the level above; the review deck breaks the loop there |
| `bank` | bias out | the PMOS gate line, to the branches' reference copies and OTA biases |
| `r1` to `r4` | current out | output references, one unit per branch |
| `t` | current out | saturation-path copy |
| `vrn` | bias out | V_R,n, where the branches hold `sum` and `y` |
| `vcasn` | bias out | gate of the branches' NMOS cascodes, and their `clamp_low` |
| `vcasp` | bias out | gate of every PMOS cascode, and the branches' `clamp_high` |
| `en` | digital in | high to operate |
| `vdd`, `vss` | supply | 1.8 V |

| Devices | Group in sizes.toml | First size (µm) | Instances |
|---|---|---|---|
| input device, references, saturation copy | `unit` | pfet 5.5/20, two fingers a unit | 6 units, with 4 dummies |
| their cascodes | `cascode` | pfet 16/1 | 6 |
| OTA tails, from the gate line | `ota_tail` | pfet 2.2/4 | 2 |
| OTA input pair (`iref` against V_R,p) | `ota_pair` | pfet 8/1 | 2 |
| OTA degeneration, gate at `vss` | `degeneration` | pfet 1/10 | 1 |
| OTA load mirror | `ota_load` | 2/2 | 2 |
| input node capacitor, `iref` to `vdd` | `input_capacitor` | pfet 8/10 | 1 |
| bias copies of a quarter unit | `bias_copy` | pfet 2.75/20 | 3 |
| NMOS bias diode and its sinks | `bias_sink` | 1/4 | 3 |
| cascode gate and V_R,n replicas | `casn_replica` | 0.5/2 | 2 |
| triode devices under them | `casn_low`, `vrn_low` | 0.5/20 | 3 in series, 1 |
| PMOS cascode gate diode | `casp_diode` | pfet 0.5/20, two in series | 2 |
| V_R,p diode | `vrp_diode` | pfet 1/20 | 1 |
| R_z, its replica, their feed | `zero`, `zero_mirror`, `zero_feed` | 4/1, pfet 2/1, 1/4 | 1 and 1, 2, 2 and 2 |
| start-up pulls on the gate line and `vcasp` | `startup_pull` | 0.42/2 | 2 and 1 |
| start-up detector, a bank copy | `detector` | pfet 5.5/4 | 2 |
| start-up weak sink | `threshold` | 0.5/20, four in series | 4 |
| latch, gates, power-down | `logic_n`, `logic_p`, `powerdown_n`, `powerdown_p` | 0.42/0.6, pfet 0.84/0.6 | 14 and 11 |

The netlist holds 87 devices with 2369 µm² of gate: 1760 µm² in the matched units with their dummies, 96 µm² in the cascodes, 80 µm² in the input capacitor and 433 µm² in the OTA, the biases and the start-up (`build/netlist/or_refbank.spice` from the committed sizes).

#### Loop and biases

The loop runs from `iref` through the OTA to the input device's gate (`fast`) and back through the input device into `iref`. As in the branch, R_z from `fast` to the gate line gives the zero with the line and its pole with the input device's gate. R_z is one finger of a replica fed from a local PMOS mirror on the NMOS bias, so it follows I_ref. The gate line carries about 3400 µm² of gate with four branches on it, about 19 pF by hand at two thirds of C_ox. The OTA is a PMOS pair on two tails copied from the gate line and degenerated by one triode device.

The bias lines come from quarter-unit copies of the gate line. `vcasn` is a replica of a quarter of the branch's input cascode over three long triode devices, so that the branches' matched drains stay above 0.3 V at 2·I_ref (design review, N11). V_R,n is the same stack with one triode device. `vcasp` is a diode at eight times a unit's density, so every PMOS drain sits well below its unit's saturation voltage from `vdd`.

Broken loop and operating point at I_ref = 1 µA with four branches' gate load (`benches/review/run benches/review/bank_loop.sp tt -40 tt 27 ss -40 ff 85`, schematic netlist):

| Corner | Phase margin | Crossing (MHz) | V_R,n (V) | `vcasn` (V) | `vcasp` (V) | V_R,p (V) | Supply (µA) |
|---|---|---|---|---|---|---|---|
| tt_m40 | 51.1° | 0.74 | 0.907 | 1.120 | 0.088 | 0.355 | 11.06 |
| tt_27 | 51.6° | 0.66 | 0.911 | 1.171 | 0.095 | 0.417 | 11.09 |
| ss_m40 | 52.1° | 0.70 | 0.941 | 1.165 | 0.076 | 0.340 | 10.97 |
| ff_85 | 50.4° | 0.65 | 0.879 | 1.166 | 0.125 | 0.491 | 11.22 |

The supply includes the 6 µA of the input device and the five references, so the OTA, the biases and the zero draw about 5 µA.

At the stretch currents the worst reference is 0.0011 to 0.0044 % off I_ref at 100 nA and 0.005 to 0.054 % at 10 nA, worst at ff_85 (`benches/review/run benches/review/bank_low_current.sp tt -40 tt 27 ss -40 ff 85`). These are operating points. At 10 nA the bank's broken loop keeps only 0.2, 0.5, −0.4 and −2.0° at the four corners (`benches/review/run benches/review/bank_loop_10n.sp tt -40 tt 27 ss -40 ff 85`), so the bank is not stable there (design review, N14). The loop at 100 nA and the wake at either stretch current were not run.

#### Start-up and power-down

With `en` high, a NOR latch arms the start-up. Two pull-downs take the gate line and `vcasp` towards `vss` until a bank copy of about two and a half units sources more than a weak sink of four long devices takes, about I_ref/4 at tt. The latch then releases the pulls and switches the sink off, so the start-up draws nothing until `en` falls. With `en` low, the gate line, `fast`, `iref`, `vcasp` and V_R,p are pulled to `vdd`, and the NMOS bias, `vcasn`, V_R,n, the zero's gate and the detector node to `vss`.

#### Results

The `bank_wake` bench (`benches/or_refbank/wake.sp`) raises `en` from full power-down while I_ref ramps from 0 to 1 µA in 100 ns, from a bench NMOS mirror. It carries the gate load of four branches and holds each reference at V_Y through a 0 V source. It times the release of the start-up and the last moment any reference is outside 0.25 % of its value in a separate operating point, and reads the ratio and the supply in that operating point, and the supply with `en` low. Extracted cell, `signoff run signoff/or_neuron.toml`:

| Corner | Start-up released (ns) | Wake (ns) | At 1.5 µs (% of I_ref) | Ratio (%) | Power-down (nA) | Supply (µA) |
|---|---|---|---|---|---|---|
| tt_m40 | 179 | 11426 | 99 | 0.0018 | 0.057 | 10.80 |
| tt_27 | 205 | 13437 | 84 | 0.0015 | 0.060 | 10.95 |
| tt_85 | 223 | 15168 | 66 | 0.0011 | 0.141 | 11.06 |
| ss_m40 | 210 | 12396 | 102 | 0.0018 | 0.056 | 10.69 |
| ss_27 | 244 | 14196 | 72 | 0.0015 | 0.059 | 10.84 |
| ss_85 | 267 | 16439 | 56 | 0.0011 | 0.127 | 10.95 |
| ff_m40 | 154 | 9943 | 92 | 0.0019 | 0.057 | 10.91 |
| ff_27 | 176 | 12838 | 90 | 0.0016 | 0.061 | 11.06 |
| ff_85 | 191 | 14334 | 75 | 0.0010 | 0.163 | 11.17 |
| sf_m40 | 178 | 9867 | 101 | 0.0020 | 0.056 | 10.66 |
| sf_27 | 202 | 12567 | 86 | 0.0017 | 0.062 | 10.83 |
| sf_85 | 219 | 14209 | 68 | 0.0009 | 0.194 | 10.94 |
| fs_m40 | 181 | 13844 | 95 | 0.0016 | 0.057 | 10.94 |
| fs_27 | 209 | 14772 | 81 | 0.0014 | 0.059 | 11.08 |
| fs_85 | 227 | 16669 | 63 | 0.0011 | 0.119 | 11.18 |

- `bank_ratio` (at most 0.1 %) is met at every corner, worst 0.0020 % at sf_m40.
- `bank_powerdown_na` (at most 20 nA at the five 27 °C corners) is met, worst 0.062 nA at sf_27. At 85 °C it reads up to 0.19 nA.
- `bank_wake` (at most 1.5 µs) is missed at every corner, 9867 ns at best (sf_m40) and 16669 ns at worst (fs_85). The start-up leaves the zero state at every corner. It lets go of the gate line 154 to 267 ns after `en`, slowest at ss_85, where the first reference stands at 56 % of I_ref at 1.5 µs.
- The bank draws 10.7 to 11.2 µA from `vdd` with `en` high, the six units included.
- The same bench on the schematic netlist does not settle within its 40 µs at tt_27 or ss_m40 (`tests/test_predict.py`), where the extracted cell takes 13.4 and 12.4 µs. The extracted cell's wiring damps the large-signal ringing that the schematic shows.

The kick row `decision_settling_bank_kick` runs one branch on this bank with its biases, 0.148 to 0.171 % against its 0.25 %, worst at ss_m40.

#### Bank wake: three recorded attempts

The row `bank_wake` stays in `signoff/pending` with its best figure.

1. R_z of about 7.7 kΩ for a 100 ns line tail, with a 5 µA OTA. On the schematic at the four sizing corners the broken loop had −55 to −64° of margin at 17 to 22 MHz, and the wake went into a limit cycle. These runs were made while designing the cell and are not in the project.
2. The same, with 150 to 500 fF more on `iref`. The margin rose to −8 to +14°, still short of a stable loop.
3. The cell as first drawn: a degenerated OTA, R_z of about 70 kΩ and the 8/10 µm capacitor on `iref`, with 57° of margin and 4/20 µm units. On the extracted cell its wake took 9354 to 14003 ns. The sizing tool then widened the units to 5.5/20 µm for matching, which moved the wake to the table above. Twice and four times the input capacitor, twice the tails, twice the degeneration, half R_z, a release nearer I_ref, a weaker pull-down and no pull on `vcasp` all ran past the 8 µs window the bench had then, on the extracted cell at tt_27.

The bound is the input device's transit frequency (design review, N9). Its drain charge follows its gate only up to about its transit frequency, so the loop must cross below it, and the zero of R_z with the 14 pF gate line must sit lower still. The references then follow with R_z·C_line, about a microsecond, and several of those pass before they are within 0.25 %. The bias lines, which follow the gate line, add a slower second loop (N10).

## Layout

`layout/rows.tcl` draws a cell as a stack of bands. A band is a lower and an upper row of segments with a routing channel between them. A segment is a run of device groups inside one guard ring, a p-tap ring for NMOS and an n-tap ring in n-well for PMOS, and an array is a segment whose groups fill both rows of a band, so that its ring encloses the channel. A group is one call of Magic's SKY130 generator, fingers on shared diffusion, so that the cell script chooses the net of every strip and every gate. Every terminal drops a via to metal2 and a stub into its band's channel, where each net has a metal3 track, and a net in several bands joins its tracks with a metal4 spine. Each port is labelled on metal3 in the top cell.

`or_branch` is folded into four bands. The bottom band holds the NMOS array of the input device, its three copies and the cascode-gate replica, the second the PMOS array on the bank gate with the two single bias copies beside it, the third the comparator, both steering blocks, the power-down switches and the follower's sink facing the damping resistor and capacitor, the follower in its deep n-well and the five cascodes, and the top band the hysteresis chain. Each matched device has its segments split between the two rows of its array at mirrored places, with a dummy at both ends of every row. The follower sits in a `line` p-tap ring inside deep n-well, whose n-well ring is tapped to vdd, and is drawn as 16 fingers of 5 µm.

`or_refbank` is folded into bands as well. The bank array is two rows of a dummy, R1 R2 I T R3 R4 and a dummy, the upper row the lower one turned end for end, so each unit's two fingers are mirrored about the array's centre. Units share their source strips in pairs. The six cascodes sit in a row of their own above it, each as eight fingers of 2.5 µm. The follower and the cascode gate's follower sit in two deep n-well islands, since their bodies are different nets, with the sinks' row between them. The V_R,n stack, the damping resistor and capacitor, the bias copies, the `vcasp` diode, the kick and its latch and the power-down switches fill the upper bands.

| Array | Lower row | Upper row |
|---|---|---|
| bank (`unit`) | dummy, R1 R2, I T, R3 R4, dummy | dummy, R4 R3, T I, R2 R1, dummy |

| Cell | Size (µm) | Area (µm²) | Aspect |
|---|---|---|---|
| or_branch | 143.3 x 78.2 | 11204 | 1.83 |
| or_refbank | 172.8 x 62.2 | 10754 | 2.78 |

Sizes are the GDS bounding boxes of `signoff run signoff/or_neuron.toml --only drc,lvs,pex` on the sizes committed with this note, where both cells pass drc, lvs and extraction. The bank's width is its array's, two rows of eight fingers at L = 20 µm, so the 3:1 limit asks at least 57.6 µm of height and the cell takes 62.2 µm. Its extraction holds 59 fF of wiring on `iref`, 19 fF of it to `vcasr` and 10.7 fF to the line, both of which follow `iref` through a follower. `tests/test_layout.py` holds both cells under 3:1, the bank's fingers mirrored about its array's centre with dummies at the row ends, and each follower in a deep n-well of its own. The area is far from the 3000 µm² stretch row of the whole neuron, which the review expected to stay unmet (finding 4).

## Known gaps

- The extracted branch misses `branch_settling` by 2.1 to 2.8 times through its comparator node (design review, N24), and a decision kicks the bank's references by up to 0.37 % against 0.25 % (N26, N28).
- The follower bank meets `bank_wake` with 12 % to spare at its worst corner. Its kick lets go once, and an I_ref that starts after `en` leaves the bank to wake from a second zero state (N30).
- At I_ref = 10 nA the bank rings: a 10 % step overshoots by 70 to 73 % and settles in 68 to 83 µs (`benches/review/bank_step_10n.sp`). The damping resistor is fixed while the loop's transconductances fall with I_ref, which was not tested as the cause. The follower-driven branch has no loop figure at 10 nA.
- The comparator's hysteresis, a chain of five 0.5/20 µm nfets on the bias diode, has its own band (design review, N16 and `doc/or_neuron.md`).
- The neuron misses `supply_current` by up to 1.1 µA on the schematic (N25), and the frontier prices quarter copies by width, which the cell cannot draw (N23).
- The output pair's destination is held at V_R,n in the benches. With `y` at 0.6 V the ratio missed its row at five hot or slow corners on the stand-in biases (design review, R6). The sizes now state V_Y = 0.9 V and a range of 0.8 to 1.0 V, which the neuron's static bench holds at both ends.
- The sizes miss the mismatch row: the frontier predicts a 3 sigma of 6.54 % at tt_m40 and the schematic's 20 samples give 7.00 % against the 4 % row (design review, N13 and N22).
