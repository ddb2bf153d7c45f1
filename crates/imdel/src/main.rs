// IMDEL command line

use characterise::config::Corner;
use characterise::library;
use characterise::refine::refine;
use characterise::run::{characterise, Project};
use characterise::step_rule::{self, STEP_BOUND_PCT, STEP_BOUND_PS};
use clap::{Parser, Subcommand};
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::process::ExitCode;
use std::sync::atomic::{AtomicUsize, Ordering};

/// The signal that stopped the job pool, or 0.
static CAUGHT: AtomicUsize = AtomicUsize::new(0);

#[derive(Parser)]
#[command(name = "imdel", about = "Liberty characterisation of sky130 hd cells in ngspice")]
struct Cli {
    /// Project set-up file
    #[arg(long, default_value = "imdel.toml", global = true)]
    config: PathBuf,

    /// ngspice runs at once (default: one a core)
    #[arg(long, global = true)]
    jobs: Option<usize>,

    #[command(subcommand)]
    command: Command,
}

#[derive(Subcommand)]
enum Command {
    /// Write the cell netlists the decks carry
    Netlists,
    /// Characterise every cell and write one library a corner
    Characterise {
        /// Corners to build (default: every corner of imdel.toml)
        #[arg(long)]
        corner: Vec<String>,
    },
    /// Measure real gate edges and write the driver shapes every deck drives
    Waveform,
    /// Refine each cell's index grid and write the grid file
    Grid,
    /// Compare the step rule with a finer reference step and write the report
    StepRule {
        /// Cells to study (default: every cell of imdel.toml)
        #[arg(long, num_args = 1..)]
        cells: Vec<String>,
        #[arg(long, default_value = "reports/step_rule.md")]
        report: PathBuf,
    },
    /// Time random paths from a library and in ngspice and write the errors
    Paths {
        /// Paths without supply noise; droop paths come with the droop step
        #[arg(long)]
        no_noise: bool,
        /// Library to time the paths with (default: lib/imdel_CORNER.lib of the first corner)
        #[arg(long)]
        lib: Option<PathBuf>,
        /// A second library whose summary stands beside the first's
        #[arg(long)]
        baseline: Option<PathBuf>,
        #[arg(long, default_value = "reports/paths_no_noise.md")]
        report: PathBuf,
    },
    /// Check the low flavour's devices and that it is faster where drive decides
    Flavours {
        /// Library to compare the flavours in (default: build/lib/imdel_CORNER.lib of the first corner)
        #[arg(long)]
        lib: Option<PathBuf>,
        #[arg(long, default_value = "reports/flavours.md")]
        report: PathBuf,
    },
    /// Measure the CPU cost of one table point, one deck at a time
    Cost {
        #[arg(long, num_args = 1.., required = true)]
        cells: Vec<String>,
        /// Also run each cell's fine edges with no fixed largest step, under
        /// ngspice's truncation-error control at these `trtol` values
        #[arg(long, num_args = 1..)]
        trtol: Vec<f64>,
        /// Restart slow fine edges this many output edges before they move,
        /// and compare them with the same edges run whole
        #[arg(long)]
        restart_margin: Option<f64>,
    },
    /// Run SPICE decks through the job pool and the cache and print the values they echo
    Simulate {
        /// Decks, taken in the order given; a file name is the deck's name in the run folders
        #[arg(required = true)]
        decks: Vec<PathBuf>,
        /// Names that every deck prints as `NAME = VALUE`
        #[arg(long, num_args = 1.., required = true)]
        values: Vec<String>,
    },
    /// Liberty files
    Lib {
        #[command(subcommand)]
        command: LibCommand,
    },
}

#[derive(Subcommand)]
enum LibCommand {
    /// Parse a file and list its cells
    Show { file: PathBuf },
    /// Parse a file and write it back
    Write {
        input: PathBuf,
        #[arg(short, long)]
        output: PathBuf,
    },
    /// Keep the header and the named cells (names or shell-style patterns)
    Subset {
        input: PathBuf,
        #[arg(long, num_args = 1.., required = true)]
        cells: Vec<String>,
        #[arg(short, long)]
        output: PathBuf,
    },
    /// Put the cells of per-cell files under one header
    Merge {
        #[arg(long)]
        header: PathBuf,
        #[arg(required = true)]
        cell_files: Vec<PathBuf>,
        #[arg(short, long)]
        output: PathBuf,
    },
    /// Set or remove attributes by path, such as cell(NAME)/pin(A)/capacitance (sets first, then deletes)
    Edit {
        input: PathBuf,
        /// PATH=VALUE; a string value keeps its quotes ('.../function="(!A)"')
        #[arg(long = "set", value_name = "PATH=VALUE")]
        sets: Vec<String>,
        #[arg(long = "delete", value_name = "PATH")]
        deletes: Vec<String>,
        #[arg(short, long)]
        output: PathBuf,
    },
    /// Print every table as one tab-separated record a line
    Tables { file: PathBuf },
    /// Print the first differences between two files; exit 1 when they differ
    Diff {
        left: PathBuf,
        right: PathBuf,
        /// Differences to print at most
        #[arg(long, default_value_t = 20)]
        limit: usize,
    },
}

