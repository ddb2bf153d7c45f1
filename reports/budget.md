# CI budget

CI must finish within 60 minutes on a machine that may have only 2 cores, so the plan's budget is 45 minutes on 2 cores, about 5,000 CPU seconds at the 1.85 busy cores that `.ci/run` measured (IMDEL architecture, "Costs"). This report replaces the plan's estimates with measurements where the part exists, and says which figures are still estimates. Every figure names its command and commit. All runs are on this machine (8 cores), and CPU seconds are user plus system time from `/usr/bin/time` or from `/proc`, children included.

## Cost of one table point

`imdel cost` runs each cell's first arc at the smallest, middle and largest slew and load of its index (9 points), with one ngspice run at a time and no cache. It first times a deck that only loads the cell and the models and solves one operating point. The cost of a point is the CPU time of the coarse and fine decks less their model loads, divided by the points, and covers both edges of the point. The clock of `/proc` counts in 0.01 s, so a figure a point is good to about 0.002 s; four runs of nand2_8 and nor2_8 at commit 5a2e14f gave 0.022 to 0.030 s and 0.049 to 0.052 s. Each fine edge also counts its accepted time points: before the output leaves its first rail by 1 %, across the edge, and after the output comes within 1 % of its final rail. The steps columns are means over the 18 edges of a cell.

### Where the fine steps fell

Before: the decks of commit 94dc45a (shaped input edge, the kit's subcircuits, a 20 ps lead in both passes), with the step counting of `imdel cost` added in a worktree of that commit and nothing else changed; the counting adds measurements after each transient and no time point. `taskset -c 6 imdel cost --cells` (the twelve cells).

| cell | model load (s) | points | coarse pass a point (s) | fine pass a point (s) | CPU a point, both edges (s) | fine steps an edge | before the output leaves 1 % | across | after it is within 1 % |
|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__inv_1 | 0.08 | 9 | 0.0089 | 0.0111 | 0.0200 | 320 | 180 (56 %) | 118 (37 %) | 21 (7 %) |
| sky130_fd_sc_hd__inv_8 | 0.15 | 9 | 0.0200 | 0.0511 | 0.0711 | 349 | 205 (59 %) | 123 (35 %) | 21 (6 %) |
| sky130_fd_sc_hd__nand2_1 | 0.09 | 9 | 0.0100 | 0.0267 | 0.0367 | 416 | 235 (57 %) | 152 (37 %) | 28 (7 %) |
| sky130_fd_sc_hd__nand2_8 | 0.18 | 9 | 0.0433 | 0.1100 | 0.1533 | 331 | 184 (56 %) | 125 (38 %) | 21 (6 %) |
| sky130_fd_sc_hd__nor2_1 | 0.07 | 9 | 0.0078 | 0.0256 | 0.0333 | 538 | 317 (59 %) | 185 (34 %) | 36 (7 %) |
| sky130_fd_sc_hd__nor2_8 | 0.17 | 9 | 0.0422 | 0.2333 | 0.2756 | 864 | 543 (63 %) | 271 (31 %) | 50 (6 %) |
| imdel_lvt__inv_1 | 0.10 | 9 | 0.0044 | 0.0111 | 0.0156 | 343 | 161 (47 %) | 160 (47 %) | 22 (6 %) |
| imdel_lvt__inv_8 | 0.13 | 9 | 0.0244 | 0.0444 | 0.0689 | 374 | 180 (48 %) | 173 (46 %) | 22 (6 %) |
| imdel_lvt__nand2_1 | 0.09 | 9 | 0.0089 | 0.0311 | 0.0400 | 629 | 266 (42 %) | 329 (52 %) | 34 (5 %) |
| imdel_lvt__nand2_8 | 0.17 | 9 | 0.0567 | 0.3778 | 0.4344 | 1268 | 534 (42 %) | 677 (53 %) | 56 (4 %) |
| imdel_lvt__nor2_1 | 0.09 | 9 | 0.0111 | 0.0278 | 0.0389 | 532 | 232 (44 %) | 265 (50 %) | 34 (6 %) |
| imdel_lvt__nor2_8 | 0.15 | 9 | 0.0511 | 0.2511 | 0.3022 | 993 | 440 (44 %) | 499 (50 %) | 55 (5 %) |

Between 42 and 63 % of the fine steps fell before the output moved, 31 to 53 % across the edge and 4 to 7 % after it. The high flavour spends most before the output moves: at slow input slews the output starts late in a long input edge, and the 20 ps lead costs 100 to 200 steps at the smallest fine steps. The low flavour spends most across the edge, where its near-zero-delay points at slow slews run at the 0.1 ps floor.

After: commit 5a2e14f, `taskset -c 7 imdel cost --trtol 7 1 0.1 --cells` (the twelve cells), with the two cuts kept below.

| cell | model load (s) | points | coarse pass a point (s) | fine pass a point (s) | CPU a point, both edges (s) | fine steps an edge | before the output leaves 1 % | across | after it is within 1 % | edges restarted | largest change against no restart, of the step bound |
|---|---|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__inv_1 | 0.07 | 9 | 0.0078 | 0.0144 | 0.0222 | 304 | 164 (54 %) | 118 (39 %) | 21 (7 %) | 0 of 18 | 0.000 |
| sky130_fd_sc_hd__inv_8 | 0.09 | 9 | 0.0044 | 0.0089 | 0.0133 | 325 | 182 (56 %) | 123 (38 %) | 21 (6 %) | 0 of 18 | 0.000 |
| sky130_fd_sc_hd__nand2_1 | 0.11 | 9 | 0.0067 | 0.0144 | 0.0211 | 405 | 224 (55 %) | 152 (38 %) | 28 (7 %) | 0 of 18 | 0.000 |
| sky130_fd_sc_hd__nand2_8 | 0.09 | 9 | 0.0100 | 0.0178 | 0.0278 | 317 | 171 (54 %) | 125 (40 %) | 21 (7 %) | 0 of 18 | 0.000 |
| sky130_fd_sc_hd__nor2_1 | 0.11 | 9 | 0.0044 | 0.0233 | 0.0278 | 526 | 305 (58 %) | 185 (35 %) | 36 (7 %) | 0 of 18 | 0.000 |
| sky130_fd_sc_hd__nor2_8 | 0.11 | 9 | 0.0056 | 0.0433 | 0.0489 | 843 | 522 (62 %) | 271 (32 %) | 50 (6 %) | 0 of 18 | 0.000 |
| imdel_lvt__inv_1 | 0.09 | 9 | 0.0033 | 0.0078 | 0.0111 | 323 | 141 (44 %) | 159 (49 %) | 22 (7 %) | 0 of 18 | 0.000 |
| imdel_lvt__inv_8 | 0.07 | 9 | 0.0044 | 0.0111 | 0.0156 | 350 | 156 (44 %) | 173 (49 %) | 22 (6 %) | 0 of 18 | 0.000 |
| imdel_lvt__nand2_1 | 0.10 | 9 | 0.0089 | 0.0300 | 0.0389 | 612 | 250 (41 %) | 329 (54 %) | 34 (6 %) | 0 of 18 | 0.000 |
| imdel_lvt__nand2_8 | 0.08 | 9 | 0.0100 | 0.0578 | 0.0678 | 1238 | 504 (41 %) | 677 (55 %) | 56 (5 %) | 0 of 18 | 0.000 |
| imdel_lvt__nor2_1 | 0.08 | 9 | 0.0111 | 0.0278 | 0.0389 | 521 | 222 (43 %) | 265 (51 %) | 34 (7 %) | 0 of 18 | 0.000 |
| imdel_lvt__nor2_8 | 0.09 | 9 | 0.0089 | 0.0444 | 0.0533 | 975 | 422 (43 %) | 499 (51 %) | 55 (6 %) | 0 of 18 | 0.000 |

### The cuts

**Parallel devices merged.** Both passes now carry each cell's subcircuit with like devices between the same two channel nodes merged into one instance line with `m=` (nand2_8's and nor2_8's 32 lines become 4, inv_8's 16 become 2). ngspice solves the same circuit with fewer instances: `crates/characterise/tests/restart.rs` finds every delay and slew of one point of every cell equal to ngspice's printed digits with and without merging, and the step counts are unchanged. This is where the x8 cells' cost went: nand2_8's model load about halved, and its coarse and fine passes fell 4.3 and 6.2 times. The plan's cost table names other cuts (a restart from the coarse state, truncation-error control); this one was measured the same way.

