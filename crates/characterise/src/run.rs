// Characterisation runs

use crate::config::{expand, Config, Corner};
use crate::deck::{cut_decks, fine_timing, CellSetup, Coarse, Decks, Edge, Measured, Pass, Point, TableKind, Timing};
use crate::grid::{self, Index};
use crate::flavour::{self, Flavour, ModelBins, Resize};
use crate::kit::{self, KitCell, KitLibrary, Subcircuit};
use crate::stimulus::{DriverShapes, EdgeShapes};
use crate::{Error, Result};
use spice::{Models, Pool, PoolConfig};
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

/// The project's set-up with the kit's views loaded.
pub struct Project {
    pub root: PathBuf,
    pub config: Config,
    pub kit: KitLibrary,
    pub spice: String,
    pub lef: String,
    pub models: Models,
    pub decks: Decks,
    pub grids: BTreeMap<String, Index>,
    /// the measured input shapes; absent until `imdel waveform` has run
    pub shapes: Option<DriverShapes>,
    /// bins of the low-threshold devices
    pub bins: ModelBins,
}

/// The project's root: the folder of its set-up file.
pub fn root(config_path: &Path) -> PathBuf {
    let root = config_path.parent().map(Path::to_path_buf).unwrap_or_default();
    if root.as_os_str().is_empty() { PathBuf::from(".") } else { root }
}

/// The job pool of a project: `jobs` workers or one a core, with the run
/// and cache folders of its set-up.
pub fn pool_config(root: &Path, config: &Config, jobs: Option<usize>) -> PoolConfig {
    let workers = jobs.unwrap_or_else(|| std::thread::available_parallelism().map(|n| n.get()).unwrap_or(1));
    PoolConfig { workers, runs: root.join(&config.paths.runs), cache: root.join(&config.paths.cache), ngspice: PathBuf::from("ngspice") }
}

/// One cell ready for decks.
pub struct Cell {
    pub flavour: Flavour,
    /// the kit cell it is, or is derived from
    pub source: String,
    pub kit: KitCell,
    pub subcircuit: Subcircuit,
    pub index: Index,
    pub area: f64,
    /// devices resized by the derivation of a low-flavour cell
    pub resizes: Vec<Resize>,
}

impl Project {
    pub fn load(config_path: &Path) -> Result<Project> {
        let root = root(config_path);
        let config = Config::load(config_path)?;
        let kit_liberty = expand(&config.kit.liberty)?;
        eprintln!("reading {}", kit_liberty.display());
        let kit = KitLibrary::load(&kit_liberty)?;
        let read = |text: &str| -> Result<String> {
            let path = expand(text)?;
            std::fs::read_to_string(&path).map_err(|error| Error::file(&path, error))
        };
        let spice = read(&config.kit.spice)?;
        let lef = read(&config.kit.lef)?;
        let models = Models::load(&expand(&config.kit.models)?, &config.kit.section)?;
        let bins = ModelBins::read(&models.files)?;
        let decks = Decks::load(&root.join("decks"))?;
        let grid_file = root.join(&config.grid.file);
        let grids = if grid_file.exists() { grid::read_grids(&grid_file)? } else { BTreeMap::new() };
        let shape_file = root.join(&config.waveform.shapes);
        let shapes = if shape_file.exists() { Some(DriverShapes::read(&shape_file)?) } else { None };
        Ok(Project { root, config, kit, spice, lef, models, decks, grids, shapes, bins })
    }

    pub fn path(&self, relative: &Path) -> PathBuf {
        self.root.join(relative)
    }

    pub fn pool(&self, jobs: Option<usize>) -> Result<Pool> {
        Ok(Pool::new(pool_config(&self.root, &self.config, jobs), self.models.clone())?)
    }

