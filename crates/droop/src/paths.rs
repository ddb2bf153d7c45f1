// Random paths timed from a library and in ngspice

use crate::{Error, Result};
use characterise::config::{Corner, PathStudy};
use characterise::deck::{InputEdge, TableKind};
use characterise::flavour::{self, Flavour};
use characterise::kit::{KitCell, KitLibrary, Subcircuit, Thresholds};
use characterise::logic::{sensitise, Expr, Sense};
use characterise::run::Project;
use liberty::{Group, Table, Value};
use rand::{Rng, SeedableRng};
use rand_chacha::ChaCha8Rng;
use spice::{Job, Measurements, Pool, Template};
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

/// A stage is out when its error exceeds this share of the ngspice delay,
/// in percent, or this many ps, whichever is larger.
pub const STAGE_BOUND_PCT: f64 = 5.0;
pub const STAGE_BOUND_PS: f64 = 2.0;

/// The largest change of a stage delay allowed between the study's step and
/// half of it, in ps.
pub const STEP_CHANGE_PS: f64 = 0.05;

/// A cell that paths may use: its pins and, for each input, the side
/// levels under which that input controls the output.
#[derive(Debug, Clone, PartialEq)]
pub struct PathCell {
    pub name: String,
    pub inputs: Vec<String>,
    pub output: String,
    pub sides: BTreeMap<String, BTreeMap<String, bool>>,
}

impl PathCell {
    pub fn new(name: &str, inputs: &[String], output: &str, function: &str) -> Result<PathCell> {
        if inputs.is_empty() {
            return Err(Error::Input(format!("{name}: no input pin")));
        }
        let expr = Expr::parse(function).map_err(|error| Error::Input(format!("{name}: {error}")))?;
        let mut sides = BTreeMap::new();
        for pin in inputs {
            let (state, sense) = sensitise(&expr, inputs, pin)?;
            if sense != Sense::NegativeUnate {
                return Err(Error::Input(format!("{name}: arc {pin} is {}, and path edges must alternate", sense.liberty())));
            }
            sides.insert(pin.clone(), state);
        }
        Ok(PathCell { name: name.to_string(), inputs: inputs.to_vec(), output: output.to_string(), sides })
    }

    pub fn from_kit(cell: &KitCell) -> Result<PathCell> {
        PathCell::new(&cell.name, &cell.inputs, &cell.output, &cell.function)
    }
}

/// One stage of a path. Loads are in pF.
#[derive(Debug, Clone, PartialEq)]
pub struct Stage {
    pub cell: String,
    pub pin: String,
    pub output: String,
    /// side inputs, tied high to VPWR or low to VGND
    pub ties: BTreeMap<String, bool>,
    pub load: f64,
    pub input: InputEdge,
}

impl Stage {
    pub fn short_name(&self) -> String {
        short_name(&self.cell)
    }

    pub fn flavour(&self) -> Flavour {
        Flavour::of(&self.cell)
    }

    pub fn is_x1(&self) -> bool {
        self.cell.ends_with("_1")
    }

    pub fn is_x8(&self) -> bool {
        self.cell.ends_with("_8")
    }
}

/// A cell's name in reports: the kit's suffix, marked `lvt:` for the low
/// flavour (`lvt:inv_8`).
pub fn short_name(cell: &str) -> String {
    let suffix = flavour::suffix(cell).unwrap_or(cell);
    match Flavour::of(cell) {
        Flavour::High => suffix.to_string(),
        Flavour::Low => format!("lvt:{suffix}"),
    }
}

#[derive(Debug, Clone, PartialEq)]
pub struct DrawnPath {
    pub number: usize,
    pub stages: Vec<Stage>,
}

fn other(edge: InputEdge) -> InputEdge {
    match edge {
        InputEdge::Rise => InputEdge::Fall,
        InputEdge::Fall => InputEdge::Rise,
    }
}

/// Draw the study's paths from the high-flavour cells. Every cell inverts,
/// so the edges alternate from a rising first input.
///
/// Kind, drive, pin and load come from the seed's first ChaCha stream, as
/// they did before the low flavour existed, so that a seed keeps those
/// paths. The flavour takes one draw a stage from a second stream of the
/// same seed, and only when `low` (the kit cells that have a low flavour)
/// is not empty. A low draw on a cell without a low flavour stays high.
pub fn draw(cells: &[PathCell], low: &[String], settings: &PathStudy) -> Result<Vec<DrawnPath>> {
    if cells.is_empty() {
        return Err(Error::Input("no cells to draw paths from".into()));
    }
    let mut random = ChaCha8Rng::seed_from_u64(settings.seed);
    let mut flavours = ChaCha8Rng::seed_from_u64(settings.seed);
    flavours.set_stream(1);
    let mut paths = Vec::with_capacity(settings.paths);
    for number in 1..=settings.paths {
        let mut stages = Vec::with_capacity(settings.stages);
        let mut input = InputEdge::Rise;
        for _ in 0..settings.stages {
            let cell = &cells[random.gen_range(0..cells.len())];
            let pin = &cell.inputs[random.gen_range(0..cell.inputs.len())];
            let load = random.gen_range(settings.load_min_ff..=settings.load_max_ff) * 1e-3;
            let is_low = !low.is_empty() && flavours.gen_bool(0.5);
            let name = if is_low && low.contains(&cell.name) { flavour::low_name(&cell.name)? } else { cell.name.clone() };
            stages.push(Stage {
                cell: name,
                pin: pin.clone(),
                output: cell.output.clone(),
                ties: cell.sides[pin].clone(),
                load,
                input,
            });
            input = other(input);
        }
        paths.push(DrawnPath { number, stages });
    }
    Ok(paths)
}

/// A stage of the kickback class: an x8 stage whose input rises from an x1
/// stage, at any added load on the x1 stage.
#[derive(Debug, Clone, PartialEq)]
pub struct Kickback {
    pub path: usize,
    /// the x8 stage, counted from 1; its driver is the stage before
    pub stage: usize,
    pub driver: Stage,
    pub receiver: Stage,
}

/// The kickback-class stages of a draw, in path and stage order.
pub fn kickback_stages(paths: &[DrawnPath]) -> Vec<Kickback> {
    let mut found = Vec::new();
    for path in paths {
        for (index, pair) in path.stages.windows(2).enumerate() {
            let (driver, receiver) = (&pair[0], &pair[1]);
            if receiver.is_x8() && receiver.input == InputEdge::Rise && driver.is_x1() {
                found.push(Kickback { path: path.number, stage: index + 2, driver: driver.clone(), receiver: receiver.clone() });
            }
        }
    }
    found
}

/// A library to time paths with: its header, thresholds and cells.
#[derive(Debug, Clone)]
pub struct PathLibrary {
    pub file: PathBuf,
    pub header: Group,
    pub thresholds: Thresholds,
    cells: BTreeMap<String, Group>,
}

impl PathLibrary {
    pub fn load(file: &Path) -> Result<PathLibrary> {
        let library = liberty::parse_file(file).map_err(|error| Error::Input(error.to_string()))?;
        PathLibrary::from_group(library, file)
    }

    pub fn from_group(library: Group, file: &Path) -> Result<PathLibrary> {
        let KitLibrary { header, thresholds, cells } = KitLibrary::from_group(library, file)?;
        Ok(PathLibrary { file: file.to_path_buf(), header, thresholds, cells })
    }

    fn where_(&self) -> String {
        self.file.display().to_string()
    }

    pub fn cell(&self, name: &str) -> Result<&Group> {
        self.cells.get(name).ok_or_else(|| Error::Input(format!("cell {name} is not in {}", self.where_())))
    }

    fn pin(&self, cell: &str, pin: &str) -> Result<&Group> {
        self.cell(cell)?
            .group("pin", pin)
            .ok_or_else(|| Error::Input(format!("{cell} has no pin {pin} in {}", self.where_())))
    }

    /// The corner of imdel.toml at the library's nominal supply and
    /// temperature. A library that names its operating conditions must
    /// name that corner.
    pub fn corner<'a>(&self, corners: &'a [Corner]) -> Result<&'a Corner> {
        let number = |name: &str| {
            self.header
                .simple(name)
                .and_then(Value::as_f64)
                .ok_or_else(|| Error::Input(format!("{}: no numeric {name}", self.where_())))
        };
        let voltage = number("nom_voltage")?;
        let temperature = number("nom_temperature")?;
        let matching: Vec<&Corner> =
            corners.iter().filter(|corner| (corner.vdd - voltage).abs() < 1e-9 && (corner.temp - temperature).abs() < 1e-9).collect();
        if let Some(named) = self.header.simple("default_operating_conditions").map(Value::text) {
            if let Some(corner) = corners.iter().find(|corner| corner.name == named) {
                if !matching.iter().any(|found| found.name == corner.name) {
                    return Err(Error::Input(format!(
                        "{}: nom_voltage {voltage} and nom_temperature {temperature} do not match corner {named} of imdel.toml ({} V, {} C)",
                        self.where_(),
                        corner.vdd,
                        corner.temp
                    )));
                }
                return Ok(corner);
            }
        }
        match matching.as_slice() {
            [corner] => Ok(corner),
            [] => Err(Error::Input(format!(
                "{}: no corner of imdel.toml is at nom_voltage {voltage} and nom_temperature {temperature}",
                self.where_()
            ))),
            several => {
                let names: Vec<&str> = several.iter().map(|corner| corner.name.as_str()).collect();
                Err(Error::Input(format!("{}: corners {} all match the library", self.where_(), names.join(", "))))
            }
        }
    }

    /// The input capacitance a stage presents to the stage before it.
    pub fn pin_capacitance(&self, stage: &Stage) -> Result<f64> {
        let attribute = match stage.input {
            InputEdge::Rise => "rise_capacitance",
            InputEdge::Fall => "fall_capacitance",
        };
        self.pin(&stage.cell, &stage.pin)?
            .simple(attribute)
            .and_then(Value::as_f64)
            .ok_or_else(|| Error::Input(format!("{} pin {}: no numeric {attribute} in {}", stage.cell, stage.pin, self.where_())))
    }

    /// The delay or transition table of a stage's arc.
    pub fn arc_table(&self, stage: &Stage, kind: TableKind) -> Result<Table> {
        let place = format!("{} {} to {} {}", stage.cell, stage.pin, stage.output, kind.liberty());
        let output = self.pin(&stage.cell, &stage.output)?;
        let timings: Vec<&Group> =
            output.groups("timing").filter(|timing| timing.simple("related_pin").map(Value::text) == Some(stage.pin.as_str())).collect();
        let [timing] = timings.as_slice() else {
            return Err(Error::Input(format!("{place}: {} timing groups in {}, one is needed", timings.len(), self.where_())));
        };
        let group = timing
            .groups(kind.liberty())
            .next()
            .ok_or_else(|| Error::Input(format!("{place}: no table in {}", self.where_())))?;

        // check the template's axes
        let template = self
            .header
            .group("lu_table_template", group.name())
            .ok_or_else(|| Error::Input(format!("{place}: template {} is not in {}", group.name(), self.where_())))?;
        let variable = |name: &str| template.simple(name).map(Value::text).unwrap_or_default().to_string();
        if variable("variable_1") != "input_net_transition" || variable("variable_2") != "total_output_net_capacitance" {
            return Err(Error::Input(format!(
                "{place}: template {} has variables {:?} and {:?}, not input_net_transition and total_output_net_capacitance",
                group.name(),
                variable("variable_1"),
                variable("variable_2")
            )));
        }
        Table::from_group(group).map_err(|error| Error::Input(format!("{place}: {error}")))
    }

    fn lookup(&self, stage: &Stage, kind: TableKind, slew: f64, load: f64) -> Result<f64> {
        self.arc_table(stage, kind)?.lookup(slew, load).map_err(|error| {
            Error::Input(format!("{} {} to {} {} at {slew:.6} ns and {load:.6} pF: {error}", stage.cell, stage.pin, stage.output, kind.liberty()))
        })
    }

    /// The normalized driver waveform of a stage's input edge: the pin's
    /// own `driver_waveform_rise` or `driver_waveform_fall`, else the
    /// library's `driver_model`.
    pub fn driver_waveform(&self, stage: &Stage) -> Result<(String, Table)> {
        let attribute = match stage.input {
            InputEdge::Rise => "driver_waveform_rise",
            InputEdge::Fall => "driver_waveform_fall",
        };
        let pin = self.pin(&stage.cell, &stage.pin)?;
        let name = match pin.simple(attribute).or_else(|| self.header.simple("driver_model")) {
            Some(value) => value.text().to_string(),
            None => {
                return Err(Error::Input(format!(
                    "{}: {} pin {} has no {attribute} and the library has no driver_model",
                    self.where_(),
                    stage.cell,
                    stage.pin
                )))
            }
        };
        let group = self
            .header
            .groups("normalized_driver_waveform")
            .find(|group| group.simple("driver_waveform_name").map(Value::text) == Some(name.as_str()))
            .ok_or_else(|| Error::Input(format!("{}: no normalized_driver_waveform named {name}", self.where_())))?;
        let table = Table::from_group(group).map_err(|error| Error::Input(format!("{}: waveform {name}: {error}", self.where_())))?;
        Ok((name, table))
    }
}