**Fine lead.** The cell sits at its DC state until the input edge starts, so the fine pass starts the edge after five of its own largest steps instead of after 20 ps. That removed 11 to 30 steps an edge (inv_1's 320 to 304, nor2_8's 864 to 843) and nothing else.

**Truncation-error control** (`--trtol`): the same fine edges with the largest step lifted to the whole window, so that only ngspice's truncation-error control (`trtol`, with `reltol` at 1e-4) sets the step, against the rule's edges. It takes a third of the steps and misses everywhere:

| cell | trtol | fine steps an edge, no fixed largest step | largest change against the rule's whole edges, of the step bound |
|---|---|---|---|
| sky130_fd_sc_hd__inv_1 | 7 | 103 | 54.210 |
| sky130_fd_sc_hd__inv_1 | 1 | 108 | 21.664 |
| sky130_fd_sc_hd__inv_1 | 0.1 | 131 | 3.974 |
| sky130_fd_sc_hd__inv_8 | 7 | 102 | 55.265 |
| sky130_fd_sc_hd__inv_8 | 1 | 110 | 22.326 |
| sky130_fd_sc_hd__inv_8 | 0.1 | 143 | 3.640 |
| sky130_fd_sc_hd__nand2_1 | 7 | 105 | 40.772 |
| sky130_fd_sc_hd__nand2_1 | 1 | 110 | 18.070 |
| sky130_fd_sc_hd__nand2_1 | 0.1 | 134 | 8.726 |
| sky130_fd_sc_hd__nand2_8 | 7 | 104 | 23.345 |
| sky130_fd_sc_hd__nand2_8 | 1 | 113 | 13.535 |
| sky130_fd_sc_hd__nand2_8 | 0.1 | 144 | 3.488 |
| sky130_fd_sc_hd__nor2_1 | 7 | 105 | 54.506 |
| sky130_fd_sc_hd__nor2_1 | 1 | 111 | 18.642 |
| sky130_fd_sc_hd__nor2_1 | 0.1 | 137 | 6.379 |
| sky130_fd_sc_hd__nor2_8 | 7 | 106 | 119.640 |
| sky130_fd_sc_hd__nor2_8 | 1 | 115 | 119.640 |
| sky130_fd_sc_hd__nor2_8 | 0.1 | 149 | 44.117 |
| imdel_lvt__inv_1 | 7 | 105 | 29.565 |
| imdel_lvt__inv_1 | 1 | 111 | 15.922 |
| imdel_lvt__inv_1 | 0.1 | 140 | 3.265 |
| imdel_lvt__inv_8 | 7 | 105 | 47.101 |
| imdel_lvt__inv_8 | 1 | 114 | 15.176 |
| imdel_lvt__inv_8 | 0.1 | 153 | 4.535 |
| imdel_lvt__nand2_1 | 7 | 108 | 22.105 |
| imdel_lvt__nand2_1 | 1 | 113 | 15.668 |
| imdel_lvt__nand2_1 | 0.1 | 141 | 4.055 |
| imdel_lvt__nand2_8 | 7 | 109 | 191.187 |
| imdel_lvt__nand2_8 | 1 | 117 | 91.736 |
| imdel_lvt__nand2_8 | 0.1 | 156 | 27.858 |
| imdel_lvt__nor2_1 | 7 | 108 | 27.547 |
| imdel_lvt__nor2_1 | 1 | 115 | 16.073 |
| imdel_lvt__nor2_1 | 0.1 | 145 | 7.191 |
| imdel_lvt__nor2_8 | 7 | 108 | 25.602 |
| imdel_lvt__nor2_8 | 1 | 118 | 29.357 |
| imdel_lvt__nor2_8 | 0.1 | 158 | 11.710 |