fn main() -> ExitCode {
    let cli = Cli::parse();
    let trouble = match &cli.command {
        Command::Lib { command: LibCommand::Diff { .. } } => ExitCode::from(2),
        _ => ExitCode::FAILURE,
    };
    match run(cli) {
        Ok(code) => code,
        Err(error) => {
            eprintln!("imdel: {error}");
            match CAUGHT.load(Ordering::SeqCst) {
                0 => trouble,
                signal => ExitCode::from(128 + signal as u8),
            }
        }
    }
}

type Result<T> = std::result::Result<T, Box<dyn std::error::Error>>;

fn run(cli: Cli) -> Result<ExitCode> {
    if let Command::Lib { command } = cli.command {
        return lib(command);
    }
    run_project(cli).map(|()| ExitCode::SUCCESS)
}

fn run_project(cli: Cli) -> Result<()> {
    match cli.command {
        Command::Lib { .. } => unreachable!("handled by lib"),
        Command::Netlists => {
            let project = Project::load(&cli.config)?;
            project.write_netlists(&project.cells()?)?;
            Ok(())
        }
        Command::Characterise { corner } => {
            let project = Project::load(&cli.config)?;
            let pool = stop_on_signals(project.pool(cli.jobs)?)?;
            let corners = pick_corners(&project, &corner)?;
            characterise_corners(&project, &pool, &corners)
        }
        Command::Waveform => {
            let project = Project::load(&cli.config)?;
            let pool = stop_on_signals(project.pool(cli.jobs)?)?;
            waveform(&project, &pool)
        }
        Command::Grid => {
            let project = Project::load(&cli.config)?;
            let pool = stop_on_signals(project.pool(cli.jobs)?)?;
            grid(&project, &pool)
        }
        Command::StepRule { cells, report } => {
            let project = Project::load(&cli.config)?;
            let pool = stop_on_signals(project.pool(cli.jobs)?)?;
            study(&project, &pool, &cells, &report)
        }
        Command::Flavours { lib, report } => flavours(&cli.config, lib, &report),
        Command::Cost { cells, trtol, restart_margin } => {
            let project = Project::load(&cli.config)?;
            cost(&project, &cells, &trtol, restart_margin)
        }
        Command::Simulate { decks, values } => simulate(&cli.config, cli.jobs, &decks, &values),
        Command::Paths { no_noise, lib, baseline, report } => {
            if !no_noise {
                return Err("imdel paths runs only with --no-noise for now; droop paths come with the droop step".into());
            }
            let project = Project::load(&cli.config)?;
            let pool = stop_on_signals(project.pool(cli.jobs)?)?;
            paths_no_noise(&project, &pool, lib, baseline, &report)
        }
    }
}

/// Let SIGINT and SIGTERM stop the pool: its running ngspice processes are
/// killed, and the command fails with the count of finished decks.
fn stop_on_signals(pool: spice::Pool) -> Result<spice::Pool> {
    use signal_hook::consts::{SIGINT, SIGTERM};
    for signal in [SIGINT, SIGTERM] {
        signal_hook::flag::register(signal, pool.stop_flag())?;
        signal_hook::flag::register_usize(signal, &CAUGHT, signal as usize)?;
    }
    Ok(pool)
}

fn simulate(config_path: &Path, jobs: Option<usize>, decks: &[PathBuf], values: &[String]) -> Result<()> {
    use characterise::config::{expand, Config};
    let root = characterise::run::root(config_path);
    let config = Config::load(config_path)?;
    let models = spice::Models::load(&expand(&config.kit.models)?, &config.kit.section)?;
    let pool = stop_on_signals(spice::Pool::new(characterise::run::pool_config(&root, &config, jobs), models)?)?;

    // read the decks
    let mut names = std::collections::BTreeSet::new();
    let mut batch = Vec::new();
    for deck in decks {
        let name = deck.file_stem().map(|stem| stem.to_string_lossy().into_owned()).ok_or_else(|| format!("{}: no file name", deck.display()))?;
        if !names.insert(name.clone()) {
            return Err(format!("two decks are named {name}").into());
        }
        let text = std::fs::read_to_string(deck).map_err(|error| format!("{}: {error}", deck.display()))?;

        // key the run on the files the deck includes as well as its text
        let text = spice::with_include_digest(&text).map_err(|error| format!("{}: {error}", deck.display()))?;
        batch.push(spice::Job::new(&name, text, values.to_vec()));
    }

    // run them and print each value
    let mut failed = 0;
    for (job, result) in batch.iter().zip(pool.run("simulate", &batch)?) {
        match result {
            Ok(measurements) => {
                for name in values {
                    println!("{}\t{name}\t{:e}", job.name, measurements.get(name).expect("every expected value is read"));
                }
            }
            Err(error) => {
                eprintln!("imdel: {error}");
                failed += 1;
            }
        }
    }
    if failed > 0 {
        return Err(format!("{failed} of {} decks failed", batch.len()).into());
    }
    Ok(())
}

fn paths_no_noise(project: &Project, pool: &spice::Pool, lib: Option<PathBuf>, baseline: Option<PathBuf>, report: &Path) -> Result<()> {
    let command = command_line();
    let run = droop::paths::StudyRun { command: &command, commit: &commit(), lib, baseline, report };
    Ok(droop::paths::no_noise(project, pool, &run)?)
}

