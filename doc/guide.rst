IMDEL user guide
================

Design
------

IMDEL turns the sky130 hd cells' transistor netlists into NLDM Liberty tables by simulating them in ngspice. Each cell is simulated with the kit's own subcircuit and the kit's combined device models (``libs.tech/combined/sky130.lib.spice``, section ``tt``), the same models that sign-off simulates with. A deck carries only the continuous part of that section: its ``.param`` lines and its includes under ``continuous/``, which the ``spice`` crate reads from the section itself. The legacy includes of the section (``corners/`` and ``rescap/``) define none of the FET models the cells use, so the results are the same, and the models load in about 0.2 s instead of about 9 s (``crates/spice/tests/models.rs`` prints both load times). ``crates/spice/tests/models.rs`` runs one inv_1 deck both ways and requires identical measurements. The kit's shipped Liberty file is read for its header (units, thresholds, slew derating, templates, operating conditions) and for each cell's pins, function and index grid. Its ``ramp`` driver waveform is not used. No table value of the kit is read into a written library.

The work is split into crates that each read the files written by the one before.

.. list-table::
   :header-rows: 1

   * - Crate
     - Role
   * - ``liberty``
     - the Liberty grammar in nom, which reads a file in 1 MB pieces, a tree that keeps numbers and strings as written, the writer, and bilinear table lookup that refuses to extrapolate
   * - ``spice``
     - deck templates with ``{{name}}`` placeholders, the ngspice job pool on rayon, the cache and the reading of ``name = value`` lines
   * - ``characterise``
     - kit reading, sensitising states, the driver shapes (``stimulus``), cell decks, grid refinement, the step-rule and waveform studies and library assembly
   * - ``droop``
     - the random-path study, which the droop estimator will extend
   * - ``imdel``
     - the command line

Characterisation
----------------

Each arc is driven with the other input at its non-controlling level (1 for NAND2, 0 for NOR2), which IMDEL finds by evaluating the cell's Liberty function. Every cell of the first release is inverting, so each arc is ``negative_unate`` with one sensitising state and no ``when``.

A point drives its input with the measured edge of a real gate at the point's slew (see Driver waveform below). Each of its two edges is a transient of its own that starts from the settled DC state before the edge (see below). Delays run from 50 % of the input swing to 50 % of the output swing. Slews are the 20 to 80 % time divided by ``slew_derate_from_library``. The load is a capacitor on the output, and the wells are tied to their rails.

Every edge runs twice. The coarse pass lets ngspice choose its own steps and measures the delay, the output's 20 to 80 % time, the time at which the output leaves its first rail by 1 % and the time at which it comes within 1 % of its final rail. The fine pass then runs the edge with a largest step taken from that output edge, and ends soon after the output has settled.

Both passes run the cell's subcircuit with its parallel devices merged: like devices (one model, gate, bulk and size) between the same two channel nodes, in either order, become one instance line with ``m=`` set to their count, so nand2_8's 32 device lines become 4. ngspice evaluates the merged circuit as the same circuit, and ``crates/characterise/tests/restart.rs`` finds the same delay and slew to ngspice's printed digits with and without merging at one point of every cell. ``build/netlists/`` holds the merged subcircuits that the decks carry.

Most fine steps fall where the output does not move. The cell sits at its DC state until the input edge starts, so the fine pass starts its input edge after five of its own largest steps rather than the coarse pass's 20 ps.

A restart from the state shortly before the output moves was measured and is not used. ``imdel cost --restart-margin M`` runs it: a first transient goes from DC to a time M output edges (20 to 80 % times) before the earlier of the coarse output leaving its rail and the input crossing its threshold, with steps of at most ten fine steps; the output and the nodes inside the cell are then held by switches at the voltages it ended with, the DC state is solved with the input at its value there, the switches open 1 fs later and the input edge continues with the fine step. Node voltages alone do not carry the whole state of an edge in motion, and ngspice's own ``.ic`` gives the same result as the switches: restarted two output edges before it moves, imdel_lvt__nor2_8's B to Y fall at 122 ps and 0.5 fF came out 0.039 ps short, and the step study missed on it. At four output edges the study passes, but the restart then saved no CPU time in the characterisation of the twelve cells. ``reports/budget.md`` holds the measurements.