Even at `trtol` 0.1 every cell moves a delay or slew by 3.3 to 44 times the step study's bound against the rule, whose own change against the 0.05 ps reference is at most 0.57 of it. It is not used.

**Restart from the coarse state**, measured with `--restart-margin M`: a first transient runs from DC with steps of at most ten fine steps to M output edges before the earlier of the coarse output leaving its rail by 1 % and the input crossing its threshold; switches hold the output and every node inside the cell (made ports of the subcircuit) at the voltages it ended with while ngspice solves the DC state with the input at its value there; the switches open 1 fs later and the input edge continues with the fine step. Edges that measure the pin charge or run at a fixed step never restart, nor edges where fewer than 50 fine steps would be saved. The last column compares each restarted cell's delays and slews with the same edges run whole, as a share of the step study's bound. `taskset -c 7 imdel cost --restart-margin 2 --cells` at 5a2e14f:

| cell | model load (s) | points | coarse pass a point (s) | fine pass a point (s) | CPU a point, both edges (s) | fine steps an edge | before the output leaves 1 % | across | after it is within 1 % | edges restarted | largest change against no restart, of the step bound |
|---|---|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__inv_1 | 0.09 | 9 | 0.0044 | 0.0100 | 0.0144 | 271 | 131 (48 %) | 119 (44 %) | 21 (8 %) | 6 of 18 | 0.048 |
| sky130_fd_sc_hd__inv_8 | 0.10 | 9 | 0.0067 | 0.0122 | 0.0189 | 281 | 137 (49 %) | 123 (44 %) | 21 (7 %) | 6 of 18 | 0.044 |
| sky130_fd_sc_hd__nand2_1 | 0.10 | 9 | 0.0100 | 0.0189 | 0.0289 | 335 | 154 (46 %) | 152 (45 %) | 28 (9 %) | 6 of 18 | 0.002 |
| sky130_fd_sc_hd__nand2_8 | 0.09 | 9 | 0.0133 | 0.0200 | 0.0333 | 278 | 131 (47 %) | 125 (45 %) | 21 (8 %) | 6 of 18 | 0.036 |
| sky130_fd_sc_hd__nor2_1 | 0.11 | 9 | 0.0089 | 0.0233 | 0.0322 | 410 | 190 (46 %) | 185 (45 %) | 36 (9 %) | 6 of 18 | 0.015 |
| sky130_fd_sc_hd__nor2_8 | 0.11 | 9 | 0.0111 | 0.0344 | 0.0456 | 582 | 261 (45 %) | 271 (47 %) | 50 (9 %) | 6 of 18 | 0.023 |
| imdel_lvt__inv_1 | 0.09 | 9 | 0.0056 | 0.0122 | 0.0178 | 305 | 122 (40 %) | 161 (53 %) | 22 (7 %) | 5 of 18 | 0.164 |
| imdel_lvt__inv_8 | 0.10 | 9 | 0.0033 | 0.0078 | 0.0111 | 321 | 125 (39 %) | 174 (54 %) | 22 (7 %) | 6 of 18 | 0.343 |
| imdel_lvt__nand2_1 | 0.08 | 9 | 0.0067 | 0.0211 | 0.0278 | 539 | 176 (33 %) | 329 (61 %) | 34 (6 %) | 4 of 18 | 0.090 |
| imdel_lvt__nand2_8 | 0.08 | 9 | 0.0089 | 0.0467 | 0.0556 | 1016 | 283 (28 %) | 677 (67 %) | 56 (6 %) | 5 of 18 | 0.156 |
| imdel_lvt__nor2_1 | 0.10 | 9 | 0.0033 | 0.0167 | 0.0200 | 466 | 166 (36 %) | 266 (57 %) | 34 (7 %) | 3 of 18 | 0.000 |
| imdel_lvt__nor2_8 | 0.10 | 9 | 0.0089 | 0.0411 | 0.0500 | 816 | 262 (32 %) | 499 (61 %) | 55 (7 %) | 4 of 18 | 0.066 |

