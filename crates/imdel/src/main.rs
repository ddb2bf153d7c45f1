// IMDEL command line

use characterise::config::Corner;
use characterise::library;
use characterise::refine::refine;
use characterise::run::{characterise, Project};
use characterise::step_rule::{self, STEP_BOUND_PCT};
use clap::{Parser, Subcommand};
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::process::ExitCode;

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
    /// Refine each cell's index grid and write the grid file
    Grid,
    /// Compare the step rule with a 0.25 ps step and write the report
    StepRule {
        #[arg(long, default_value = "sky130_fd_sc_hd__nand2_8")]
        cell: String,
        #[arg(long, default_value = "reports/step_rule.md")]
        report: PathBuf,
    },
    /// Measure the CPU cost of one table point, one deck at a time
    Cost {
        #[arg(long, num_args = 1.., required = true)]
        cells: Vec<String>,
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
            trouble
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
            let pool = project.pool(cli.jobs)?;
            let corners = pick_corners(&project, &corner)?;
            characterise_corners(&project, &pool, &corners)
        }
        Command::Grid => {
            let project = Project::load(&cli.config)?;
            let pool = project.pool(cli.jobs)?;
            grid(&project, &pool)
        }
        Command::StepRule { cell, report } => {
            let project = Project::load(&cli.config)?;
            let pool = project.pool(cli.jobs)?;
            study(&project, &pool, &cell, &report)
        }
        Command::Cost { cells } => {
            let project = Project::load(&cli.config)?;
            cost(&project, &cells)
        }
    }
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
        let mut groups = Vec::new();
        for (cell, table) in cells.iter().zip(&tables) {
            let kit_group = project.kit.cell(&cell.kit.name)?;
            groups.push(library::cell_group(&mut header, kit_group, &cell.kit, cell.area, table)?);
            for (pin, (rise, fall)) in &table.capacitance {
                eprintln!("{} pin {pin}: rise_capacitance {:.5} pF, fall_capacitance {:.5} pF", cell.kit.name, rise, fall);
            }
        }
        let name = library::library_name(corner);
        let libraries = project.path(&project.config.paths.libraries);
        let path = libraries.join(format!("{name}.lib"));
        library::assemble(&path, &libraries.join("cells").join(&name), &header, &groups, "imdel characterise")?;
        eprintln!("wrote {}", path.display());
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

fn study(project: &Project, pool: &spice::Pool, cell_name: &str, report: &Path) -> Result<()> {
    let cell = project.cell(cell_name)?;
    let corner = project.config.corners.first().ok_or("no corner")?;
    let rows = step_rule::study(project, pool, &cell, corner)?;
    let worst = step_rule::worst(&rows)?;
    let step = &project.config.step;

    let mut text = String::new();
    text.push_str("# Step rule\n\n");
    text.push_str("Generated by `imdel step-rule` (crates/imdel), which writes this file.\n\n");
    text.push_str(&format!(
        "Each point's largest time step is the input ramp (slew / 0.6) divided by {}, and never more than {} ps. \
         After each edge the point waits the ramp plus {} ns times the load over the cell's largest load, and at least {} ps. \
         The deck checks that the output has settled within 2 % of the rail before the second edge and at the end, so a window that is too short fails the point.\n\n",
        step.ramp_divisions, step.max_step_ps, step.settle_ns, step.settle_floor_ps
    ));
    text.push_str(&format!(
        "The study runs `{cell_name}` at {} with the rule and with a {} ps step, at every slew of its index from the fastest to the slowest and at its smallest, middle and largest loads, on every arc. \
         The rule passes when no delay or slew moves by more than {STEP_BOUND_PCT} %.\n\n",
        corner.name,
        step_rule::REFERENCE_STEP * 1e3
    ));
    text.push_str(&format!("Command: `imdel step-rule --cell {cell_name}` at commit {}, with {}.\n\n", commit(), pool.version()));
    text.push_str("| pin | slew (ns) | load (pF) | table | rule step (ps) | 0.25 ps step (ps) | rule (ps) | change (%) |\n");
    text.push_str("|---|---|---|---|---|---|---|---|\n");
    for row in &rows {
        text.push_str(&format!(
            "| {} | {:.4} | {:.5} | {} | {:.3} | {:.3} | {:.3} | {:.3} |\n",
            row.pin,
            row.slew,
            row.load,
            row.kind.liberty(),
            row.rule_step * 1e3,
            row.reference * 1e3,
            row.rule * 1e3,
            row.change_pct()
        ));
    }
    let passed = worst.change_pct() <= STEP_BOUND_PCT;
    text.push_str(&format!(
        "\nWorst change: {:.3} % ({} {} at {} ns, {} pF), against the {STEP_BOUND_PCT} % bound: {}.\n",
        worst.change_pct(),
        worst.pin,
        worst.kind.liberty(),
        worst.slew,
        worst.load,
        if passed { "met" } else { "missed" }
    ));
    std::fs::write(report, &text)?;
    eprintln!("wrote {}: worst change {:.3} %", report.display(), worst.change_pct());
    if !passed {
        return Err(format!("the step rule moves {} by {:.3} %, over {STEP_BOUND_PCT} %", worst.kind.liberty(), worst.change_pct()).into());
    }
    Ok(())
}

/// Time a deck that only loads the models and one with a 3 by 3 sample of
/// the first arc, one at a time and with no cache, and print the CPU seconds a point.
fn cost(project: &Project, names: &[String]) -> Result<()> {
    use characterise::deck::Point;
    let corner = project.config.corners.first().ok_or("no corner")?;
    let folder = project.path(Path::new("build/cost"));
    let _ = std::fs::remove_dir_all(&folder);
    let config = spice::PoolConfig { workers: 1, runs: folder.join("runs"), cache: folder.join("cache"), ngspice: "ngspice".into() };
    let pool = spice::Pool::new(config, project.models.clone())?;

    println!("| cell | model load (s) | points | CPU a point, both edges (s) |");
    println!("|---|---|---|---|");
    for name in names {
        let cell = project.cell(name)?;
        let setup = project.setup(&cell, corner)?;
        let pick = |axis: &[f64]| vec![axis[0], axis[axis.len() / 2], axis[axis.len() - 1]];
        let pin = &cell.kit.inputs[0];
        let mut points = Vec::new();
        for slew in pick(&cell.index.slews) {
            for load in pick(&cell.index.loads) {
                points.push(Point::new(pin, slew, load));
            }
        }
        let empty = setup.load_only(&format!("cost_{name}_load"))?;
        let full = setup.job(&format!("cost_{name}_points"), &points)?;

        let before = step_rule::children_cpu_seconds()?;
        pool.run("cost", std::slice::from_ref(&empty)).remove(0)?;
        let middle = step_rule::children_cpu_seconds()?;
        pool.run("cost", std::slice::from_ref(&full)).remove(0)?;
        let after = step_rule::children_cpu_seconds()?;

        let load = middle - before;
        let per_point = ((after - middle) - load) / points.len() as f64;
        println!("| {name} | {load:.2} | {} | {per_point:.3} |", points.len());
    }
    Ok(())
}

/// The checked-out commit, for reports that name their run.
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