.. list-table:: Time-step rule (``[step]`` in ``imdel.toml``)
   :header-rows: 1

   * - Setting
     - Value
   * - coarse window
     - 20 ps, then the input edge from rail to rail, then 10 ns times the load over the cell's largest load, at least 250 ps
   * - coarse step
     - ngspice's own, within a fiftieth of the window
   * - largest fine step
     - the coarse output edge's 20 to 80 % time divided by 40
   * - near-zero delay
     - where the delay is under a quarter of that time, also at most max(\|delay\|, 2 ps) / 40
   * - smallest fine step
     - 0.1 ps
   * - fine window
     - the input edge starts after five largest fine steps (or 20 ps, whichever is shorter); until half an output edge after the coarse settling time, and for the edge that measures pin charge, at least until the input edge ends
   * - settled output
     - within 2 % of the rail at the end of the fine window, or the edge fails
   * - Newton tolerance
     - ``reltol`` 1e-4 in both passes

A step tied to the output edge keeps about 40 steps across every output transition, whether it takes 5 ps or 1.2 ns, and does not force sub-picosecond steps through nanoseconds of slow output as a step tied to the input ramp does. The near-zero term exists because a delay close to zero is a small difference of two crossing times, and its floor keeps the step from collapsing when the delay is almost exactly zero. ``reports/step_rule.md`` holds the study behind the rule: every cell at the corners and middle of its index and at one near-zero-delay point, against a 0.05 ps step, must move no delay or slew by more than 0.2 % or 0.004 ps, whichever is larger. The near-zero divisor is 40 and not the plan's 20 because the shaped input needs it. With 20, the study at commit ab20043 found nor2_8's A to Y fall delay at 1.5 ns and 0.5 fF (-4.09 ps) moved by 0.0119 ps between the rule's 0.242 ps step and the 0.05 ps reference, 1.46 times the bound, while every other value stayed within 0.44 of it. With 40 the largest change is 0.57 of the bound, and characterisation of the six cells from an empty cache costs 553 CPU seconds on 8 workers against 500 with 20 (both with the shaped input). The figures of the current rule are in ``reports/step_rule.md``.

The Newton tolerance is tightened because at ngspice's default of 1e-3 the waveform carries an error that shrinks only in proportion to the step. In ``tests/cases/characterise/nor2_8_reltol.sp``, a near-zero delay of nor2_8 (about 2.25 ps at 1.5 ns and 3.15 fF) moves by 0.016 ps between a 0.1 ps and a 0.05 ps step, four times the study's bound, and by 0.008 ps between 0.05 and 0.025 ps. At 1e-4 the 0.1 and 0.05 ps steps agree within 0.0011 ps. The deck prints these delays when you run it in ngspice with ``PDK_ROOT`` replaced by the kit's path. The six cells' characterisation from an empty cache took 397 CPU seconds at 1e-4 (commit fa6e6fb) against 364 at the default (commit e13550f), both on 8 workers.

The points of every cell at a corner are cut into decks by their estimated cost (devices times steps), about four decks a worker in each pass, and the decks are handed to the workers largest first. A deck holds edges of one cell, so the models load once a deck.

ngspice 45 sometimes stops a transient with "timestep too small" when a ramp corner or the stop time falls at an unlucky distance from the last step. The other edges of the deck are unaffected, and an edge whose transient stopped within its last step still has every value, including the settled output one step before the end. An edge that lost values this way is run again with the other lost edges of its cell, with a 1 % shorter step, and then a 3 % shorter one. An edge whose values are still missing fails the run. Such decks are kept under ``build/runs/failed/`` and are not cached. An edge whose coarse pass crosses no threshold gets no fine run and fails in the same way.

Edges start from DC
~~~~~~~~~~~~~~~~~~~

Each output edge of a table point is simulated in its own transient, which starts from the settled DC state with the input at its level before the edge. The droop-path simulations start every stage from DC, and the tables must describe the same starting state.

A transient that gives one edge after another would not. A node inside a series stack keeps the charge that the previous edge left on it and drains only slowly. In NOR2 the node between the two PMOS devices sits at 0.48 V in DC with the output low. When A has risen and the output has fallen, the node is still at 0.87 V 250 ps after the end of the input ramp, so when A falls the output rises sooner than it does from DC. On the B arc the A device holds the node at the supply, and the history changes the delay by less than 0.001 ps.