and `--restart-margin 4`:

| cell | model load (s) | points | coarse pass a point (s) | fine pass a point (s) | CPU a point, both edges (s) | fine steps an edge | before the output leaves 1 % | across | after it is within 1 % | edges restarted | largest change against no restart, of the step bound |
|---|---|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__inv_1 | 0.08 | 9 | 0.0067 | 0.0100 | 0.0167 | 291 | 151 (52 %) | 119 (41 %) | 21 (7 %) | 2 of 18 | 0.048 |
| sky130_fd_sc_hd__inv_8 | 0.10 | 9 | 0.0033 | 0.0056 | 0.0089 | 304 | 160 (52 %) | 123 (41 %) | 21 (7 %) | 5 of 18 | 0.044 |
| sky130_fd_sc_hd__nand2_1 | 0.10 | 9 | 0.0078 | 0.0233 | 0.0311 | 372 | 192 (51 %) | 152 (41 %) | 28 (8 %) | 2 of 18 | 0.000 |
| sky130_fd_sc_hd__nand2_8 | 0.11 | 9 | 0.0100 | 0.0144 | 0.0244 | 299 | 153 (51 %) | 125 (42 %) | 21 (7 %) | 4 of 18 | 0.033 |
| sky130_fd_sc_hd__nor2_1 | 0.11 | 9 | 0.0056 | 0.0256 | 0.0311 | 470 | 249 (53 %) | 185 (39 %) | 36 (8 %) | 2 of 18 | 0.004 |
| sky130_fd_sc_hd__nor2_8 | 0.11 | 9 | 0.0100 | 0.0378 | 0.0478 | 690 | 368 (53 %) | 271 (39 %) | 50 (7 %) | 2 of 18 | 0.007 |
| imdel_lvt__inv_1 | 0.09 | 9 | 0.0067 | 0.0067 | 0.0133 | 319 | 136 (43 %) | 161 (50 %) | 22 (7 %) | 2 of 18 | 0.018 |
| imdel_lvt__inv_8 | 0.08 | 9 | 0.0056 | 0.0089 | 0.0144 | 341 | 145 (43 %) | 174 (51 %) | 22 (6 %) | 3 of 18 | 0.030 |
| imdel_lvt__nand2_1 | 0.08 | 9 | 0.0067 | 0.0244 | 0.0311 | 596 | 233 (39 %) | 329 (55 %) | 34 (6 %) | 2 of 18 | 0.000 |
| imdel_lvt__nand2_8 | 0.10 | 9 | 0.0100 | 0.0556 | 0.0656 | 1156 | 422 (37 %) | 677 (59 %) | 56 (5 %) | 2 of 18 | 0.000 |
| imdel_lvt__nor2_1 | 0.10 | 9 | 0.0078 | 0.0278 | 0.0356 | 519 | 219 (42 %) | 265 (51 %) | 34 (7 %) | 1 of 18 | 0.000 |
| imdel_lvt__nor2_8 | 0.09 | 9 | 0.0089 | 0.0456 | 0.0544 | 943 | 390 (41 %) | 499 (53 %) | 55 (6 %) | 1 of 18 | 0.000 |