fn flavours(config_path: &Path, lib: Option<PathBuf>, report: &Path) -> Result<()> {
    use characterise::config::Config;
    use characterise::flavour_check::{self, SPEED_UP_LIMIT_PCT};
    let root = characterise::run::root(config_path);
    let config = Config::load(config_path)?;

    // find the library and the netlists
    let lib = match lib {
        Some(file) => file,
        None => {
            let corner = config.corners.first().ok_or("no corner")?;
            let file = root.join(&config.paths.libraries).join(format!("{}.lib", library::library_name(corner)));
            file.strip_prefix(".").map(Path::to_path_buf).unwrap_or(file)
        }
    };
    let netlists = root.join(&config.paths.netlists);
    let netlists = netlists.strip_prefix(".").map(Path::to_path_buf).unwrap_or(netlists);
    let cells = config.cells.names()?;
    eprintln!("checking {} netlists in {} and the flavours in {}", cells.len(), netlists.display(), lib.display());

    let mut check = flavour_check::check(&lib, &netlists, &cells, &config.cells.low);

    // take the listed misses from the pending list
    let pending = root.join("signoff/pending");
    let pending_text = std::fs::read_to_string(&pending).map_err(|error| format!("{}: {error}", pending.display()))?;
    flavour_check::apply_listed(&mut check, &flavour_check::listed_keys(&pending_text));
    for listed in &check.listed {
        println!("listed in signoff/pending: {listed}");
    }
    let report = root.join(report);
    if let Some(folder) = report.parent().filter(|folder| !folder.as_os_str().is_empty()) {
        std::fs::create_dir_all(folder)?;
    }
    std::fs::write(&report, flavour_check::report(&check, &commit()))?;
    eprintln!("wrote {}", report.display());

    // fail after the report is written
    if !check.passed() {
        for failure in &check.failures {
            println!("flavour check failure: {failure}");
        }
        return Err(format!("flavour check failed {} times; see the lines above and {}", check.failures.len(), report.display()).into());
    }
    if let Some((comparison, point)) = flavour_check::worst(&check.comparisons) {
        eprintln!(
            "{} arcs and edges compared, smallest speed-up {:.2} % ({} {} {}), at least {SPEED_UP_LIMIT_PCT} % needed",
            check.comparisons.len(),
            point.speed_up().unwrap_or(f64::NAN) * 100.0,
            comparison.low_cell,
            comparison.pin,
            comparison.table
        );
    }
    Ok(())
}

fn pick_corners(project: &Project, names: &[String]) -> Result<Vec<Corner>> {
    if names.is_empty() {
        return Ok(project.config.corners.clone());
    }
    names.iter().map(|name| Ok(project.config.corner(name)?.clone())).collect()
}

fn characterise_corners(project: &Project, pool: &spice::Pool, corners: &[Corner]) -> Result<()> {
    let cells = project.cells()?;
    project.write_netlists(&cells)?;
    eprintln!("{} cells, {} workers, {}", cells.len(), pool.workers(), pool.version());
    for corner in corners {
        let tables = characterise(project, pool, &cells, corner)?;
        let mut header = library::header(&project.kit.header, corner)?;
        let slews: Vec<f64> = cells.iter().flat_map(|cell| [cell.index.slews[0], *cell.index.slews.last().expect("a slew index")]).collect();
        let tabled = [slews.iter().copied().fold(f64::INFINITY, f64::min), slews.iter().copied().fold(f64::NEG_INFINITY, f64::max)];
        let shapes = project.driver_shapes()?;
        let low_shapes = match &shapes.low {
            Some(low) => Some(low.for_supply(corner.vdd)?),
            None => None,
        };
        library::driver_waveforms(&mut header, shapes.high.for_supply(corner.vdd)?, low_shapes, &tabled, project.kit.thresholds.slew_derate)?;
        let mut groups = Vec::new();
        let mut pins = String::new();
        for (cell, table) in cells.iter().zip(&tables) {
            let kit_group = project.kit.cell(&cell.source)?;
            let waveforms = library::waveform_names(cell.flavour, shapes.low.is_some());
            groups.push(library::cell_group(&mut header, kit_group, &cell.kit, cell.area, table, waveforms)?);
            for (pin, (rise, fall)) in &table.capacitance {
                let (settled_rise, settled_fall) = table.settled_capacitance[pin];
                eprintln!("{} pin {pin}: rise_capacitance {:.5} pF, fall_capacitance {:.5} pF", cell.kit.name, rise, fall);
                pins.push_str(&format!(
                    "| {} | {pin} | {:.3} | {:.3} | {:.3} | {:.3} |\n",
                    cell.kit.name,
                    rise * 1e3,
                    fall * 1e3,
                    settled_rise * 1e3,
                    settled_fall * 1e3
                ));
            }
        }
        let name = library::library_name(corner);
        let libraries = project.path(&project.config.paths.libraries);
        let path = libraries.join(format!("{name}.lib"));
        library::assemble(&path, &libraries.join("cells").join(&name), &header, &groups, "imdel characterise")?;
        eprintln!("wrote {}", path.display());

        let report = libraries.join(format!("{name}.pins.md"));
        let text = format!(
            "# Pin capacitance at {}\n\nGenerated by `imdel characterise` at commit {}. Each pin is driven with the shaped edge at the middle slew and load of its arc. \
             The library's value is the charge from the start of the edge until the pin crosses 50 %, over half the swing. \
             The settled figure is the whole edge's charge over the swing, with the Miller charge that arrives after the 50 % crossing, and is not written in the library.\n\n\
             | cell | pin | rise (fF) | fall (fF) | settled rise (fF) | settled fall (fF) |\n|---|---|---|---|---|---|\n{pins}",
            corner.name,
            commit()
        );
        std::fs::write(&report, text)?;
        eprintln!("wrote {}", report.display());
    }
    Ok(())
}