.. list-table:: Rising delay of NOR2, from DC and after a first edge (ps)
   :header-rows: 1

   * - Cell
     - Arc
     - Slew (ps)
     - Load (fF)
     - From DC
     - After an edge and 250 ps
     - Difference
   * - nor2_1
     - A to Y
     - 10
     - 0.5
     - 46.134
     - 44.401
     - 1.733
   * - nor2_1
     - A to Y
     - 50
     - 1
     - 70.604
     - 68.580
     - 2.024
   * - nor2_1
     - B to Y
     - 10
     - 0.5
     - 34.099
     - 34.099
     - 0.000
   * - nor2_1
     - B to Y
     - 50
     - 1
     - 56.613
     - 56.613
     - 0.000
   * - nor2_8
     - A to Y
     - 10
     - 0.5
     - 38.552
     - 36.866
     - 1.685
   * - nor2_8
     - A to Y
     - 50
     - 1
     - 56.463
     - 54.439
     - 2.024
   * - nor2_8
     - B to Y
     - 10
     - 0.5
     - 26.196
     - 26.197
     - 0.000
   * - nor2_8
     - B to Y
     - 50
     - 1
     - 42.765
     - 42.765
     - 0.000

The other input is held at 0 V, and 0.5 fF is also the first load of nor2_8's index in the kit. The figures come from ``tests/cases/characterise/nor2_stack_history.sp`` at commit ea97eff, run in ngspice 45. The deck uses a fixed largest step of 0.05 ps, and halving it moves no delay by more than 0.02 ps. You can run the deck and see the figures with:

.. code-block:: sh

   cargo test -p characterise --test stack_history -- --nocapture

The test fails unless the A arc of nor2_1 at 10 ps rises at least 1 ps sooner after an edge than from DC.

Threshold flavours
------------------

Every cell comes in two threshold flavours. The high flavour is the kit's cell and netlist, unchanged, with ``sky130_fd_pr__nfet_01v8`` and ``sky130_fd_pr__pfet_01v8_hvt`` devices. The low flavour is derived from the same subcircuit: ``sky130_fd_pr__nfet_01v8`` becomes ``sky130_fd_pr__nfet_01v8_lvt``, ``sky130_fd_pr__pfet_01v8_hvt`` becomes ``sky130_fd_pr__pfet_01v8_lvt``, and the subcircuit is renamed ``imdel_lvt__`` plus the kit's suffix (``imdel_lvt__nand2_8``). The pins and their order stay the kit's. ``[cells] low`` in ``imdel.toml`` lists the kit cells whose low flavour is made, and ``imdel characterise`` (or ``imdel netlists``) writes each derived subcircuit to ``build/netlists/imdel_lvt__CELL.sp``, the very text that the decks carry.

A device is resized only where no bin of its new model covers its width and length. The bins are the ``lmin``, ``lmax``, ``wmin`` and ``wmax`` of each ``.model`` behind the device's subcircuit in the model files that the decks load, and the netlist scale is their ``.option scale``. A bin covers a size from its minimum up to, but not including, its maximum. A device that no bin covers is moved to the nearest size that a bin covers, nearness being the summed log ratio of the two sides. If that needs either side changed by more than ``[cells] resize_limit`` (3), the derivation fails and names the cell and instance. A device line with a model other than the two of the high flavour fails the same way.

In sky130A every bin of ``pfet_01v8_lvt`` starts at a length of 0.35 um, so every p-device of the low flavour goes from 0.15 to 0.35 um at its width of 1 um, in the bin ``plowvt_model.28`` (L 0.35 to 0.5 um, W 1 to 3 um). The n-devices keep 0.65 by 0.15 um, which ``nlowvt_model.40`` covers. The record is ``reports/resize.csv``, one row a device, written beside the netlists and copied by ``make``. The table below sums the one that ``make libraries`` wrote at commit ee36c05:

.. list-table:: Resized devices (``reports/resize.csv``)
   :header-rows: 1

   * - Cell
     - Devices resized
     - Model
     - Old W by L (um)
     - New W by L (um)
   * - imdel_lvt__inv_1
     - 1 (X1)
     - ``pfet_01v8_lvt``
     - 1 by 0.15
     - 1 by 0.35
   * - imdel_lvt__inv_8
     - 8
     - ``pfet_01v8_lvt``
     - 1 by 0.15
     - 1 by 0.35
   * - imdel_lvt__nand2_1
     - 2
     - ``pfet_01v8_lvt``
     - 1 by 0.15
     - 1 by 0.35
   * - imdel_lvt__nand2_8
     - 16
     - ``pfet_01v8_lvt``
     - 1 by 0.15
     - 1 by 0.35
   * - imdel_lvt__nor2_1
     - 2
     - ``pfet_01v8_lvt``
     - 1 by 0.15
     - 1 by 0.35
   * - imdel_lvt__nor2_8
     - 16
     - ``pfet_01v8_lvt``
     - 1 by 0.15
     - 1 by 0.35