At a margin of 2 the restart saves 6 to 31 % of the fine steps of this sample, but the step study at commit 2b7c8e1, which restarted at that margin, missed: imdel_lvt__nor2_8's B to Y fall at 122 ps and 0.5 fF moved 0.0392 ps, 1.11 of the bound (17.618 against 17.657 ps). A restart from node voltages alone loses part of the state of an edge in motion. On that edge a restart 5, 20, 31, 45 and 56 ps into the transient gave 17.655, 17.651, 17.645, 17.635 and 17.618 ps against 17.657 ps run whole; a restart at 31 ps with a 0.01 ps step after it or with ngspice's Gear method, or one at 56 ps whose first run took a 0.05 ps step, moved it by no more than 0.001 ps; a restart by ngspice's own `.ic` on the same two nodes gave the same 17.645 ps as the switches. With the input frozen at its 31 ps value in both runs, the restarted output fell 1.6 mV further in the first 0.1 ps, although every node voltage of the cell agreed within 31 uV. The devices' internal body nodes (the models set `rbodymod = 1`) differed by at most 49 uV and cannot be set by `.ic`; the cause was not found. At a margin of 4 the study passed (commit 4ab8d32, worst 0.59 of the bound), but the saving shrank to 0 to 18 % of the fine steps here and to nothing in a whole run: the twelve cells from an empty cache took 139.1 CPU seconds with the restart and 136.1 without (`taskset -c 0,1` and `taskset -c 2,3 imdel --jobs 2 characterise`, side by side, at 4ab8d32 with `restart_margin` at 4 and at 1000). The library with the restart moved a value by up to 0.39 of the step bound against the old one, and without it by 0.075. Characterisation therefore runs every fine edge whole, and the restart stays a measurement of `imdel cost`.

## Characterisation of the twelve cells at one supply

`imdel --jobs 2 characterise` from an empty cache in a clean clone, pinned with `taskset -c` to two cores, every cell of `imdel.toml` at tt_025C_1v80: 4,500 table points (twenty arcs of 15 by 15).

| Commit | Wall (s) | CPU (s) | CPU a point (s) |
|---|---|---|---|
| 94dc45a, before this step | 221.9 | 434.3 | 0.097 |
| 5a2e14f | 66.7 | 129.4 | 0.029 |

The library of 5a2e14f differs from the one committed at 3a2c9a0 (characterised at ee36c05) by at most 0.019 ps (nand2_1 B cell_rise at 0.863 ns and 0.5 fF, 221.618 against 221.637 ps), and by at most 0.075 of the step study's bound (imdel_lvt__nor2_1 B rise_transition at 0.863 ns and 0.84 fF, 105.976 against 105.960 ps), over all 18,000 table values. Pin capacitances moved by at most 0.044 % (imdel_lvt__inv_1 A fall, 2.3699 against 2.3688 fF). The step study of the twelve cells at 5a2e14f (`imdel --jobs 6 step-rule` from an empty cache in a clean clone, 43.7 s wall and 256 CPU seconds) passed with a worst change of 0.57 of its bound (`reports/step_rule.md`).

## CI budget

The plan's table (IMDEL architecture, "Costs"; design review R20), with measured figures where the part exists.

| Work | Count | CPU (s) | Source |
|---|---|---|---|
| builds, tests, Python packages | | 357 | measured at 4b09fea |
| Liberty round trip and peer check, beside characterisation | 18 files | 550 | measured: 413 alone at 4159235, and about 140 more beside characterisation |
| characterisation, with the edge tables | 12 cells, 5 supplies | 650 | the mean point cost of 5a2e14f times 22,500 points; the edge tables are not built and are to be measured again when they land (design review R21) |
| edge-table playback, second pin-capacitance route, Yosys counter | 5 supplies | 200 | plan estimate |
| scale at 1v72 and 1v62 | | 50 | plan estimate |
| gate-voltage data | falling arcs, 2 lowered levels, 16 points | 150 | plan estimate |
| droop reference | 20 paths, 9 runs each at a 2 ps step | 950 | plan estimate |
| ring reference | 2 rings, 7 supplies | 70 | plan estimate |
| sign-off, with the four faults | 7 corners, 12 cells | 400 | plan estimate (15 s for six cells at one corner, measured) |
| total | | 3,380 | about 30 minutes on 2 cores busy 1.85 times, against the plan's 45 |

The whole of `.ci/run` today, which characterises the twelve cells at one supply, is measured at the end of this report.

## Share of the 5 % bound

The stage-delay gate under droop has the same 5 % or 2 ps bound as sign-off's arcs. It is shared as below.

| Source | Share | Status |
|---|---|---|
| time step against a 0.05 ps step | 0.2 % or 0.004 ps | measured worst 0.57 of it, nor2_8 near zero delay, on all twelve cells (`reports/step_rule.md`, commit 5a2e14f) |
| table interpolation between grid points | 1.25 % or 0.5 ps target | measured worst 2.59 times the target on inv_8 at tt_025C_1v80 (`reports/grid.md`, commit 114c464); every cell is at the 15-point limit |
| interpolation between supplies | 1 % | plan estimate, measured with scale |
| one shaped input edge against every real driver's edge | the rest | measured by the no-noise paths: with the six high cells 25 of 200 stages beyond 5 % or 2 ps, worst +79 % (+10.9 ps) on an inv_8 (commit 1a75d46); with both flavours 51 of 200, worst +151 % (+10.6 ps) on a low inv_8 (`reports/paths_no_noise.md`, commit 3a2c9a0) |

