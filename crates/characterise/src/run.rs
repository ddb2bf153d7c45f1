// Characterisation runs

use crate::config::{expand, Config, Corner};
use crate::deck::{CellSetup, Decks, Measured, Point, TableKind};
use crate::grid::{self, Index};
use crate::kit::{self, KitCell, KitLibrary, Subcircuit};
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
}

/// One cell ready for decks.
pub struct Cell {
    pub kit: KitCell,
    pub subcircuit: Subcircuit,
    pub index: Index,
    pub area: f64,
}

impl Project {
    pub fn load(config_path: &Path) -> Result<Project> {
        let root = config_path.parent().map(Path::to_path_buf).unwrap_or_default();
        let root = if root.as_os_str().is_empty() { PathBuf::from(".") } else { root };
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
        let decks = Decks::load(&root.join("decks"))?;
        let grid_file = root.join(&config.grid.file);
        let grids = if grid_file.exists() { grid::read_grids(&grid_file)? } else { BTreeMap::new() };
        Ok(Project { root, config, kit, spice, lef, models, decks, grids })
    }

    pub fn path(&self, relative: &Path) -> PathBuf {
        self.root.join(relative)
    }

    pub fn pool(&self, jobs: Option<usize>) -> Result<Pool> {
        let workers = jobs.unwrap_or_else(|| std::thread::available_parallelism().map(|n| n.get()).unwrap_or(1));
        let config = PoolConfig {
            workers,
            runs: self.path(&self.config.paths.runs),
            cache: self.path(&self.config.paths.cache),
            ngspice: PathBuf::from("ngspice"),
        };
        Ok(Pool::new(config, self.models.clone())?)
    }

    /// The cell with the committed grid, or the kit's own index where the
    /// grid file has none for it.
    pub fn cell(&self, name: &str) -> Result<Cell> {
        let kit = KitCell::read(self.kit.cell(name)?)?;
        let subcircuit = kit::subcircuit(&self.spice, name)?;
        let area = kit::lef_area(&self.lef, name)?;
        let index = match self.grids.get(name) {
            Some(index) => index.clone(),
            None => {
                eprintln!("{name}: no refined grid in {}, so the kit's index is used", self.config.grid.file.display());
                Index { slews: kit.slews.clone(), loads: kit.loads.clone() }
            }
        };
        Ok(Cell { kit, subcircuit, index, area })
    }

    pub fn cells(&self) -> Result<Vec<Cell>> {
        self.config.cells.high.iter().map(|name| self.cell(name)).collect()
    }

    /// The cells with the kit's own index, where refinement starts.
    pub fn kit_cells(&self) -> Result<Vec<Cell>> {
        let mut cells = self.cells()?;
        for cell in &mut cells {
            cell.index = Index { slews: cell.kit.slews.clone(), loads: cell.kit.loads.clone() };
        }
        Ok(cells)
    }

    /// Write each cell's netlist, exactly the subcircuit its decks carry.
    pub fn write_netlists(&self, cells: &[Cell]) -> Result<()> {
        let folder = self.path(&self.config.paths.netlists);
        std::fs::create_dir_all(&folder).map_err(|error| Error::file(&folder, error))?;
        for cell in cells {
            let path = folder.join(format!("{}.sp", cell.kit.name));
            let text = format!("* {} from the kit's SPICE\n{}", cell.kit.name, cell.subcircuit.text);
            std::fs::write(&path, text).map_err(|error| Error::file(&path, error))?;
        }
        Ok(())
    }

    pub fn setup<'a>(&'a self, cell: &'a Cell, corner: &'a Corner) -> Result<CellSetup<'a>> {
        CellSetup::new(&cell.kit, &cell.subcircuit, corner, &self.kit.thresholds, &self.config.step, &self.models, &self.decks)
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