fn waveform(project: &Project, pool: &spice::Pool) -> Result<()> {
    use characterise::flavour::Flavour;
    use characterise::stimulus::DriverShapes;
    use characterise::waveform;
    let settings = &project.config.waveform;
    eprintln!("{} workers, {}", pool.workers(), pool.version());
    let run = format!("commit {}, {}", commit(), pool.version());

    // measure each flavour
    let high = waveform::study(project, pool, settings, Flavour::High)?;
    let low = if project.config.cells.low.is_empty() { None } else { Some(waveform::study(project, pool, settings, Flavour::Low)?) };
    let choice = match &low {
        Some(low) => Some(waveform::choose_flavour(&high.chosen, &low.by_supply, &low.chosen, settings.tail_limit)?),
        None => None,
    };
    let shapes = DriverShapes { high: high.chosen.clone(), low: choice.as_ref().and_then(|(own, _)| own.clone()) };

    // write the shapes
    let path = project.path(&settings.shapes);
    let first_line = format!(
        "# Generated by `imdel waveform` at {run}: the median output edge of real gates, a model input like the index grids."
    );
    let text = shapes.to_toml(&first_line);
    DriverShapes::parse(&text).map_err(|error| format!("the shapes as written do not read back: {error}"))?;
    std::fs::write(&path, text)?;
    eprintln!("wrote {}", path.display());

    // write a report and the plot's data for each flavour
    let mut studies = vec![(&high, "reports/waveform.md", None)];
    if let (Some(low), Some((own, differences))) = (&low, &choice) {
        studies.push((low, "reports/waveform_lvt.md", Some((own, differences.as_slice()))));
    }
    for (study, report, against_high) in studies {
        let report = project.path(Path::new(report));
        std::fs::write(&report, waveform::report(study, &run, against_high))?;
        let lines = study.chosen.labelled("");
        let data = report.with_extension("csv");
        std::fs::write(&data, waveform::plot_data(&lines))?;
        eprintln!("wrote {} and {}", report.display(), data.display());
        for (name, shape) in &lines {
            eprintln!("{} {name}: head {:.3}, tail {:.3} of the slew", study.flavour.word(), shape.head(), shape.tail());
        }
    }
    if let Some((own, differences)) = &choice {
        for difference in differences {
            eprintln!("low against high at {} V: tails {:+.3} (rise), {:+.3} (fall)", difference.supply, difference.rise, difference.fall);
        }
        eprintln!("the low flavour {}", if own.is_some() { "carries its own shapes" } else { "shares the high shapes" });
    }
    Ok(())
}

fn grid(project: &Project, pool: &spice::Pool) -> Result<()> {
    let cells = project.kit_cells()?;
    let corners: Vec<&Corner> = project.config.corners.iter().collect();
    let settings = &project.config.grid;
    let refined = refine(project, pool, &cells, &corners, settings)?;

    let path = project.path(&settings.file);
    let corner_names: Vec<&str> = corners.iter().map(|c| c.name.as_str()).collect();
    let header = format!(
        "# Generated by `imdel grid` from imdel.toml at {}; bound {} % or {} ps at every interval midpoint, at most {} splits and {} points an axis.\n",
        corner_names.join(", "),
        settings.bound_pct,
        settings.bound_ps,
        settings.rounds,
        settings.max_points
    );
    let mut grids = BTreeMap::new();
    for (name, result) in &refined {
        grids.insert(name.clone(), (result.index.clone(), result.rounds, result.misses.clone()));
        eprintln!(
            "{name}: {} slews, {} loads, {} splitting rounds, worst midpoint {:.2} of the bound, {} misses left",
            result.index.slews.len(),
            result.index.loads.len(),
            result.rounds,
            result.worst_ratio,
            result.misses.len()
        );
    }
    characterise::grid::write_grids(&path, &header, &grids)?;
    eprintln!("wrote {}", path.display());

    let mut text = String::from("# Grid refinement\n\n");
    text.push_str(&format!(
        "Generated by `imdel grid` at commit {}, which writes this file and `{}`. Each pass simulates every interval midpoint of every table at {} and compares it with interpolation of its grid neighbours. \
         The target is {} % or {} ps, whichever is larger, and refinement stops after {} splitting passes or at {} points an axis. \
         The worst midpoint is given as a multiple of that target, so 4.0 is the 5 % or 2 ps bound of sign-off.\n\n",
        commit(),
        settings.file.display(),
        corner_names.join(", "),
        settings.bound_pct,
        settings.bound_ps,
        settings.rounds,
        settings.max_points
    ));
    text.push_str("| cell | slews | loads | splitting passes | worst midpoint (of the target) | midpoints over the target |\n|---|---|---|---|---|---|\n");
    for (name, result) in &refined {
        text.push_str(&format!(
            "| {name} | {} | {} | {} | {:.2} | {} |\n",
            result.index.slews.len(),
            result.index.loads.len(),
            result.rounds,
            result.worst_ratio,
            result.misses.len()
        ));
    }
    text.push_str("\nThe midpoints still over the target are listed by name in the grid file.\n");
    let report = project.path(Path::new("reports/grid.md"));
    std::fs::write(&report, text)?;
    eprintln!("wrote {}", report.display());
    Ok(())
}