The interpolation target is missed at 35 to 65 interval midpoints of each cell, all of them below sign-off's 5 % or 2 ps, whose `arcs` check passed all 90 items with the library of commit 1a75d46.

## Earlier measurements

The sections below are the measurements of earlier steps, each at its commit. Their point costs and characterisation times predate the merged subcircuits and the fine lead.

### Cost of one table point (commits 49abf2a and fa6e6fb)

`imdel cost` runs each cell's first arc at the smallest, middle and largest slew and load of its index (9 points), with one ngspice run at a time and no cache. It first times a deck that only loads the cell and the models and solves one operating point. The cost of a point is the CPU time of the decks less their model loads, divided by the points, and covers both edges of the point.

Before, at commit 49abf2a, a deck loaded the whole tt section of the combined models, one transient gave both edges, and the largest step was the input ramp over 50, at most 0.5 ps. After, at commit fa6e6fb (`taskset -c 0 imdel cost --cells ...`, refined indices), a deck loads only the section's `.param` lines and continuous includes, and each edge runs from DC in a coarse pass and in a fine pass whose step follows the output edge (`reports/step_rule.md`).

| Cell | Model load before (s) | Model load after (s) | CPU a point before (s) | Coarse pass after (s) | Fine pass after (s) | CPU a point after (s) | Ratio |
|---|---|---|---|---|---|---|---|
| inv_1 | 4.68 | 0.22 | 0.234 | 0.006 | 0.013 | 0.019 | 12 |
| inv_8 | 4.58 | 0.20 | 1.111 | 0.020 | 0.077 | 0.097 | 11 |
| nand2_1 | 4.73 | 0.14 | 0.429 | 0.004 | 0.038 | 0.042 | 10 |
| nand2_8 | 6.23 | 0.27 | 2.514 | 0.058 | 0.131 | 0.189 | 13 |
| nor2_1 | 6.09 | 0.13 | 0.372 | 0.007 | 0.070 | 0.077 | 5 |
| nor2_8 | 6.80 | 0.27 | 2.601 | 0.060 | 0.278 | 0.338 | 8 |

The clock of `/proc` counts in 0.01 s, so a figure a point is good to about 0.002 s. The load of an x8 cell includes its larger operating point.

The targets of that step were a model load of at most 0.5 s (met, 0.13 to 0.27 s) and a nand2_8 point of at most 0.1 CPU seconds (missed, 0.189 s). The probe behind the target measured 44 times; the rule as built saves 13 times on nand2_8. The reason found is the length of the fine window in steps. The fine deck of nand2_8 that `imdel cost` wrote at fa6e6fb, run again alone with ngspice's `rusage`, accepted 4,937 time points for its 18 edges in 1.27 CPU seconds after the model load: about 0.26 ms a step and 550 steps a point. About 40 of them cross each output edge. The rest lie where the output does not move: before the output starts at slow input slews (at 1.5 ns, two thirds of the steps of a small-load edge), and in the settling after it, which the deck must see to check that the output settled. A step tied to the output edge cannot grow there, because ngspice takes one largest step for the whole transient. Edges whose delay is near zero are dearer still: the near-zero term's 0.1 ps floor over a 1.5 ns ramp is about 12,000 steps.

### Characterisation of the six cells at one supply

`imdel characterise` at commit fa6e6fb, from an empty cache (`rm -rf build/cache build/lib build/netlists build/runs`), writes the six cells at tt_025C_1v80, 2,250 points on the refined 15 by 15 grids. The coarse pass was cut into 35 decks and the fine pass into 36, taken largest first.

| Workers | Command | Wall (s) | CPU (s) |
|---|---|---|---|
| 8 | `imdel characterise` | 55.9 | 396.8 |
| 2 | `taskset -c 0,1 imdel --jobs 2 characterise` | 182.6 | 363.0 |

The two runs cut their decks differently and wrote byte-identical libraries. On 8 workers the cores were busy 7.1 times on average, and on 2 workers 1.99 times. The same run at commit e13550f, with ngspice's default Newton tolerance, took 49.2 s and 363.6 CPU seconds on 8 workers.

With the shaped input edge and the near-zero divisor of 40, the same command from an empty cache on 8 workers took 77.3 s wall and 553 CPU seconds (the settings of commit 5709a54, run on ab20043 with the divisor changed in the working tree, which 5709a54 then committed). It was 70.6 s and 500 CPU seconds with the divisor at 20 (commit 8176c8f). The shaped edge lasts 2.25 slews from rail to rail against 1.67 for the ramp, so slow-slew edges have longer windows, and the point costs above predate it and were not measured again. The target of 60 s wall on 8 workers, met at fa6e6fb, is now missed by 17 s.