No layout of the low flavour exists. Its ``area`` is the kit's LEF macro size of the cell it comes from, and its timing has no wiring or junction parasitics, as the high flavour's has none from the kit's plain netlist either. Note that the longer p-device also carries more gate charge, which the low flavour's pin capacitances show.

The low flavour is driven by its own measured edges. ``imdel waveform`` runs the study of the next section on each flavour, with drivers, pre-drivers and receivers all of that flavour, and writes ``reports/waveform.md`` and ``reports/waveform_lvt.md``. Where the low flavour's median tail (80 to 95 %) at any supply differs from the high flavour's shape by more than 0.05 of the slew, the low flavour keeps its own shapes, written under ``[lvt.every]`` (or ``[lvt.supply."V"]``) of ``grids/driver.toml``. In the run at commit c83186c the low rising tail was 0.711 of the slew at 1.80 V and 0.714 at 1.60 V, against 0.663 for the high shape, 0.049 and 0.051 apart, and the falling tails lay 0.018 and 0.011 apart. The 1.60 V rise is past the limit, so the library carries ``imdel_lvt_rise`` and ``imdel_lvt_fall`` beside ``imdel_rise`` and ``imdel_fall``, and every pin of a low cell names them.

The flavour check, ``imdel flavours`` (``make flavour-check``, part of ``make test``), guards the derivation. It reads every netlist in ``build/netlists`` and requires each device of a low cell to be ``sky130_fd_pr__nfet_01v8_lvt`` or ``sky130_fd_pr__pfet_01v8_lvt`` and each device of a kit cell one of the kit's two models. It then compares each low cell with its kit cell in the library where drive decides the delay: at the fastest slew of the index and at every load from the middle of the index up, on every arc and for both ``cell_rise`` and ``cell_fall``. The low flavour must be at least 5 % faster there, the speed-up being 1 less the low delay over the high delay. Both cells are read at the same points by bilinear interpolation, because their grids differ. The whole grid is compared too and reported, but not gated, because at slow slews and light loads the low-threshold p-device moves the switching point and the low flavour can be slower on a sound build. The figures go to ``reports/flavours.md``.

In the checked region of the twelve-cell library (``imdel characterise`` at commit ee36c05, checked by ``imdel flavours`` at 4b7161b) every rising output is at least 11.2 % faster, and so are the falling outputs of inv_1 (at least 5.09 %, the smallest speed-up that passes) and of both NAND2 cells (at least 7.8 %). The falling outputs of inv_8, nor2_1 and nor2_8 are not. Their speed-ups run from 3.15 % (inv_8) down to -8.03 % (nor2_8 A at 30.1 fF), because the p-devices that the bins force to 0.35 um hold the falling output back. ``tests/cases/characterise/lvt_nor2_1_fall_parts.sp`` splits the effect on nor2_1 A at 10 ps and 4.67 fF: 29.13 ps with the kit's devices, 24.41 ps with only the n-devices of the low flavour, 37.12 ps with only its p-devices, and 30.93 ps with both. These five arcs stand in ``signoff/pending`` under ``case:flavours/CELL/PIN/TABLE`` rows with their figures. The check reads those rows, reports the arcs they name as listed misses, and fails on any other arc short of 5 %, on any device of the wrong model, and on a row whose arc has reached 5 %.

The planted fault ``tests/faults/swapped_threshold_models.patch`` builds ``imdel_lvt__inv_1`` from the kit's models, with the derived 0.35 um p-device. Sign-off applies it to a copy of the project, rebuilds the library (only the decks of that cell miss the cache, because each deck carries its cell's subcircuit text) and runs the flavour check, which must fail on the rise of ``imdel_lvt__inv_1``.