/// Library timing of one stage, in ns and pF.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct StageTiming {
    pub slew: f64,
    pub load: f64,
    pub delay: f64,
    pub transition: f64,
}

#[derive(Debug, Clone, PartialEq)]
pub struct PathTiming {
    pub stages: Vec<StageTiming>,
}

impl PathTiming {
    pub fn delay(&self) -> f64 {
        self.stages.iter().map(|stage| stage.delay).sum()
    }
}

/// Time a path from the library's tables. A stage's load is its own plus
/// the next stage's pin, and its input slew is the previous stage's output
/// transition.
pub fn time_path(library: &PathLibrary, path: &DrawnPath, first_slew: f64) -> Result<PathTiming> {
    let mut slew = first_slew;
    let mut stages = Vec::with_capacity(path.stages.len());
    for (index, stage) in path.stages.iter().enumerate() {
        let fail = |error: Error| Error::Input(format!("path {} stage {}: {error}", path.number, index + 1));
        let next = match path.stages.get(index + 1) {
            Some(next) => library
                .pin_capacitance(next)
                .map_err(|error| Error::Input(format!("path {} stage {}: {error}", path.number, index + 2)))?,
            None => 0.0,
        };
        let load = stage.load + next;
        let delay = library.lookup(stage, stage.input.delay_kind(), slew, load).map_err(fail)?;
        let transition = library.lookup(stage, stage.input.transition_kind(), slew, load).map_err(fail)?;
        stages.push(StageTiming { slew, load, delay, transition });
        slew = transition;
    }
    Ok(PathTiming { stages })
}

/// The first stage's input edge, from a driver waveform: times in ns from
/// the start of the edge against the share of the swing made.
#[derive(Debug, Clone, PartialEq)]
pub struct Stimulus {
    pub waveform: String,
    pub row_slew: f64,
    pub input: InputEdge,
    pub points: Vec<(f64, f64)>,
}

impl Stimulus {
    /// The row of the waveform nearest `slew`, scaled so that the slew
    /// thresholds lie `slew` times the derating apart.
    pub fn new(waveform: &str, table: &Table, thresholds: &Thresholds, input: InputEdge, slew: f64) -> Result<Stimulus> {
        let fail = |message: String| Error::Input(format!("driver waveform {waveform}: {message}"));
        let shares = &table.index_2;
        if shares.first() != Some(&0.0) || shares.last() != Some(&1.0) {
            return Err(fail("index_2 must run from share 0 to share 1".into()));
        }
        for (row, times) in table.values.iter().enumerate() {
            if let Some(pair) = times.windows(2).find(|pair| pair[1] <= pair[0]) {
                return Err(fail(format!("times do not rise at slew {} ({} then {})", table.index_1[row], pair[0], pair[1])));
            }
        }

        // pick the nearest row
        let row = (0..table.index_1.len())
            .min_by(|a, b| (table.index_1[*a] - slew).abs().total_cmp(&(table.index_1[*b] - slew).abs()))
            .ok_or_else(|| fail("no rows".into()))?;
        let times = &table.values[row];

        // scale to the slew thresholds
        let (lower, upper) = match input {
            InputEdge::Rise => (thresholds.slew_lower_rise / 100.0, thresholds.slew_upper_rise / 100.0),
            InputEdge::Fall => (1.0 - thresholds.slew_upper_fall / 100.0, 1.0 - thresholds.slew_lower_fall / 100.0),
        };
        let along = Table { index_1: shares.clone(), index_2: Vec::new(), values: vec![times.clone()] };
        let at = |share: f64| along.lookup(share, 0.0).map_err(|error| fail(error.to_string()));
        let span = at(upper)? - at(lower)?;
        let scale = slew * thresholds.slew_derate / span;
        let points = shares.iter().zip(times).map(|(share, time)| ((time - times[0]) * scale, *share)).collect();
        Ok(Stimulus { waveform: waveform.to_string(), row_slew: table.index_1[row], input, points })
    }

    pub fn length(&self) -> f64 {
        self.points.last().map(|point| point.0).unwrap_or(0.0)
    }

    /// PWL pairs starting `lead` ns into the transient, one a line.
    pub fn pwl(&self, vdd: f64, lead: f64) -> String {
        let volts = |share: f64| match self.input {
            InputEdge::Rise => share * vdd,
            InputEdge::Fall => (1.0 - share) * vdd,
        };
        let mut lines = vec![format!("+ 0 {:.6}", volts(0.0))];
        for (time, share) in &self.points {
            lines.push(format!("+ {:.7}n {:.6}", lead + time, volts(*share)));
        }
        lines.join("\n")
    }
}

/// The first stage's stimulus of a path.
pub fn stimulus(library: &PathLibrary, path: &DrawnPath, slew: f64) -> Result<Stimulus> {
    let first = path.stages.first().ok_or_else(|| Error::Input(format!("path {} has no stages", path.number)))?;
    let (name, table) = library.driver_waveform(first)?;
    Stimulus::new(&name, &table, &library.thresholds, first.input, slew).map_err(|error| Error::Input(format!("{}: {error}", library.where_())))
}

/// The subcircuit of every cell the paths use, from the project, so that
/// derived low-flavour cells serve beside the kit's.
pub fn path_subcircuits(project: &Project, paths: &[DrawnPath]) -> Result<BTreeMap<String, Subcircuit>> {
    let mut subcircuits = BTreeMap::new();
    for stage in paths.iter().flat_map(|path| &path.stages) {
        if !subcircuits.contains_key(&stage.cell) {
            subcircuits.insert(stage.cell.clone(), project.cell(&stage.cell)?.subcircuit);
        }
    }
    Ok(subcircuits)
}

/// What a path deck is written from.
pub struct PathDeck<'a> {
    pub template: &'a Template,
    pub project: &'a Project,
    pub corner: &'a Corner,
    pub thresholds: &'a Thresholds,
    pub subcircuits: &'a BTreeMap<String, Subcircuit>,
}

impl PathDeck<'_> {
    pub fn load_template(project: &Project) -> Result<Template> {
        Ok(Template::load(&project.root.join("crates/droop/decks/path.sp"))?)
    }

    /// Render one path's deck, which prints each stage's input and output
    /// crossing as `sN_in` and `sN_out` in seconds.
    pub fn job(&self, name: &str, path: &DrawnPath, stimulus: &Stimulus, stop: f64, max_step: f64) -> Result<Job> {
        let vdd = self.corner.vdd;
        let level = |pct: f64| format!("{:.6}", vdd * pct / 100.0);
        let lead = self.project.config.step.lead_ps * 1e-3;

        let mut subckts: BTreeMap<&str, String> = BTreeMap::new();
        let mut stages = Vec::new();
        let mut measures = Vec::new();
        let mut echoes = Vec::new();
        let mut expect = Vec::new();
        for (index, stage) in path.stages.iter().enumerate() {
            let number = index + 1;
            let subcircuit = self
                .subcircuits
                .get(&stage.cell)
                .ok_or_else(|| Error::Input(format!("path {} stage {number}: no subcircuit for {}", path.number, stage.cell)))?;
            subckts.entry(&stage.cell).or_insert_with(|| subcircuit.text.trim_end().to_string());

            // map ports in the subcircuit's order
            let mut nodes = Vec::new();
            for port in &subcircuit.ports {
                let node = match port.as_str() {
                    "VGND" | "VNB" => "vgnd".to_string(),
                    "VPWR" | "VPB" => "vpwr".to_string(),
                    pin if pin == stage.pin => format!("n{index}"),
                    pin if pin == stage.output => format!("n{number}"),
                    pin => match stage.ties.get(pin) {
                        Some(true) => "vpwr".to_string(),
                        Some(false) => "vgnd".to_string(),
                        None => return Err(Error::Input(format!("{}: port {pin} is neither a pin of the arc nor a supply", stage.cell))),
                    },
                };
                nodes.push(node);
            }
            stages.push(format!("x{number} {} {}\nc{number} n{number} vgnd {:.6}f", nodes.join(" "), subcircuit.name, stage.load * 1e3));

            // measure crossings at the library's thresholds
            let output = other(stage.input);
            let (input_pct, output_pct) = match stage.input {
                InputEdge::Rise => (self.thresholds.input_rise, self.thresholds.output_fall),
                InputEdge::Fall => (self.thresholds.input_fall, self.thresholds.output_rise),
            };
            measures.push(format!("meas tran v_s{number}_in when v(n{index})={} {}=1", level(input_pct), stage.input.word()));
            measures.push(format!("meas tran v_s{number}_out when v(n{number})={} {}=1", level(output_pct), output.word()));
            for end in ["in", "out"] {
                echoes.push(format!("echo \"s{number}_{end} = $&v_s{number}_{end}\""));
                expect.push(format!("s{number}_{end}"));
            }
        }
        measures.extend(echoes);

        let mut values = BTreeMap::new();
        let mut put = |key: &str, value: String| {
            values.insert(key.to_string(), value);
        };
        put(
            "title",
            format!("path {} of {} stages at {}, first input {} at {} ns", path.number, path.stages.len(), self.corner.name, stimulus.waveform, stimulus.row_slew),
        );
        put("models", self.project.models.deck_lines());
        put("temp", format!("{}", self.corner.temp));
        put("options", format!("nopage reltol={}", self.project.config.step.reltol));
        put("subckts", subckts.into_values().collect::<Vec<_>>().join("\n"));
        put("vdd", format!("{vdd}"));
        put("stimulus", stimulus.pwl(vdd, lead));
        put("stages", stages.join("\n"));
        put("max_step", format!("{:.7}", max_step));
        put("stop", format!("{:.7}", stop));
        put("measures", measures.join("\n"));
        Ok(Job::new(name, self.template.render(&values)?, expect))
    }
}