Grid refinement of the six cells from the kit's indices took 310 s wall and 2,325 CPU seconds with the ramp (`imdel grid` at commit 1dd301d, 8 workers) and 437 s wall and 3,188 CPU seconds with the shaped edge (commit 114c464). The step-rule study of the six cells took 140 s wall and 1,027 CPU seconds at commit d088386 from an empty cache, and 144 s wall and 1,081 CPU seconds at commit 5709a54 from a cache that held only the characterisation's decks, both on 8 workers. The driver-waveform study (`imdel waveform`, 72 decks of 24 edges at a fixed 0.5 ps step) took 676 s wall and 4,139 CPU seconds on 7 workers at commit d0dcbff. None of these runs in CI.

### Both flavours

The low flavour doubles the cells. Every figure below is from this machine, with CPU seconds as user plus system time from `/usr/bin/time`.

| Work | Command and commit | Workers | Wall (s) | CPU (s) |
|---|---|---|---|---|
| driver-waveform study of the low flavour, 72 decks | `imdel waveform` on the low flavour at 732b035, beside other runs | 6 | 407 | 1,783 |
| grid refinement of the twelve cells from the kit's indices | `imdel grid` at a9404c7, in two invocations (the first stopped at a lost coarse edge, and its finished decks were cached) | 8 | about 450 | about 3,250 |
| step-rule study of the six low cells | `imdel step-rule --cells imdel_lvt__...` at 24df4c9 | 8 | 59 | 408 |
| characterisation of the twelve cells at tt_025C_1v80, empty cache | `taskset -c 2,3 make fresh-library` in a clean clone of b891187 | 2 | 227 | 444 |

None of the studies runs in CI. Characterisation of the twelve cells costs 444 CPU seconds on two cores, against 309 for the six high cells at commit 4b09fea, so the low flavour costs less than the high one. Its p-devices are longer, and the fine pass follows the output edge rather than the device.

