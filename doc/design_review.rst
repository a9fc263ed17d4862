Design review
=============

The OR neuron plan had a review before design work started, a second review of the plan followed, and the amended plan had a third. Each finding below is in the project's own words, with the case that fails, what was done, and the test or run that covers it. Where that test is not built yet, the table says so and names the step that builds it. Figures name the run that made them.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix, or why none
     - Test or run
   * - 1
     - A reference copy whose pair is switched open falls into triode. When its switch closes, it puts tens of fC on the bank gate, every active reference moves by 4 to 5 %, and the gate recovers too slowly for the 500 ns decision row.
     - serious
     - No copy is switched open. Each pair steers to its destination or to a dump node. The comparator reference is cascoded and its node clamped (second review, case 3). Pairs are driven make-before-break (finding N2 below).
     - The project row ``decision_settling_bank_kick`` (``benches/or_branch/kick.sp``) on one branch and the bank at 15 corners after extraction. The ``decision`` bench of the whole neuron is not built yet. Step 4 builds it.
   * - 2
     - The plain mirror sized for 0.30 % mismatch settles in about 1.3 µs with its output pole, against 500 ns.
     - serious
     - Two candidate topologies, plain and buffered gate, solved together by the sizing tool at four corners before layout.
     - ``swathsizer size`` predicts both candidates at four corners (``doc/sizing.md``). With the sizes it chose, the plain candidate's decision reads 1.17 to 1.29 µs and the regulated one's 3.1 to 5.4 µs. ``tests/test_predict.py`` holds the regulated branch's settling to the ``step`` bench, with one listed miss.
   * - 3
     - Waking from power-down, a 6 to 9 pF bank charged by 1 µA alone takes 8 to 11 µs, and the ``sum`` and ``y`` nodes add their own charge and tail.
     - serious
     - Every node on the wake path is budgeted as charge time plus tail. The replica assist is dropped. The buffered candidate drives the gate lines.
     - Not built yet. Step 4 builds the ``wake`` bench, step 2 the wake equation.
   * - 4
     - The mismatch budget closed only at tt_27. At tt_m40 g_m/I_D is up to 1.29 times higher and 3σ reaches 4 to 4.5 %, and 20 samples scatter by 16 %.
     - serious
     - Budget at tt_m40 for a true 3σ of 3.2 %. L at most 20 µm per device, longer devices as series stacks.
     - ``swathsizer size`` budgets 3σ at tt_m40 against 3.2 % and cannot reach it with every loop at 45° of margin (finding N13). ``swathsizer netlist`` refuses L above 20 µm (``tests/test_netlist.py``, a case at 20.01 µm). The characterisation tables cover the three tt temperatures, and in them g_m/I_D of nfet_01v8 at L = 20 µm and 1 nA per square is 1.28 times higher at tt_m40 than at tt_27 (``swathsizer characterise``, ``doc/characterisation.md``). The ``montecarlo`` bench is not built yet. Step 4 builds it.
   * - 5
     - The nfet_01v8 card multiplies its mismatch term by a width and length factor, 1.08 at 2/20 µm and 1.22 at 1/8 µm, so a fit or predictor on the bare coefficient is wrong by up to 22 %.
     - serious
     - Fit and predictor evaluate the card's own expression at each W and L.
     - ``swathsizer pelgrom`` holds each of seven sizes per device (800 pairs in tt_mm) to the card's expression, read from the model files, within 3 standard errors. The card form fits 3.357 mV·µm for nfet_01v8 against the card's 3.356, while a plain fit gives 3.970 with residuals from +32 % at 0.5/2 µm to −17 % at 16/20 µm (``data/sky130/pelgrom.toml``). ``tests/test_characterise.py`` checks the multiplier by hand at 2/20 and 1/8 µm. The prediction against an 800-sample mirror run is step 2.
   * - 6
     - Sixteen of the 105 static points sit exactly on a threshold, where an undecided comparator puts ``y`` anywhere from 0 to 2·I_ref. Copies at the ``y`` voltage and diodes at their own V_GS differ by about 1.3 %.
     - serious
     - Hysteresis of about 0.5 % of I_ref on both comparators, steering from one decided s_OR, copies and diodes matched in V_DS.
     - Not built yet. ``or_branch`` has no hysteresis, which its pending row says. Step 4 builds the ``static`` bench with the tie points kept.
   * - 7
     - The decision bench never flipped s_OR, so the slower decision was never timed.
     - serious
     - Steps across both thresholds, rising and falling, and the worst edge is reported.
     - Not built yet. Step 4 builds the ``decision`` bench.
   * - 8
     - A doubled comparator reference moves the threshold out of the ramp, so the figure goes missing instead of failing.
     - moderate
     - The ramp runs to 2.25·I_ref.
     - Not built yet. The planted fault ``comparator_ref_doubled`` comes with the ``decision`` bench.
   * - 9
     - Settling measured against the run's own last sample passes a run that ends at the wrong value.
     - moderate
     - Settling is measured against eq. (20) computed in the deck.
     - Not built yet. Step 4 builds the measurement and its test.
   * - 10
     - A diode of four units in parallel against one-unit copies is a 4:1 mirror.
     - moderate
     - The diode is two units in series by two in parallel.
     - ``or_refbank`` passes lvs with device sizes in ``signoff run``, and ``tests/test_netlist.py`` counts its devices. See finding N1 for the cost of the stack.
   * - 11
     - With NMOS inputs and a sunk output, one neuron cannot feed another without an extra mirror.
     - moderate
     - The AND neuron takes the complementary polarity, and the processor uses the merged form of eq. (33).
     - Not built yet. The processor's top-level bench covers it.

Second review of the plan
-------------------------