fn study(project: &Project, pool: &spice::Pool, names: &[String], report: &Path) -> Result<()> {
    let cells = if names.is_empty() { project.cells()? } else { names.iter().map(|name| project.cell(name)).collect::<std::result::Result<_, _>>()? };
    let corner = project.config.corners.first().ok_or("no corner")?;
    let rows = step_rule::study(project, pool, &cells, corner)?;
    let worst = step_rule::worst(&rows)?;
    let step = &project.config.step;
    let bound = format!("{STEP_BOUND_PCT} % or {STEP_BOUND_PS} ps, whichever is larger");
    // the input edge's length as the first cell's flavour drives it
    let flavour = cells.first().map(|cell| cell.flavour).ok_or("no cell to study")?;
    let shapes = project.shapes(flavour, corner.vdd)?;

    let mut text = String::new();
    text.push_str("# Step rule\n\n");
    text.push_str("Generated by `imdel step-rule` (crates/imdel), which writes this file.\n\n");
    text.push_str(&format!(
        "Each edge of a point is its own transient from a settled DC state, run twice, on the cell's subcircuit with its parallel devices merged (one instance line with `m=` for each set of like devices between the same nodes). \
         The coarse pass starts the input edge after {} ps and lets ngspice choose its steps within a {}th of the window, which is the shaped input edge from rail to rail ({:.2} slews rising and {:.2} falling) plus {} ns times the load over the cell's largest load, and at least {} ps. \
         It measures the delay, the output's 20 to 80 % time and the time at which the output comes within {} % of its final rail. \
         The fine pass starts its input edge after {} of its largest steps, or after the coarse lead where that is shorter, and stops {} output edges (20 to 80 % times) after the settling time, and the edge that measures the pin charge never before the input edge ends. Its largest step is the output's 20 to 80 % time over {}. \
         Where the delay is under {} of that time, the step is also kept below max(|delay|, {} ps) over {}, and no step is under {} ps. \
         The deck checks that the output has settled within 2 % of the rail at the end of the fine pass. \
         Both passes run with ngspice's relative tolerance `reltol` at {}. At ngspice's default of 1e-3 the waveform carries an error that shrinks only in proportion to the step: the near-zero delay of nor2_8 in `tests/cases/characterise/nor2_8_reltol.sp` moves by 0.016 ps from a 0.1 ps to a 0.05 ps step and by 0.008 ps from 0.05 to 0.025 ps, and at 1e-4 by 0.001 ps from 0.1 to 0.05 ps.\n\n",
        step.lead_ps,
        step.coarse_divisions,
        shapes.rise.duration(1.0),
        shapes.fall.duration(1.0),
        step.settle_ns,
        step.settle_floor_ps,
        step.settle_level_pct,
        step.fine_lead_steps,
        step.settle_margin,
        step.edge_divisions,
        step.near_zero_share,
        step.near_zero_floor_ps,
        step.near_zero_divisions,
        step.min_step_ps,
        step.reltol
    ));
    text.push_str(&format!(
        "The study runs every cell at {} with the rule and with a {} ps largest step, at the fastest, middle and slowest slews of its index and at its smallest, middle and largest loads, on every arc. \
         It adds one point whose delay is near zero: among the slowest slew at the three smallest loads and the midpoints between them, on the first arc, the point whose coarse delay is the smallest share of its output edge (marked 0 below). \
         A value passes within {bound}.\n\n",
        corner.name,
        step_rule::REFERENCE_STEP * 1e3
    ));
    let command = command_line();
    text.push_str(&format!("Command: `{command}` at commit {}, with {}.\n\n", commit(), pool.version()));

    text.push_str("| cell | values | rule steps (ps) | worst change (ps) | worst change (%) | of the bound | result |\n|---|---|---|---|---|---|---|\n");
    for cell in &cells {
        let cell_rows: Vec<step_rule::StudyRow> = rows.iter().filter(|row| row.cell == cell.kit.name).cloned().collect();
        let cell_worst = step_rule::worst(&cell_rows)?;
        let smallest = cell_rows.iter().map(|row| row.rule_step).fold(f64::INFINITY, f64::min);
        let largest = cell_rows.iter().map(|row| row.rule_step).fold(0.0, f64::max);
        text.push_str(&format!(
            "| {} | {} | {:.3} to {:.3} | {:.4} | {:.3} | {:.2} | {} |\n",
            cell.kit.name,
            cell_rows.len(),
            smallest * 1e3,
            largest * 1e3,
            cell_worst.change_ps(),
            cell_worst.change_pct(),
            cell_worst.ratio(),
            if cell_worst.ratio() <= 1.0 { "met" } else { "missed" }
        ));
    }

    text.push_str("\n| cell | pin | slew (ns) | load (pF) | table | rule step (ps) | reference (ps) | rule (ps) | change (ps) | change (%) |\n");
    text.push_str("|---|---|---|---|---|---|---|---|---|---|\n");
    for row in &rows {
        text.push_str(&format!(
            "| {} | {}{} | {:.4} | {:.5} | {} | {:.3} | {:.3} | {:.3} | {:.4} | {:.3} |\n",
            row.cell.trim_start_matches("sky130_fd_sc_hd__"),
            row.pin,
            if row.near_zero { " 0" } else { "" },
            row.slew,
            row.load,
            row.kind.liberty(),
            row.rule_step * 1e3,
            row.reference * 1e3,
            row.rule * 1e3,
            row.change_ps(),
            row.change_pct()
        ));
    }
    let passed = worst.ratio() <= 1.0;
    text.push_str(&format!(
        "\nWorst change: {:.4} ps, {:.3} % ({} {} {} at {} ns, {} pF), {:.2} of the bound of {bound}: {}.\n",
        worst.change_ps(),
        worst.change_pct(),
        worst.cell,
        worst.pin,
        worst.kind.liberty(),
        worst.slew,
        worst.load,
        worst.ratio(),
        if passed { "met" } else { "missed" }
    ));
    std::fs::write(report, &text)?;
    eprintln!("wrote {}: worst change {:.2} of the bound", report.display(), worst.ratio());
    if !passed {
        return Err(format!("the step rule moves {} {} by {:.4} ps, over {bound}", worst.cell, worst.kind.liberty(), worst.change_ps()).into());
    }
    Ok(())
}