/// A stop time that leaves the path room to be half again as slow as the
/// library says, and its last output three transitions to settle.
pub fn stop_time(lead: f64, stimulus: &Stimulus, timing: &PathTiming) -> f64 {
    let last = timing.stages.last().map(|stage| stage.transition).unwrap_or(0.0);
    lead + stimulus.length() + 1.5 * timing.delay().max(0.0) + 3.0 * last + 0.1
}

/// Crossing times of a path in ngspice, in ns.
#[derive(Debug, Clone, PartialEq)]
pub struct Reference {
    pub inputs: Vec<f64>,
    pub outputs: Vec<f64>,
}

impl Reference {
    pub fn read(path: &DrawnPath, values: &Measurements) -> Result<Reference> {
        let get = |name: String| {
            values.get(&name).map(|value| value * 1e9).ok_or_else(|| Error::Measure(format!("path {}: no value {name}", path.number)))
        };
        let mut inputs = Vec::new();
        let mut outputs = Vec::new();
        for number in 1..=path.stages.len() {
            inputs.push(get(format!("s{number}_in"))?);
            outputs.push(get(format!("s{number}_out"))?);
        }
        Ok(Reference { inputs, outputs })
    }

    pub fn delays(&self) -> Vec<f64> {
        self.inputs.iter().zip(&self.outputs).map(|(input, output)| output - input).collect()
    }

    pub fn delay(&self) -> f64 {
        self.delays().iter().sum()
    }
}

/// One path as one library and ngspice see it. A path the library cannot
/// time gets no ngspice run.
#[derive(Debug, Clone)]
pub struct PathResult {
    pub number: usize,
    pub library: std::result::Result<(Stimulus, PathTiming), String>,
    pub ngspice: Option<std::result::Result<Reference, String>>,
}

/// The study's paths against one library.
#[derive(Debug, Clone)]
pub struct LibraryRun {
    pub file: PathBuf,
    pub corner: Corner,
    pub results: Vec<PathResult>,
}

/// One path rerun at half the study's step.
#[derive(Debug, Clone, PartialEq)]
pub struct StepCheck {
    pub path: usize,
    pub step: f64,
    pub stage: usize,
    pub change_ps: f64,
}

impl StepCheck {
    pub fn met(&self) -> bool {
        self.change_ps < STEP_CHANGE_PS
    }
}

/// The step check as it came out: compared, or lost to an ngspice failure
/// of the path's deck at the study's step or at half of it.
#[derive(Debug, Clone, PartialEq)]
pub enum StepOutcome {
    Checked(StepCheck),
    Failed { path: usize, step: f64, message: String },
}

#[derive(Debug, Clone)]
pub struct Study {
    pub runs: Vec<LibraryRun>,
    /// `None` when the first library timed no path
    pub step: Option<StepOutcome>,
}

/// Which result a deck gives: a path of one library, or the step check.
#[derive(Debug, Clone, Copy)]
enum Owner {
    Path { library: usize, index: usize },
    HalfStep { index: usize },
}

/// Time the paths with each library and run each library's decks in
/// ngspice, with one path of the first library again at half the step.
pub fn run_study(project: &Project, pool: &Pool, libraries: &[PathLibrary], paths: &[DrawnPath]) -> Result<Study> {
    let settings = &project.config.paths_study;
    let first_slew = settings.first_slew_ps * 1e-3;
    let max_step = settings.max_step_ps * 1e-3;
    let lead = project.config.step.lead_ps * 1e-3;
    let template = PathDeck::load_template(project)?;
    let subcircuits = path_subcircuits(project, paths)?;

    // time with each library and write decks
    let mut runs = Vec::new();
    let mut jobs = Vec::new();
    let mut owners = Vec::new();
    let mut half = None;
    for (which, library) in libraries.iter().enumerate() {
        let corner = library.corner(&project.config.corners)?;
        let deck = PathDeck { template: &template, project, corner, thresholds: &library.thresholds, subcircuits: &subcircuits };
        eprintln!("timing {} paths with {} at {}", paths.len(), library.file.display(), corner.name);
        let mut results = Vec::new();
        for (index, path) in paths.iter().enumerate() {
            let library_side = match time_path(library, path, first_slew) {
                Ok(timing) => Ok((stimulus(library, path, first_slew)?, timing)),
                Err(error) => {
                    eprintln!("  miss: {error}");
                    Err(error.to_string())
                }
            };
            if let Ok((stimulus, timing)) = &library_side {
                let stop = stop_time(lead, stimulus, timing);
                jobs.push(deck.job(&format!("paths_{which}_{}", path.number), path, stimulus, stop, max_step)?);
                owners.push(Owner::Path { library: which, index });
                if which == 0 && half.is_none() {
                    jobs.push(deck.job(&format!("paths_{which}_{}_half_step", path.number), path, stimulus, stop, max_step / 2.0)?);
                    owners.push(Owner::HalfStep { index });
                    half = Some(index);
                }
            }
            results.push(PathResult { number: path.number, library: library_side, ngspice: None });
        }
        runs.push(LibraryRun { file: library.file.clone(), corner: corner.clone(), results });
    }

    // run ngspice
    let outcomes = pool.run("paths", &jobs)?;
    let mut half_reference = None;
    for (owner, outcome) in owners.into_iter().zip(outcomes) {
        let index = match owner {
            Owner::Path { index, .. } | Owner::HalfStep { index } => index,
        };
        let reference = outcome.map_err(Error::from).and_then(|values| Reference::read(&paths[index], &values)).map_err(|error| error.to_string());
        match owner {
            Owner::Path { library, index } => runs[library].results[index].ngspice = Some(reference),
            Owner::HalfStep { .. } => half_reference = Some(reference),
        }
    }

    // compare one path at half the step
    let step = match half {
        Some(index) => {
            let coarse = runs[0].results[index].ngspice.clone().unwrap_or_else(|| Err("no ngspice run".into()));
            let finer = half_reference.unwrap_or_else(|| Err("no ngspice run".into()));
            Some(step_outcome(paths[index].number, max_step, &coarse, &finer))
        }
        None => None,
    };
    Ok(Study { runs, step })
}

/// Compare a path at the study's step with the same path at half of it. A
/// failure of either deck names the path and the deck's error.
pub fn step_outcome(
    path: usize,
    max_step: f64,
    coarse: &std::result::Result<Reference, String>,
    finer: &std::result::Result<Reference, String>,
) -> StepOutcome {
    let (coarse, finer) = match (coarse, finer) {
        (Ok(coarse), Ok(finer)) => (coarse, finer),
        (Err(message), _) => return StepOutcome::Failed { path, step: max_step, message: message.clone() },
        (_, Err(message)) => return StepOutcome::Failed { path, step: max_step / 2.0, message: message.clone() },
    };
    let changes = coarse.delays().iter().zip(finer.delays()).enumerate().map(|(stage, (a, b))| (stage + 1, 1e3 * (a - b).abs())).collect::<Vec<_>>();
    match changes.into_iter().max_by(|a, b| a.1.total_cmp(&b.1)) {
        Some((stage, change_ps)) => StepOutcome::Checked(StepCheck { path, step: max_step / 2.0, stage, change_ps }),
        None => StepOutcome::Failed { path, step: max_step / 2.0, message: "the path has no stages".into() },
    }
}

/// The study's verdict once its report is written: every ngspice failure
/// is an error that names its path, and so is a step check that did not
/// run or moved a stage too far.
pub fn verdict(study: &Study, report: &Path) -> std::result::Result<(), String> {
    let failures: Vec<String> = study
        .runs
        .iter()
        .flat_map(|run| {
            run.results.iter().filter_map(move |result| match &result.ngspice {
                Some(Err(message)) => Some(format!("path {} with {}: {message}", result.number, run.file.display())),
                _ => None,
            })
        })
        .collect();
    let mut problems = Vec::new();
    if let Some(StepOutcome::Failed { path, step, message }) = &study.step {
        problems.push(format!("the step check's path {path} failed in ngspice at a largest step of {} ps: {message}", step * 1e3));
    }
    if let Some(first) = failures.first() {
        problems.push(format!("{} path deck(s) failed in ngspice, the first {first}", failures.len()));
    }
    if let Some(StepOutcome::Checked(check)) = &study.step {
        if !check.met() {
            problems.push(format!(
                "path {} moves by {:.4} ps at half the step (stage {}), over {STEP_CHANGE_PS} ps",
                check.path, check.change_ps, check.stage
            ));
        }
    }
    if study.step.is_none() && failures.is_empty() {
        problems.push("no path was timed by the library, so nothing was compared".into());
    }
    match problems.is_empty() {
        true => Ok(()),
        false => Err(format!("{}; see {}", problems.join("; "), report.display())),
    }
}

/// One stage's library and ngspice delays, in ns.
#[derive(Debug, Clone, PartialEq)]
pub struct StageError {
    pub path: usize,
    pub stage: usize,
    pub cell: String,
    pub output_edge: InputEdge,
    pub library: f64,
    pub ngspice: f64,
}

impl StageError {
    pub fn error_ps(&self) -> f64 {
        1e3 * (self.library - self.ngspice)
    }