Each case was run in the shortest simulation that shows it, one block at one corner or three, with the first-number devices.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix, or why none
     - Test or run
   * - S1
     - A buffered-gate branch needs an NMOS follower, and the pin then sits at the mirror's V_GS plus the follower's. At x + w = 2·I_ref the pin reads 1.60 V at tt_27, 1.69 V at ss_m40 and 1.53 V at ff_85 (``benches/review/run benches/review/input_pin_buffered.sp tt 27 ss -40 ff 85``). A front end on 1.8 V has no headroom left, and ideal bench sources hide it.
     - serious
     - None yet, since the candidate is not built. The rule is in the pending rows of sizing and benches: the follower adds no V_GS, and benches drive x and w from PMOS mirrors and bound the pin voltage.
     - Not built yet. Steps 2 and 4.
   * - S2
     - At low y only the load discharges the output node. From I_ref/8 to 1 % of I_ref the load alone takes 699 ns at tt_27, 489 ns at ss_m40 and 881 ns at ff_85, with only its own capacitance on the node (``benches/review/run benches/review/low_y_tail.sp tt 27 ss -40 ff 85``). No edge of the planned benches ends below 0.375·I_ref.
     - serious
     - None yet. The pending rows of ``decision_settling`` and ``enable_to_valid`` require edges between 0 and I_ref/8, and the sizing row budgets the output node there.
     - Not built yet. Steps 2 and 4.
   * - S3
     - A comparator copy that sinks nothing leaves its reference in triode, and a step of x + w from 0 kicks the bank gate. Without clamps, the kick bench reads a 4.94 % move of a bank reference at tt_27 on the schematic.
     - serious
     - Two followers clamp ``ca`` inside the rails and carry the difference current. With them the same run reads 0.008 %.
     - The project row ``decision_settling_bank_kick``: at most 0.25 % at 15 corners after extraction, worst 0.171 % at ss_m40 in ``signoff run``, with the branch on the regulated bank and its biases and the tool's sizes. Steps from and to 0 go into the ``decision`` bench (its pending row says so).

Third review: the amended plan
------------------------------

