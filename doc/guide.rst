IMDEL user guide
================

Design
------

IMDEL turns the sky130 hd cells' transistor netlists into NLDM Liberty tables by simulating them in ngspice. Each cell is simulated with the kit's own subcircuit and the kit's combined device models (``libs.tech/combined/sky130.lib.spice``, section ``tt``), the same models that sign-off simulates with. The kit's shipped Liberty file is read for its header (units, thresholds, slew derating, templates, operating conditions, the driver waveform) and for each cell's pins, function and index grid. No table value of the kit is read into a written library.

The work is split into crates that each read the files written by the one before.

.. list-table::
   :header-rows: 1

   * - Crate
     - Role
   * - ``liberty``
     - nom grammar for Liberty text, a tree that keeps numbers and strings as written, the writer, and bilinear table lookup that refuses to extrapolate
   * - ``spice``
     - deck templates with ``{{name}}`` placeholders, the ngspice job pool, the cache and the reading of ``name = value`` lines
   * - ``characterise``
     - kit reading, sensitising states, cell decks, grid refinement, the step-rule study and library assembly
   * - ``imdel``
     - the command line

Characterisation
----------------

One deck characterises one cell at one corner. Its ``.control`` block holds one transient a table point, so the models load once a deck. The cell's subcircuit text is written into the deck, and the same text is written to ``build/netlists/CELL.sp`` for sign-off.

Each arc is driven with the other input at its non-controlling level (1 for NAND2, 0 for NOR2), which IMDEL finds by evaluating the cell's Liberty function. Every cell of the first release is inverting, so each arc is ``negative_unate`` with one sensitising state and no ``when``.

A point drives a straight rail-to-rail ramp that lasts ``slew / 0.6``, which is the kit's ``normalized_driver_waveform`` for 20 to 80 % slews. The input rises and then falls, so one transient gives both output edges. Delays run from 50 % of the input swing to 50 % of the output swing. Slews are the 20 to 80 % time divided by ``slew_derate_from_library``. The load is a capacitor on the output, and the wells are tied to their rails.

.. list-table:: Time-step rule
   :header-rows: 1

   * - Setting
     - Value
   * - largest time step
     - the ramp divided by 50, at most 0.5 ps
   * - wait after each edge
     - the ramp plus 10 ns times the load over the cell's largest load, at least 250 ps
   * - settled output
     - within 2 % of the rail before the second edge and at the end, or the point fails

``reports/step_rule.md`` holds the study behind the rule: on nand2_8, at every slew of its index and at three loads, no delay or slew moves by more than 0.2 % against a 0.25 ps step. With a 1 ps cap the same study (``imdel step-rule`` at commit 7bd010b) moved a 13 ps fall slew by 0.33 %, so the cap is 0.5 ps.

ngspice 45 sometimes stops a transient with "timestep too small" when a ramp corner or the stop time falls at an unlucky distance from the last step. The other points of the deck are unaffected, and a point whose transient stopped within its last step still has every value, including the settled output one step before the end. A point that lost values this way is run again in a deck of its own with a 1 % shorter step, and then a 3 % shorter one. A point whose values are still missing fails the run. Such decks are kept under ``build/runs/failed/`` and are not cached.

Pin capacitance
---------------

``rise_capacitance`` and ``fall_capacitance`` are the charge that the input source delivers for one edge, from the settled state before the edge to the settled state after it with the output switched, divided by the swing. They are measured in the same transient as the arc's middle slew and middle load. ``capacitance`` is their mean. Because both edges run between the same two settled states, the two values agree to within the leakage charge.

Index grids
-----------

Each cell starts from the kit's seven slews and seven loads. ``imdel grid`` simulates the middle of every slew interval at each grid load, the middle of every load interval at each grid slew, and the centre of every cell of the table. Where linear or bilinear interpolation of the neighbours misses the simulation by more than 1.25 % or 0.5 ps, whichever is larger, the interval gets its midpoint. This repeats for at most three rounds and 15 points an axis, and a last pass lists what still misses. The result is committed as ``grids/hd.toml``, and ``imdel characterise`` reads it. A cell has one index for all its arcs.

Running it
----------

You build and run everything with two commands:

.. code-block:: sh

   make
   make test

The first characterises every cell of ``imdel.toml`` and copies ``build/lib/imdel_tt_025C_1v80.lib`` into ``lib/``. The second runs the tests, rebuilds the library from an empty cache and runs sign-off. The steps can also be run one at a time:

.. code-block:: sh

   imdel characterise --corner tt_025C_1v80 --jobs 4
   imdel grid
   imdel step-rule
   imdel cost --cells sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__nand2_8
   imdel lib show lib/imdel_tt_025C_1v80.lib
   signoff run signoff/imdel.toml

Long runs print a progress bar on a terminal and a line every ten decks otherwise. A deck whose measurement fails, prints no value, or prints a value that is not a number stops the run with the deck and its log named under ``build/runs/failed/``. A failed run is never cached and never replaced by a default.

Sign-off
--------

``signoff run signoff/imdel.toml`` re-simulates every table at a grid point and between points, compares the median error against the kit's tables, reads the library in OpenSTA and Yosys, and checks that ``lib/`` equals what was just built. Only its last line ``SIGNOFF PASS`` is signed off. Until every part of the plan is built, its verdict is ``SIGNOFF OPEN``, and ``signoff/pending`` lists what is still open.