Two tests hold the low flavour against decks written apart from the product. ``low_flavour_fall_agrees_with_a_separate_deck`` spells the low inv_1 out in ``tests/cases/characterise/lvt_inv_1_fall.sp``, apart from the product's derivation, and drives it with the low flavour's rise shape at 122 ps and 9.5 fF. At commit fe991f6 the product's ``cell_fall`` and the deck's agreed within 0.003 ps (72.565 and 72.568 ps), and the same deck with the kit's models gave 88.717 ps. ``low_flavour_pin_charge_agrees_with_a_real_driver`` charges the low inv_1's pin from a real low inv_1 (``tests/cases/characterise/lvt_inv_1_pin_driver.sp``), and at the same commit the two routes gave 3.436 and 3.448 fF for the rising pin and 2.370 and 2.371 fF for the falling one. Note that sign-off compares pin capacitance with the settled charge over the whole swing, which for the low inverters is more than 1.35 times the charge to 50 % (3.26 against 2.37 fF on inv_1 in sign-off's run of ``.ci/run`` at commit b891187). ``signoff/pending`` holds those two items as faults of the tool's definition, and the real-driver test stands in for inv_1.

Driver waveform
---------------

A gate's output edge is not a straight ramp. It has a slow tail, and tables made with a ramp of the same 20 to 80 % slew time real paths short. ``imdel waveform`` therefore measures the edges that the cells give and makes their median the input edge of every deck.

Each cell of one flavour drives, on its A pin, each receiver listed in ``[waveform]`` of ``imdel.toml``, taken in the same flavour, plus a load of 1, 3, 10 or 30 fF. The other inputs of both sit at their sensitising levels. The driver's own input comes from a pre-driver inverter of the driver's drive and flavour (inv_1 for x1 cells, inv_8 for x8 cells) fed by a ramp of 20, 150 or 600 ps, and the receiver drives 5 fF. Every edge is a transient from DC with a 0.5 ps largest step, at 1.80 V and at 1.60 V. The time at which the driver's output crosses 5, 10, ... 95 % of the swing is counted from its 20 % crossing in units of its 20 to 80 % time, and the median of each share over all edges of one direction is the shape of that edge. A shape is 19 numbers, 0 at 20 % and 1 at 80 %, and a falling edge counts its shares from the top. One shape an edge serves every supply when the median tail (80 to 95 %) at 1.60 V lies within 0.05 of the slew of the 1.80 V one for both edges; otherwise each supply gets its own. The shapes are written to ``grids/driver.toml``, a model input beside the index grids, and ``reports/waveform.md`` gives the spread of the tails and heads, with a plot in ``reports/waveform.svg``. The plot is drawn by ``python/plots.py`` with matplotlib from ``reports/waveform.csv``, which ``imdel waveform`` writes beside the report, and ``make plots`` redraws it.

In the run at commit d0dcbff (1,728 edges, 8 to 1,303 ps) the median rising tail is 0.663 of the slew and the falling one 0.554, against 0.25 for a ramp, and the heads (5 to 20 %) are 0.202 and 0.299. The 1.60 V tails differ from the 1.80 V ones by -0.004 and +0.006, so one shape an edge serves both supplies. The tails follow the driver more than the load: x8 drivers have the longer rising tails (0.71 to 0.74 against 0.58 for x1 cells).

A deck drives an edge of slew S along the shape. Share p of the swing is reached (u(p) - u(0)) S after the edge starts, where u is the shape and u(0) and u(1) continue its first and last segments to the rails, so that with the shapes of ``grids/driver.toml`` the edge lasts 2.25 S rising and 2.24 S falling. A rising input follows the rise shape and a falling input the fall shape.

Every library carries the shapes as ``normalized_driver_waveform`` groups named ``imdel_rise`` and ``imdel_fall`` on the kit's ``driver_waveform_template``, tabled at the smallest and largest slew of the library with 21 shares from 0 to 1. The times scale with the slew, so any slew in between interpolates exactly. Every input pin names them in ``driver_waveform_rise`` and ``driver_waveform_fall``, and ``driver_model`` is ``imdel``. The kit's ``ramp`` group is left out, because no table was made with it. Sign-off's ``arcs`` check simulates each table with the pin's own waveform.

Pin capacitance
---------------

``rise_capacitance`` and ``fall_capacitance`` are the charge that the input source delivers from the start of the edge until the pin crosses 50 %, divided by half the swing. They are measured with the shaped edge at the arc's middle slew and middle load, and ``capacitance`` is their mean. At that slew this is the charge that a driver must deliver by the time its own delay is measured, and the convention of the first receiver capacitance of CCS. The README states the figure's one bound and the conditions under which it is stated. The charge of the whole edge from one settled state to the next adds the Miller charge that arrives after the 50 % crossing. It is written to ``reports/pins_CORNER.md`` beside the library values and is not a library value.

Two tests guard the definition. ``pin_capacitance_matches_the_gate_oxide`` computes inv_1 A's gate capacitance from the device sizes and the models' oxide thickness and requires the 50 % values to lie between 0.6 and 1.1 times it, and the whole-edge values between 0.9 and 1.35 times it, so that a factor of two fails. ``pin_charge_agrees_with_a_real_driver`` drives inv_1 A from a real inv_1 whose added load brings its output edge within 10 % of the middle slew (``tests/cases/characterise/inv_1_pin_driver.sp``), integrates the current into the pin until the pin crosses 50 %, and requires the product's shaped edge at the same slew to agree within the README's bound on both edges. In the run of these tests at commit c8fc53f the two routes gave 1.938 and 1.938 fF for the rising pin and 1.639 and 1.640 fF for the falling one, against 2.04 fF from the oxide and 2.056 fF for the whole edge in ``reports/pins_tt_025C_1v80.md``. ``shaped_edges_agree_with_a_separate_deck`` drives inv_1 at 122 ps and 9.5 fF through the shapes in ``tests/cases/characterise/inv_1_shaped_edge.sp`` and requires agreement within 0.1 ps. At commit 65c585b the product and that deck differed by at most 0.03 ps, while swapping the rise and fall shapes moved the delays by 2.9 and 7.3 ps.

Index grids
-----------

Each cell starts from the kit's seven slews and seven loads. ``imdel grid`` simulates the middle of every slew interval at each grid load, the middle of every load interval at each grid slew, and the centre of every cell of the table. Where linear or bilinear interpolation of the neighbours misses the simulation by more than 1.25 % or 0.5 ps, whichever is larger, the interval gets its midpoint. This repeats for at most three rounds and 15 points an axis, and a last pass lists what still misses. The result is committed as ``grids/hd.toml``, and ``imdel characterise`` reads it. A cell has one index for all its arcs.

No-noise paths
--------------

``imdel paths --no-noise`` times random paths of the library's cells twice, once from the library's tables and once in ngspice, and writes the stage and path errors to ``reports/paths_no_noise.md`` (``--report`` names another file). You choose the library with ``--lib``, which defaults to ``lib/imdel_CORNER.lib`` of the first corner. The corner is the one of ``imdel.toml`` at the library's ``nom_voltage`` and ``nom_temperature``, and a library whose ``default_operating_conditions`` names a corner must match that corner. Without ``--no-noise`` the command stops, because paths under supply droop come with the droop step.

The paths are drawn from the ``[paths_study]`` table of ``imdel.toml``:

.. list-table::
   :header-rows: 1

   * - Key
     - Value
     - Meaning
   * - ``seed``
     - 1
     - seed of the ChaCha8 generator
   * - ``paths``, ``stages``
     - 20, 10
     - paths drawn, and stages a path
   * - ``load_min_ff``, ``load_max_ff``
     - 1, 30
     - range of each stage's own load, drawn uniformly
   * - ``first_slew_ps``
     - 100
     - slew of the first stage's input
   * - ``max_step_ps``
     - 0.5
     - largest time step of the ngspice transients

Each stage takes a cell of ``[cells] high`` and one of its input pins at random. The other input of a NAND2 is tied to VPWR and that of a NOR2 to VGND, so that the chosen pin controls the output. Every cell inverts, so the edges alternate from a rising first input.

The flavour of each stage is drawn from a second ChaCha8 stream of the same seed (stream 1), one draw a stage, while the kind, drive, pin and load come from the seed's first stream exactly as before the low flavour existed. Seed 1 therefore keeps the kinds, drives, pins and loads of the six-cell study below, and only the flavours are new. A stage is low with probability one half if its cell is listed under ``[cells] low``, and it then uses the derived cell (``imdel_lvt__inv_8``), which the report writes as ``lvt:inv_8``. With ``[cells] low`` empty no flavour is drawn and every stage is high.

The library times a stage at its input slew and at its own load plus the next stage's ``rise_capacitance`` or ``fall_capacitance``, whichever edge that pin sees. The last stage has its own load only. The delay comes from ``cell_rise`` or ``cell_fall``, and the output transition from ``rise_transition`` or ``fall_transition`` becomes the next stage's input slew. Lookups are bilinear and never extrapolate. A cell that the library lacks, or a point outside a table, fails that path with the cell and value named, and the report lists the path under its misses while the other paths go on.

The first input follows the library's own driver waveform. The pin's ``driver_waveform_rise`` names a ``normalized_driver_waveform`` group of the header by its ``driver_waveform_name``. A pin without one takes the group named by the library's ``driver_model``, and a library with neither fails. The row whose slew lies nearest the first slew is scaled in time so that the slew thresholds' shares of the swing lie the first slew times ``slew_derate_from_library`` apart, and it becomes a PWL source. A library with the kit's straight ``ramp`` therefore drives a ramp, and a library with shaped groups such as ``imdel_rise`` drives that shape.

The study lives in the ``droop`` crate, which the droop estimator will extend. ngspice runs each path in one deck (``crates/droop/decks/path.sp``): the subcircuit of each stage's cell (the kit's for the high flavour, the derived one for the low flavour), the wells tied to their rails, every stage output driving the next stage's pin and its own load capacitor, and one transient from DC with the fixed largest step. The stop time leaves room for a path half again as slow as the library says. Each stage's input and output crossings are measured at the library's thresholds, and the stage delay is their difference. One path of the run is simulated again at half the step, and the command fails if a stage delay moves by 0.05 ps or more. A deck that fails in ngspice is listed under the misses, and the command fails once the report is written, naming the first failed path and its ngspice error. When either deck of the step check fails, the report and the error name that path, its step and the ngspice error.

