Design review
=============

The plan was read by three reviewers, each looking for one kind of failure: ordinary operation, limits and errors, and budgets. Their findings, R1 to R9, are listed below with the part of IMDEL that answers each. A later reading of the plan added further cases, listed after them. Where the part is not built yet, the row names the part of the plan that brings it, and a row of ``signoff/pending`` keeps it open until then.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 30 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - The CI budget costed every cell as inv_1 (0.18 s a point, against 1.47 s for nand2_8), and its fallback dropped the locked 1.65 V supply.
     - high
     - One deck a cell and supply with the pin charge inside it, a time-step rule from a convergence study, and a measured budget. The CI sample of cells at every supply comes with the supply grid.
     - ``imdel step-rule`` writes ``reports/step_rule.md`` (all twelve cells within 0.57 of its bound at commit 5a2e14f). ``reports/budget.md`` holds the measured point costs and CI steps. Since the cost step (merged parallel devices and a shorter fine lead) a point costs 0.029 CPU seconds on two workers, and the whole set of twelve cells at five supplies is estimated at about 650 CPU seconds, so CI can characterise every cell afresh and needs no sample. The supply grid stays open under ``plan:supplies/*``.
   * - R2
     - The low flavour is not faster at every entry: inv_1 at a 1.5 ns slew and 0.5 fF falls later than the high flavour.
     - high
     - Gate on the device names and on the low flavour being at least 5 % faster where drive decides (fastest slew, loads from the middle index up, both edges).
     - Built. ``imdel flavours`` (``crates/characterise/src/flavour_check.rs``) checks the device models of every netlist and the 5 % speed-up where drive decides, writes ``reports/flavours.md`` and runs in ``make test``. Its tests cover 4.99 and 5.01 %, the fastest slew and the worst point in both orders, a wrong device model, and a missing or garbled library or cell. The swapped-model fault is caught by sign-off's ``faults`` check. In the library of commit ee36c05 the rising outputs are at least 11.2 % faster, but the falling outputs of inv_8, nor2_1 and nor2_8 are not (3.15 % down to -8.03 %), because the 0.35 um p-devices that the bins force hold the fall back. Those five arcs stand in ``signoff/pending`` under ``case:flavours/`` rows with their figures.
   * - R3
     - The 0.9 V threshold conversion under droop corrected only the output end, about 15 ps on an inv_1 stage at 1.60 V.
     - high
     - The cell decks also measure 0.9 V to 0.9 V delays at every supply (the droop tables), and the estimator uses them directly.
     - Not built. The droop tables come with the supply grid and the estimator with the droop study, under ``plan:supplies/*`` and ``plan:droop/*``.
   * - R4
     - Charge over the whole swing and a 1 kOhm delay match measure different pin capacitances (1 to 2 fF apart on x8 pins).
     - high
     - Both routes measure one definition, the charge that the input takes from the start of its edge until the pin crosses 50 %, over half the swing. The library's route is built: ``decks/edge_charge.sp`` integrates the shaped input source's current in the edge deck at the arc's middle slew and middle load, and also reports the whole edge's charge, which is not a library value. The second route is a real inverter of the pin's flavour and drive.
     - ``pin_capacitance_matches_the_gate_oxide`` holds inv_1 A's charge to 50 % between 0.6 and 1.1 times its gate-oxide capacitance from the model's ``toxe`` and the device sizes. ``pin_charge_agrees_with_a_real_driver`` and ``low_flavour_pin_charge_agrees_with_a_real_driver`` hold the two routes within 0.25 fF, the README's bound, on inv_1 A of each flavour. The other pins come with the supply grid under ``plan:supplies/*``.
   * - R5
     - The cache key left out the netlist and model contents, so a swapped-model fault hit clean results.
     - high
     - The deck carries the cell's subcircuit text, and the key is the SHA-256 of the deck, the model file paths, a digest of every model file reached from the library, and the ngspice version line.
     - ``one_device_model_changes_the_key`` and ``good_run_is_cached_and_failed_run_is_not`` (``crates/spice/tests/pool.rs``), and ``digest_follows_includes_and_contents``. Sign-off's ``faults`` check applies ``tests/faults/swapped_threshold_models.patch`` to a copy that carries ``build/cache``, and the rebuilt ``imdel_lvt__inv_1`` fails the flavour check (caught in the sign-off run of ``.ci/run`` at commit b891187).
   * - R6
     - A dropped charge-change term is about the size of the 5 % stage gate, so the gate would pass or fail it by chance.
     - high
     - A component check on the falling stage where ngspice shows the largest increase, within 25 %.
     - Not built. It comes with methods (c) and (d) of the droop study, under ``plan:droop/*`` and ``plan:fault/dropped-charge-change-increase``. See case S1 below for how the isolated run must be defined.
   * - R7
     - Swapped scale weights move a 1v72 or 1v62 table by about 1 %, inside sign-off's 5 %.
     - medium
     - The fault is caught by the scale hand-calculation test on two tables whose entries all differ.
     - Not built. It comes with scale, under ``plan:scale/*`` and ``plan:fault/swapped-scale-weights``.
   * - R8
     - A cell left out of one library stopped scale, droop and ring.
     - medium
     - Scale writes the cells present in both neighbours and lists the rest. Droop and ring keep a path that needs a left-out cell as a listed miss.
     - Not built. It comes with scale, droop and ring, under ``plan:scale/*``, ``plan:droop/*`` and ``plan:ring/*``.
   * - R9
     - Refining to half the bound spent the stage gate's error budget before the droop method's own error.
     - medium
     - ``imdel grid`` refines to a quarter of the bound (1.25 % or 0.5 ps) at every interval midpoint, and ``reports/budget.md`` writes down the split.
     - ``grids/hd.toml`` and ``reports/grid.md`` (``imdel grid`` at commit 49abf2a): every x1 cell reaches the 15-point limit on both axes, and the worst midpoint is 2.46 times the target (3.1 % on inv_1), below sign-off's 5 %. ``reports/budget.md`` holds the split. The no-noise stage errors come with the droop study, under ``plan:droop/*``.

Second and third reviews
------------------------

A second reading of the revised plan found R10 to R14, and a reading of the change to a measured driver waveform found R15 to R19. The plan carries every fix.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 30 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R10
     - ABC's Liberty mapper stops on a library with no buffer, so the Yosys counter cannot be mapped with ``abc -liberty``.
     - high
     - Map the counter's logic with ``abc -g cmos2`` and a second techmap onto the library's ``nand2_1``, ``nor2_1`` and ``inv_1``.
     - Not built. It comes with the Yosys counter on every library, under ``plan:supplies/*``.
   * - R11
     - A time step tied to the delay has no floor near zero delay (0.888 ps on inv_1 at 1.2877 ns and 1.614 fF would ask for 87 times the cost).
     - high
     - Keep the step below max(\|delay\|, 2 ps) over 20 and never under 0.1 ps, judge at 0.2 % or 0.004 ps against a finer reference, and study one near-zero point.
     - Built. ``rule_step`` in ``crates/characterise/src/deck.rs`` has tests just past the quarter-edge threshold in both directions and at a 0.001 ps delay. ``imdel step-rule`` compares the rule with a 0.05 ps step on all six cells, one near-zero point each included, and writes ``reports/step_rule.md``. With the shaped input the divisor became 40, because at 20 one near-zero delay of nor2_8 missed the study's bound (the user guide gives the figures).
   * - R12
     - NOR2's series node keeps history from a previous edge (46.05 ps from DC against 44.32 ps after a first edge on nor2_1).
     - medium
     - Start every edge from a settled DC state and measure the difference once.
     - Built. Every edge is its own transient from DC. ``tests/cases/characterise/nor2_stack_history.sp`` measures the difference on nor2_1 and nor2_8 (1.73 ps on nor2_1 A at 10 ps and 0.5 fF), the user guide gives the figures, and ``crates/characterise/tests/stack_history.rs`` runs the deck and checks that the product's own edge matches the delay from DC.
   * - R13
     - The gate-voltage tables of method (d) were never played back between grid points.
     - medium
     - Two between-point draws for every falling arc and input level.
     - Not built. It comes with methods (c) and (d), under ``plan:droop/*``.
   * - R14
     - liberty-parser takes 15 s of CPU on a 12.8 MB file and 65 s and 380 MB on a ccsnoise file, so the peer check was under-budgeted.
     - low
     - Measure the check, run it beside characterisation, and cut decks so that both cores stay busy.
     - ``reports/budget.md`` measures the round trip and the peer check on two cores at commit 4159235 (28.5 and 413 CPU seconds, 743 MB at most on a ccsnoise file), and ``make test`` runs the peer check beside characterisation. Decks are cut by estimated cost, about four a worker in each pass, and handed out largest first.
   * - R15
     - inv_1 cannot drive an x8 pin at the mid slew (its fastest rising edge into inv_8 A is 196 ps), so the second pin-capacitance route has no solution there.
     - high
     - Size the driver to the pin, with its input slew as a second knob, and fail a pin that no driver reaches by name.
     - Partly built. ``pin_charge_agrees_with_a_real_driver`` drives inv_1 A from a real inv_1 near the middle slew and compares the 50 % charge with the product's within 0.25 fF. The route with a driver sized to every pin, and the failure by name of a pin that no driver reaches, come with the supply grid under ``plan:supplies/*``.
   * - R16
     - With the shaped input and the 50 % pin charge, 12 of 200 no-noise x1 stages still miss 5 % or 2 ps, which leaves little of the stage gate for droop.
     - high
     - Measure the floor on the project's own paths and set the stage class's bound once from it, at most 10 % or 4 ps.
     - The floor is measured: ``imdel paths --no-noise`` writes the stage figures of 20 paths of all six cells, x8 stages apart, to ``reports/paths_no_noise.md``. In the run at commit 1a75d46, 25 of 200 stages are beyond 5 % or 2 ps (6 of 88 x1 and 19 of 112 x8 stages), the worst +79 % (+10.9 ps) on an inv_8, and the worst path is -2.31 %. The stage class's bound is set from them with the droop step, under ``plan:droop/*``.
   * - R17
     - The low flavour's rising tail is 0.05 to 0.10 of the slew longer than the high flavour's.
     - medium
     - Run the waveform study on the low flavour too and give it its own shapes where the tails differ by more than 0.05.
     - Built. ``imdel waveform`` measures each flavour with drivers, pre-drivers and receivers of that flavour, and applies the 0.05 rule across supplies and across flavours. At commit c83186c the low rising tail lies 0.049 (1.80 V) and 0.051 (1.60 V) of the slew above the high shape, so the low flavour carries ``imdel_lvt_rise`` and ``imdel_lvt_fall`` on its pins (``reports/waveform_lvt.md``). ``low_tails_just_past_the_limit_get_their_own_shapes`` tests the rule at 0.0501 on each supply and edge, in both directions.
   * - R18
     - The waveform step asked for path and ring figures before any path or ring tool existed.
     - low
     - Build a no-noise path study with the waveform step, and take the ring figure with the ring.
     - Built. ``imdel paths --no-noise`` draws, times and simulates the paths in parts that the droop step extends. The ring figure comes with the ring.
   * - R19
     - The header kept the kit's ``ramp`` driver while every table used the shaped edge, and a committed shape could be read as a committed waveform.
     - low
     - Name the shaped model in ``driver_model``, drop the kit's ramp group, and commit the 19-number shapes in ``grids/driver.toml`` as a model input.
     - Built. The header carries ``imdel_rise`` and ``imdel_fall`` and ``driver_model : "imdel"``, the kit's ``ramp`` group is dropped, and ``grids/driver.toml`` names its generator in its first line. ``driver_waveforms_replace_the_kit_ramp`` in ``crates/characterise/tests/library.rs`` checks the header.

Reviews of the edge tables and the stage model
----------------------------------------------

A reading of the plan's edge tables, budgets and stage model found R20 to R24, and a reading of the current-source stage model found R25 to R27. The plan carries every fix.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 30 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R20
     - With the droop reference costed, CI came to about 7,700 CPU seconds, over 60 minutes on two cores, and its fallback saved nothing.
     - high
     - A 2 ps path step from a study, 8 peak times in CI, measured costs, and the fixed CI sample with the edge data carried in the committed libraries as the fallback.
     - In part. The cost step is built: ``reports/budget.md`` measures a point at 0.028 CPU seconds on nand2_8 and 0.049 on nor2_8 with ``imdel cost``, and 0.029 on average over the twelve cells on two workers (commit 5a2e14f), and brings the plan's table up to date; the droop reference and the edge tables are still the plan's estimates. The 2 ps path step comes with the droop reference under ``plan:droop/*``.
   * - R21
     - Measuring the settled input charge in the fine pass holds every fine window open until the input ends (33,700 steps instead of 13,200 on nor2_8 at 1.5 ns and 0.5 fF).
     - high
     - Take the input charges from the coarse pass and check them against a fine pass within 0.25 fF.
     - Not built. It comes with the edge tables, under ``plan:supplies/*``.
   * - R22
     - Gate-voltage delays interpolated on a four-by-four grid miss the playback bound at about two thirds of the other points.
     - high
     - Store the gate-voltage data as a change against the 1.80 V table (see R25).
     - Not built. It comes with methods (c) and (d), under ``plan:droop/*``.
   * - R23
     - Seed 1, path 5, stage 3 (a nor2_1 rising into an inv_8) misses by +10.88 ps without noise, and no planned model brought its class in.
     - high
     - Record the input charge at 19 shares, build the current-source stage model, and keep the class as a committed case under a ``case:`` row.
     - Not built. The stage model and ``tests/cases/droop/kickback`` come with the droop step, under ``plan:droop/*``. The no-noise report lists the stages of its draw in the class (an x8 stage whose input rises from an x1 stage), R23's own stage among them.
   * - R24
     - Drawing each stage's cell from one stream over twelve cells changes every path of seed 1.
     - medium
     - Draw the flavour from a second stream of the same seed, so that seed 1 keeps its kinds, drives, pins and loads.
     - Built. ``seed_1_keeps_its_paths_with_flavours`` in ``crates/droop/src/paths.rs`` compares the flavoured draw with the six-cell draw, and ``seed_1_keeps_the_first_five_paths_of_its_study`` compares the kinds, pins and loads of seed 1's first five paths with and without flavours with the draw of commit 1a75d46 (``tests/cases/paths/seed_1_first_five.csv``). The rerun at commit 3a2c9a0 keeps seed 1's kinds, drives, pins and loads and makes 100 of its 200 stages low (``reports/paths_no_noise.md``: worst path -6.56 %, 51 of 200 stages beyond 5 % or 2 ps).
   * - R25
     - Gate-voltage data stored as a ratio blow up where a falling delay nears zero or changes sign (inv_8 A at 1.5 ns and 14.56 fF: 0.86 ps at 1.80 V, -15.35 ps at a 1.60 V input level).
     - high
     - Store the difference between the lowered-level and the 1.80 V delay and add it to the full table.
     - Not built. It comes with methods (c) and (d), under ``plan:droop/*``.
   * - R26
     - The charge-change check compared the increase term with a run that also slows the input edge (14.6 ps in ngspice, of which 8.9 ps is the term).
     - high
     - Compare method (d)'s whole change of the stage under the same driver-only droop with ngspice's.
     - Not built. It comes with the droop step and the dropped-term fault, under ``plan:droop/*``.
   * - R27
     - A path stage can drive its receiver faster than the 10 ps start of the slew index (9.2 ps for inv_8 into an inv_1 pin and 1 fF), so the next lookup falls outside its table.
     - medium
     - Extend every slew index down to the fastest transition that any table holds.
     - Not built. It comes with the supply grid's refinement, under ``plan:supplies/*``.

Later cases
-----------

.. list-table::
   :header-rows: 1
   :widths: 5 40 55

   * - #
     - Case
     - Status
   * - S1
     - The isolated charge-change run droops the driving stage's supply, which also slows that stage's output edge, so the receiving stage sees a slower input. Taking the whole delay increase as the gate-voltage term counts the slew effect twice, because method (d) already looks up the delay by the propagated slew.
     - Holds. ``tests/cases/droop/isolated_run.sp`` drives an inv_1 with an inv_1 into 10 fF at tt_025C_1v80 (run with ``ngspice -b`` after putting ``$PDK_ROOT`` in place of ``PDK_ROOT``; no test runs it). Lowering the driver's supply to 1.6 V raises the receiving stage's 0.9 V to 0.9 V fall delay from 53.3 ps to 64.0 ps (10.7 ps). The receiving stage alone, driven at the nominal driver's slope through 0.9 V to a settled 1.8 V or 1.6 V, goes from 51.9 ps to 58.3 ps (6.4 ps). The plan's isolated run would therefore see about 1.65 times the gate-voltage term, past the 25 % bound. The droop estimator must run the stage alone twice with the same input slope through 0.9 V, changing only the settled high level, and must define the slew of the gate-voltage data the same way. The case stays open under ``plan:droop/*``.
   * - S2
     - One pin figure serves every slew, yet the charge to 50 % moves with the slew, most on x8 rising edges, and the second route moves with its driver's input.
     - The README states these conditions. No test measures them.