/// Characterise cells at one corner, one deck a cell.
pub fn characterise(project: &Project, pool: &Pool, cells: &[Cell], corner: &Corner) -> Result<Vec<CellTables>> {
    let work: Vec<(&Cell, &Corner, String, Vec<Point>)> = cells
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
        }
        if tables.values().flatten().flatten().any(|value| value.is_nan()) {
            return Err(Error::Measure(format!("{}: arc {pin} has points with no measurement", cell.kit.name)));
        }
        if !capacitance.contains_key(pin) {
            return Err(Error::Measure(format!("{}: pin {pin} has no capacitance point", cell.kit.name)));
        }
        arcs.insert(pin.clone(), tables);
    }
    Ok(CellTables { index: cell.index.clone(), arcs, capacitance })
}

/// Shorter largest steps for running a point again when ngspice stopped its
/// transient early with "timestep too small". ngspice 45 does that for some
/// stop times and ramp corners at particular step sizes; the step study shows
/// that a shorter step moves no figure by more than the study's bound.
const RETRY_STEPS: [f64; 2] = [0.99, 0.97];

/// Run decks and read them back, one job a cell's slice of points. A point
/// that a deck lost is run again alone, at most twice, with a shorter step.
pub fn measure(project: &Project, pool: &Pool, label: &str, work: &[(&Cell, &Corner, String, Vec<Point>)]) -> Result<Vec<Vec<Measured>>> {
    let mut results: Vec<Vec<Option<Result<Measured>>>> = work.iter().map(|(_, _, _, points)| points.iter().map(|_| None).collect()).collect();

    let mut attempts: Vec<Option<f64>> = vec![None];
    attempts.extend(RETRY_STEPS.iter().map(|factor| Some(*factor)));
    for factor in attempts {
        // gather the points still to run: all at first, then those lost
        let mut jobs = Vec::new();
        let mut plans = Vec::new();
        for (item, (cell, corner, name, points)) in work.iter().enumerate() {
            let lost: Vec<usize> = (0..points.len())
                .filter(|index| match &results[item][*index] {
                    None => true,
                    Some(Err(Error::Missing(_))) => true,
                    Some(_) => false,
                })
                .collect();
            if lost.is_empty() {
                continue;
            }
            let setup = project.setup(cell, corner)?;
            let chosen: Vec<Point> = lost
                .iter()
                .map(|index| {
                    let point = points[*index].clone();
                    match factor {
                        None => point,
                        Some(factor) => Point { max_step: Some(setup.timing(&point).max_step * factor), ..point },
                    }
                })
                .collect();
            let name = match factor {
                None => name.clone(),
                Some(factor) => format!("{name}_step{:.0}", factor * 100.0),
            };
            let mut job = setup.job(&name, &chosen)?;
            job.partial = true;
            jobs.push(job);
            plans.push((item, lost, chosen));
        }
        if jobs.is_empty() {
            break;
        }

        let label = match factor {
            None => label.to_string(),
            Some(factor) => format!("{label}, {} deck(s) of lost points at a {:.0} % step", jobs.len(), factor * 100.0),
        };
        let runs = pool.run(&label, &jobs);
        for ((job, (item, lost, chosen)), run) in jobs.iter().zip(plans).zip(runs) {
            let (cell, corner, _, _) = &work[item];
            match run {
                Ok(measurements) => {
                    let read = project.setup(cell, corner)?.read_points(job, &chosen, &measurements);
                    for (index, value) in lost.into_iter().zip(read) {
                        results[item][index] = Some(value);
                    }
                }
                Err(error) => {
                    let message = error.to_string();
                    for index in lost {
                        results[item][index] = Some(Err(Error::Measure(message.clone())));
                    }
                }
            }
        }
    }

    let mut out = Vec::new();
    let mut failures = Vec::new();
    for (item, values) in results.into_iter().enumerate() {
        let mut measured = Vec::new();
        for value in values {
            match value.expect("every point ran") {
                Ok(value) => measured.push(value),
                Err(error) => failures.push(format!("{}: {error}", work[item].2)),
            }
        }
        out.push(measured);
    }
    if !failures.is_empty() {
        failures.dedup();
        return Err(Error::Measure(format!("{} point(s) failed:\n  {}", failures.len(), failures.join("\n  "))));
    }
    Ok(out)
}