A stage error is the library delay less the ngspice delay, in ps and in percent of the ngspice delay. A stage is out when the error exceeds 5 % of the ngspice delay or 2 ps, whichever is larger. A path error is in percent of the ngspice path delay. The report gives the paths with their cells, a summary (worst and mean path error, stages out, worst stage), and the stage figures by cell and output edge, with the x8 cells in a table of their own and each flavour of a cell in rows of its own.

The report also lists the stages of its draw that belong to the kickback class: an x8 stage whose input rises from the x1 stage before it. Each row gives the two cells with their flavours, the driver's added load and the stage error. Seed 1 has 23 such stages, the same with and without flavours, among them path 5 stage 3, the worst stage of both runs below. The test ``seed_1_keeps_the_first_five_paths_of_its_study`` compares the kinds, pins and loads of seed 1's first five paths, with and without flavours, with ``tests/cases/paths/seed_1_first_five.csv``, which the draw of commit 1a75d46 printed.

``--baseline FILE`` times the same paths with a second library, drives its decks with that library's own waveform, and puts its summary beside the first one's. For example, you compare a library with a shaped waveform against the ramp library with:

.. code-block:: sh

   imdel paths --no-noise --lib build/lib/imdel_tt_025C_1v80.lib --baseline lib/imdel_tt_025C_1v80.lib --jobs 2