    /// The cell with the committed grid, or the kit's own index where the
    /// grid file has none for it.
    pub fn cell(&self, name: &str) -> Result<Cell> {
        let flavour = Flavour::of(name);
        let kit_name = match flavour {
            Flavour::High => name,
            Flavour::Low => flavour::kit_name(name, &self.config.cells.low)?,
        };
        let mut kit = KitCell::read(self.kit.cell(kit_name)?)?;
        let kit_subcircuit = kit::subcircuit(&self.spice, kit_name)?;
        let (subcircuit, resizes) = match flavour {
            Flavour::High => (kit_subcircuit, Vec::new()),
            Flavour::Low => {
                kit.name = name.to_string();
                flavour::derive(&kit_subcircuit, name, &self.bins, self.config.cells.resize_limit)?
            }
        };
        let area = kit::lef_area(&self.lef, kit_name)?;
        let index = match self.grids.get(name) {
            Some(index) => index.clone(),
            None => {
                eprintln!("{name}: no refined grid in {}, so the kit's index is used", self.config.grid.file.display());
                Index { slews: kit.slews.clone(), loads: kit.loads.clone() }
            }
        };
        Ok(Cell { flavour, source: kit_name.to_string(), kit, subcircuit, index, area, resizes })
    }

    pub fn cells(&self) -> Result<Vec<Cell>> {
        self.config.cells.names()?.iter().map(|name| self.cell(name)).collect()
    }

    /// The cells with the kit's own index, where refinement starts.
    pub fn kit_cells(&self) -> Result<Vec<Cell>> {
        let mut cells = self.cells()?;
        for cell in &mut cells {
            cell.index = Index { slews: cell.kit.slews.clone(), loads: cell.kit.loads.clone() };
        }
        Ok(cells)
    }

    /// Write each cell's netlist, exactly the merged subcircuit its decks carry,
    /// and the resize record of the derived cells beside them.
    pub fn write_netlists(&self, cells: &[Cell]) -> Result<()> {
        let folder = self.path(&self.config.paths.netlists);
        std::fs::create_dir_all(&folder).map_err(|error| Error::file(&folder, error))?;
        let mut resizes = Vec::new();
        for cell in cells {
            let path = folder.join(format!("{}.sp", cell.kit.name));
            let origin = match cell.flavour {
                Flavour::High => "from the kit's SPICE".to_string(),
                Flavour::Low => format!(
                    "derived from {} with low-threshold devices ({} resized)",
                    cell.source,
                    cell.resizes.len()
                ),
            };
            let merged = kit::merge_parallel(&cell.subcircuit)?;
            let text = format!(
                "* {} {origin}, parallel devices merged ({} of {} instance lines)\n{}",
                cell.kit.name,
                merged.devices(),
                cell.subcircuit.devices(),
                merged.text
            );
            std::fs::write(&path, text).map_err(|error| Error::file(&path, error))?;
            resizes.extend(cell.resizes.iter().cloned());
        }
        let path = folder.join("resize.csv");
        let generator = "Generated by imdel from the kit's SPICE and the bins of the model files: the devices of the low flavour that no bin covered";
        std::fs::write(&path, flavour::resize_csv(&resizes, generator)).map_err(|error| Error::file(&path, error))?;
        Ok(())
    }

    /// The committed input shapes.
    pub fn driver_shapes(&self) -> Result<&DriverShapes> {
        self.shapes.as_ref().ok_or_else(|| {
            Error::Input(format!("{} is missing; `imdel waveform` measures the input shapes", self.config.waveform.shapes.display()))
        })
    }

    /// The input shapes that drive a cell of `flavour` at a supply.
    pub fn shapes(&self, flavour: Flavour, vdd: f64) -> Result<&EdgeShapes> {
        self.driver_shapes()?.for_cell(flavour, vdd)
    }

    pub fn setup<'a>(&'a self, cell: &'a Cell, corner: &'a Corner) -> Result<CellSetup<'a>> {
        let shapes = self.shapes(cell.flavour, corner.vdd)?;
        CellSetup::new(&cell.kit, &cell.subcircuit, corner, &self.kit.thresholds, &self.config.step, &self.models, &self.decks, shapes)
    }
}