/// Time a deck that only loads the models, then a 3 by 3 sample of the first
/// arc in one coarse and one fine deck, one run at a time and with no cache,
/// and print the CPU seconds a point without the model loads.
fn cost(project: &Project, names: &[String], trtols: &[f64], restart_margin: Option<f64>) -> Result<()> {
    use characterise::deck::{fine_timing, Edge, Pass, Point, Timing};
    use characterise::step_rule;
    let corner = project.config.corners.first().ok_or("no corner")?;
    let step = characterise::config::StepSettings { restart_margin, ..project.config.step.clone() };
    step.check()?;
    let folder = project.path(Path::new("build/cost"));
    let _ = std::fs::remove_dir_all(&folder);
    let config = spice::PoolConfig { workers: 1, runs: folder.join("runs"), cache: folder.join("cache"), ngspice: "ngspice".into() };
    let pool = stop_on_signals(spice::Pool::new(config, project.models.clone())?)?;
    let decks = folder.join("decks");
    std::fs::create_dir_all(&decks)?;
    let run = |job: &spice::Job| -> Result<(spice::Measurements, f64)> {
        // keep the deck for a look at what was timed
        std::fs::write(decks.join(format!("{}.sp", job.name)), &job.deck)?;
        let before = step_rule::children_cpu_seconds()?;
        let values = pool.run("cost", std::slice::from_ref(job))?.remove(0)?;
        Ok((values, step_rule::children_cpu_seconds()? - before))
    };

    println!("| cell | model load (s) | points | coarse pass a point (s) | fine pass a point (s) | CPU a point, both edges (s) | fine steps an edge | before the output leaves 1 % | across | after it is within 1 % | edges restarted | largest change against no restart, of the step bound |");
    println!("|---|---|---|---|---|---|---|---|---|---|---|---|");
    let mut truncation = Vec::new();
    for name in names {
        let cell = project.cell(name)?;
        let mut setup = project.setup(&cell, corner)?;
        setup.count_steps = true;
        let pick = |axis: &[f64]| vec![axis[0], axis[axis.len() / 2], axis[axis.len() - 1]];
        let pin = &cell.kit.inputs[0];
        let mut edges: Vec<Edge> = Vec::new();
        for slew in pick(&cell.index.slews) {
            for load in pick(&cell.index.loads) {
                edges.extend(Point::new(pin, slew, load).edges());
            }
        }
        let points = edges.len() / 2;

        let (_, load) = run(&setup.load_only(&format!("cost_{name}_load"))?)?;
        let coarse_edges: Vec<(Edge, Timing)> = edges.iter().map(|edge| (edge.clone(), setup.coarse_timing(edge))).collect();
        let coarse_job = setup.job(&format!("cost_{name}_coarse"), Pass::Coarse, &coarse_edges)?;
        let (values, coarse_cpu) = run(&coarse_job)?;
        let mut fine_edges = Vec::new();
        for (index, (edge, timing)) in coarse_edges.iter().enumerate() {
            let coarse = setup.read_coarse(&coarse_job, index, edge, timing, &values)?;
            let crossing = setup.input_crossing(edge);
            fine_edges.push((edge.clone(), fine_timing(&step, timing, &coarse, edge.charge, None, crossing)));
        }
        let fine_job = setup.job(&format!("cost_{name}_fine"), Pass::Fine, &fine_edges)?;
        let (values, fine_cpu) = run(&fine_job)?;
        // the same edges from DC without a restart, to compare
        let whole_edges: Vec<(Edge, Timing)> =
            fine_edges.iter().map(|(edge, timing)| (edge.clone(), Timing { restart: None, ..*timing })).collect();
        let whole_job = setup.job(&format!("cost_{name}_whole"), Pass::Fine, &whole_edges)?;
        let (whole_values, _) = run(&whole_job)?;
        let mut split = [0.0; 3];
        let mut restarted = 0;
        let mut worst = 0.0_f64;
        for (index, (edge, timing)) in fine_edges.iter().enumerate() {
            let restart = setup.read_fine(&fine_job, index, edge, timing, &values)?;
            let whole = setup.read_fine(&whole_job, index, edge, &whole_edges[index].1, &whole_values)?;
            for (value, reference) in [(restart.delay, whole.delay), (restart.transition, whole.transition)] {
                let ratio = step_rule::bound_share(value, reference);
                if ratio > 0.5 {
                    eprintln!(
                        "{name}: e{index} ({} {} at {} ns, {} pF, restart {:?}): {:.4} ps against {:.4} ps without a restart, {ratio:.2} of the step bound",
                        edge.pin,
                        edge.input.word(),
                        edge.slew,
                        edge.load,
                        timing.restart,
                        value * 1e3,
                        reference * 1e3
                    );
                }
                worst = worst.max(ratio);
            }
            let count = |suffix: &str| -> Result<f64> {
                let key = format!("e{index}_{suffix}");
                values.get(&key).ok_or_else(|| format!("{}: no step count {key}", fine_job.name).into())
            };
            let (all, before, after) = (count("points")?, count("before")?, count("after")?);
            // the run to a restart counts with the steps before the output moves
            let bridge = if timing.restart.is_some() {
                restarted += 1;
                count("bridge")?
            } else {
                0.0
            };
            split[0] += before + bridge;
            split[1] += all - before - after;
            split[2] += after;
        }
        // the whole edges again with the largest step lifted to each edge's
        // window, so that only ngspice's truncation-error control sets the step
        for trtol in trtols {
            if !(*trtol > 0.0 && trtol.is_finite()) {
                return Err(format!("trtol must be above 0, not {trtol}").into());
            }
            let mut job = whole_job.clone();
            job.name = format!("cost_{name}_trtol{trtol}");
            job.deck = truncation_deck(&whole_job.deck, *trtol)?;
            let (lifted, _) = run(&job)?;
            let mut worst = 0.0_f64;
            let mut steps = 0.0;
            for (index, (edge, timing)) in whole_edges.iter().enumerate() {
                let values = setup.read_fine(&job, index, edge, timing, &lifted)?;
                let whole = setup.read_fine(&whole_job, index, edge, timing, &whole_values)?;
                for (value, reference) in [(values.delay, whole.delay), (values.transition, whole.transition)] {
                    worst = worst.max(step_rule::bound_share(value, reference));
                }
                steps += lifted.get(&format!("e{index}_points")).ok_or_else(|| format!("{}: no step count e{index}_points", job.name))?;
            }
            truncation.push(format!("| {name} | {trtol} | {:.0} | {worst:.3} |", steps / whole_edges.len() as f64));
        }

        let edges_run = fine_edges.len() as f64;
        let all: f64 = split.iter().sum();
        let share = |part: f64| format!("{:.0} ({:.0} %)", part / edges_run, 100.0 * part / all);

        let coarse_point = (coarse_cpu - load) / points as f64;
        let fine_point = (fine_cpu - load) / points as f64;
        println!(
            "| {name} | {load:.2} | {points} | {coarse_point:.4} | {fine_point:.4} | {:.4} | {:.0} | {} | {} | {} | {restarted} of {} | {worst:.3} |",
            coarse_point + fine_point,
            all / edges_run,
            share(split[0]),
            share(split[1]),
            share(split[2]),
            fine_edges.len()
        );
    }
    if !truncation.is_empty() {
        println!();
        println!("| cell | trtol | fine steps an edge, no fixed largest step | largest change against the rule's whole edges, of the step bound |");
        println!("|---|---|---|---|");
        for row in truncation {
            println!("{row}");
        }
    }
    Ok(())
}