``make paths`` runs the study on ``lib/`` without a baseline, because the last ramp library (commit 649d215, straight ramp and settled pin charge) holds the six high cells only and cannot time a low stage. The run at commit 1a75d46 drew the six high cells alone and had that ramp library as its baseline. In it the shaped library's worst path error is -2.31 % and its mean absolute path error 0.97 %, against -1.95 % and 1.05 % for the ramp library. 25 of 200 stages are beyond 5 % or 2 ps, against 42 with the ramp: 6 of the 88 x1 stages and 19 of the 112 x8 stages. The worst stage is an inv_8 falling output behind a rising nor2_1 edge (path 5 stage 3), 10.9 ps (79 %) long on a 13.7 ps delay, and the rising outputs of inv_8 and nand2_8 are the stage kinds most often out (7 of 17 and 7 of 21). These stage figures are the measured floor from which the droop step sets the stage class's bound. Note that the nor2_1 driver of that worst stage carries 18.4 fF, and that the draw with both flavours makes its inv_8 a low one.

The run with both flavours at commit 3a2c9a0 (``make paths``, seed 1, 100 of the 200 stages low) times every path, with a worst path error of -6.56 % (path 19) and a mean absolute path error of 2.46 %. 51 of 200 stages are beyond 5 % or 2 ps. The worst stage is still path 5 stage 3, now a low inv_8, +10.57 ps (+151 %) on a 7.0 ps delay. Each flavour's tables were made with its own flavour's input shape, while a stage in a path is driven by a cell of either flavour, and the run does not separate that effect from others. The low inv_8 and nor2_8 falling outputs are read 15 and 21 % long on average, and the high x1 rising outputs up to 15 % short. These are the no-noise figures that the droop step's stage model must bring in.

The tests check the product's deck on one inv_1 stage against ``tests/cases/paths/inv_1_shaped.sp``, a deck written apart from it that drives the same waveform, and require the delays to agree within 0.05 ps. ``tests/cases/paths/shaped.lib`` is the test library, with a made-up shaped waveform.

Liberty files
-------------

Every written library is assembled from one file a cell. Each cell is written as a file of its own under ``build/lib/cells/imdel_CORNER/``, the files are read back, and ``imdel lib merge`` puts their cells under the kit's header with the corner's supply, temperature and name. A cell that appears twice, or a table whose template the header does not declare, stops the merge with its name.

