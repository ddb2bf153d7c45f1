# IMDEL

IMDEL characterises sky130 hd standard cells in ngspice and writes NLDM Liberty libraries that OpenSTA and Yosys read. Every table in a written library comes from the project's own ngspice runs on the kit's netlists and device models. The kit's shipped Liberty is read only for its header conventions and index grids. Each cell comes in the kit's own flavour and in a low-threshold flavour (`imdel_lvt__inv_1` and so on) derived from the kit's subcircuit with the `_lvt` device models. No layout of the low flavour exists, so its area is the kit's LEF size, and the user guide lists the devices that the derivation resized.

```sh
make
make test
```

`make` builds the `imdel` program, derives the low-threshold flavour of the cells, characterises every cell of both flavours at every corner, and copies the libraries into `lib/`, their pin-charge figures into `reports/` and the low flavour's resize record into `reports/resize.csv`. Every deck drives its input with the measured gate edge of `grids/driver.toml`, which `make waveform` makes again. That target also writes the shapes to `reports/waveform.csv` and `reports/waveform_lvt.csv` and draws their plots with `python/plots.py` (`make plots` draws them alone). `make test` builds, runs `cargo test` (with the Liberty round trip over every shipped hd file) and the Python tests of the peer check and the plots, runs the peer check beside a rebuild of the library from an empty cache, runs the flavour check on that library, prints `signoff/pending`, and runs `signoff run signoff/imdel.toml` whole. It fails when any of these fails. On a fresh machine `make test` makes `build/venv` itself and installs the Python packages pinned in `python/requirements.txt`, and it does so again whenever that file changes (`make venv` does only this step). `.ci/run` installs the Debian packages and checks the tools that `make` cannot install, then runs `make test`.

## What you need

| Tool | Use |
|---|---|
| Rust (cargo) | the `imdel` program and its tests |
| ngspice 45 | every simulation, one thread a run |
| sky130A under `$PDK_ROOT` | the cells' SPICE, LEF and Liberty header, `libs.tech/combined/sky130.lib.spice`, and the 18 hd Liberty files of the round trip and the peer check |
| Python 3 with `venv` | `build/venv`, which `make` fills from `python/requirements.txt` |
| liberty-parser 0.0.29, numpy 2.4.6 | the peer check |
| matplotlib 3.11.2 | the report plots (`python/plots.py`) |
| OpenSTA (`sta`) | the parse-speed benchmark only |
| `signoff` | the project's sign-off |

The program is built from these crates:

| Crate | Use |
|---|---|
| clap | the command line |
| rayon | the job pool's worker threads |
| signal-hook | SIGINT and SIGTERM set the job pool's stop flag |
| sha2 | cache keys |
| indicatif | the progress bar |
| serde, toml | `imdel.toml`, the grid and the driver-shape files |
| thiserror | error types |
| rand, rand_chacha | the seeded draw of random paths |