/// The measured tables of one cell at one corner.
#[derive(Debug, Clone)]
pub struct CellTables {
    pub index: Index,
    /// arc input pin, table kind, values[slew][load] in ns
    pub arcs: BTreeMap<String, BTreeMap<TableKind, Vec<Vec<f64>>>>,
    /// input pin, (rise, fall) capacitance in pF
    pub capacitance: BTreeMap<String, (f64, f64)>,
    /// input pin, (rise, fall) whole-edge charge over the swing in pF
    pub settled_capacitance: BTreeMap<String, (f64, f64)>,
}

/// Every table point of one cell, arcs in pin order, slews outer, with
/// the pin charge taken at the middle slew and load.
pub fn table_points(cell: &Cell) -> Vec<Point> {
    let middle_slew = grid::middle(&cell.index.slews);
    let middle_load = grid::middle(&cell.index.loads);
    let mut points = Vec::new();
    for pin in &cell.kit.inputs {
        for slew in &cell.index.slews {
            for load in &cell.index.loads {
                let mut point = Point::new(pin, *slew, *load);
                point.charge = *slew == middle_slew && *load == middle_load;
                points.push(point);
            }
        }
    }
    points
}

/// Characterise cells at one corner.
pub fn characterise(project: &Project, pool: &Pool, cells: &[Cell], corner: &Corner) -> Result<Vec<CellTables>> {
    let work: Vec<Work> = cells
        .iter()
        .map(|cell| (cell, corner, format!("{}__{}", cell.kit.name, corner.name), table_points(cell)))
        .collect();
    let measured = measure(project, pool, &format!("characterise {}", corner.name), &work)?;
    work.iter().zip(&measured).map(|((cell, _, _, points), values)| assemble(cell, points, values)).collect()
}

fn assemble(cell: &Cell, points: &[Point], measured: &[Measured]) -> Result<CellTables> {
    let slews = &cell.index.slews;
    let loads = &cell.index.loads;
    let mut arcs = BTreeMap::new();
    let mut capacitance = BTreeMap::new();
    let mut settled_capacitance = BTreeMap::new();
    for pin in &cell.kit.inputs {
        let mut tables: BTreeMap<TableKind, Vec<Vec<f64>>> =
            TableKind::ALL.iter().map(|kind| (*kind, vec![vec![f64::NAN; loads.len()]; slews.len()])).collect();
        for (point, values) in points.iter().zip(measured).filter(|(point, _)| &point.pin == pin) {
            let row = slews.iter().position(|s| *s == point.slew).expect("point on the grid");
            let column = loads.iter().position(|l| *l == point.load).expect("point on the grid");
            for kind in TableKind::ALL {
                tables.get_mut(&kind).expect("every kind")[row][column] = values.get(kind);
            }
            if let Some(pair) = values.capacitance {
                capacitance.insert(pin.clone(), pair);
            }
            if let Some(pair) = values.settled_capacitance {
                settled_capacitance.insert(pin.clone(), pair);
            }
        }
        if tables.values().flatten().flatten().any(|value| value.is_nan()) {
            return Err(Error::Measure(format!("{}: arc {pin} has points with no measurement", cell.kit.name)));
        }
        if !capacitance.contains_key(pin) || !settled_capacitance.contains_key(pin) {
            return Err(Error::Measure(format!("{}: pin {pin} has no capacitance point", cell.kit.name)));
        }
        arcs.insert(pin.clone(), tables);
    }
    Ok(CellTables { index: cell.index.clone(), arcs, capacitance, settled_capacitance })
}

/// Shorter steps for running an edge again when ngspice stopped its
/// transient early with "timestep too small". ngspice 45 does that for some
/// stop times and ramp corners at particular step sizes; the step study shows
/// that a shorter step moves no figure by more than the study's bound.
const RETRY_STEPS: [f64; 2] = [0.99, 0.97];