The ``imdel lib`` commands work on any Liberty file:

.. code-block:: sh

   imdel lib subset kit.lib --cells 'sky130_fd_sc_hd__inv_*' sky130_fd_sc_hd__nand2_1 -o small.lib
   imdel lib edit small.lib --set 'cell(sky130_fd_sc_hd__inv_1)/pin(A)/capacitance=0.0021' \
       --set 'cell(*)/dont_use=true' --delete 'cell(*)/pin(Y)/internal_power' -o edited.lib
   imdel lib diff small.lib edited.lib
   imdel lib tables small.lib > small.tables

A path names groups from the library down, one step a level. A step is ``kind(args)[name=value;...]#N``. The arguments and the filter values are shell-style patterns (``*``, ``?``, ``[...]``). A bare ``kind`` matches every group of that kind, and ``kind()`` only those without arguments. The filters test the simple attributes ``related_pin``, ``related_pg_pin``, ``timing_type`` and ``when``, which tell apart groups that have no arguments, such as the ``timing`` groups of one pin. ``#N`` picks the Nth of several groups that would otherwise carry the same step. ``--set`` needs an attribute name as its last step and replaces the attribute where it stands or appends it where it is missing. ``--delete`` removes every attribute and group that its last step names. A value is read as Liberty text, so a string keeps its quotes (``'.../function="(!A)"'``). The sets are applied before the deletes, and a path that reaches nothing fails the command.

``imdel lib diff`` prints differences with the same paths, so that a line of its output can be pasted into ``imdel lib edit``. Groups are matched by their step rather than their position, and a difference inside a table names the row and entry. Items that match but stand in another order are reported at their group, so the exit status is 0 exactly when the two trees are equal.

``imdel lib tables`` prints one line a table, with nine fields separated by tabs.

.. list-table::
   :header-rows: 1

   * - Field
     - Contents
   * - cell
     - the cell's name, empty for a table in the header such as ``normalized_driver_waveform``
   * - pin
     - the first ``pin``, ``bus`` or ``bundle`` group on the way down to the table
   * - group
     - the steps between the cell and the table, without the pin, joined by ``/``
   * - table
     - the table's own step, for example ``cell_rise(del_1_7_7)``
   * - index_1 to index_4
     - the numbers of each index, joined by commas, empty where the table has none
   * - values
     - the rows of the table joined by ``;``, each row's numbers joined by commas

A table is any group with a ``values`` attribute. Its rows must follow its indices: the last index runs along a row, and the others multiply into the number of rows. Numbers are printed as the shortest decimals that read back to the same doubles.

Running it
----------

You build and run everything with two commands:

.. code-block:: sh

   make
   make test

The first characterises every cell of ``imdel.toml`` and copies ``build/lib/imdel_tt_025C_1v80.lib`` into ``lib/``. The second runs the tests, rebuilds the library from an empty cache while the peer check runs beside it, and runs sign-off. The tests include the round trip, which writes each of the kit's 18 hd Liberty files under ``build/roundtrip/`` and reads it back to an equal tree. The peer check reads the same files with the Python package liberty-parser and compares every number of every table with ``imdel lib tables``. ``make test`` makes ``build/venv`` itself from the pinned ``python/requirements.txt`` when it is missing, so a clean clone passes it with no set-up beyond the tools that the README lists. The steps can also be run one at a time:

.. code-block:: sh

   imdel characterise --corner tt_025C_1v80 --jobs 4
   imdel grid
   imdel step-rule
   imdel cost --cells sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__nand2_8 --trtol 1
   imdel paths --no-noise --jobs 2
   imdel lib show lib/imdel_tt_025C_1v80.lib
   signoff run signoff/imdel.toml

Long runs print a progress bar on a terminal and a line every ten decks otherwise. A deck whose measurement fails, prints no value, or prints a value that is not a number stops the run with the deck and its log named under ``build/runs/failed/``. A failed run is never cached and never replaced by a default.

Sign-off
--------

``signoff run signoff/imdel.toml`` re-simulates every table at a grid point and between points, compares the median error against the kit's tables, reads the library in OpenSTA and Yosys, and checks that ``lib/`` equals what was just built. Only its last line ``SIGNOFF PASS`` is signed off. Until every part of the plan is built, its verdict is ``SIGNOFF OPEN``, and ``signoff/pending`` lists what is still open.