The whole of `.ci/run` in a clean clone of commit b891187, pinned to two cores with `taskset -c 0,1`, with an empty HOME and `CI=true`, took 831 s wall and 1,543 CPU seconds (`make test` 814 s), against 681 s and 1,260 CPU seconds at commit 65c585b. The growth is the six low cells, the flavour check, three more ngspice tests and the swapped-model fault in sign-off, which rebuilds two crates in its copy (170 s of sign-off's run on two cores). CI's library was byte-identical to `lib/`.

### Job pool on rayon

The twelve cells at tt_025C_1v80 were characterised from an empty cache on 8 workers, three times with the atomic queue of commit 6c18e93 and three times with the rayon pool of commit d400c38. Each commit ran in its own clean worktree with its own `build/cache`, as `rm -rf build/cache build/lib build/netlists build/runs` and then `/usr/bin/time -f "%e %U %S" imdel characterise`, which has no option that picks the six high cells. The runs alternated (queue, rayon, rayon, queue, queue, rayon) under a lock that kept other benchmarks off the machine. Every run cut the same 85 decks, 39 in the coarse pass and 46 in the fine pass with their retries.

| Run | Queue, 6c18e93, wall (s) | Queue CPU (s) | Rayon, d400c38, wall (s) | Rayon CPU (s) |
|---|---|---|---|---|
| 1 | 68.0 | 476.1 | 68.7 | 489.3 |
| 2 | 67.2 | 477.4 | 71.7 | 501.7 |
| 3 | 66.2 | 466.7 | 66.5 | 471.6 |
| mean | 67.1 | 473.4 | 69.0 | 487.5 |

The rayon pool took 3 % more wall and CPU time on average, less than the spread between runs of one build on this machine, and its third run is within 0.4 s of the queue's. The two libraries of each pair were byte-identical, and those of the first and third pairs also matched `lib/imdel_tt_025C_1v80.lib` byte for byte.

The six high cells alone were timed the same way afterwards, in clean clones of commit 6c18e93 (queue) and commit 7c3c3b3 (rayon) whose `imdel.toml` had `low = []`, from an empty cache on 8 workers, in the order queue, rayon, rayon, queue. Each run cut 35 coarse and 35 fine decks, and all four libraries were byte-identical, with the same six cells as `lib/imdel_tt_025C_1v80.lib` (`imdel lib diff` on the subsets found no difference).

| Run | Queue, 6c18e93, wall (s) | Queue CPU (s) | Rayon, 7c3c3b3, wall (s) | Rayon CPU (s) |
|---|---|---|---|---|
| 1 | 32.7 | 231.8 | 32.6 | 222.5 |
| 2 | 31.0 | 219.8 | 35.1 | 244.3 |
| mean | 31.9 | 225.8 | 33.9 | 233.4 |

The same command at d400c38, from an empty cache, was sent SIGINT to its process group 40 s into the run, during the fine pass. It exited 0.06 s later with status 130 and the line `imdel: interrupted: 52 of 77 decks finished, 8 killed`. It left the 8 killed decks and their logs in `build/runs/w0` to `w7`, wrote no library and left no ngspice running, and the cache held 47 entries both before and after the signal. The rerun took 46.4 s wall and 269.5 CPU seconds and wrote a library byte-identical to that of the uninterrupted third run.

The whole of `.ci/run` in a clean clone of commit 03aa508 (nom grammar, rayon pool, matplotlib in the venv that `make test` now makes itself), pinned to two cores with `taskset -c 0,1`, with an empty HOME and `CI=true`, took 688 s wall and 1,278 CPU seconds, and sign-off's run of the swapped-model fault took 162 s of it. CI's library was byte-identical to `lib/`. `make test` run directly in a clean clone of the commit before it (7f1cbbe) on 8 cores, with an empty HOME and no `.ci/run`, passed in 240 s.

### CI steps

Each step of `.ci/run` and `make test` was run on its own in a clean clone of commit 4b09fea, pinned to two cores with `taskset -c 0,1`, and timed with `/usr/bin/time`. The cargo registry was fetched afresh into the clone's own `CARGO_HOME`.

| Step | Command | Wall on 2 cores (s) | CPU, user and system (s) |
|---|---|---|---|
| Python packages | the venv part of `.ci/run` | 33.7 | 32.7 |
| build | `cargo build --release --locked` | 96.8 | 182.6 |
| tests, with the Liberty round trip and the ngspice tests | `cargo test --release --locked` | 95.1 | 139.6 |
| peer check's own tests | `python -m unittest python/test_peer_check.py` | 1.7 | 1.9 |
| characterise six cells at tt_025C_1v80, empty cache | `make fresh-library` | 155.7 | 308.9 |
| characterisation and peer check side by side, as `make test` runs them | `make -j 2 fresh-library peer-check` | 434.4 | 863.0 |
| sign-off | `signoff run signoff/imdel.toml` | 10.1 | 15.1 |
| total of `.ci/run` | | 671.8 | 1,234.9 |

The whole of `.ci/run` in a clean clone of commit 65c585b, with the shaped input edge, pinned to two cores the same way and with an empty HOME, took 680.7 s wall and 1,259.9 CPU seconds (`make test` 656 s), against the 671.8 s above. The steps were not timed one by one in that run.

The total counts the pair and not the characterisation on its own. Characterisation alone cost 309 CPU seconds here against 363 in the 2-worker run above at commit fa6e6fb, which renders the same decks, so figures on this machine vary by about 15 % from run to run. The pair costs about what it did at commit 4159235 (846 CPU seconds), although characterisation alone is 165 CPU seconds cheaper, so running the two side by side on two cores costs CPU time that neither costs alone.

The tests grew by about 28 CPU seconds against commit 4159235: the stack-history deck of nor2_1 and nor2_8 at a 0.05 ps step (about 20 s), the comparison of the whole tt section with its continuous part (about 9 s, nearly all of it the whole section's load) and the coarse-pass failure case.

### Whole set and CI sample (commit b891187)

The twelve cells at one supply cost 444 CPU seconds on 2 workers (commit b891187). Every supply is assumed to cost as much as 1.80 V, since the step follows the output edge at any supply.

| Set | CPU on 2 cores (s) |
|---|---|
| twelve cells, one supply (measured at b891187) | 444 |
| twelve cells at five supplies (estimate) | 2,220 |

The rest of CI is still the plan's estimate, except the steps measured above.

| Work | CPU (s) | Source |
|---|---|---|
| build, tests, Python packages and the peer check's own tests | 357 | measured at 4b09fea |
| Liberty peer check | 413 | measured at 4159235 |
| scale and unseen points at 1v72 and 1v62 | 100 | plan estimate |
| gate-voltage data | 150 | plan estimate |
| droop reference | 750 | plan estimate |
| ring reference | 60 | plan estimate |
| sign-off with the four faults | 900 | plan estimate |
| total | 2,730 | |

That leaves about 2,070 CPU seconds for characterisation at every supply. The whole set of twelve cells at five supplies, about 2,220 CPU seconds from the measured twelve-cell figure, is just over it, and the edge tables and the droop reference are not measured yet. The point cost step and the supply grid decide whether CI characterises every cell afresh, and `plan:supplies/*` on the pending list keeps that open.

## Figures

| figure | value | run |
|---|---|---|
| point cost nand2_8 (s) | 0.028 | `taskset -c 7 imdel cost --trtol 7 1 0.1 --cells` (twelve cells) at 5a2e14f; 0.022 to 0.030 in four runs |
| point cost nor2_8 (s) | 0.049 | the same run; 0.049 to 0.052 in four runs |
| mean point cost, two workers (s) | 0.029 | `taskset -c 0,1 imdel --jobs 2 characterise` from an empty cache in a clean clone of 5a2e14f: 129.4 CPU seconds over 4,500 points |
| whole set estimate (CPU s) | 650 | 0.0288 s times 22,500 points of twelve cells at five supplies |
| ci two cores (s) | 369 | `taskset -c 0,1 .ci/run` in a clean clone of 594f744 with an empty HOME and `CI=true`: 369.2 s wall and 671.9 CPU seconds, make test 369 s, 245 tests passed, CI's library byte-identical to `lib/` (688 s at 03aa508) |