    pub fn error_pct(&self) -> f64 {
        100.0 * (self.library - self.ngspice) / self.ngspice.abs()
    }

    pub fn out(&self) -> bool {
        is_out(self.library, self.ngspice)
    }

    pub fn short_cell(&self) -> String {
        short_name(&self.cell)
    }
}

/// Whether a library delay misses ngspice's by more than 5 % of it or 2 ps,
/// whichever is larger. Both are in ns.
pub fn is_out(library: f64, ngspice: f64) -> bool {
    let bound_ps = (STAGE_BOUND_PCT / 100.0 * ngspice.abs() * 1e3).max(STAGE_BOUND_PS);
    (1e3 * (library - ngspice)).abs() > bound_ps
}

/// The item whose figure is largest in size; the first of equals.
pub fn worst_by<T>(items: &[T], figure: impl Fn(&T) -> f64) -> Option<&T> {
    let mut worst: Option<&T> = None;
    for item in items {
        if worst.is_none_or(|found| figure(item).abs() > figure(found).abs()) {
            worst = Some(item);
        }
    }
    worst
}

/// A path that the library and ngspice both timed.
#[derive(Debug, Clone, PartialEq)]
pub struct PathError {
    pub path: usize,
    pub library: f64,
    pub ngspice: f64,
}

impl PathError {
    pub fn error_pct(&self) -> f64 {
        100.0 * (self.library - self.ngspice) / self.ngspice.abs()
    }
}

impl LibraryRun {
    pub fn path_errors(&self) -> Vec<PathError> {
        self.results
            .iter()
            .filter_map(|result| match (&result.library, &result.ngspice) {
                (Ok((_, timing)), Some(Ok(reference))) => {
                    Some(PathError { path: result.number, library: timing.delay(), ngspice: reference.delay() })
                }
                _ => None,
            })
            .collect()
    }

    pub fn stage_errors(&self, paths: &[DrawnPath]) -> Vec<StageError> {
        let mut rows = Vec::new();
        for (result, path) in self.results.iter().zip(paths) {
            if let (Ok((_, timing)), Some(Ok(reference))) = (&result.library, &result.ngspice) {
                for (index, ((stage, library), ngspice)) in path.stages.iter().zip(&timing.stages).zip(reference.delays()).enumerate() {
                    rows.push(StageError {
                        path: path.number,
                        stage: index + 1,
                        cell: stage.cell.clone(),
                        output_edge: other(stage.input),
                        library: library.delay,
                        ngspice,
                    });
                }
            }
        }
        rows
    }

    /// Paths without a figure, with the reason.
    pub fn misses(&self) -> Vec<(usize, String)> {
        self.results
            .iter()
            .filter_map(|result| match (&result.library, &result.ngspice) {
                (Err(error), _) => Some((result.number, format!("library: {error}"))),
                (Ok(_), Some(Err(error))) => Some((result.number, format!("ngspice: {error}"))),
                (Ok(_), None) => Some((result.number, "ngspice: not run".to_string())),
                _ => None,
            })
            .collect()
    }

    pub fn ngspice_failures(&self) -> usize {
        self.results.iter().filter(|result| matches!(result.ngspice, Some(Err(_)))).count()
    }
}

/// The summary figures of one library's run.
#[derive(Debug, Clone, PartialEq)]
pub struct Summary {
    pub paths: usize,
    pub timed: usize,
    pub worst_path: Option<PathError>,
    pub mean_abs_pct: f64,
    pub mean_pct: f64,
    pub stages: usize,
    pub out: usize,
    pub worst_stage: Option<StageError>,
}

pub fn summarise(run: &LibraryRun, paths: &[DrawnPath]) -> Summary {
    let path_errors = run.path_errors();
    let stage_errors = run.stage_errors(paths);
    let count = path_errors.len().max(1) as f64;
    Summary {
        paths: run.results.len(),
        timed: path_errors.len(),
        worst_path: worst_by(&path_errors, PathError::error_pct).cloned(),
        mean_abs_pct: path_errors.iter().map(|error| error.error_pct().abs()).sum::<f64>() / count,
        mean_pct: path_errors.iter().map(PathError::error_pct).sum::<f64>() / count,
        stages: stage_errors.len(),
        out: stage_errors.iter().filter(|row| row.out()).count(),
        worst_stage: worst_by(&stage_errors, StageError::error_pct).cloned(),
    }
}

/// Stage figures of one cell and output edge.
#[derive(Debug, Clone, PartialEq)]
pub struct GroupFigures {
    pub cell: String,
    pub output_edge: InputEdge,
    pub count: usize,
    pub mean_pct: f64,
    pub worst_pct: f64,
    pub worst_ps: f64,
    pub out: usize,
}

/// Figures by cell and output edge. Each flavour of a cell is a group of
/// its own, the high one first, in the order of the kit's suffixes.
pub fn by_cell_and_edge(rows: &[StageError]) -> Vec<GroupFigures> {
    let mut groups: BTreeMap<(String, Flavour, String, InputEdge), Vec<StageError>> = BTreeMap::new();
    for row in rows {
        let suffix = flavour::suffix(&row.cell).unwrap_or(&row.cell).to_string();
        groups.entry((suffix, Flavour::of(&row.cell), row.cell.clone(), row.output_edge)).or_default().push(row.clone());
    }
    groups
        .into_iter()
        .map(|((_, _, cell, output_edge), members)| GroupFigures {
            cell,
            output_edge,
            count: members.len(),
            mean_pct: members.iter().map(StageError::error_pct).sum::<f64>() / members.len() as f64,
            worst_pct: worst_by(&members, StageError::error_pct).map(StageError::error_pct).unwrap_or(0.0),
            worst_ps: worst_by(&members, StageError::error_ps).map(StageError::error_ps).unwrap_or(0.0),
            out: members.iter().filter(|row| row.out()).count(),
        })
        .collect()
}

/// What the report names about its run.
pub struct ReportRun<'a> {
    pub command: &'a str,
    pub commit: &'a str,
    pub ngspice: &'a str,
    pub settings: &'a PathStudy,
    /// kit cells with a low flavour, as passed to `draw`
    pub low: &'a [String],
}

fn signed(value: f64, digits: usize) -> String {
    format!("{value:+.digits$}")
}

fn cells_of(path: &DrawnPath) -> String {
    path.stages.iter().map(stage_cell).collect::<Vec<_>>().join(" ")
}

fn waveforms(run: &LibraryRun) -> String {
    let mut seen: Vec<String> = Vec::new();
    for result in &run.results {
        if let Ok((stimulus, _)) = &result.library {
            let text = format!("{} (row {} ns)", stimulus.waveform, stimulus.row_slew);
            if !seen.contains(&text) {
                seen.push(text);
            }
        }
    }
    if seen.is_empty() {
        "none, no path was timed".to_string()
    } else {
        seen.join(", ")
    }
}

fn group_table(text: &mut String, groups: &[GroupFigures]) {
    text.push_str("| cell | output | stages | mean error (%) | worst error (%) | worst error (ps) | out |\n|---|---|---|---|---|---|---|\n");
    for group in groups {
        text.push_str(&format!(
            "| {} | {} | {} | {} | {} | {} | {} |\n",
            short_name(&group.cell),
            group.output_edge.word(),
            group.count,
            signed(group.mean_pct, 2),
            signed(group.worst_pct, 2),
            signed(group.worst_ps, 2),
            group.out
        ));
    }
}

fn stage_cell(stage: &Stage) -> String {
    format!("{}.{}", stage.short_name(), stage.pin)
}

fn kickback_table(text: &mut String, main: &LibraryRun, baseline: Option<&LibraryRun>, paths: &[DrawnPath]) {
    text.push_str("## Kickback class\n\n");
    text.push_str(&format!(
        "An x8 stage is of the kickback class when its input rises from an x1 stage. \
         The x8 stage pulls its slow input back through its gate-drain capacitance, so that input stalls below 50 % while the output falls, \
         and the more load the x1 stage carries the longer it stalls. \
         The driver's load below is its own added load, without the x8 pin.\n\n"
    ));
    let members = kickback_stages(paths);
    if members.is_empty() {
        text.push_str("The draw holds no stage of this class.\n\n");
        return;
    }
    let errors = main.stage_errors(paths);
    let baseline_errors = baseline.map(|run| run.stage_errors(paths));
    let find = |rows: &[StageError], member: &Kickback| rows.iter().find(|row| row.path == member.path && row.stage == member.stage).cloned();
    text.push_str("| path | stage | driver | cell | driver load (fF) | error (ps) | error (%) | out |");
    if baseline_errors.is_some() {
        text.push_str(" baseline error (ps) |\n|---|---|---|---|---|---|---|---|---|\n");
    } else {
        text.push_str("\n|---|---|---|---|---|---|---|---|\n");
    }
    for member in &members {
        let figures = match find(&errors, member) {
            Some(row) => format!("{} | {} | {}", signed(row.error_ps(), 2), signed(row.error_pct(), 2), if row.out() { "yes" } else { "no" }),
            None => "miss | miss | miss".to_string(),
        };
        text.push_str(&format!(
            "| {} | {} | {} | {} | {:.2} | {figures} |",
            member.path,
            member.stage,
            stage_cell(&member.driver),
            stage_cell(&member.receiver),
            member.driver.load * 1e3
        ));
        match &baseline_errors {
            Some(rows) => match find(rows, member) {
                Some(row) => text.push_str(&format!(" {} |\n", signed(row.error_ps(), 2))),
                None => text.push_str(" miss |\n"),
            },
            None => text.push('\n'),
        }
    }
    text.push('\n');
}

fn summary_rows(summary: &Summary) -> Vec<(String, String)> {
    let worst_path = match &summary.worst_path {
        Some(path) => format!("{} % (path {})", signed(path.error_pct(), 2), path.path),
        None => "none".to_string(),
    };
    let worst_stage = match &summary.worst_stage {
        Some(stage) => format!(
            "{} % ({} ps), path {} stage {}, {} output {}",
            signed(stage.error_pct(), 2),
            signed(stage.error_ps(), 2),
            stage.path,
            stage.stage,
            stage.short_cell(),
            stage.output_edge.word()
        ),
        None => "none".to_string(),
    };
    let (mean_abs, mean) = if summary.timed == 0 {
        ("none".to_string(), "none".to_string())
    } else {
        (format!("{:.2} %", summary.mean_abs_pct), format!("{} %", signed(summary.mean_pct, 2)))
    };
    vec![
        ("paths timed by both".to_string(), format!("{} of {}", summary.timed, summary.paths)),
        ("worst path error".to_string(), worst_path),
        ("mean path error, absolute".to_string(), mean_abs),
        ("mean path error, signed".to_string(), mean),
        ("stages compared".to_string(), summary.stages.to_string()),
        (format!("stages out ({STAGE_BOUND_PCT} % or {STAGE_BOUND_PS} ps)"), summary.out.to_string()),
        ("worst stage".to_string(), worst_stage),
    ]
}

