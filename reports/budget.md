# CI budget

CI must finish within 60 minutes on a machine that may have only 2 cores, so the plan's budget is 40 minutes on 2 cores, 4,800 CPU seconds. This report replaces the plan's estimates with measurements where the part exists, and says which figures are still estimates. Every figure names its command and commit. All runs are on this machine (8 cores), and CPU seconds are user plus system time from `/usr/bin/time`, children included.

## Cost of one table point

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

The targets of the issue were a model load of at most 0.5 s (met, 0.13 to 0.27 s) and a nand2_8 point of at most 0.1 CPU seconds (missed, 0.189 s). The probe behind the target measured 44 times; the rule as built saves 13 times on nand2_8. The reason found is the length of the fine window in steps. The fine deck of nand2_8 that `imdel cost` wrote at fa6e6fb, run again alone with ngspice's `rusage`, accepted 4,937 time points for its 18 edges in 1.27 CPU seconds after the model load: about 0.26 ms a step and 550 steps a point. About 40 of them cross each output edge. The rest lie where the output does not move: before the output starts at slow input slews (at 1.5 ns, two thirds of the steps of a small-load edge), and in the settling after it, which the deck must see to check that the output settled. A step tied to the output edge cannot grow there, because ngspice takes one largest step for the whole transient. Edges whose delay is near zero are dearer still: the near-zero term's 0.1 ps floor over a 1.5 ns ramp is about 12,000 steps.

## Characterisation of the six cells at one supply

`imdel characterise` at commit fa6e6fb, from an empty cache (`rm -rf build/cache build/lib build/netlists build/runs`), writes the six cells at tt_025C_1v80, 2,250 points on the refined 15 by 15 grids. The coarse pass was cut into 35 decks and the fine pass into 36, taken largest first.

| Workers | Command | Wall (s) | CPU (s) |
|---|---|---|---|
| 8 | `imdel characterise` | 55.9 | 396.8 |
| 2 | `taskset -c 0,1 imdel --jobs 2 characterise` | 182.6 | 363.0 |

The two runs cut their decks differently and wrote byte-identical libraries. On 8 workers the cores were busy 7.1 times on average, and on 2 workers 1.99 times. The same run at commit e13550f, with ngspice's default Newton tolerance, took 49.2 s and 363.6 CPU seconds on 8 workers.

With the shaped input edge and the near-zero divisor of 40, the same command from an empty cache on 8 workers took 77.3 s wall and 553 CPU seconds (the settings of commit 5709a54, run on ab20043 with the divisor changed in the working tree, which 5709a54 then committed). It was 70.6 s and 500 CPU seconds with the divisor at 20 (commit 8176c8f). The shaped edge lasts 2.25 slews from rail to rail against 1.67 for the ramp, so slow-slew edges have longer windows, and the point costs above predate it and were not measured again. The target of 60 s wall on 8 workers, met at fa6e6fb, is now missed by 17 s.

Grid refinement of the six cells from the kit's indices took 310 s wall and 2,325 CPU seconds with the ramp (`imdel grid` at commit 1dd301d, 8 workers) and 437 s wall and 3,188 CPU seconds with the shaped edge (commit 114c464). The step-rule study of the six cells took 140 s wall and 1,027 CPU seconds at commit d088386 from an empty cache, and 144 s wall and 1,081 CPU seconds at commit 5709a54 from a cache that held only the characterisation's decks, both on 8 workers. The driver-waveform study (`imdel waveform`, 72 decks of 24 edges at a fixed 0.5 ps step) took 676 s wall and 4,139 CPU seconds on 7 workers at commit d0dcbff. None of these runs in CI.

## Both flavours

The low flavour doubles the cells. Every figure below is from this machine, with CPU seconds as user plus system time from `/usr/bin/time`.

| Work | Command and commit | Workers | Wall (s) | CPU (s) |
|---|---|---|---|---|
| driver-waveform study of the low flavour, 72 decks | `imdel waveform` on the low flavour at 732b035, beside other runs | 6 | 407 | 1,783 |
| grid refinement of the twelve cells from the kit's indices | `imdel grid` at a9404c7, in two invocations (the first stopped at a lost coarse edge, and its finished decks were cached) | 8 | about 450 | about 3,250 |
| step-rule study of the six low cells | `imdel step-rule --cells imdel_lvt__...` at 24df4c9 | 8 | 59 | 408 |
| characterisation of the twelve cells at tt_025C_1v80, empty cache | `taskset -c 2,3 make fresh-library` in a clean clone of b891187 | 2 | 227 | 444 |

None of the studies runs in CI. Characterisation of the twelve cells costs 444 CPU seconds on two cores, against 309 for the six high cells at commit 4b09fea, so the low flavour costs less than the high one. Its p-devices are longer, and the fine pass follows the output edge rather than the device.

The whole of `.ci/run` in a clean clone of commit b891187, pinned to two cores with `taskset -c 0,1`, with an empty HOME and `CI=true`, took 831 s wall and 1,543 CPU seconds (`make test` 814 s), against 681 s and 1,260 CPU seconds at commit 65c585b. The growth is the six low cells, the flavour check, three more ngspice tests and the swapped-model fault in sign-off, which rebuilds two crates in its copy (170 s of sign-off's run on two cores). CI's library was byte-identical to `lib/`.

## Job pool on rayon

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

## CI steps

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

## Whole set and CI sample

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

## Share of the 5 % bound

The stage-delay gate under droop has the same 5 % or 2 ps bound as sign-off's arcs. It is shared as below.

| Source | Share | Status |
|---|---|---|
| time step against a 0.05 ps step | 0.2 % or 0.004 ps | measured worst 0.57 of it, nor2_8 near zero delay (`reports/step_rule.md`, commit 5709a54) |
| table interpolation between grid points | 1.25 % or 0.5 ps target | measured worst 2.59 times the target on inv_8 at tt_025C_1v80 (`reports/grid.md`, commit 114c464); every cell is at the 15-point limit |
| interpolation between supplies | 1 % | plan estimate, measured with scale |
| one shaped input edge against every real driver's edge | the rest | measured by the no-noise paths: with the six high cells 25 of 200 stages beyond 5 % or 2 ps, worst +79 % (+10.9 ps) on an inv_8 (commit 1a75d46); with both flavours 51 of 200, worst +151 % (+10.6 ps) on a low inv_8 (`reports/paths_no_noise.md`, commit 3a2c9a0) |

The interpolation target is missed at 35 to 65 interval midpoints of each cell, all of them below sign-off's 5 % or 2 ps, whose `arcs` check passed all 90 items with the library of commit 1a75d46.