/// A fine deck with every transient's largest step lifted to its stop time
/// and ngspice's `trtol` set, for measuring truncation-error control alone.
fn truncation_deck(deck: &str, trtol: f64) -> Result<String> {
    let mut lines = Vec::new();
    let (mut options, mut transients) = (0, 0);
    for line in deck.lines() {
        let words: Vec<&str> = line.split_whitespace().collect();
        if words.first() == Some(&".option") {
            options += 1;
            lines.push(format!("{line} trtol={trtol}"));
        } else if words.first() == Some(&"tran") {
            let [_, step, stop, start, _] = words.as_slice() else {
                return Err(format!("unexpected transient line {line:?}").into());
            };
            transients += 1;
            lines.push(format!("tran {step} {stop} {start} {stop}"));
        } else {
            lines.push(line.to_string());
        }
    }
    if options != 1 || transients == 0 {
        return Err(format!("a fine deck needs one .option line and a transient, not {options} and {transients}").into());
    }
    Ok(lines.join("\n") + "\n")
}

/// The checked-out commit, for reports that name their run.
/// The command as typed, for a report's first lines.
fn command_line() -> String {
    std::iter::once("imdel".to_string()).chain(std::env::args().skip(1)).collect::<Vec<_>>().join(" ")
}

fn commit() -> String {
    std::process::Command::new("git")
        .args(["rev-parse", "--short", "HEAD"])
        .output()
        .ok()
        .filter(|out| out.status.success())
        .map(|out| String::from_utf8_lossy(&out.stdout).trim().to_string())
        .unwrap_or_else(|| "unknown".into())
}