/// The study's report in markdown. The first run is the library under
/// study; a second one is the baseline, whose summary stands beside it.
pub fn report(run_info: &ReportRun, study: &Study, paths: &[DrawnPath]) -> String {
    let settings = run_info.settings;
    let main = &study.runs[0];
    let baseline = study.runs.get(1);
    let mut text = format!("Generated by `{}` at commit {}.\n\n", run_info.command, run_info.commit);
    text.push_str("# No-noise paths\n\n");
    text.push_str(&format!(
        "Each path is a chain of {} inverting stages drawn at random from the cells of `[cells] high` in imdel.toml. \
         A stage takes one input pin of its cell, with the other input tied to VPWR for a NAND2 and to VGND for a NOR2, and drives the next stage's pin and a load drawn uniformly from {} to {} fF. \
         The first input rises, driven by the library's driver waveform for that pin at a {} ps slew, so the edges alternate along the path.\n\n",
        settings.stages, settings.load_min_ff, settings.load_max_ff, settings.first_slew_ps
    ));
    if run_info.low.is_empty() {
        text.push_str("Every stage is of the high flavour, because `[cells] low` is empty.\n\n");
    } else {
        text.push_str(&format!(
            "The kind, drive, pin and load of every stage come from the seed's ChaCha8 stream in the same order as before the low flavour existed, \
             so seed 1 keeps the kinds, drives, pins and loads of the six-cell study. \
             The flavour of each stage is drawn from a second stream of the same seed (stream 1), one draw a stage. \
             A stage is low with probability one half if its cell is one of the {} cells of `[cells] low`, and it then uses the cell's `{}` name, written with `lvt:` below.\n\n",
            run_info.low.len(),
            flavour::LOW_PREFIX
        ));
    }
    text.push_str(&format!(
        "The library times a path from its tables by bilinear interpolation, without extrapolation. \
         A stage's load is its own plus the next stage's rise or fall pin capacitance, and its input slew is the transition of the stage before. \
         ngspice runs each path as one transient from DC with a largest step of {} ps, and a stage's delay is its output crossing less its input crossing at the library's thresholds. \
         A stage error is the library's delay less ngspice's, and a stage is out when the error exceeds {STAGE_BOUND_PCT} % of the ngspice delay or {STAGE_BOUND_PS} ps, whichever is larger. \
         Path errors are in percent of the ngspice path delay.\n\n",
        settings.max_step_ps
    ));

    // describe the run
    text.push_str("## Run\n\n| item | value |\n|---|---|\n");
    text.push_str(&format!("| library | `{}` |\n", main.file.display()));
    match baseline {
        Some(baseline) => text.push_str(&format!("| baseline | `{}` |\n", baseline.file.display())),
        None => text.push_str("| baseline | none given |\n"),
    }
    text.push_str(&format!("| corner | {} ({} V, {} C) |\n", main.corner.name, main.corner.vdd, main.corner.temp));
    text.push_str(&format!("| seed | {} |\n| paths | {} |\n| stages a path | {} |\n", settings.seed, settings.paths, settings.stages));
    let flavours = if run_info.low.is_empty() {
        "high only".to_string()
    } else {
        let low = paths.iter().flat_map(|path| &path.stages).filter(|stage| stage.flavour() == Flavour::Low).count();
        let stages: usize = paths.iter().map(|path| path.stages.len()).sum();
        format!("high and low, {low} of {stages} stages low")
    };
    text.push_str(&format!("| flavours | {flavours} |\n"));
    text.push_str(&format!("| loads | {} to {} fF |\n| first slew | {} ps |\n", settings.load_min_ff, settings.load_max_ff, settings.first_slew_ps));
    text.push_str(&format!("| first-stage waveform | {} |\n", waveforms(main)));
    if let Some(baseline) = baseline {
        text.push_str(&format!("| baseline first-stage waveform | {} |\n", waveforms(baseline)));
    }
    text.push_str(&format!("| largest step | {} ps |\n| simulator | {} |\n\n", settings.max_step_ps, run_info.ngspice));

    // give the summary
    text.push_str("## Summary\n\n");
    let main_rows = summary_rows(&summarise(main, paths));
    match baseline {
        Some(baseline) => {
            let baseline_rows = summary_rows(&summarise(baseline, paths));
            text.push_str("| figure | library | baseline |\n|---|---|---|\n");
            for ((name, value), (_, other_value)) in main_rows.iter().zip(&baseline_rows) {
                text.push_str(&format!("| {name} | {value} | {other_value} |\n"));
            }
        }
        None => {
            text.push_str("| figure | value |\n|---|---|\n");
            for (name, value) in &main_rows {
                text.push_str(&format!("| {name} | {value} |\n"));
            }
        }
    }
    text.push('\n');

    // list the paths
    text.push_str("## Paths\n\n| path | stages (cell.pin) | library (ps) | ngspice (ps) | error (%) |\n|---|---|---|---|---|\n");
    let errors = main.path_errors();
    for path in paths {
        let row = match errors.iter().find(|error| error.path == path.number) {
            Some(error) => format!("{:.2} | {:.2} | {}", error.library * 1e3, error.ngspice * 1e3, signed(error.error_pct(), 2)),
            None => "miss | miss | miss".to_string(),
        };
        text.push_str(&format!("| {} | {} | {row} |\n", path.number, cells_of(path)));
    }
    text.push('\n');

    // tabulate the stages
    let stage_errors = main.stage_errors(paths);
    let (x8, x1): (Vec<StageError>, Vec<StageError>) = stage_errors.into_iter().partition(|row| row.cell.ends_with("_8"));
    text.push_str("## Stages by cell and output edge\n\n");
    group_table(&mut text, &by_cell_and_edge(&x1));
    text.push_str("\n## x8 stages\n\n");
    if x8.is_empty() {
        text.push_str("The paths hold no x8 stage.\n");
    } else {
        group_table(&mut text, &by_cell_and_edge(&x8));
    }
    text.push('\n');
    kickback_table(&mut text, main, baseline, paths);

    // list the misses
    let mut misses: Vec<(String, usize, String)> = main.misses().into_iter().map(|(path, reason)| ("library".to_string(), path, reason)).collect();
    if let Some(baseline) = baseline {
        misses.extend(baseline.misses().into_iter().map(|(path, reason)| ("baseline".to_string(), path, reason)));
    }
    text.push_str("## Misses\n\n");
    if misses.is_empty() {
        text.push_str("Every path was timed by the library and in ngspice.\n\n");
    } else {
        text.push_str("| run | path | reason |\n|---|---|---|\n");
        for (which, path, reason) in &misses {
            text.push_str(&format!("| {which} | {path} | {} |\n", reason.replace('|', "/").replace('\n', " ")));
        }
        text.push('\n');
    }

    // report the step check
    text.push_str("## Time step\n\n");
    match &study.step {
        Some(StepOutcome::Checked(check)) => text.push_str(&format!(
            "Path {} was run again with a largest step of {} ps. The largest change of a stage delay was {:.4} ps (stage {}), against a limit of {STEP_CHANGE_PS} ps: {}.\n",
            check.path,
            check.step * 1e3,
            check.change_ps,
            check.stage,
            if check.met() { "met" } else { "missed" }
        )),
        Some(StepOutcome::Failed { path, step, message }) => text.push_str(&format!(
            "The step check failed: path {path} at a largest step of {} ps did not run in ngspice ({message}).\n",
            step * 1e3
        )),
        None => text.push_str("No path was timed, so the step was not checked.\n"),
    }
    text
}

/// What `imdel paths --no-noise` was asked to do.
pub struct StudyRun<'a> {
    pub command: &'a str,
    pub commit: &'a str,
    /// default: lib/ of the first corner
    pub lib: Option<PathBuf>,
    pub baseline: Option<PathBuf>,
    pub report: &'a Path,
}