`signoff` is a tool the project needs and does not build. It re-simulates the written libraries and compares them with the kit. Only its last line `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands on `signoff/pending`, the list of what is not built or not met yet.

## Commands

| Command | What it does |
|---|---|
| `imdel waveform` | measures the output edges of real gates of each flavour and writes the input shapes to `grids/driver.toml`, with `reports/waveform.md` and `reports/waveform_lvt.md` and the plot data beside them (`.csv`) |
| `imdel netlists` | writes `build/netlists/CELL.sp` for every cell, the derived low flavour included, and the resize record `build/netlists/resize.csv` |
| `imdel characterise [--corner NAME]` | writes the netlists as `imdel netlists` does, `build/lib/imdel_CORNER.lib` and its pin-charge figures `build/lib/imdel_CORNER.pins.md` |
| `imdel grid` | refines each cell's index grid and writes `grids/hd.toml` |
| `imdel step-rule` | compares the time-step rule with a 0.05 ps step on every cell and writes `reports/step_rule.md` |
| `imdel flavours [--lib FILE]` | checks that each flavour's netlists use only its two device models and that the low flavour is at least 5 % faster where drive decides, and writes `reports/flavours.md` |
| `imdel cost --cells ... [--trtol ...] [--restart-margin M]` | measures the model load, the CPU seconds of one table point, one deck at a time, and where the fine steps fall; with `--trtol` the same fine edges under truncation-error control alone, and with `--restart-margin` edges restarted from the state shortly before they move, each against the rule's whole edges |
| `imdel paths --no-noise [--lib FILE] [--baseline FILE]` | times 20 random paths of both flavours from a library and in ngspice and writes `reports/paths_no_noise.md` |
| `imdel simulate DECK... --values NAME...` | runs SPICE decks through the job pool and the cache, in the order given, and prints each deck's named values as tab-separated lines |
| `imdel lib show FILE` | parses a Liberty file and lists its cells |
| `imdel lib write IN -o OUT` | parses a Liberty file and writes it back |
| `imdel lib subset IN --cells NAME... -o OUT` | keeps the header and the cells that match the names or shell-style patterns |
| `imdel lib merge --header FILE CELLFILE... -o OUT` | puts the cells of per-cell files under one header |
| `imdel lib edit IN --set PATH=VALUE --delete PATH -o OUT` | sets or removes attributes and groups by path |
| `imdel lib tables FILE` | prints every table as one tab-separated record a line |
| `imdel lib diff A B` | prints the first differences by path, and exits 1 when the trees differ (2 on an error) |

`--jobs N` sets how many ngspice runs go at once (one a core by default). The runs go on a rayon thread pool of that many workers. Each worker takes the next deck in the order given, which puts the largest first, and runs one single-threaded ngspice in its own folder `build/runs/wN/`. Results come back in the order of the decks. They are cached under `build/cache/`, keyed by the deck text, the model files and their contents, and the ngspice version. A failed deck and its log are moved to `build/runs/failed/`, and nothing is cached for it. `imdel simulate` also puts a digest of every file that a deck's `.include` and `.lib` lines reach into the deck's text, so an edited include misses the cache. Paths inside such a deck are read from the worker's folder and must be given in full.

Ctrl-C (SIGINT) or SIGTERM stops a run within a second. The running ngspice processes are killed and their decks and logs are left in the workers' folders. Nothing more enters the cache, no library or report is written from the stopped work, and `imdel` exits with 130 (143 on SIGTERM) after a line such as `imdel: interrupted: 41 of 120 decks finished, 8 killed`. A rerun takes the finished decks from the cache.

The user guide is in `doc/`.

## Liberty files

The `liberty` crate parses with a grammar written in nom 8 (release 8.0.0, pinned in `Cargo.lock`). The `lib` commands read with it and write through its writer, which keeps every number and string as written and indents as the kit does. Outputs are written to a temporary file in the output folder and renamed, so a failed command leaves no partial file. The comments before the `library` group are carried over. A path such as `cell(sky130_fd_sc_hd__inv_*)/pin(A)/capacitance` names attributes and groups, and `imdel lib diff` prints its differences with paths of the same form. The user guide describes paths and the table records.

Two proofs run in `make test`. The round trip parses each of the 18 Liberty files in the kit's `sky130_fd_sc_hd/lib` folder, writes it under `build/roundtrip/` and reads it back to an equal tree. The folder is listed, so a missing or extra file fails the count. The peer check (`python/peer_check.py`) reads the same files with the Python package liberty-parser and compares every number of every table with `imdel lib tables`, as doubles, and both sides must list the same tables.

`bench/parse_speed.sh` times `imdel lib show` against OpenSTA's `read_liberty`, liberty-parser and the byte scanner that the nom grammar replaced (built from commit 6c18e93 into `build/scanner-target`), and writes `reports/parse_speed.md`. It is a benchmark and does not run in CI.

## Pin capacitance

`rise_capacitance` and `fall_capacitance` are the charge that the input takes from the start of its edge until the pin crosses 50 %, over half the swing. They are measured with the library's shaped edge at the arc's middle slew and middle load, and `capacitance` is their mean.

Pin capacitance has one absolute bound for the class, 0.25 fF, between that route and a second one. The second route drives the pin from a real inverter of the pin's flavour and drive, whose added load brings the edge at the pin within 10 % of the middle slew. That inverter is itself fed by a straight ramp that crosses the whole swing in 200 ps. The current into the pin is integrated until the pin crosses 50 %, and the result must lie within 0.25 fF of the shaped edge's charge at the slew that the inverter gave. This is shown on inv_1 A of each flavour at tt_025C_1v80 by `pin_charge_agrees_with_a_real_driver` and `low_flavour_pin_charge_agrees_with_a_real_driver`, and the user guide gives their figures. The other pins, with a driver sized to x8 pins, come with the supply grid and stand open under `plan:supplies/*` in `signoff/pending`.

The bound is stated for these conditions only. At other input slews, or from a driver that is itself fed by a slower or shaped edge, the charge to 50 % can differ from the library's figure by more than the bound, most on the rising edges of x8 pins. No test of the project measures this, and the design review lists it as case S2. A timing tool still uses the one figure at every slew.

## Source layout

| Crate | Contents |
|---|---|
| `crates/liberty` | the Liberty grammar, tree, writer, tables and the `lib` commands' edits |
| `crates/spice` | deck templates, the model part of the kit's section, the run cache and the job pool |
| `crates/characterise` | cells, flavours, decks, tables, grids and the written libraries; `stimulus` holds the driver shapes, and the waveform study sits above it |
| `crates/droop` | the random-path study (`imdel paths`) and its deck `decks/path.sp`, which the droop estimator will extend |
| `crates/imdel` | the command line |

`python/plots.py` draws the report figures from data that `imdel` writes (`reports/waveform.csv`), and `python/peer_check.py` is the peer check.