fn show(file: &Path) -> Result<()> {
    let library = liberty::parse_file(file)?;
    println!("library {}", library.name());
    for cell in library.groups("cell") {
        let pins: Vec<&str> = cell.groups("pin").map(|pin| pin.name()).collect();
        let timings: usize = cell.groups("pin").map(|pin| pin.groups("timing").count()).sum();
        println!("  cell {} pins {} timing groups {}", cell.name(), pins.join(","), timings);
    }
    // The process ends next: leave the tree's memory to the system rather
    // than free it node by node
    std::mem::forget(library);
    Ok(())
}

fn lib(command: LibCommand) -> Result<ExitCode> {
    match command {
        LibCommand::Show { file } => show(&file)?,
        LibCommand::Write { input, output } => {
            let source = liberty::read_source(&input)?;
            save(&output, &source.preamble, &source.library)?;
        }
        LibCommand::Subset { input, cells, output } => {
            let source = liberty::read_source(&input)?;
            let kept = liberty::subset(&source.library, &cells)?;
            eprintln!("kept {} of {} cells", kept.groups("cell").count(), source.library.groups("cell").count());
            save(&output, &source.preamble, &kept)?;
        }
        LibCommand::Merge { header, cell_files, output } => {
            let header = liberty::read_source(&header)?;
            let mut sources = Vec::new();
            for path in &cell_files {
                let source = liberty::read_source(path)?;
                sources.push((path.display().to_string(), source.library));
            }
            let merged = liberty::merge(&header.library, &sources)?;
            eprintln!("{} cells from {} files under the header of {}", merged.groups("cell").count(), cell_files.len(), merged.name());
            save(&output, &header.preamble, &merged)?;
        }
        LibCommand::Edit { input, sets, deletes, output } => {
            if sets.is_empty() && deletes.is_empty() {
                return Err("edit needs at least one --set or --delete".into());
            }
            let mut source = liberty::read_source(&input)?;
            for assignment in &sets {
                let (path, value) = split_assignment(assignment)?;
                let count = liberty::set(&mut source.library, &path.parse()?, &liberty::parse_value(value)?)?;
                eprintln!("{path}: {} replaced, {} added", count.replaced, count.added);
            }
            for path in &deletes {
                let count = liberty::delete(&mut source.library, &path.parse()?)?;
                eprintln!("{path}: {} removed", count.removed);
            }
            save(&output, &source.preamble, &source.library)?;
        }
        LibCommand::Tables { file } => {
            use std::io::Write;
            let library = liberty::parse_file(&file)?;
            let records = liberty::table_records(&library).map_err(|error| format!("{}: {error}", file.display()))?;
            let stdout = std::io::stdout();
            let mut out = std::io::BufWriter::new(stdout.lock());
            for record in &records {
                writeln!(out, "{record}")?;
            }
            out.flush()?;
            eprintln!("{}: {} tables", file.display(), records.len());
        }
        LibCommand::Diff { left, right, limit } => {
            let a = liberty::parse_file(&left)?;
            let b = liberty::parse_file(&right)?;
            let differences = liberty::diff(&a, &b, limit.max(1));
            if differences.is_empty() {
                return Ok(ExitCode::SUCCESS);
            }
            println!("--- {}\n+++ {}", left.display(), right.display());
            for difference in &differences {
                println!("{difference}");
            }
            if differences.len() >= limit.max(1) {
                println!("(stopped after {} differences)", differences.len());
            }
            return Ok(ExitCode::from(1));
        }
    }
    Ok(ExitCode::SUCCESS)
}

/// `PATH=VALUE`, split at the first `=` outside brackets, since filters
/// such as `timing()[related_pin=A]` hold one too.
fn split_assignment(text: &str) -> Result<(&str, &str)> {
    let mut depth = 0i32;
    for (offset, character) in text.char_indices() {
        match character {
            '(' | '[' => depth += 1,
            ')' | ']' => depth -= 1,
            '=' if depth == 0 => return Ok((&text[..offset], &text[offset + 1..])),
            _ => {}
        }
    }
    Err(format!("--set {text}: expected PATH=VALUE").into())
}

fn save(path: &Path, preamble: &str, library: &liberty::Group) -> Result<()> {
    liberty::write_file(path, preamble, library)?;
    eprintln!("wrote {}", path.display());
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::truncation_deck;

    #[test]
    fn truncation_deck_lifts_every_largest_step_to_its_stop() {
        let deck = "* deck\n.option nopage reltol=0.0001\n.control\ntran 0.001000n 0.300000n 0 0.001000n\nmeas tran x find v(y) at=0.2n\ntran 0.002000n 0.500000n 0 0.002000n\n.endc\n";
        let lifted = truncation_deck(deck, 1.0).unwrap();
        assert!(lifted.contains(".option nopage reltol=0.0001 trtol=1\n"), "{lifted}");
        assert!(lifted.contains("tran 0.001000n 0.300000n 0 0.300000n\n") && lifted.contains("tran 0.002000n 0.500000n 0 0.500000n\n"), "{lifted}");
        assert!(lifted.contains("meas tran x find v(y) at=0.2n\n"));
        // a transient line of another form, no option line or no transient fails
        assert!(truncation_deck(&deck.replace("tran 0.001000n 0.300000n 0 0.001000n", "tran 0.001000n 0.300000n"), 1.0).is_err());
        assert!(truncation_deck(&deck.replace(".option nopage reltol=0.0001\n", ""), 1.0).is_err());
        assert!(truncation_deck("* deck\n.option nopage\n", 1.0).is_err());
    }
}
