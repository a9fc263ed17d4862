# OR neuron

The 4-input OR neuron of "Łukasiewicz fuzzy logic networks and their ultra low power hardware implementation", Section 5.1, eq. (20), built from the follower-driven branch and bank of `doc/or_neuron_cells.md`. This note covers the top level, its views and its first three benches. The neuron is not laid out yet, so `signoff` judges its rows on the schematic.

## Ports

| Pin | Direction | Description |
|---|---|---|
| `x1` to `x4` | current in | input truth values, 0 to I_ref, sourced into the pin |
| `w1` to `w4` | current in | weights, 0 to I_ref, sourced into the pin |
| `iref` | current out | I_ref, sunk from the pin. I_ref must be flowing when `en` rises, or ramp in with it as in the bank's wake bench (0 to I_ref in 100 ns from the `en` edge). An I_ref that starts later can find the kick already released, and the bank then wakes from its zero state (design review, N30) far slower than the enable-to-valid row. The wake figures hold for at most 50 fF of wiring and source capacitance outside the pin, as that bench holds. Much more slows the wake past the enable-to-valid row. |
| `y` | current in | output, 0 to I_ref, sunk by the neuron from a node held at V_Y = 0.9 V with at most 100 fF |
| `en` | digital in | 1.8 V logic, high to operate |
| `vdd`, `vss` | supply | 1.8 V. The rows are run at 1.8 V only, and a supply 10 % low misses the static row at the slow, cold corner. |

The sizes state V_Y and a compliance range of 0.8 to 1.0 V (`[load]` in `designs/or_neuron/sizes.toml`).

## Top level

- **Bank and branches.** One `or_refbank` and four `or_branch`. Each branch's held input joins `x_i` and `w_i` through a 1 by 1 um metal link, so that both pins exist. The branch's comparator clamps sit on V_R,n and the PMOS cascode gate (design review, N15).
- **OR comparator.** Node `co` sinks the OR-sum copies of the active branches and takes their quarter references and one of its own, so it compares Σ s_ai (x_i + w_i) with (1 + Σ s_ai) I_ref, eq. (18). Two long-channel inverters give s_OR.
- **Hysteresis.** Both comparators have a chain of ten 0.5/20 um nfets on an I_ref/4 bias diode, which sinks about I_ref/800 while the comparator's output is high, 0.5 % of I_ref at the input. It is steered to vdd otherwise.
- **Output selects.** The branches go to `y` only while s_OR and its copy two gates later are both high, and the saturation path only while both are low, so each s_OR edge is break-before-make between the groups. Each steering pair stays make-before-break.
- **Saturation path.** The bank's sixth reference feeds a diode built like the branches' input device, under the same cascode, and its copy sinks I_ref from `y` while s_OR is low.
- **Dump holders.** `y_dump` and `co_dump` are held at V_R,n by an NMOS follower on a replica of the bank's V_R,n stack, with a constant sink of 13 and 5 quarters of I_ref (design review, N17).
- **Power-down.** With `en` low the local bias, the saturation diode, the holders' gate and the dump nodes go to vss and `co` to vdd. The cells clamp their own nodes.

The quarter references are chains of two bank fingers widened by the tool from 1.5 to 1.54 um. On the follower bank the branch comparator's rising threshold sits within 1 % of I_ref at tt_27, ff_85 and ss_m40 (`tests/test_threshold.py`) and within 0.45 % at four corners in the review deck (`doc/or_neuron_cells.md`). The nine-corner figure of design review N16, 1.2 %, was the regulated bank's with 5.7 um chains.

## Views

| View | Written by |
|---|---|
| `designs/or_neuron/or_neuron.spice`, all three cells | `swathsizer netlist --combined`, from the templates and `sizes.toml` |
| `designs/or_neuron/*.sch`, `*.sym` | `swathsizer schematic`, from the template netlists |
| `benches/or_neuron/*.sch` | `swathsizer benches`, from the bench templates, `sizes.toml` and the table of unequal inputs |

`make schematics` rewrites all of them, and tests hold the committed files to what it writes. `tests/test_schematic.py` netlists each cell's schematic with xschem and matches it to the template netlist in netgen, and shows that a copy with one finger's W changed fails the match. `make` netlists the bench schematics into decks under `build/xschem/benches/or_neuron/`, which `signoff` runs.

## Benches

Each pin is driven by a 2/2 um PMOS mirror on a separate 1.8 V bench supply and read through a 0 V source, I_ref is sunk from `iref` through another, and each deck computes eq. (20) from the delivered currents (`common.j2`, held to a hand calculation in `tests/test_benches.py`).

| Bench | Stimulus | Prints |
|---|---|---|
| `static` | the 81 equal-input points, the 24 rows of `tests/cases/static_grid/unequal.csv` and mid-scale at V_Y = 0.8 and 1.0 V | `error_mean_pct`, `error_max_pct`, `idd_max_ua`, `pin_max_v` |
| `montecarlo` | mid-scale, one mismatch sample | `error_pct`, signed |
| `powerdown` | `en` low, I_ref and the inputs off | `idd_na` |

signoff runs ngspice in HSPICE compatibility mode, where each point of a dc sweep is solved afresh (design review, N18). The static and montecarlo benches therefore start every node from an operating point at mid-scale, tt, -40 C, at 1 uA, 100 nA or 10 nA, whichever is nearest the run's I_ref. `swathsizer benches` takes these seeds from runs of the montecarlo deck. Seeds at 27 C had left the cold corners to the gmin ladder at every point, 190 to 220 s a run in CI. With the -40 C seeds the static bench takes 75 s at 1 uA, 121 s at 100 nA and 68 s at 10 nA at sf_m40 in `signoff sim`.

## Results on the schematic

From `signoff sim signoff/or_neuron.toml static --schematic`, `montecarlo --schematic` and `powerdown --schematic` on the sizes committed with this note, with the follower-driven branch and the follower bank. The figures of the regulated cells, from earlier runs, are in the history of this note.

| Row | Limit | Worst | Corner |
|---|---|---|---|
| `static_error` | 1 % of I_ref | 0.072 % | sf_m40 |
| `supply_current` | 40 uA | 41.13 uA, unmet | fs_m40 |
| `mc_error`, 3σ of 20 samples | 4 % of I_ref | 7.00 %, unmet | tt_m40 |
| `powerdown_current` | 100 nA | 0.54 nA | sf_27 |
| `input_pin_voltage`, project | 1.5 V | 1.4975 V | fs_m40 |
| `static_error_100n`, stretch | 1 % | 0.83 % | ss_m40 |
| `static_error_10n`, stretch | 1 % | 245 %, unmet | tt_27 |

The planted fault `mirror_w_halved` halves `or_branch.output_copy.w` in `sizes.toml`, and `signoff run` caught it in `spec:static_error`.

## Not done yet

- The layout of the whole neuron, and with it every row on the extracted netlist. The nodesets name inner nets of the schematic, which an extracted netlist names differently.
- The `decision` and `wake` benches and the CACE datasheet (step 4). The decision row is unmet already, since the extracted branch alone settles in 733 to 974 ns in its step bench (`doc/or_neuron_cells.md`), over the 500 ns row.
