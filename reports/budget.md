# CI budget

CI must finish within 60 minutes on a machine that may have only 2 cores, so the plan's budget is 40 minutes on 2 cores, 4,800 CPU seconds. This report replaces the plan's estimates with measurements where the part exists, and says which figures are still estimates.

## CI steps

Each step of `.ci/run` and `make test` was run on its own in a clean clone of commit 4159235, pinned to two cores with `taskset -c 0,1`, and timed with `/usr/bin/time`. The cargo registry was fetched afresh into the clone's own `CARGO_HOME`. The parse-speed benchmark ran on two other cores of the machine at the same time.

| Step | Command | Wall on 2 cores (s) | CPU, user and system (s) |
|---|---|---|---|
| Python packages | the venv part of `.ci/run` | 29.9 | 29.6 |
| build | `cargo build --release --locked` | 89.8 | 169.9 |
| tests, with the Liberty round trip | `cargo test --release --locked` | 65.8 | 111.9 |
| peer check's own tests | `python -m unittest python/test_peer_check.py` | 2.1 | 2.3 |
| characterise three cells at tt_025C_1v80, empty cache | `make fresh-library` | 269.6 | 473.5 |
| peer check over the 18 kit files | `make peer-check` (2 jobs) | 208.7 | 413.4 |
| characterisation and peer check side by side, as `make test` runs them | `make -j 2 fresh-library peer-check` | 453.9 | 845.7 |
| sign-off | `signoff run signoff/imdel.toml` | 5.9 | 7.8 |
| total of `.ci/run` | | 647.5 | 1,167.2 |

The two Liberty steps are new. The round trip, timed alone as `cargo test --release --locked -p liberty --test kit every_kit_corner_round_trips`, took 27.0 s wall and 28.5 CPU seconds for the 18 files, and runs on one core beside the other tests. The peer check costs 413 CPU seconds, almost all of it in liberty-parser and the comparison in Python (13 to 20 s a 12.8 MB file, and 72 s and 85 s for the two ccsnoise files, which peak at 713 MB and 743 MB). Characterisation keeps two cores busy only 1.76 times on its own, so the peer check runs beside it, and the pair takes 454 s against 478 s one after the other.

Characterisation cost 474 CPU seconds here, against 260 at commit 73d9d95 in an earlier session. Run again on this machine with nothing else running, the step took 492 CPU seconds. The same step at commit 47fd303 and at this commit, run side by side on separate core pairs, took 457 and 460 CPU seconds and wrote identical libraries. The difference therefore lies in the machine, not in the code, and the budget should be read with figures from one machine.

## Cost of one table point

`imdel cost` at commit 49abf2a ran each cell's first arc at the kit's smallest, middle and largest slew and load (9 points) in one deck, with one ngspice run at a time and no cache, under the step rule of `reports/step_rule.md` (the ramp over 50, at most 0.5 ps). The model load is a deck that loads the cell and the models and solves one operating point.

| Cell | Model load (s) | CPU a point, both edges (s) |
|---|---|---|
| inv_1 | 4.68 | 0.234 |
| inv_8 | 4.58 | 1.111 |
| nand2_1 | 4.73 | 0.429 |
| nand2_8 | 6.23 | 2.514 |
| nor2_1 | 6.09 | 0.372 |
| nor2_8 | 6.80 | 2.601 |

The x8 cells cost five to seven times the x1 cell of the same kind. Their transients at large loads run up to 25 ns at the 0.5 ps step cap, which is the likely place to save time. How much of the cost lies there has not been measured.

## Whole set and CI sample

`imdel grid` (commit 49abf2a) took all three x1 cells to its limit of 15 points an axis, so a table holds 225 points. The x8 cells are not refined yet and are assumed to reach the same size. The low flavour is not built and is assumed to cost as much as the high one.

| Cell | Arcs | Points a supply | CPU a supply and flavour (s) |
|---|---|---|---|
| inv_1 | 1 | 225 | 57 |
| inv_8 | 1 | 225 | 255 |
| nand2_1 | 2 | 450 | 198 |
| nand2_8 | 2 | 450 | 1,138 |
| nor2_1 | 2 | 450 | 174 |
| nor2_8 | 2 | 450 | 1,177 |
| all six | 10 | 2,250 | 2,998 |

The whole set at two flavours and five supplies is about 30,000 CPU seconds, six times the CI budget, so CI must sample as the plan says.

The rest of CI is still the plan's estimate, except the steps measured above.

| Work | CPU (s) | Source |
|---|---|---|
| build, tests less the round trip, and Python packages | 285 | measured |
| Liberty round trip and peer check | 442 | measured |
| scale and unseen points at 1v72 and 1v62 | 100 | plan estimate |
| gate-voltage data | 150 | plan estimate |
| droop reference | 750 | plan estimate |
| ring reference | 60 | plan estimate |
| sign-off with the four faults | 900 | plan estimate |
| total | 2,687 | |

That leaves about 2,110 CPU seconds for the sample at every supply. The plan's example sample (inv_1, nand2_8 and nor2_1 of each flavour) would cost 13,700 CPU seconds and does not fit. At these point costs, inv_1 and nor2_1 of both flavours at every supply (2,310 CPU seconds) no longer fit either. The point costs come from the earlier session, whose machine ran the characterisation step about 1.8 times faster than this one, so on this machine the gap is larger. A sample with both drives needs the cheaper output-edge step rule, which a probe measured 8 to 44 times cheaper a point. The choice belongs to the supply-grid step, and `plan:supplies/*` on the pending list keeps the CI sample open until then.

## Share of the 5 % bound

The stage-delay gate under droop has the same 5 % or 2 ps bound as sign-off's arcs. It is shared as below.

| Source | Share | Status |
|---|---|---|
| time step against a 0.25 ps step | 0.2 % | measured worst 0.181 % (`reports/step_rule.md`, commit 49abf2a) |
| table interpolation between grid points | 1.25 % or 0.5 ps target | measured worst 2.46 times the target, 3.1 %, on inv_1 at tt_025C_1v80 (`reports/grid.md`, commit 49abf2a); every cell is at the 15-point limit |
| interpolation between supplies | 1 % | plan estimate, measured with scale |
| ramp input against a real driver's edge | the rest | measured with the droop study as the no-noise stage error |

The interpolation target is missed at 67 to 98 interval midpoints of each x1 cell, all of them below sign-off's 5 % or 2 ps. These midpoints lie mostly at the slow end of the slew axis, where the axis has no room left.