/// A coarse edge that lost values is also given a longer settling window on
/// each retry, this many times the last, with its step in proportion. The
/// low flavour's rising tail can outlast the 250 ps floor of the window
/// (imdel_lvt__nor2_1 A at 10 ps and 2 fF reaches 99 % at 296 ps, 4 ps
/// after its window).
const RETRY_SETTLE_GROWTH: f64 = 2.0;

/// The timing of an edge's retry: the step shortened by `factor`, and for a
/// coarse edge the settling part of the window grown `attempt` times.
pub fn retry_timing(timing: &Timing, pass: Pass, attempt: i32, factor: f64) -> Timing {
    let mut retry = *timing;
    if pass == Pass::Coarse {
        let start = timing.first_edge + timing.input_edge;
        retry.stop = start + (timing.stop - start) * RETRY_SETTLE_GROWTH.powi(attempt);
        retry.step = timing.step * retry.stop / timing.stop;
    }
    retry.step *= factor;
    retry
}

/// Decks a worker in each pass. Taken largest first, they leave no worker
/// idle for long at the end of a pass.
const DECKS_A_WORKER: f64 = 4.0;

/// One edge to run, with the work item and point it belongs to.
struct Task {
    item: usize,
    point: usize,
    edge: Edge,
    fixed: Option<f64>,
}

/// One work item: a cell at a corner, a name for its decks, and its points.
pub type Work<'a> = (&'a Cell, &'a Corner, String, Vec<Point>);

fn tasks(work: &[Work]) -> Vec<Task> {
    let mut tasks = Vec::new();
    for (item, (_, _, _, points)) in work.iter().enumerate() {
        for (index, point) in points.iter().enumerate() {
            for edge in point.edges() {
                tasks.push(Task { item, point: index, edge, fixed: point.max_step });
            }
        }
    }
    tasks
}

/// Run every point's two edges in a coarse and a fine pass and read them
/// back, one list of values a work item. An edge that a deck lost is run
/// again with the other lost edges of its item, at most twice, with a
/// shorter step. An edge whose coarse pass fails gets no fine run.
pub fn measure(project: &Project, pool: &Pool, label: &str, work: &[Work]) -> Result<Vec<Vec<Measured>>> {
    let Coarsened { tasks, setups, timings: coarse_timings, values: coarse } = coarse_pass(project, pool, label, work)?;

    // fine pass over the edges that the coarse pass measured
    let step = &project.config.step;
    let mut fine_timings = coarse_timings.clone();
    let mut ready = Vec::new();
    for (index, value) in coarse.iter().enumerate() {
        if let Some(Ok(values)) = value {
            let task = &tasks[index];
            let crossing = setups[task.item].input_crossing(&task.edge);
            fine_timings[index] = fine_timing(step, &coarse_timings[index], values, task.edge.charge, task.fixed, crossing);
            ready.push(index);
        }
    }
    let fine = run_pass(pool, &setups, work, &tasks, &ready, &fine_timings, Pass::Fine, label, |setup, job, index, edge, timing, values| {
        setup.read_fine(job, index, edge, timing, values)
    })?;

    // pair the edges of each point
    let mut out: Vec<Vec<Measured>> = work.iter().map(|_| Vec::new()).collect();
    let mut failures = Vec::new();
    for (pair, (coarse_pair, fine_pair)) in tasks.chunks(2).zip(coarse.chunks(2).zip(fine.chunks(2))) {
        let item = pair[0].item;
        debug_assert!(pair[1].item == item && pair[1].point == pair[0].point);
        let mut edges = Vec::new();
        for (coarse_value, fine_value) in coarse_pair.iter().zip(fine_pair) {
            match (coarse_value, fine_value) {
                (Some(Err(error)), _) => failures.push(format!("{}: coarse pass: {error}", work[item].2)),
                (_, Some(Err(error))) => failures.push(format!("{}: {error}", work[item].2)),
                (_, Some(Ok(values))) => edges.push(*values),
                _ => failures.push(format!("{}: an edge was not run", work[item].2)),
            }
        }
        if let [rise, fall] = edges.as_slice() {
            out[item].push(Measured::from_edges(rise, fall));
        }
    }
    if !failures.is_empty() {
        failures.dedup();
        return Err(Error::Measure(format!("{} edge(s) failed:\n  {}", failures.len(), failures.join("\n  "))));
    }
    Ok(out)
}