After the first cells were drawn, the plan was amended (regulated candidate, held output load, a bank diode of its copies' structure, a compact floorplan) and given to one reviewer, who worked by hand and with short ngspice probes on a behavioural OTA. The regulated input branch (``or_branch``) and the regulated bank (``or_refbank``) are now built. The branch's runs test rows R1, R2, R4 and R7, and the bank's R5. The branch figures below come from ``signoff run signoff/or_neuron.toml`` on the extracted cells at the 15 corners, unless they say the schematic, and from ``benches/review/run`` on the schematic netlist at tt_m40, tt_27, ss_m40 and ff_85.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix, or why none
     - Test or run
   * - R0
     - With a diode load of one reference unit on ``y``, the fall to ``y`` = 0 is set by the load's own tail, about C·n·U_T/I, whatever the neuron does.
     - serious
     - ``y`` drives a node held at V_Y with at most 100 fF, as the next stage's regulated input holds it.
     - The branch benches hold ``y`` at V_R,n through a 0 V source (``benches/or_branch/step.sp``, ``kick.sp``). The ``decision`` and ``wake`` benches of the neuron are not built yet (steps 4 and 5). The deck of the diode-load tail, ``benches/review/low_y_tail.sp``, stays as the case that shows why.
   * - R1
     - A regulated branch whose gate line is only the copies' 0.67 pF goes into a limit cycle after a 0.875 to 1.125 µA step, because the R_z lead-lag adds at most about 37° when the gate line is three times the input device's gate.
     - serious
     - Explicit gate-line capacitance, four pfet_01v8 capacitors of 24/10 µm to ``vdd``, which give 3.5 to 6.2 pF with the copies over the four corners. The input device alone stays on the OTA output.
     - ``benches/review/branch_loop.sp`` on the bank and its biases: phase margin 49.9 to 68.8° at 0.125, 1.125 and 2·I_ref at the four corners with the tool's sizes. The ``step`` bench shows no limit cycle at the 15 corners. The margin measurement is held to a hand calculation in ``tests/test_review.py``, and the tool's predicted margin to the AC run within 10° in ``tests/test_predict.py``.
   * - R2
     - Under trapezoidal integration the current of a source that holds a capacitive node alternates from step to step after a switch edge.
     - serious
     - Every transient bench uses gear (maxord 2).
     - ``tests/test_integration.py``: after a steering edge the held source reads its operating point within 1 fA under gear and is off by 126 to 187 nA under the trapezoidal default.
   * - R3
     - ``signoff`` switches mismatch on for every device in a deck, so bench mirrors add their own error when the figure uses the applied currents.
     - serious
     - Pins are read through 0 V sources and figures use the delivered currents.
     - The ``step`` bench reads x + w through ``VIN``. ``tests/test_step.py`` widens one bench unit by 5 % and the ratio figure stays within 2 %. The ``montecarlo`` bench is not built yet (step 4).
   * - R4
     - A step of x + w from 0 to 1.125·I_ref: the input node falls to 0 V, the OTA rails, and the copies then follow R_z·C_gate, 770 to 960 ns.
     - serious
     - A floor on the OTA output near the gate voltage for about 1 % of I_ref, a follower from ``sum`` onto the OTA output and a switch across R_z while ``sum`` stands a threshold above the gate line, and quarter-size comparator and OR-sum copies.
     - Not met. With the tool's sizes the ``step`` bench gives 2.18 to 3.98 µs from 0 to 1.125·I_ref, and back to 0 it stays outside the band for the whole 4 µs at every corner. Finding N5 says why, and ``signoff/pending`` carries the row with its best figure.
   * - R5
     - A regulated bank whose OTA tail is a bank copy stays at zero current after ``en``.
     - serious
     - A start-up armed by ``en`` that pulls the bank gate until a bank copy passes about I_ref/4.
     - The ``bank_wake`` bench (``benches/or_refbank/wake.sp``) on the extracted cell at 15 corners. The start-up lets go 154 to 267 ns after ``en``, and the first reference stands at 56 to 102 % of I_ref at 1.5 µs. A run still below I_ref/10 at 1.5 µs prints the whole window, which ``tests/test_wake.py`` holds with a bank just below and just above a tenth.
   * - R6
     - One voltage for V_R and V_Y leaves no room for both the NMOS copies' cascodes and the PMOS references'.
     - moderate
     - Separate V_R,n and V_R,p. The branch has its own ``vrn`` pin, 0.88 to 0.94 V from the bank at the four sizing corners, and ``y`` is held at V_R,n so that the output copy's cascode drain matches the input device's.
     - The ``step`` bench's ratio row, 0.001 to 0.005 % with ``y`` at V_R,n on the bank's biases. With ``y`` at 0.6 V instead, the ratio missed its 0.1 % at five hot or slow corners on the schematic (0.105 to 0.181 %). The ``static`` bench at both ends of the stated compliance range is not built yet (step 4).
   * - R7
     - At I_ref = 10 nA a fixed R_z no longer places the zero and the loop oscillates.
     - moderate
     - R_z is four fingers of a replica whose gate sits one replica V_GS above the OTA output at a current derived from the bank, so its conductance follows I_ref.
     - Not met now. ``benches/review/branch_step_10n.sp`` settled in 32.9 to 40.5 µs with the first hand sizes on a one-unit bank diode and stand-in biases. With the tool's sizes on the regulated bank at 10 nA the copy rings with 125 to 633 pA in its last 100 µs at the four corners (finding N14). Both figures are held to hand calculations in ``tests/test_review.py``.
   * - R8
     - A slow transient ramp that finds the threshold takes 1 to 2 minutes a corner on the extracted neuron.
     - moderate
     - Thresholds by DC sweeps from below and from above.
     - Not built yet. The ``decision`` bench is step 4. ``.ci/run`` prints the CI time.

Findings of this work
---------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix, or why none
     - Test or run
   * - N1
     - The diode of two units in series by two in parallel is not the structure of a one-unit copy, and each copy reads 3.7 % high at tt_27, 3.9 % at ss_m40 and 3.6 % at ff_85 (``benches/review/run benches/review/bank_ratio.sp tt 27 ss -40 ff 85``). Four active references put about 15 % of I_ref on ``y``.
     - serious
     - The regulated bank replaces the stacked diode. Its input device is one unit under one cascode, the structure of every reference, and the OTA holds its drain at V_R,p. The input device has no more area than a copy, so the sizing step counts its mismatch in full.
     - The project row ``bank_ratio``, 0.0009 to 0.0020 % at 15 corners on the extracted bank. The deck ``benches/review/bank_ratio.sp`` stays as the case that shows the stacked diode's error.
   * - N2
     - Driven by ``s_a`` and ``s_ab``, both switches of a steering pair are off around the crossing, because their sources sit near mid-supply. The OR-sum reference is then open, and the kick bench read 3.8 % at tt_27 on the schematic, with the unfiltered reference current, before the fix.
     - serious
     - Make-before-break drives from a select and its copy two gates later, for the OR-sum pair and the output pair.
     - The project row ``decision_settling_bank_kick``, and ``tests/test_netlist.py`` on the drive's connections.
   * - N3
     - Copies in narrower fingers than their diode (0.75 against 1.5 µm, 1.0 against 4.0 µm) put the comparator threshold near 1.6·I_ref in a DC sweep at tt_27 made while drawing the cell, not in the project.
     - serious
     - Copies in the diode's finger width, and the PMOS references as series chains of bank fingers. The same sweep then switched between 0.875 and 1.0·I_ref at tt_27, ss_m40 and ff_85.
     - ``swathsizer netlist`` refuses unequal copy and reference ratios. The threshold row comes with the ``decision`` bench (step 4).
   * - N4
     - The g_m/I_D of pfet_01v8 has a shoulder between 1 nA and 1 µA per square at every tt temperature. An EKV form scaled on the table's own largest g_m/I_D and its half point reads 57 % high at 10 nA per square and 8 % low at 1 µA per square (L = 20 µm, V_DS = 0.9 V, tt_27, ``swathsizer characterise``). The bank's references sit in this range at the 10 nA and 100 nA stretch points.
     - moderate
     - The sizing reads g_m/I_D from the tables and uses the inversion column only as a label.
     - The table points are held against separate operating points (``tests/test_characterise.py``). Step 2 holds its predictions against ngspice.
   * - N5
     - The regulated branch cannot settle within 350 ns with devices sized for the plan's mismatch. Its input device had a transit frequency of only 3.2 to 3.9 MHz at 1 µA over the four sizing corners as first drawn (four fingers of 1/20 µm), and has 2.0 to 2.5 MHz as the tool sized it (four of 2.5/20 µm, ``benches/review/branch_poles.sp``), and its drain charge lags its gate well before that, so the loop must cross near 2 to 3 MHz. The lead-lag then needs a gate line many times the input device's gate, and the copies follow it with R_z·C_gate, 200 to 400 ns as first drawn and 0.65 to 1.15 µs with the tool's 22 capacitors (``benches/review/branch_poles.sp``). Large steps are slewed by a 0.25 µA OTA side into that gate line. On the extracted cell at 15 corners with the bank's biases and the tool's sizes the small steps take 1323 to 3477 ns, the step from 0 takes 2.18 to 3.98 µs and the step back to 0 stays outside the band for the whole 4 µs. A behavioural probe made while drawing the cell, not in the project, put a plain mirror of the same devices at about 400 ns and the best regulated loop with an ideal OTA at about 570 ns, both at tt_27.
     - serious
     - None within this plan. The row stays in ``signoff/pending`` with its best figure after three recorded attempts (``doc/or_neuron_cells.md``). The sizing step has to trade matching against speed, or the plan has to change, for example to an input held by its cascode with the mirror kept diode-connected, which needs a reviewer.
     - The ``branch_settling`` row of ``signoff/or_neuron.toml``.
   * - N6
     - The ss model of nfet_01v8 at W/L = 0.42/20 µm stops ngspice at -40 °C with a negative pclm.
     - moderate
     - The degeneration devices of the OTA are 0.5 µm wide.
     - Every ``step`` run at ss_m40. ``designs/or_neuron/sizes.toml`` says why the width is 0.5 µm.
   * - N7
     - A 20/0.15 µm pfet that pulled the gate line down leaked 13.6 nA at ff_85 with its gate at ``sum``. The leakage flowed in R_z and the output copy read 1.09 % off.
     - serious
     - Every helper acts on the OTA output, whose leakage the OTA absorbs, and nothing but the copies, the capacitors and the power-down switch touches the gate line.
     - The ``step`` bench's ratio row at ff_85, now 0.005 %.
   * - N8
     - The replica that biases R_z sits one V_GS above the OTA output, near 1.7 V at fs_m40. Fed from a bank copy, that copy fell into triode in a step and moved the bank reference by 1.8 %.
     - serious
     - The replica is fed from a local PMOS mirror biased from the OTA's NMOS bias, and no bank copy in the branch has a drain that swings.
     - The project row ``decision_settling_bank_kick``, 0.148 to 0.171 % at 15 corners on the extracted cells.
   * - N9
     - The regulated bank cannot wake within 1.5 µs. Its input device, one unit of 4/20 µm, passes its gate to its drain current only up to about its transit frequency, so the loop must cross below it, 0.59 to 0.67 MHz at 57° of margin over the four sizing corners (``benches/review/run benches/review/bank_loop.sp tt -40 tt 27 ss -40 ff 85``). The zero of R_z with the gate line, about 14 pF with four branches, must sit lower still, and the references follow the line with R_z·C_line. The ``bank_wake`` bench gave 9354 to 14003 ns on the extracted cell as first drawn, and gives 9867 to 16669 ns with the tool's wider units. A line tail of 100 ns with R_z of 7.7 kΩ gave −55 to −64° of margin on the schematic, in a run made while designing the cell and not in the project.
     - serious
     - None within this plan. The row stays in ``signoff/pending`` with its best figure after three recorded attempts (``doc/or_neuron_cells.md``). A shorter input device trades the bank's mismatch against speed, which is the sizing step's to decide, and a buffer between the loop and the gate line changes the plan, which needs a reviewer.
     - The ``bank_wake`` row of ``signoff/or_neuron.toml``, and ``tests/test_wake.py`` for the measurement, held to a first-order lag by hand.
   * - N10
     - The bias lines follow the gate line, and V_R,p and the OTA's tails with them, so a slow error of the line moves the point the loop regulates to and closes a second, slow loop. On the schematic at tt_27 the wake bench took 24.0 µs in a 30 µs window, 12.6 µs with V_R,p held at its operating point and 7.1 µs with the NMOS bias held there. These runs were made for this finding and are not in the project.
     - moderate
     - None yet. V_R,p from a diode that does not follow the gate line is the candidate, with the start-up's threshold checked again.
     - The ``bank_wake`` row, which a fix must move.
   * - N11
     - The bank's first cascode-gate stack, a quarter-size replica over one long triode device, put ``vcasn`` at 0.91 V. The branches' matched drains then fell to 0.19 V at 2·I_ref, in triode, and the ``step`` bench on the bank's biases read a ratio of 0.18 % at tt_27, 0.24 % at tt_m40, 0.40 % at ss_m40 and 0.33 % at fs_85 on the schematic, against 0.1 %. These runs were made while designing the bank and are not in the project.
     - serious
     - Three triode devices in series under the replica. ``vcasn`` is 1.12 to 1.17 V over the four sizing corners (``benches/review/run benches/review/bank_loop.sp``), and V_R,n keeps its one device.
     - The ``step`` bench now takes its biases from the bank, and its ``branch_ratio`` row reads 0.001 to 0.005 % at 15 corners on the extracted cells.
   * - N12
     - With the comparator node's low clamp on the stand-in 1.3 V, the node stopped at 0.62 to 0.68 V, inside the inverter's trip range of 0.57 to 0.69 V, and ``s_a`` did not decide at 1.125·I_ref at tt_27 on the schematic, in a run made while wiring the branch to the bank and not in the project.
     - serious
     - The neuron ties ``clamp_low`` to ``vcasn`` and ``clamp_high`` to ``vcasp``. The node then swings from 0.15 to 1.28 V and ``s_a`` decides at five corners on the schematic.
     - The ``kick`` and ``step`` benches tie the clamps so. The threshold row comes with the ``decision`` bench (step 4).
   * - N13
     - The mismatch row and the loops' margin cannot be met together. ``swathsizer size`` needs matched devices of 2 by 20 µm segments to reach 3σ = 3.2 % at tt_m40, and their drain current then lags their gate so much that the tool's model keeps at most 27.6° for the branch loop inside the search (8 zero fingers, 24 capacitors) and 44.6° for a bank of such units. Held at 45° at every sizing corner and input, the tool takes input devices of 2.5/20 µm and bank units of 5.5/20 µm and predicts 3σ = 6.2 % at tt_m40 against the 4 % row (``doc/sizing.md``). A first model without the transcapacitance chose the stacked devices. Their bank loop measured 43.6 to 44.7° in the AC run, which the model with it reads within 2°.
     - serious
     - None within this plan. The tool reports the row unmet by its factor, and its loop model carries the input device's transcapacitance, 0.3 of C_gg, fitted to the AC runs of both loops at tt_m40 and ff_85. Meeting the row needs a loop whose crossing does not sit near the input device's transit frequency, which changes the plan and needs a reviewer.
     - ``tests/test_predict.py`` holds the predicted margins to the AC runs at tt_27 and ss_m40 within 10°. The ``montecarlo`` bench of the neuron, not built yet (step 4), will judge the row.
   * - N14
     - At the 10 nA stretch point neither loop is damped with the tool's sizes. The bank's broken loop keeps 0.2, 0.5, −0.4 and −2.0° at tt_m40, tt_27, ss_m40 and ff_85 (``benches/review/run benches/review/bank_loop_10n.sp tt -40 tt 27 ss -40 ff 85``), and the branch's keeps 42 to 45° at 0.125·I_ref but 12 to 37° at 1.125·I_ref and 0.2 to 22° at 2·I_ref (``branch_loop_10n.sp``). ``benches/review/branch_step_10n.sp`` reads 125 to 633 pA of ringing in its last 100 µs and does not settle within 0.1 nA. The OTAs' degeneration does not scale with I_ref, so at 10 nA each OTA's transconductance follows its tail current and the loop crosses nearer its poles. The branch's review decks had run on a one-unit bank diode and stand-in biases, which hid this, and which no longer matched the bank's units once the tool resized them. They now take the bank, its biases and the neuron's clamp ties.
     - serious
     - None yet. Holding the loops at 10 nA in the search as well leaves only matched devices with a 3σ of 12 to 13 % (``swathsizer size`` with the stretch point held at 45° or 30°, runs made for this finding), so the tool reports the stretch margins without holding them (``doc/sizing.md``, which reads the bank at 4.7 to 10.8°). A degeneration that scales with I_ref is the candidate fix.
     - ``benches/review/bank_loop_10n.sp``, ``branch_loop_10n.sp`` and ``branch_step_10n.sp``, which a fix must bring to a damped loop and a step within 0.1 nA with no ripple.
   * - N15
     - With ``clamp_low`` on ``vcasn`` (N12) the comparator node of a branch stopped at 0.60 to 0.64 V at ff_85, above the inverter's trip there, and ``s_a`` stayed low for every x + w from 0.9 to 1.1·I_ref. fs_85 was the same. At tt_27 the node reached 0.58 V and decided. These DC sweeps of one branch on the bank were made while wiring the neuron and are not in the project.
     - serious
     - The neuron ties ``clamp_low`` to V_R,n, which puts the low clamp a V_GS below it. The node then falls to 0.29 to 0.43 V at nine corners, well under the trip, and the comparator copy's cascode still holds its drain. The ``step``, ``kick`` and review decks tie the clamps the same way.
     - ``tests/test_threshold.py`` at tt_27, ff_85 and ss_m40 holds the node under 0.5 V and the threshold to the tool's.
   * - N16
     - The quarter references, two bank fingers in series, read 3.4 % low because the upper segment's source sits below vdd. The branch's comparator then switched at 0.962 to 0.972·I_ref over nine corners, in the same sweeps as N15, and the OR comparator, whose references add up to five times, moves the s_OR threshold five times as far.
     - serious
     - ``swathsizer size`` widens the chain by the loss that the tables give for a chain of two 20 µm segments at the unit's current per square, the mean over the sizing corners (5.5 to 5.7 µm), and ``swathsizer netlist`` allows a chained reference up to 6.5 % above the copies' share. The branch's threshold is now 0.988 to 1.002·I_ref rising, with 0.7 to 0.9 % of hysteresis below it.
     - ``tests/test_threshold.py`` holds the rising threshold within 1 % of I_ref of ``timing.comparator_threshold`` at three corners, and ``tests/test_sizing.py`` the chain's loss at tt_27.
   * - N17
     - A dump node is held from both sides, since an idle branch gives it x + w − I_ref of either sign. A PMOS follower for the sinking side needs its gate at V_R,n − V_SG, which is 0.05 V at tt_27 with pfet_01v8's threshold near 0.9 V, and its replica's sink had no headroom. The first holder, with the PMOS in its own well, held ``y_dump`` 22 mV under V_R,n but its replica 26 mV above it, in an operating point of the neuron made while designing it and not in the project.
     - moderate
     - Each dump node has an NMOS follower from vdd on a replica of the bank's V_R,n stack and a constant sink of more than it can receive, 13 quarters of I_ref for ``y_dump`` and 5 for ``co_dump``. They cost 4.75 µA at every point.
     - The ``static`` bench at 15 corners on the schematic.
   * - N18
     - signoff runs ngspice in HSPICE compatibility mode for sky130, where a dc sweep solves every point afresh from the junction initialisation and does not start from the point before. A sweep from below and one from above then give the same threshold, with no hysteresis between them, and every point takes a full operating point: the static bench took 3 min 18 s at tt_27 with 180 points in that mode against 39 s in plain ngspice, in runs made while writing the bench and not in the project.
     - serious
     - The static bench drops the sub-steps it had between table rows, and sets every node to its operating point at mid-scale, tt, -40 C, at the seeded I_ref nearest the run's, which ``swathsizer benches`` takes from runs of the montecarlo deck. Seeds at 27 C had left the cold corners to the gmin ladder at every point, 190 to 220 s a run in CI. With the -40 C seeds the bench takes 75 s at 1 µA, 121 s at 100 nA and 68 s at 10 nA at sf_m40 in ``signoff sim``. The plan's threshold search by DC sweeps from both sides (R8) cannot work under signoff in this form, so the ``decision`` bench (step 4) needs another search, such as a slow transient of a few points.
     - The ``decision_threshold`` row's pending reason, and ``tests/test_threshold.py``, which runs the sweeps in plain ngspice.

Fourth review: the frontier and the follower forms
--------------------------------------------------

After the regulated cells were measured, the plan was amended (plain and follower-driven candidates on their fronts, a follower bank with a start-up kick, a choice rule for rows that the frontier forbids) and given to one reviewer, who worked by hand and with short ngspice probes. The rows below say what this project does for each. ``swathsizer frontier`` and ``swathsizer size`` now place every candidate on its front (``doc/sizing.md``), and their models are held to the probe decks of ``swathsizer/probes.py`` in ``tests/test_frontier_predict.py``. The cells are redrawn at the chosen point in the next two steps.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix, or why none
     - Test or run
   * - R9
     - A pair sigma is the copy against its diode, so each device carries the pair's sigma over the root of two. Taken as a device's sigma, the budget reads 3 sigma the root of two too high.
     - serious
     - ``frontier.three_sigma`` takes pair sigmas and divides each by the root of two before the plan's sum. The choice holds the true 3 sigma to the budget's 3.2 % target, not to the 4 % row.
     - ``tests/test_frontier.py`` holds 1.05/14 × 2 at 0.503 % with three-segment bank units at 0.198 % to the hand sum of 3.88 % within 2 %, and the planted fault ``sigma_root_two_dropped`` (the root of two left out) must fail it. The ``montecarlo`` bench at tt_m40 judges the neuron.
   * - R10
     - Bank units of three 20 µm segments at 4 µm leave the gate line too near vss for the follower's sink and the kick.
     - serious
     - The bank's unit is the narrowest whose line sits 0.2 V above vss at I_ref at tt_m40 and ss_m40 (``[frontier.bank]`` of the requirement file). The tool reads the line from its bank model with the width tables' V_GS shift, and puts the 4/20 × 3 unit's line at 58 mV at tt_m40 and 43 mV at ss_m40, 6 µm at 168 and 155 mV, 10 µm at 274 and 263 mV, as the reviewer found by hand.
     - ``tests/test_frontier.py`` refuses 4/20 × 3 at tt_m40, and holds the bar just either side of a unit's line. ``tests/test_frontier_predict.py`` holds the model's line to the probe deck's operating point within 15 mV at the four sizing corners. The ``bank_wake`` bench after extraction comes with the bank's redraw.
   * - R11
     - A quarter copy of a 1.05 µm device is 0.26 µm wide, under the kit's 0.42 µm, and ngspice stops.
     - moderate
     - ``frontier.check_copies`` refuses a copy under 0.42 µm, and ``[frontier] widths`` must start at 0.42 µm over the smallest share (1.68 µm for quarters). This work found a second bound: at the ss corners the kit's nfet_01v8 model has no operating point at W = 0.42 µm and L = 19.9 to 20.1 µm (finding N20), so a 1.68/20 µm quarter copy is refused too.
     - ``tests/test_frontier.py`` refuses 1.6 and 1.05 µm with quarter copies and passes 1.68 µm, and refuses a search that starts under the least width.
   * - R12
     - After power-down the branch's gate line starts at vss, not at the floor a plain mirror keeps between steps, so the branch's wake is longer than its step from 0.
     - moderate
     - Every branch candidate is timed from vss with its input ramped over 100 ns (``wake`` in ``frontier.EDGES``). The fronts take it on their time axis, and ``enable_to_valid`` takes the later of the bank's wake and the branch's.
     - ``doc/sizing.md`` prints the wake from vss of every candidate. The neuron's ``wake`` bench from full power-down at 15 corners comes with the decision and wake benches; the redrawn branch's ``step`` bench prints the same wake.
   * - R13
     - The plain pin swings with its current, so a neuron whose ``y`` is held within ±100 mV cannot feed it.
     - moderate
     - None in this block. The follower-driven branch holds its pin at the line plus the follower's V_GS, which the chosen point puts at 1.31 to 1.49 V at 2 I_ref over the sizing corners (``doc/sizing.md``), so the processor must hold its layers apart or widen the driving neuron's compliance.
     - The processor's top-level bench (next release).

Findings of the frontier work
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix, or why none
     - Test or run
   * - N19
     - With quarter comparator copies the comparator node slews on 31 nA for an eighth of I_ref of overdrive. The tool's comparator model (``timing.comparator_slew``, about 40 fF over 0.55 V) puts that at about 650 ns, so no candidate met the 500 ns decision row, 773 ns at best, in a ``swathsizer size`` run made while writing the frontier.
     - serious
     - The comparator copy's share is a search variable (``comparator_shares``, a quarter or a full copy). A full copy slews four times faster for more gate charge on the line and 3 µA more supply, and the chosen point takes it.
     - ``doc/sizing.md`` prints both shares for every branch. The ``decision`` bench will time the comparator itself, which the model has not been held to.
   * - N20
     - At the ss corners the kit's nfet_01v8 model finds no operating point at W = 0.42 µm with a segment of 19.9 to 20.1 µm, even at V_GS = 0, and one such device stops the whole run with a singular matrix (the width sweep of ``swathsizer characterise`` at every ss corner, and the probe deck of a 1.68/20 µm branch at ss_m40).
     - moderate
     - The width tables leave those devices out and name them in their manifest, and the tool refuses a copy of that size (``widths.UNSOLVABLE``).
     - ``tests/test_widths.py`` and ``tests/test_frontier.py``.
   * - N21
     - A kick gated by an inverter on the bank's input node arms again whenever the node dips during the wake. With 0.44 pF on the node, the probe deck of a 6/20 × 2 bank rang between 0.49 and 2.67 µA and was still 4 % off I_ref 6 µs after ``en`` at tt_m40, and the tool's model went into a limit cycle. Both runs were made while writing the frontier and are not in the project.
     - serious
     - A latch reset by ``enb`` holds the kick off once the node first passes the trip, in the probe deck and in the model. Larger node capacitors (a tenth to four tenths of the line) damp the loop.
     - ``tests/test_frontier_predict.py`` holds the model's wake to the probe deck with the latch within 20 % at two points of the bank's front.
   * - N22
     - The card's Pelgrom expression at the tables' g_m/I_D reads pair sigma 6 % under a 200-sample tt_mm run at -40 °C for 1.68/20 µm and 8 to 9 % under for two-segment stacks (1.68/14 × 2, 5/12 × 2 and the pfet 6/20 × 2), in runs made while writing the frontier.
     - moderate
     - None yet. The bias is inside the 10 % the prediction test allows. A stack's segments do not weigh equally in its current, which the area term does not see, and is the first suspect.
     - ``tests/test_frontier_predict.py`` at two points of each front.

Findings of the drawn follower branch
-------------------------------------

The regulated branch left the neuron and CI when the follower-driven branch was drawn. Its review decks (``branch_loop.sp``, ``branch_loop_10n.sp``, ``branch_poles.sp``, ``branch_step_10n.sp`` and ``input_pin_buffered.sp``) and the tests that held the tool's loop and settling predictions to them left with it. The findings above that cite them keep the figures those runs gave, and the decks are in the history.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix, or why none
     - Test or run
   * - N23
     - The frontier's quarter copies are the input device at a quarter of its width, which R11 only bounds at 0.42 µm. The kit's width bins make 0.75/10 × 2 read 0.214 to 0.272 of 3/10 × 2 over the five processes at −40, 27 and 85 °C, so the OR comparator of the neuron built that way missed eq. (20) by up to 44 % of I_ref near its threshold (static bench on the schematic at tt_27, 2.90 % mean).
     - serious
     - The drawn input device is two fingers of half the width, and a quarter copy is one finger in twice the segments, widened 2.5 % for what the longer stack loses. Its gate area is the input device's again, which the frontier's model does not price.
     - ``swathsizer.sizing.part_copy`` and its tests, the static bench in ``signoff run`` (``doc/or_neuron_cells.md``). The frontier still prices quarter copies by width, which is open.
   * - N24
     - On the extracted branch every step that flips the comparator settles in 515 to 924 ns against 267 to 315 ns on the schematic. The comparator node swings rail to rail on about 45 fF of wiring, 6.4 fF of it to ``sum``, and holds the input node and the comparator copy away while it swings. Without the capacitors on ``ca`` the tt_27 deck gave 390 ns, without any of the branch's 272 ns.
     - serious
     - None yet. A compact comparator, a comparator copy kept saturated through the swing, or the comparator copy off the fast line are the next attempts (``doc/or_neuron_cells.md``). ``branch_settling`` stays in ``signoff/pending`` with 690 ns at fs_85.
     - The step bench on the extracted cell in ``signoff run``; ``tests/test_drawn_predict.py`` lists the model's misses on these edges.
   * - N25
     - The neuron with the drawn branch and today's bank draws 40.45 to 41.99 µA at its worst static point over the 15 corners (signoff sim of the static bench on the schematic) against the 40 µA row, where the frontier predicted 38.3 µA. The frontier counts the branches' bias once for all four, not the cascode-gate copy of each branch, and the full comparator reference costs 4 × 0.75 µA.
     - serious
     - None yet. A comparator copy of half the input device, one of its two fingers against one bank unit finger, saves 2 µA at the same line capacitance; the follower bank of the next issue and a cascode gate shared by the four branches save about 1.2 µA more. The frontier's supply count must take them before it chooses again.
     - The static bench in ``signoff run``; ``supply_current`` stays in ``signoff/pending``.
   * - N26
     - On the extracted cells a decision from or to x + w = 0 moves another bank reference by 0.27 to 0.48 % of I_ref over the 15 corners, worst at fs_m40, against the 0.25 % of ``decision_settling_bank_kick`` (signoff sim of the kick bench). The schematic reads 0.41 % at fs_m40 and 0.12 % at tt_27. The regulated branch kept it at 0.15 to 0.17 % extracted.
     - serious
     - None yet. Widening the comparator reference's PMOS cascode to 4 and 8 µm made it worse (0.59 and 0.69 % in the fs_m40 deck of the extracted cells), and a comparator reference of one unit finger instead of two hardly changed it on the schematic (0.39 against 0.41 % at fs_m40), so the reference's own drain is not the main path. In the schematic's fs_m40 deck (runs made while writing this note, not kept), 10 pF on ``vcasp`` or on the branch's bias node left it at 0.41 %, 10 pF on the bank gate gave 0.21 %, and 10 pF on the branch's cascode gate ``vcas`` gave 0.097 %. That node is the drain of a bias copy on the bank gate and the gate of the comparator's cascode, whose source and drain swing with ``ca``. A PMOS cascode on that bias copy gave 0.34 %. A capacitor on ``vcas`` alone would slow the branch's wake, since one quarter of I_ref charges it, so the fix wants a stiffer cascode gate or a comparator cascode on a gate of its own. The row stays in ``signoff/pending``.
     - The kick bench on the extracted cells in ``signoff run``.

Findings of the drawn follower bank
-----------------------------------

The regulated bank left the neuron and CI when the follower bank was drawn. Its review decks (``bank_loop.sp``, ``bank_loop_10n.sp`` and ``bank_low_current.sp``) and ``tests/test_predict.py``, which held the tool's loop and wake predictions for it to them and to the wake bench, left with it. The findings above that cite them keep the figures those runs gave, and the decks are in the history. The probe runs named below were made while designing the cell, on a hand-drawn copy of it with four branches on its lines, and are not kept.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix, or why none
     - Test or run
   * - N27
     - The frontier priced the bank with six units on its line and a plain capacitor on the input node. The drawn neuron puts 27 units of gate area there, since every quarter chain has a unit's area (the comparator and OR-sum references and two bias copies in each branch, three devices in the neuron and two bias copies in the bank). With the frontier's 0.23 pF the probe woke in 2.3 to 2.8 µs at tt_27, ss_m40, ff_85 and fs_85 and rang.
     - serious
     - The bias copies, which need not match, are single narrow units (pfet 0.6/20), which brings the line to 16.5 units. A series R-C on the input node replaces the capacitor. The tool's model of the bank as drawn takes the R-C with the gate capacitor's charge from the tables, the sink fed from a bias copy on the line, the I_ref source leaving saturation near vss, 130 fF on the input node and the drawn line (``sizing.drawn_bank_model``).
     - ``tests/test_drawn_predict.py`` holds the model's wake to the extracted ``bank_wake`` bench within 20 % at ss_m40 (1070 against 1235 ns) and ff_85 (1030 against 1068 ns), and shows that the model without its damping misses. The bench spreads from 863 to 1319 ns over the 15 corners where the model reads 1.03 to 1.07 µs at the sizing corners, since the model has no branch whose comparator kicks the line during the wake.
   * - N28
     - With the comparators' cascodes and high clamps on the units' cascode gate, near the line's 0.3 V, a comparator node at its high clamp pulled its reference's drain into triode. Each decision then moved a bank reference by 0.59 to 1.09 % of I_ref on the schematic (``signoff sim`` of the kick bench at the 15 corners).
     - serious
     - Two cascode gates. The units' gate ``vcasr`` is one more follower finger at the follower's density, so every unit's drain sits a cascode's V_SG above the line, and the input cascode stays saturated under the input node. The comparators' gate ``vcasp`` is a diode at many times a unit's density (0.13 V at fs_m40 in the extracted step bench), as the regulated bank made it, so a comparator reference keeps its drain below its cascode's source. With the drawn cells the kick row reads 0.15 to 0.67 % on the schematic and 0.14 to 0.37 % on the extracted cells, worst at fs_m40 in both, against 0.27 to 0.48 % extracted with the regulated bank. In the probe's fs_m40 deck 3.5 pF more on the line gave 0.29 % but woke in 1417 ns at ss_85 on the schematic, and 1 pF on the branch's ``vcas`` gave 0.17 %, but that node charges from a quarter of I_ref at wake. The row stays unmet (N26).
     - The kick bench on the extracted cells in ``signoff run``.
   * - N29
     - The damping R-C sets both the small-signal response and the wake, in opposite directions. On the probe's grid at tt_27 and ff_85 (steps) and ss_85 and tt_m40 (wake, schematic), 300 kΩ with 0.2 pF woke in 783 to 970 ns but a 10 % step of I_ref overshot by 36 to 37 %. 0.5 pF left no overshoot but woke in 1294 to 1355 ns, and 150 kΩ with 0.8 pF in 1373 to 1464 ns.
     - moderate
     - 300 kΩ with 0.4 pF: one overshoot of about 7 % and a wake within 1018 ns there. With the bias copies at a quarter of I_ref the review decks read one overshoot of 7.8 to 9.0 % (``doc/or_neuron_cells.md``), and the extracted bank wakes in 863 to 1319 ns, worst at ss_85.
     - ``benches/review/bank_step.sp`` and ``bank_step_10n.sp`` at tt_m40, tt_27, ss_m40 and ff_85 (``doc/or_neuron_cells.md``). The ``bank_wake`` bench at 15 corners.
   * - N30
     - The kick lets go once. If the line then overshoots far enough to turn the bias copies off, the follower's sink stops and the line can stay high in a second zero state, with the kick latched off. The tool's model fell into it at ss_m40 and tt_m40 with only the bench's 50 fF on the input node.
     - moderate
     - None yet. The extracted bank at the 15 corners stands within 0.03 % of I_ref at 1.5 µs with I_ref ramping in from the ``en`` edge, but an I_ref that starts after the kick has let go reaches the state. The neuron's ports ask for I_ref when ``en`` rises. A kick that arms again while the line stands high, or a sink bias that does not come from the line, would remove the state.
     - The ``bank_wake`` bench prints ``early_pct`` and fails a bank below a tenth of I_ref at 1.5 µs.
   * - N31
     - At the 10 nA stretch point the follower bank rings: a 10 % step of I_ref overshoots by 70 to 73 % and settles to 0.25 % in 68 to 83 µs at tt_m40, tt_27, ss_m40 and ff_85, where at 1 µA it overshoots by 7.8 to 9.0 % (``benches/review/bank_step_10n.sp`` and ``bank_step.sp``, schematic).
     - moderate
     - None yet. The damping resistor is fixed while the follower's and the units' transconductances fall with I_ref, which we take to be the cause without a run that shows it. A resistor that tracks I_ref, as R7 asked of the regulated cells, is the untried fix. The stretch rows gate nothing.
     - ``benches/review/bank_step_10n.sp`` at the four sizing corners.
