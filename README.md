# IMDEL

IMDEL characterises sky130 hd standard cells in ngspice and writes NLDM Liberty libraries that OpenSTA and Yosys read. Every table in a written library comes from the project's own ngspice runs on the kit's netlists and device models. The kit's shipped Liberty is read only for its header conventions and index grids.

```sh
make
make test
```

`make` builds the `imdel` program, characterises every cell of `imdel.toml` at every corner, and copies the libraries into `lib/`. `make test` builds, runs `cargo test`, rebuilds the library from an empty cache, prints `signoff/pending`, and runs `signoff run signoff/imdel.toml` whole. It fails when any of these fails.

## What you need

| Tool | Use |
|---|---|
| Rust (cargo) | the `imdel` program and its tests |
| ngspice 45 | every simulation, one thread a run |
| sky130A under `$PDK_ROOT` | the cells' SPICE, LEF and Liberty header, and `libs.tech/combined/sky130.lib.spice` |
| `signoff` | the project's sign-off |

`signoff` is a tool the project needs and does not build. It re-simulates the written libraries and compares them with the kit. Only its last line `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands on `signoff/pending`, the list of what is not built or not met yet.

## Commands

| Command | What it does |
|---|---|
| `imdel characterise [--corner NAME]` | writes `build/netlists/CELL.sp` and `build/lib/imdel_CORNER.lib` |
| `imdel grid` | refines each cell's index grid and writes `grids/hd.toml` |
| `imdel step-rule` | compares the time-step rule with a 0.25 ps step on nand2_8 and writes `reports/step_rule.md` |
| `imdel cost --cells ...` | measures the CPU seconds of one table point, one deck at a time |
| `imdel lib show FILE` | parses a Liberty file and lists its cells |

`--jobs N` sets how many ngspice runs go at once (one a core by default). Results are cached under `build/cache/`, keyed by the deck text, the model files and their contents, and the ngspice version.

The user guide is in `doc/`.