/// The coarse pass over every edge of the work, with what it needs.
struct Coarsened<'a> {
    tasks: Vec<Task>,
    setups: Vec<CellSetup<'a>>,
    timings: Vec<Timing>,
    values: Vec<Option<Result<Coarse>>>,
}

fn coarse_pass<'a>(project: &'a Project, pool: &Pool, label: &str, work: &'a [Work]) -> Result<Coarsened<'a>> {
    let tasks = tasks(work);
    let setups: Vec<CellSetup> = work.iter().map(|(cell, corner, _, _)| project.setup(cell, corner)).collect::<Result<_>>()?;
    let timings: Vec<Timing> = tasks.iter().map(|task| setups[task.item].coarse_timing(&task.edge)).collect();
    let everything: Vec<usize> = (0..tasks.len()).collect();
    let values = run_pass(pool, &setups, work, &tasks, &everything, &timings, Pass::Coarse, label, |setup, job, index, edge, timing, values| {
        setup.read_coarse(job, index, edge, timing, values)
    })?;
    Ok(Coarsened { tasks, setups, timings, values })
}

/// Run the coarse pass alone, for choosing points by their delay.
pub fn measure_coarse(project: &Project, pool: &Pool, label: &str, work: &[Work]) -> Result<Vec<Vec<[Coarse; 2]>>> {
    let Coarsened { tasks, values: coarse, .. } = coarse_pass(project, pool, label, work)?;

    let mut out: Vec<Vec<[Coarse; 2]>> = work.iter().map(|_| Vec::new()).collect();
    for (pair, values) in tasks.chunks(2).zip(coarse.chunks(2)) {
        match (&values[0], &values[1]) {
            (Some(Ok(rise)), Some(Ok(fall))) => out[pair[0].item].push([*rise, *fall]),
            (Some(Err(error)), _) | (_, Some(Err(error))) => return Err(Error::Measure(format!("{}: {error}", work[pair[0].item].2))),
            _ => return Err(Error::Measure(format!("{}: an edge was not run", work[pair[0].item].2))),
        }
    }
    Ok(out)
}