/// Draw the paths, time them with each library and in ngspice, write the
/// report, and fail after writing it when a deck failed or a check missed.
pub fn no_noise(project: &Project, pool: &Pool, run: &StudyRun) -> Result<()> {
    let settings = &project.config.paths_study;

    // load the libraries
    let lib = match &run.lib {
        Some(file) => file.clone(),
        None => {
            let corner = project.config.corners.first().ok_or_else(|| Error::Input("no corner".into()))?;
            project.path(Path::new("lib")).join(format!("{}.lib", characterise::library::library_name(corner)))
        }
    };
    let mut libraries = vec![PathLibrary::load(&lib)?];
    if let Some(file) = &run.baseline {
        libraries.push(PathLibrary::load(file)?);
    }

    // draw the paths
    let cells: Vec<PathCell> = project
        .config
        .cells
        .high
        .iter()
        .map(|name| PathCell::from_kit(&KitCell::read(project.kit.cell(name)?)?))
        .collect::<Result<_>>()?;
    let low = &project.config.cells.low;
    let drawn = draw(&cells, low, settings)?;
    let low_stages = drawn.iter().flat_map(|path| &path.stages).filter(|stage| stage.flavour() == Flavour::Low).count();
    eprintln!(
        "drew {} paths of {} stages from seed {} over {} cells, {} of them with a low flavour ({low_stages} low stages)",
        drawn.len(),
        settings.stages,
        settings.seed,
        cells.len(),
        low.len()
    );
    eprintln!("{} stages of the kickback class", kickback_stages(&drawn).len());

    // time, simulate and report
    let study = run_study(project, pool, &libraries, &drawn)?;
    let info = ReportRun { command: run.command, commit: run.commit, ngspice: pool.version(), settings, low };
    let text = report(&info, &study, &drawn);
    let file = project.path(run.report);
    if let Some(folder) = file.parent().filter(|folder| !folder.as_os_str().is_empty()) {
        std::fs::create_dir_all(folder).map_err(|error| Error::file(folder, error))?;
    }
    std::fs::write(&file, &text).map_err(|error| Error::file(&file, error))?;
    eprintln!("wrote {}", file.display());

    // print the figures
    for library_run in &study.runs {
        let summary = summarise(library_run, &drawn);
        let figures = match &summary.worst_path {
            Some(path) => format!(
                "worst path {:+.2} % (path {}), mean |error| {:.2} %, {} of {} stages out",
                path.error_pct(),
                path.path,
                summary.mean_abs_pct,
                summary.out,
                summary.stages
            ),
            None => "no path to compare".to_string(),
        };
        eprintln!("{}: {} of {} paths timed, {figures}", library_run.file.display(), summary.timed, summary.paths);
    }

    // fail after the report is written
    verdict(&study, &file).map_err(Error::Measure)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn settings(seed: u64) -> PathStudy {
        PathStudy { seed, paths: 20, stages: 10, load_min_ff: 1.0, load_max_ff: 30.0, first_slew_ps: 100.0, max_step_ps: 0.5 }
    }

    fn pins(names: &[&str]) -> Vec<String> {
        names.iter().map(|name| name.to_string()).collect()
    }

    fn inv_1() -> PathCell {
        PathCell::new("sky130_fd_sc_hd__inv_1", &pins(&["A"]), "Y", "(!A)").unwrap()
    }

    fn nand2_1() -> PathCell {
        PathCell::new("sky130_fd_sc_hd__nand2_1", &pins(&["A", "B"]), "Y", "(!A) | (!B)").unwrap()
    }

    fn nor2_1() -> PathCell {
        PathCell::new("sky130_fd_sc_hd__nor2_1", &pins(&["A", "B"]), "Y", "(!A&!B)").unwrap()
    }

    /// The six cells in the order of `[cells] high`.
    fn six_cells() -> Vec<PathCell> {
        let cell = |suffix: &str, inputs: &[&str], function: &str| PathCell::new(&format!("sky130_fd_sc_hd__{suffix}"), &pins(inputs), "Y", function).unwrap();
        vec![
            cell("inv_1", &["A"], "(!A)"),
            cell("inv_8", &["A"], "(!A)"),
            cell("nand2_1", &["A", "B"], "(!A) | (!B)"),
            cell("nand2_8", &["A", "B"], "(!A) | (!B)"),
            cell("nor2_1", &["A", "B"], "(!A&!B)"),
            cell("nor2_8", &["A", "B"], "(!A&!B)"),
        ]
    }

    fn names(cells: &[PathCell]) -> Vec<String> {
        cells.iter().map(|cell| cell.name.clone()).collect()
    }

    fn flavours_of(paths: &[DrawnPath]) -> Vec<Flavour> {
        paths.iter().flat_map(|path| &path.stages).map(Stage::flavour).collect()
    }

    fn case(name: &str) -> PathBuf {
        Path::new(env!("CARGO_MANIFEST_DIR")).join("../../tests/cases/paths").join(name)
    }

    fn shaped_text() -> String {
        std::fs::read_to_string(case("shaped.lib")).unwrap()
    }

    fn library_from(text: &str) -> Result<PathLibrary> {
        let group = liberty::parse(text, "edited.lib").map_err(|error| Error::Input(error.to_string()))?;
        PathLibrary::from_group(group, Path::new("edited.lib"))
    }

    fn inverter_path(loads_ff: &[f64]) -> DrawnPath {
        let mut input = InputEdge::Rise;
        let mut stages = Vec::new();
        for load in loads_ff {
            stages.push(Stage {
                cell: "sky130_fd_sc_hd__inv_1".into(),
                pin: "A".into(),
                output: "Y".into(),
                ties: BTreeMap::new(),
                load: load * 1e-3,
                input,
            });
            input = other(input);
        }
        DrawnPath { number: 1, stages }
    }

    #[test]
    fn a_seed_draws_the_same_paths_twice() {
        let cells = [inv_1(), nand2_1(), nor2_1()];
        let first = draw(&cells, &[], &settings(7)).unwrap();
        let second = draw(&cells, &[], &settings(7)).unwrap();
        assert_eq!(first, second);
        assert_ne!(first, draw(&cells, &[], &settings(8)).unwrap());
        assert_eq!(first.len(), 20);
        for path in &first {
            assert_eq!(path.stages.len(), 10);
            assert_eq!(path.stages[0].input, InputEdge::Rise);
            for pair in path.stages.windows(2) {
                assert_ne!(pair[0].input, pair[1].input, "edges alternate");
            }
            for stage in &path.stages {
                assert!((1e-3..=30e-3).contains(&stage.load), "load {} pF", stage.load);
            }
        }

        // check the side inputs, NAND2 high and NOR2 low
        let stages: Vec<&Stage> = first.iter().flat_map(|path| &path.stages).collect();
        let nand = stages.iter().find(|stage| stage.cell.contains("nand2") && stage.pin == "A").expect("a nand2 A stage");
        assert_eq!(nand.ties, BTreeMap::from([("B".to_string(), true)]));
        let nor = stages.iter().find(|stage| stage.cell.contains("nor2") && stage.pin == "B").expect("a nor2 B stage");
        assert_eq!(nor.ties, BTreeMap::from([("A".to_string(), false)]));
    }

    #[test]
    fn seed_1_keeps_its_paths_with_flavours() {
        let cells = six_cells();
        let plain = draw(&cells, &[], &settings(1)).unwrap();
        let flavoured = draw(&cells, &names(&cells), &settings(1)).unwrap();
        assert!(flavours_of(&plain).iter().all(|flavour| *flavour == Flavour::High));

        // the six-cell paths of reports/paths_no_noise.md at 1a75d46
        let cells_of_path = |path: &DrawnPath| path.stages.iter().map(stage_cell).collect::<Vec<_>>().join(" ");
        assert_eq!(cells_of_path(&plain[0]), "nand2_1.A inv_8.A nor2_8.B nand2_8.A nand2_1.A nand2_1.A inv_8.A inv_1.A nor2_1.B nor2_8.A");
        assert_eq!(cells_of_path(&plain[4]), "nand2_8.A nor2_1.A inv_8.A inv_1.A nand2_8.B nor2_1.A inv_8.A nor2_1.A inv_1.A inv_1.A");

        // equal apart from the flavour of the cell names
        eprintln!("comparing {} paths of seed 1 with and without flavours", plain.len());
        assert_eq!(plain.len(), flavoured.len());
        for (high, both) in plain.iter().zip(&flavoured) {
            assert_eq!(high.number, both.number);
            assert_eq!(high.stages.len(), both.stages.len());
            for (before, after) in high.stages.iter().zip(&both.stages) {
                assert_eq!(Stage { cell: before.cell.clone(), ..after.clone() }, *before, "path {}", high.number);
                match after.flavour() {
                    Flavour::High => assert_eq!(after.cell, before.cell),
                    Flavour::Low => assert_eq!(after.cell, flavour::low_name(&before.cell).unwrap()),
                }
            }
        }
    }

    #[test]
    fn seed_1_keeps_the_first_five_paths_of_its_study() {
        let file = Path::new(env!("CARGO_MANIFEST_DIR")).join("../../tests/cases/paths/seed_1_first_five.csv");
        let text = std::fs::read_to_string(&file).unwrap();
        let recorded: Vec<(usize, usize, String, String, f64)> = text
            .lines()
            .filter(|line| !line.starts_with('#') && !line.starts_with("path,"))
            .map(|line| {
                let fields: Vec<&str> = line.split(',').collect();
                assert_eq!(fields.len(), 5, "{line}");
                (fields[0].parse().unwrap(), fields[1].parse().unwrap(), fields[2].to_string(), fields[3].to_string(), fields[4].parse().unwrap())
            })
            .collect();
        assert_eq!(recorded.len(), 50);

        // kinds, pins and loads exactly, with and without flavours
        let cells = six_cells();
        for low in [Vec::new(), names(&cells)] {
            eprintln!("checking seed 1's first five paths with {} low cells", low.len());
            let drawn = draw(&cells, &low, &settings(1)).unwrap();
            for (path, stage, cell, pin, load) in &recorded {
                let drawn_stage = &drawn[path - 1].stages[stage - 1];
                let kit_name = match drawn_stage.flavour() {
                    Flavour::High => drawn_stage.cell.clone(),
                    Flavour::Low => format!("sky130_fd_sc_hd__{}", flavour::suffix(&drawn_stage.cell).unwrap()),
                };
                assert_eq!((&kit_name, &drawn_stage.pin), (cell, pin), "path {path} stage {stage}");
                assert_eq!(drawn_stage.load, *load, "path {path} stage {stage}");
            }
        }
    }

    #[test]
    fn flavours_follow_the_seed() {
        let cells = six_cells();
        let low = names(&cells);
        let first = flavours_of(&draw(&cells, &low, &settings(1)).unwrap());
        let again = flavours_of(&draw(&cells, &low, &settings(1)).unwrap());
        let second = flavours_of(&draw(&cells, &low, &settings(2)).unwrap());
        assert_eq!(first, again);
        assert_ne!(first, second);

        // both flavours over 20 paths, about half each
        let count = first.iter().filter(|flavour| **flavour == Flavour::Low).count();
        eprintln!("seed 1: {count} of {} stages low", first.len());
        assert!((60..=140).contains(&count), "{count} low stages of {}", first.len());
    }

    #[test]
    fn a_low_stage_takes_the_low_name() {
        let cells = six_cells();
        let paths = draw(&cells, &names(&cells), &settings(1)).unwrap();
        let stages: Vec<&Stage> = paths.iter().flat_map(|path| &path.stages).collect();
        let low = stages.iter().find(|stage| stage.flavour() == Flavour::Low).expect("a low stage");
        assert!(low.cell.starts_with("imdel_lvt__"), "{}", low.cell);
        assert!(cells.iter().any(|cell| flavour::low_name(&cell.name).unwrap() == low.cell));

        // only the listed cells take a low flavour
        let only = vec!["sky130_fd_sc_hd__inv_1".to_string()];
        let paths = draw(&cells, &only, &settings(1)).unwrap();
        let low: Vec<&Stage> = paths.iter().flat_map(|path| &path.stages).filter(|stage| stage.flavour() == Flavour::Low).collect();
        assert!(!low.is_empty());
        assert!(low.iter().all(|stage| stage.cell == "imdel_lvt__inv_1"));
    }

    #[test]
    fn short_names_carry_the_flavour() {
        let mut stage = inverter_path(&[4.0]).stages.remove(0);
        assert_eq!(stage.short_name(), "inv_1");
        assert!(stage.is_x1() && !stage.is_x8());
        stage.cell = "imdel_lvt__inv_8".into();
        assert_eq!(stage.short_name(), "lvt:inv_8");
        assert!(stage.is_x8() && !stage.is_x1());
        assert_eq!(stage_cell(&stage), "lvt:inv_8.A");
        assert_eq!(short_name("sky130_fd_sc_hd__nor2_1"), "nor2_1");
    }

    fn named_stage(cell: &str, load_ff: f64, input: InputEdge) -> Stage {
        Stage { cell: cell.into(), pin: "A".into(), output: "Y".into(), ties: BTreeMap::new(), load: load_ff * 1e-3, input }
    }

    #[test]
    fn the_kickback_class_is_an_x8_behind_an_x1_rise() {
        let path = |number: usize, stages: Vec<Stage>| DrawnPath { number, stages };
        let paths = vec![
            // in: nor2_1 rising into inv_8 at any driver load, and lvt cells
            path(1, vec![named_stage("sky130_fd_sc_hd__nor2_1", 25.0, InputEdge::Fall), named_stage("sky130_fd_sc_hd__inv_8", 3.0, InputEdge::Rise)]),
            path(2, vec![named_stage("imdel_lvt__inv_1", 20.0, InputEdge::Fall), named_stage("imdel_lvt__nand2_8", 3.0, InputEdge::Rise)]),
            path(3, vec![named_stage("sky130_fd_sc_hd__nor2_1", 1.0, InputEdge::Fall), named_stage("sky130_fd_sc_hd__inv_8", 3.0, InputEdge::Rise)]),
            // out: a falling input, an x8 driver, an x1 receiver
            path(4, vec![named_stage("sky130_fd_sc_hd__nor2_1", 25.0, InputEdge::Rise), named_stage("sky130_fd_sc_hd__inv_8", 3.0, InputEdge::Fall)]),
            path(5, vec![named_stage("sky130_fd_sc_hd__nor2_8", 25.0, InputEdge::Fall), named_stage("sky130_fd_sc_hd__inv_8", 3.0, InputEdge::Rise)]),
            path(6, vec![named_stage("sky130_fd_sc_hd__nor2_1", 25.0, InputEdge::Fall), named_stage("sky130_fd_sc_hd__inv_1", 3.0, InputEdge::Rise)]),
        ];
        let found = kickback_stages(&paths);
        let places: Vec<(usize, usize)> = found.iter().map(|member| (member.path, member.stage)).collect();
        assert_eq!(places, [(1, 2), (2, 2), (3, 2)]);
        assert_eq!(found[1].receiver.short_name(), "lvt:nand2_8");

        // seed 1 has the same class with and without flavours, and it holds
        // the worst stage of the six-cell study, path 5 stage 3
        let cells = six_cells();
        let plain = kickback_stages(&draw(&cells, &[], &settings(1)).unwrap());
        let flavoured = kickback_stages(&draw(&cells, &names(&cells), &settings(1)).unwrap());
        let places = |members: &[Kickback]| members.iter().map(|member| (member.path, member.stage)).collect::<Vec<_>>();
        eprintln!("seed 1: kickback stages at {:?}", places(&flavoured));
        assert!(places(&plain).contains(&(5, 3)));
        assert_eq!(places(&plain), places(&flavoured));
    }

    #[test]
    fn stage_figures_split_by_flavour() {
        let row = |cell: &str, library: f64| StageError { path: 1, stage: 1, cell: cell.into(), output_edge: InputEdge::Fall, library, ngspice: 0.1 };
        let rows = vec![
            row("imdel_lvt__inv_1", 0.101),
            row("sky130_fd_sc_hd__inv_1", 0.102),
            row("imdel_lvt__inv_1", 0.103),
            row("sky130_fd_sc_hd__nand2_1", 0.100),
        ];
        let groups = by_cell_and_edge(&rows);
        let cells: Vec<(String, usize)> = groups.iter().map(|group| (short_name(&group.cell), group.count)).collect();
        assert_eq!(cells, [("inv_1".to_string(), 1), ("lvt:inv_1".to_string(), 2), ("nand2_1".to_string(), 1)]);
        assert!((groups[1].mean_pct - 2.0).abs() < 1e-9);
    }

    /// A run whose every path times 10 ps a stage in the library and
    /// 10.5 ps in ngspice.
    fn made_up_run(file: &str, paths: &[DrawnPath]) -> LibraryRun {
        let stimulus = Stimulus { waveform: "imdel_rise".into(), row_slew: 0.1, input: InputEdge::Rise, points: vec![(0.0, 0.0), (0.1, 1.0)] };
        let results = paths
            .iter()
            .map(|path| {
                let count = path.stages.len();
                let stages = vec![StageTiming { slew: 0.1, load: 0.01, delay: 0.010, transition: 0.05 }; count];
                let inputs: Vec<f64> = (0..count).map(|index| index as f64 * 0.0105).collect();
                let outputs = inputs.iter().map(|input| input + 0.0105).collect();
                PathResult { number: path.number, library: Ok((stimulus.clone(), PathTiming { stages })), ngspice: Some(Ok(Reference { inputs, outputs })) }
            })
            .collect();
        LibraryRun { file: file.into(), corner: Corner { name: "tt_025C_1v80".into(), vdd: 1.8, temp: 25.0 }, results }
    }

    #[test]
    fn the_report_lists_flavours_and_the_kickback_class() {
        let cells = six_cells();
        let low = names(&cells);
        let paths = draw(&cells, &low, &settings(1)).unwrap();
        let study = Study { runs: vec![made_up_run("lib/imdel_tt_025C_1v80.lib", &paths)], step: None };
        let info = ReportRun { command: "imdel paths --no-noise", commit: "0000000", ngspice: "ngspice-45", settings: &settings(1), low: &low };
        let text = report(&info, &study, &paths);
        eprintln!("report of {} lines", text.lines().count());

        // the sections, in order
        let headings: Vec<&str> = text.lines().filter(|line| line.starts_with('#')).collect();
        assert_eq!(headings, ["# No-noise paths", "## Run", "## Summary", "## Paths", "## Stages by cell and output edge", "## x8 stages", "## Kickback class", "## Misses", "## Time step"]);

        // how flavours are drawn, and no baseline
        assert!(text.contains("second stream of the same seed") && text.contains("seed 1 keeps the kinds, drives, pins and loads"));
        assert!(text.contains("| baseline | none given |"));
        assert!(text.contains("| flavours | high and low, "));
        assert!(text.contains("lvt:"));

        // path 11 stage 5 is listed with its driver's load and error
        let row = text.lines().find(|line| line.starts_with("| 11 | 5 | ")).expect("the kickback row of path 11 stage 5");
        assert!(row.ends_with("| nand2_1.B | inv_8.A | 24.27 | -0.50 | -4.76 | no |"), "{row}");

        // a draw of the high flavour alone says so, and a draw without the class says that
        let plain = draw(&[inv_1()], &[], &settings(1)).unwrap();
        let study = Study { runs: vec![made_up_run("lib/imdel_tt_025C_1v80.lib", &plain)], step: None };
        let info = ReportRun { low: &[], ..info };
        let text = report(&info, &study, &plain);
        assert!(text.contains("because `[cells] low` is empty") && text.contains("| flavours | high only |"));
        assert!(text.contains("The draw holds no stage of this class."));
        assert!(!text.contains("lvt:"));
    }

    #[test]
    fn a_cell_outside_the_library_fails_its_path_by_name() {
        let library = PathLibrary::load(&case("shaped.lib")).unwrap();
        let paths = draw(&[inv_1(), nand2_1()], &[], &settings(3)).unwrap();
        let with_nand = paths.iter().find(|path| path.stages.iter().any(|stage| stage.cell.contains("nand2_1"))).expect("a nand2_1 stage");
        let error = time_path(&library, with_nand, 0.1).unwrap_err().to_string();
        assert!(error.contains("sky130_fd_sc_hd__nand2_1") && error.contains(&format!("path {}", with_nand.number)), "{error}");

        // a path of inverters alone still times
        let inverters = draw(&[inv_1()], &[], &settings(3)).unwrap();
        assert!(time_path(&library, &inverters[0], 0.1).is_ok());
    }

    #[test]
    fn a_lookup_outside_a_table_names_the_cell_and_value() {
        let library = PathLibrary::load(&case("shaped.lib")).unwrap();
        // the table's loads end at 0.181284 pF
        let error = time_path(&library, &inverter_path(&[200.0]), 0.1).unwrap_err().to_string();
        assert!(error.contains("sky130_fd_sc_hd__inv_1") && error.contains("0.200000 pF") && error.contains("outside"), "{error}");
    }

    #[test]
    fn two_inverters_agree_with_a_hand_calculation() {
        let library = PathLibrary::load(&case("shaped.lib")).unwrap();
        let timing = time_path(&library, &inverter_path(&[4.0, 7.0]), 0.1).unwrap();

        // stage 1: A rises at 0.1 ns, load 4 fF + fall_capacitance 0.0020545278 pF
        // slews 0.0878034500 and 0.1224740000 (rows 5, 6), loads 0.0050541525 and 0.0065429750 (columns 7, 8)
        let load = 0.004 + 0.0020545278;
        let x = (0.1 - 0.0878034500) / (0.1224740000 - 0.0878034500);
        let y = (load - 0.0050541525) / (0.0065429750 - 0.0050541525);
        let blend = |a: f64, b: f64, c: f64, d: f64, x: f64, y: f64| (1.0 - x) * (1.0 - y) * a + (1.0 - x) * y * b + x * (1.0 - y) * c + x * y * d;
        let fall_delay = blend(0.0515480000, 0.0581604000, 0.0589673000, 0.0669013000, x, y);
        let fall_transition = blend(0.0356203000, 0.0400050000, 0.0430584000, 0.0481449000, x, y);
        assert!((timing.stages[0].load - load).abs() < 1e-15);
        assert!((timing.stages[0].delay - fall_delay).abs() < 1e-12, "{} against {fall_delay}", timing.stages[0].delay);
        assert!((timing.stages[0].transition - fall_transition).abs() < 1e-12);

        // stage 2: A falls at that transition (rows 3 and 4, 0.0380917500 and 0.0531329000), load 7 fF alone (columns 8, 9)
        let x = (fall_transition - 0.0380917500) / (0.0531329000 - 0.0380917500);
        let y = (0.007 - 0.0065429750) / (0.0095206200 - 0.0065429750);
        assert!(x > 0.0 && x < 1.0, "slew {fall_transition} lies in rows 3 and 4");
        let rise_delay = blend(0.0761335000, 0.0984577000, 0.0828445000, 0.1051550000, x, y);
        assert!((timing.stages[1].load - 0.007).abs() < 1e-15);
        assert!((timing.stages[1].slew - fall_transition).abs() < 1e-15);
        assert!((timing.stages[1].delay - rise_delay).abs() < 1e-12, "{} against {rise_delay}", timing.stages[1].delay);
        assert!((timing.delay() - fall_delay - rise_delay).abs() < 1e-12);
    }

    #[test]
    fn the_pin_waveform_comes_before_the_driver_model() {
        let library = PathLibrary::load(&case("shaped.lib")).unwrap();
        let path = inverter_path(&[4.0]);
        let shaped = stimulus(&library, &path, 0.1).unwrap();
        assert_eq!(shaped.waveform, "imdel_rise");
        assert_eq!(shaped.row_slew, 0.1);
        assert_eq!(shaped.points.len(), 21);

        // 20 to 80 % in exactly 100 ps once scaled
        let at = |share: f64| shaped.points.iter().find(|point| (point.1 - share).abs() < 1e-12).unwrap().0;
        assert!((at(0.8) - at(0.2) - 0.1).abs() < 1e-12);
        // the row's 80 % share is at 0.10048 ns before scaling by 0.1 / 0.0804
        assert!((at(0.8) - 0.10048 * 0.1 / 0.0804).abs() < 1e-9);

        // without the pin attribute the driver model's ramp is used, nearest row 0.1224745 ns
        let text = shaped_text().replace("            driver_waveform_rise : \"imdel_rise\";\n", "");
        let ramp = stimulus(&library_from(&text).unwrap(), &path, 0.1).unwrap();
        assert_eq!(ramp.waveform, "ramp");
        assert_eq!(ramp.row_slew, 0.1224745);
        assert!((ramp.length() - 0.1 / 0.6).abs() < 1e-6, "{}", ramp.length());
    }

    #[test]
    fn a_missing_or_garbled_waveform_fails() {
        let path = inverter_path(&[4.0]);

        // the pin names a group that is not there, and no fallback is taken
        let text = shaped_text().replace("driver_waveform_name : \"imdel_rise\"", "driver_waveform_name : \"other\"");
        let error = stimulus(&library_from(&text).unwrap(), &path, 0.1).unwrap_err().to_string();
        assert!(error.contains("imdel_rise"), "{error}");

        // neither a pin attribute nor a driver model
        let text = shaped_text().replace("            driver_waveform_rise : \"imdel_rise\";\n", "").replace("    driver_model : \"ramp\";\n", "");
        let error = stimulus(&library_from(&text).unwrap(), &path, 0.1).unwrap_err().to_string();
        assert!(error.contains("driver_waveform_rise") && error.contains("driver_model"), "{error}");

        // times that stand still in the 0.2 ns row
        let text = shaped_text().replacen("0.0100000500, 0.0200016000", "0.0200016000, 0.0200016000", 2);
        let error = stimulus(&library_from(&text).unwrap(), &path, 0.1).unwrap_err().to_string();
        assert!(error.contains("do not rise") && error.contains("0.2"), "{error}");

        // shares that stop short of the whole swing
        let text = shaped_text().replace(", 0.9500000000, 1.0000000000\");\n        driver_waveform_name : \"imdel_rise\"", ", 0.9500000000, 0.9900000000\");\n        driver_waveform_name : \"imdel_rise\"");
        let error = stimulus(&library_from(&text).unwrap(), &path, 0.1).unwrap_err().to_string();
        assert!(error.contains("share 1"), "{error}");
    }

    #[test]
    fn the_corner_must_match_the_library() {
        let corners = vec![
            Corner { name: "tt_025C_1v80".into(), vdd: 1.8, temp: 25.0 },
            Corner { name: "tt_025C_1v60".into(), vdd: 1.6, temp: 25.0 },
        ];
        let library = PathLibrary::load(&case("shaped.lib")).unwrap();
        assert_eq!(library.corner(&corners).unwrap().name, "tt_025C_1v80");
        let text = shaped_text().replace("nom_voltage : 1.8000000000;", "nom_voltage : 1.7000000000;");
        assert!(library_from(&text).unwrap().corner(&corners).is_err());
        let text = text.replace("default_operating_conditions : \"tt_025C_1v80\";", "");
        assert!(library_from(&text).unwrap().corner(&corners).is_err());
    }

    fn stage_error(library: f64, ngspice: f64) -> StageError {
        StageError { path: 1, stage: 1, cell: "sky130_fd_sc_hd__inv_1".into(), output_edge: InputEdge::Fall, library, ngspice }
    }

    #[test]
    fn the_worst_is_the_same_in_both_orders() {
        let rows = vec![stage_error(0.102, 0.100), stage_error(0.090, 0.100), stage_error(0.051, 0.050)];
        let forward = worst_by(&rows, StageError::error_pct).unwrap().clone();
        let reversed: Vec<StageError> = rows.iter().rev().cloned().collect();
        assert_eq!(worst_by(&reversed, StageError::error_pct).unwrap(), &forward);
        assert!((forward.error_pct() + 10.0).abs() < 1e-9, "the negative error is the largest: {}", forward.error_pct());

        let by_ps = worst_by(&rows, StageError::error_ps).unwrap().clone();
        assert_eq!(worst_by(&reversed, StageError::error_ps).unwrap(), &by_ps);

        let paths = vec![PathError { path: 1, library: 1.05, ngspice: 1.0 }, PathError { path: 2, library: 0.97, ngspice: 1.0 }];
        let reversed: Vec<PathError> = paths.iter().rev().cloned().collect();
        assert_eq!(worst_by(&paths, PathError::error_pct).unwrap().path, 1);
        assert_eq!(worst_by(&reversed, PathError::error_pct).unwrap().path, 1);
        assert!(worst_by::<PathError>(&[], PathError::error_pct).is_none());
    }

    #[test]
    fn a_stage_is_out_just_past_each_limit() {
        // 5 % of a 100 ps delay is 5 ps, above the 2 ps floor
        assert!(!is_out(0.1049, 0.1));
        assert!(is_out(0.1051, 0.1));
        assert!(!is_out(0.0951, 0.1));
        assert!(is_out(0.0949, 0.1));
        // 5 % of 20 ps is 1 ps, so the 2 ps floor holds
        assert!(!is_out(0.0219, 0.02));
        assert!(is_out(0.0221, 0.02));
        assert!(is_out(0.0179, 0.02) && !is_out(0.0181, 0.02));
        // a negative ngspice delay takes its size
        assert!(!is_out(-0.0629, -0.06) && is_out(-0.0631, -0.06));
    }

    #[test]
    fn the_study_settings_are_checked() {
        let mut good = settings(1);
        assert!(good.check().is_ok());
        good.load_min_ff = 30.0;
        assert!(good.check().is_err());
        let mut none = settings(1);
        none.paths = 0;
        assert!(none.check().is_err());
        let mut step = settings(1);
        step.max_step_ps = 0.0;
        assert!(step.check().is_err());
    }

    fn reference(delays_ps: &[f64]) -> Reference {
        let inputs: Vec<f64> = (0..delays_ps.len()).map(|index| index as f64 * 0.1).collect();
        let outputs = inputs.iter().zip(delays_ps).map(|(input, delay)| input + delay * 1e-3).collect();
        Reference { inputs, outputs }
    }

    #[test]
    fn the_step_check_takes_the_largest_change_in_either_order() {
        let coarse = Ok(reference(&[20.0, 30.0, 40.0]));
        let finer = Ok(reference(&[20.01, 30.03, 40.0]));
        let StepOutcome::Checked(check) = step_outcome(4, 0.5e-3, &coarse, &finer) else { panic!("both decks ran") };
        assert_eq!((check.path, check.stage), (4, 2));
        assert!((check.change_ps - 0.03).abs() < 1e-9 && (check.step - 0.25e-3).abs() < 1e-15);

        // the larger change first
        let finer = Ok(reference(&[20.04, 30.03, 40.0]));
        let StepOutcome::Checked(check) = step_outcome(4, 0.5e-3, &coarse, &finer) else { panic!("both decks ran") };
        assert_eq!(check.stage, 1);
        assert!((check.change_ps - 0.04).abs() < 1e-9);
    }

    #[test]
    fn a_failed_step_check_names_its_path_and_the_ngspice_error() {
        let good = Ok(reference(&[20.0]));
        let lost: std::result::Result<Reference, String> = Err("ngspice: Error: unknown subckt: x3 n2 n3 nokit_inv".into());
        assert_eq!(
            step_outcome(7, 0.5e-3, &good, &lost),
            StepOutcome::Failed { path: 7, step: 0.25e-3, message: "ngspice: Error: unknown subckt: x3 n2 n3 nokit_inv".into() }
        );
        assert!(matches!(step_outcome(7, 0.5e-3, &lost, &good), StepOutcome::Failed { path: 7, step, .. } if step == 0.5e-3));

        // the verdict names the failure, not a lack of timed paths
        let paths = draw(&[inv_1()], &[], &settings(1)).unwrap();
        let step = step_outcome(7, 0.5e-3, &good, &lost);
        let study = Study { runs: vec![made_up_run("lib/imdel_tt_025C_1v80.lib", &paths)], step: Some(step) };
        let error = verdict(&study, Path::new("reports/paths_no_noise.md")).unwrap_err();
        eprintln!("{error}");
        assert!(error.contains("step check's path 7") && error.contains("unknown subckt") && error.contains("0.25 ps"), "{error}");
        assert!(!error.contains("no path was timed"), "{error}");
        let text = report(&ReportRun { command: "imdel paths", commit: "0000000", ngspice: "ngspice-45", settings: &settings(1), low: &[] }, &study, &paths);
        assert!(text.contains("The step check failed: path 7 at a largest step of 0.25 ps"), "{text}");
    }

    #[test]
    fn the_verdict_names_failed_paths_and_a_step_past_its_limit() {
        let paths = draw(&[inv_1()], &[], &settings(1)).unwrap();
        let mut run = made_up_run("lib/imdel_tt_025C_1v80.lib", &paths);
        let check = |change_ps: f64| Some(StepOutcome::Checked(StepCheck { path: 1, step: 0.25e-3, stage: 3, change_ps }));
        let report_file = Path::new("reports/paths_no_noise.md");

        // just under and just past the limit
        let study = Study { runs: vec![run.clone()], step: check(STEP_CHANGE_PS - 1e-4) };
        assert_eq!(verdict(&study, report_file), Ok(()));
        let study = Study { runs: vec![run.clone()], step: check(STEP_CHANGE_PS + 1e-4) };
        let error = verdict(&study, report_file).unwrap_err();
        assert!(error.contains("path 1 moves by 0.0501 ps") && error.contains("stage 3"), "{error}");

        // a failed path deck is named with its error
        run.results[2].ngspice = Some(Err("ngspice: Timestep too small".into()));
        let study = Study { runs: vec![run], step: check(0.01) };
        let error = verdict(&study, report_file).unwrap_err();
        assert!(error.contains("1 path deck(s) failed") && error.contains("path 3 with lib/imdel_tt_025C_1v80.lib: ngspice: Timestep too small"), "{error}");

        // nothing timed at all
        let study = Study { runs: vec![LibraryRun { file: "lib/x.lib".into(), corner: Corner { name: "tt_025C_1v80".into(), vdd: 1.8, temp: 25.0 }, results: vec![] }], step: None };
        assert!(verdict(&study, report_file).unwrap_err().contains("no path was timed"));
    }

}
