# CI budget

CI must finish within 60 minutes on a machine that may have only 2 cores, so the plan's budget is 40 minutes on 2 cores, 4,800 CPU seconds. This report replaces the plan's estimates with measurements where the part exists, and says which figures are still estimates.

## CI steps

Each step of `make test` was run in a clean clone of commit 73d9d95, pinned to two cores with `taskset -c 0,1`, and timed with `/usr/bin/time`. The cargo registry was fetched afresh into the clone's own `CARGO_HOME`.

| Step | Command | Wall on 2 cores (s) | CPU, user and system (s) |
|---|---|---|---|
| build | `cargo build --release --locked` | 64.5 | 118.4 |
| tests | `cargo test --release --locked` | 22.7 | 41.7 |
| characterise three cells at tt_025C_1v80, empty cache | `imdel characterise` | 151.9 | 260.4 |
| sign-off | `signoff run signoff/imdel.toml` | 3.6 | 4.7 |
| total | | 242.7 | 425.1 |

The characterisation step runs one deck a cell, so its wall time is set by the largest deck (nand2_1 and nor2_1, 450 points each) and only two of the three decks run at once.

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

The rest of CI is still the plan's estimate, except the build and tests, which are measured above.

| Work | CPU (s) | Source |
|---|---|---|
| build and tests | 160 | measured |
| Liberty round trip and peer check | 250 | plan estimate |
| scale and unseen points at 1v72 and 1v62 | 100 | plan estimate |
| gate-voltage data | 150 | plan estimate |
| droop reference | 750 | plan estimate |
| ring reference | 60 | plan estimate |
| sign-off with the four faults | 900 | plan estimate |
| total | 2,370 | |

That leaves about 2,430 CPU seconds for the sample at every supply. The plan's example sample (inv_1, nand2_8 and nor2_1 of each flavour) would cost 13,700 CPU seconds and does not fit. On these numbers the sample can hold inv_1 and nor2_1 of both flavours at every supply (2,310 CPU seconds) and no x8 cell. Holding both drives needs either a cheaper transient for the x8 cells or a bigger share of the budget. The choice belongs to the supply-grid step, and `plan:supplies/*` on the pending list keeps the CI sample open until then.

## Share of the 5 % bound

The stage-delay gate under droop has the same 5 % or 2 ps bound as sign-off's arcs. It is shared as below.

| Source | Share | Status |
|---|---|---|
| time step against a 0.25 ps step | 0.2 % | measured worst 0.181 % (`reports/step_rule.md`, commit 49abf2a) |
| table interpolation between grid points | 1.25 % or 0.5 ps target | measured worst 2.46 times the target, 3.1 %, on inv_1 at tt_025C_1v80 (`reports/grid.md`, commit 49abf2a); every cell is at the 15-point limit |
| interpolation between supplies | 1 % | plan estimate, measured with scale |
| ramp input against a real driver's edge | the rest | measured with the droop study as the no-noise stage error |

The interpolation target is missed at 67 to 98 interval midpoints of each x1 cell, all of them below sign-off's 5 % or 2 ps. These midpoints lie mostly at the slow end of the slew axis, where the axis has no room left.