/// One pass over the chosen tasks: cut them into decks, largest first, run
/// them, and run lost edges again. Results are indexed by task.
#[allow(clippy::too_many_arguments)]
fn run_pass<T>(
    pool: &Pool,
    setups: &[CellSetup],
    work: &[Work],
    tasks: &[Task],
    chosen: &[usize],
    timings: &[Timing],
    pass: Pass,
    label: &str,
    read: impl Fn(&CellSetup, &spice::Job, usize, &Edge, &Timing, &spice::Measurements) -> Result<T>,
) -> Result<Vec<Option<Result<T>>>> {
    let mut results: Vec<Option<Result<T>>> = tasks.iter().map(|_| None).collect();
    let mut todo = chosen.to_vec();
    let mut attempts: Vec<Option<f64>> = vec![None];
    attempts.extend(RETRY_STEPS.iter().map(|factor| Some(*factor)));

    for (attempt, factor) in attempts.into_iter().enumerate() {
        if todo.is_empty() {
            break;
        }
        let decks: Vec<Vec<usize>> = match factor {
            None => {
                let groups: Vec<usize> = todo.iter().map(|task| tasks[*task].item).collect();
                let costs: Vec<f64> = todo
                    .iter()
                    .map(|task| {
                        let timing = &timings[*task];
                        setups[tasks[*task].item].subcircuit.devices() as f64 * timing.stop / timing.step
                    })
                    .collect();
                let target = costs.iter().sum::<f64>() / (DECKS_A_WORKER * pool.workers() as f64);
                cut_decks(&groups, &costs, target).into_iter().map(|deck| deck.into_iter().map(|index| todo[index]).collect()).collect()
            }
            Some(_) => {
                // the lost edges of one item go in one deck
                let mut by_item: BTreeMap<usize, Vec<usize>> = BTreeMap::new();
                for task in &todo {
                    by_item.entry(tasks[*task].item).or_default().push(*task);
                }
                by_item.into_values().collect()
            }
        };

        let mut jobs = Vec::new();
        let mut used = Vec::new();
        for (number, deck) in decks.iter().enumerate() {
            let item = tasks[deck[0]].item;
            let edges: Vec<(Edge, Timing)> = deck
                .iter()
                .map(|task| {
                    let timing = match factor {
                        Some(factor) => retry_timing(&timings[*task], pass, attempt as i32, factor),
                        None => timings[*task],
                    };
                    (tasks[*task].edge.clone(), timing)
                })
                .collect();
            let name = match factor {
                None => format!("{}_{}_{number}", work[item].2, pass.word()),
                Some(factor) => format!("{}_{}_step{:.0}", work[item].2, pass.word(), factor * 100.0),
            };
            let mut job = setups[item].job(&name, pass, &edges)?;
            job.partial = true;
            jobs.push(job);
            used.push(edges);
        }

        let label = match factor {
            None => format!("{label}, {} pass", pass.word()),
            Some(factor) => format!("{label}, {} pass, {} deck(s) of lost edges at a {:.0} % step", pass.word(), jobs.len(), factor * 100.0),
        };
        let runs = pool.run(&label, &jobs)?;
        let mut lost = Vec::new();
        for (((job, deck), edges), run) in jobs.iter().zip(&decks).zip(&used).zip(runs) {
            match run {
                Ok(values) => {
                    for (index, (task, (edge, timing))) in deck.iter().zip(edges).enumerate() {
                        let value = read(&setups[tasks[*task].item], job, index, edge, timing, &values);
                        if matches!(value, Err(Error::Missing(_))) {
                            lost.push(*task);
                        }
                        results[*task] = Some(value);
                    }
                }
                Err(error) => {
                    let message = error.to_string();
                    for task in deck {
                        results[*task] = Some(Err(Error::Measure(message.clone())));
                    }
                }
            }
        }
        todo = lost;
    }
    Ok(results)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn a_coarse_retry_grows_the_settling_window_and_a_fine_one_keeps_it() {
        let timing = Timing { input_edge: 0.0225, first_edge: 0.02, stop: 0.2925, step: 0.00585, restart: None };

        // coarse: settling part 0.25 ns doubled, then quadrupled, step in proportion
        let first = retry_timing(&timing, Pass::Coarse, 1, 0.99);
        assert!((first.stop - (0.0425 + 0.5)).abs() < 1e-12, "{first:?}");
        assert!((first.step - 0.00585 * 0.5425 / 0.2925 * 0.99).abs() < 1e-12);
        let second = retry_timing(&timing, Pass::Coarse, 2, 0.97);
        assert!((second.stop - (0.0425 + 1.0)).abs() < 1e-12, "{second:?}");
        assert_eq!((second.first_edge, second.input_edge), (timing.first_edge, timing.input_edge));

        // fine: only the step shortens
        let fine = retry_timing(&timing, Pass::Fine, 2, 0.97);
        assert_eq!(fine.stop, timing.stop);
        assert!((fine.step - 0.00585 * 0.97).abs() < 1e-15);
    }
}
