// Driver waveform: measured gate edges as the decks' input shape

use crate::config::WaveformSettings;
use crate::kit::Thresholds;
use crate::logic::{sensitise, Expr};
use crate::flavour::Flavour;
use crate::run::{Cell, Project};
use crate::{Error, Result};
use serde::Deserialize;
use spice::{Job, Pool};
use std::collections::BTreeMap;
use std::path::Path;

/// Shares of the swing at which a shape gives its time.
pub const SHARES: [f64; 19] =
    [0.05, 0.10, 0.15, 0.20, 0.25, 0.30, 0.35, 0.40, 0.45, 0.50, 0.55, 0.60, 0.65, 0.70, 0.75, 0.80, 0.85, 0.90, 0.95];
const AT_20: usize = 3;
const AT_80: usize = 15;
const AT_95: usize = 18;

/// Two shapes count as one when their tails differ by no more than the
/// limit, give or take this much rounding.
const ROUNDING: f64 = 1e-9;

/// One edge's shape: the time at each share of the swing, in units of the
/// 20 to 80 % time and from the 20 % crossing. A falling edge counts its
/// shares from the top, so share 0.2 is the crossing of 80 % of the supply.
#[derive(Debug, Clone, PartialEq)]
pub struct Shape {
    pub times: Vec<f64>,
}

impl Shape {
    pub fn new(times: Vec<f64>) -> std::result::Result<Shape, String> {
        if times.len() != SHARES.len() {
            return Err(format!("a shape has {} times, not {}", times.len(), SHARES.len()));
        }
        if let Some(bad) = times.iter().find(|time| !time.is_finite()) {
            return Err(format!("a shape time is not a number ({bad})"));
        }
        if let Some(at) = times.windows(2).position(|pair| pair[1] <= pair[0]) {
            return Err(format!(
                "the times do not rise with the share ({} at {:.2}, then {} at {:.2})",
                times[at],
                SHARES[at],
                times[at + 1],
                SHARES[at + 1]
            ));
        }
        if times[AT_20].abs() > 1e-6 || (times[AT_80] - 1.0).abs() > 1e-6 {
            return Err(format!("a shape is 0 at 20 % and 1 at 80 % (found {} and {})", times[AT_20], times[AT_80]));
        }
        Ok(Shape { times })
    }

    /// The time from 80 to 95 %.
    pub fn tail(&self) -> f64 {
        self.times[AT_95] - self.times[AT_80]
    }

    /// The time from 5 to 20 %.
    pub fn head(&self) -> f64 {
        self.times[AT_20] - self.times[0]
    }

    /// Shares from 0 to 1 with their times; the two ends continue the first
    /// and last segments to the rails.
    pub fn points(&self) -> Vec<(f64, f64)> {
        let last = self.times.len() - 1;
        let start = self.times[0] - (self.times[1] - self.times[0]);
        let end = self.times[last] + (self.times[last] - self.times[last - 1]);
        let mut points = vec![(0.0, start)];
        points.extend(SHARES.iter().copied().zip(self.times.iter().copied()));
        points.push((1.0, end));
        points
    }

    /// Time from the start of the edge until `share`, for an edge whose 20
    /// to 80 % time is `span`.
    pub fn time_at(&self, share: f64, span: f64) -> f64 {
        let points = self.points();
        let start = points[0].1;
        let share = share.clamp(0.0, 1.0);
        let upper = points.iter().position(|(level, _)| *level >= share).unwrap_or(points.len() - 1).max(1);
        let (low_share, low_time) = points[upper - 1];
        let (high_share, high_time) = points[upper];
        let time = low_time + (share - low_share) / (high_share - low_share) * (high_time - low_time);
        (time - start) * span
    }

    /// The whole edge's length for a 20 to 80 % time of `span`.
    pub fn duration(&self, span: f64) -> f64 {
        self.time_at(1.0, span)
    }

    /// PWL points of the edge from `from` to `to` volts, starting at `start`.
    pub fn pwl(&self, start: f64, span: f64, from: f64, to: f64) -> Vec<(f64, f64)> {
        let points = self.points();
        let origin = points[0].1;
        points.iter().map(|(share, time)| (start + (time - origin) * span, from + share * (to - from))).collect()
    }
}

/// The shapes of the two edges at one supply.
#[derive(Debug, Clone, PartialEq)]
pub struct EdgeShapes {
    pub rise: Shape,
    pub fall: Shape,
}

/// The shapes of one flavour: one pair for every supply, or a pair a supply.
#[derive(Debug, Clone, PartialEq)]
pub enum SupplyShapes {
    Every(EdgeShapes),
    BySupply(BTreeMap<String, EdgeShapes>),
}

impl SupplyShapes {
    pub fn for_supply(&self, vdd: f64) -> Result<&EdgeShapes> {
        match self {
            SupplyShapes::Every(shapes) => Ok(shapes),
            SupplyShapes::BySupply(shapes) => shapes
                .get(&supply_key(vdd))
                .ok_or_else(|| Error::Input(format!("the driver shapes have none for {} V", supply_key(vdd)))),
        }
    }

    /// Each shape with a label, for reports and plots.
    pub fn labelled(&self, flavour: &str) -> Vec<(String, &Shape)> {
        match self {
            SupplyShapes::Every(shapes) => vec![(format!("{flavour}rise"), &shapes.rise), (format!("{flavour}fall"), &shapes.fall)],
            SupplyShapes::BySupply(by_supply) => by_supply
                .iter()
                .flat_map(|(supply, shapes)| [(format!("{flavour}rise {supply} V"), &shapes.rise), (format!("{flavour}fall {supply} V"), &shapes.fall)])
                .collect(),
        }
    }
}

/// The committed shapes: the high flavour's, and the low flavour's where
/// its tails differ from them by more than the limit.
#[derive(Debug, Clone, PartialEq)]
pub struct DriverShapes {
    pub high: SupplyShapes,
    pub low: Option<SupplyShapes>,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct ShapeFile {
    shares: Vec<f64>,
    every: Option<EdgeTimes>,
    supply: Option<BTreeMap<String, EdgeTimes>>,
    lvt: Option<FlavourTimes>,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct FlavourTimes {
    every: Option<EdgeTimes>,
    supply: Option<BTreeMap<String, EdgeTimes>>,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct EdgeTimes {
    rise: Vec<f64>,
    fall: Vec<f64>,
}

/// A supply as the shape file names it.
pub fn supply_key(vdd: f64) -> String {
    format!("{vdd:.2}")
}

impl EdgeTimes {
    fn shapes(self, place: &str) -> std::result::Result<EdgeShapes, String> {
        let rise = Shape::new(self.rise).map_err(|error| format!("{place} rise: {error}"))?;
        let fall = Shape::new(self.fall).map_err(|error| format!("{place} fall: {error}"))?;
        Ok(EdgeShapes { rise, fall })
    }
}

fn supply_shapes(
    every: Option<EdgeTimes>,
    supply: Option<BTreeMap<String, EdgeTimes>>,
    place: &str,
) -> std::result::Result<SupplyShapes, String> {
    match (every, supply) {
        (Some(every), None) => Ok(SupplyShapes::Every(every.shapes(&format!("{place}every"))?)),
        (None, Some(supplies)) if !supplies.is_empty() => {
            let mut shapes = BTreeMap::new();
            for (supply, times) in supplies {
                let vdd: f64 = supply.parse().map_err(|_| format!("{place}supply {supply:?} is not a voltage"))?;
                if supply_key(vdd) != supply {
                    return Err(format!("{place}supply {supply:?} is not written with two decimals"));
                }
                shapes.insert(supply.clone(), times.shapes(&format!("{place}supply {supply}"))?);
            }
            Ok(SupplyShapes::BySupply(shapes))
        }
        (Some(_), Some(_)) => Err(format!("the file has both an {place}every table and {place}supply tables")),
        _ => Err(format!("the file has no {place}shapes")),
    }
}

impl DriverShapes {
    pub fn read(path: &Path) -> Result<DriverShapes> {
        let text = std::fs::read_to_string(path).map_err(|error| Error::file(path, error))?;
        DriverShapes::parse(&text).map_err(|message| Error::file(path, message))
    }

    pub fn parse(text: &str) -> std::result::Result<DriverShapes, String> {
        let file: ShapeFile = toml::from_str(text).map_err(|error| error.to_string())?;
        let shares_match =
            file.shares.len() == SHARES.len() && file.shares.iter().zip(SHARES).all(|(read, share)| (read - share).abs() < 1e-9);
        if !shares_match {
            return Err(format!("shares must be 0.05 to 0.95 in steps of 0.05 (found {:?})", file.shares));
        }
        let high = supply_shapes(file.every, file.supply, "")?;
        let low = match file.lvt {
            Some(lvt) => Some(supply_shapes(lvt.every, lvt.supply, "lvt.")?),
            None => None,
        };
        Ok(DriverShapes { high, low })
    }

    /// The shapes that drive a cell of `flavour`: the low flavour's own
    /// where it has them, else the high flavour's.
    pub fn for_cell(&self, flavour: Flavour, vdd: f64) -> Result<&EdgeShapes> {
        match (flavour, &self.low) {
            (Flavour::Low, Some(low)) => low.for_supply(vdd),
            _ => self.high.for_supply(vdd),
        }
    }

    /// Whether a flavour drives with shapes of its own.
    pub fn own(&self, flavour: Flavour) -> bool {
        flavour == Flavour::High || self.low.is_some()
    }

    pub fn to_toml(&self, first_line: &str) -> String {
        let list = |shape: &Shape| shape.times.iter().map(|time| format!("{time:.4}")).collect::<Vec<_>>().join(", ");
        let pair = |shapes: &EdgeShapes| format!("rise = [{}]\nfall = [{}]\n", list(&shapes.rise), list(&shapes.fall));
        let shares = SHARES.iter().map(|share| format!("{share:.2}")).collect::<Vec<_>>().join(", ");
        let mut text = format!("{first_line}\n\n# time at each share of the swing, in 20 to 80 % times from the 20 % crossing\nshares = [{shares}]\n");
        let mut tables = |shapes: &SupplyShapes, prefix: &str, note: &str| match shapes {
            SupplyShapes::Every(shapes) => {
                text.push_str(&format!("\n# {note}, one shape an edge for every supply\n[{prefix}every]\n"));
                text.push_str(&pair(shapes));
            }
            SupplyShapes::BySupply(by_supply) => {
                for (supply, pair_shapes) in by_supply {
                    text.push_str(&format!("\n# {note} at {supply} V\n[{prefix}supply.\"{supply}\"]\n"));
                    text.push_str(&pair(pair_shapes));
                }
            }
        };
        tables(&self.high, "", "high flavour, and the low flavour where it has no table");
        if let Some(low) = &self.low {
            tables(low, "lvt.", "low flavour");
        }
        text
    }
}

/// How the low flavour's median tails at one supply compare with the high
/// flavour's shapes at that supply.
#[derive(Debug, Clone, PartialEq)]
pub struct FlavourDifference {
    pub supply: String,
    pub rise: f64,
    pub fall: f64,
}

/// Give the low flavour its own shapes when its median tail at any supply
/// differs from the high flavour's shape by more than `limit` of the slew.
pub fn choose_flavour(
    high: &SupplyShapes,
    low_by_supply: &[(String, EdgeShapes)],
    low_chosen: &SupplyShapes,
    limit: f64,
) -> Result<(Option<SupplyShapes>, Vec<FlavourDifference>)> {
    let mut differences = Vec::new();
    for (supply, shapes) in low_by_supply {
        let vdd: f64 = supply.parse().map_err(|_| Error::Input(format!("supply {supply:?} is not a voltage")))?;
        let reference = high.for_supply(vdd)?;
        differences.push(FlavourDifference {
            supply: supply.clone(),
            rise: shapes.rise.tail() - reference.rise.tail(),
            fall: shapes.fall.tail() - reference.fall.tail(),
        });
    }
    let apart = differences.iter().any(|difference| difference.rise.abs().max(difference.fall.abs()) > limit + ROUNDING);
    Ok((apart.then(|| low_chosen.clone()), differences))
}

/// How one supply's median tails compare with the reference supply's.
#[derive(Debug, Clone, PartialEq)]
pub struct TailDifference {
    pub supply: String,
    pub rise: f64,
    pub fall: f64,
}

/// Keep one pair of shapes when no supply's median tail differs from the
/// reference supply's by more than `limit` of the slew, else a pair a supply.
/// The first supply is the reference.
pub fn choose(by_supply: &[(String, EdgeShapes)], pooled: &EdgeShapes, limit: f64) -> (SupplyShapes, Vec<TailDifference>) {
    let reference = &by_supply[0].1;
    let differences: Vec<TailDifference> = by_supply[1..]
        .iter()
        .map(|(supply, shapes)| TailDifference {
            supply: supply.clone(),
            rise: shapes.rise.tail() - reference.rise.tail(),
            fall: shapes.fall.tail() - reference.fall.tail(),
        })
        .collect();
    let apart = differences.iter().any(|difference| difference.rise.abs().max(difference.fall.abs()) > limit + ROUNDING);
    let chosen = if apart {
        SupplyShapes::BySupply(by_supply.iter().cloned().collect())
    } else {
        SupplyShapes::Every(pooled.clone())
    };
    (chosen, differences)
}

/// The median of some values; the mean of the two middle ones for an even count.
pub fn median(values: &[f64]) -> f64 {
    assert!(!values.is_empty(), "a median of nothing");
    let mut sorted = values.to_vec();
    sorted.sort_by(f64::total_cmp);
    let middle = sorted.len() / 2;
    if sorted.len() % 2 == 1 {
        sorted[middle]
    } else {
        0.5 * (sorted[middle - 1] + sorted[middle])
    }
}

/// The value below which `share` of the values lie, by linear interpolation.
pub fn percentile(values: &[f64], share: f64) -> f64 {
    assert!(!values.is_empty(), "a percentile of nothing");
    let mut sorted = values.to_vec();
    sorted.sort_by(f64::total_cmp);
    let position = share.clamp(0.0, 1.0) * (sorted.len() - 1) as f64;
    let low = position.floor() as usize;
    let high = position.ceil() as usize;
    sorted[low] + (position - low as f64) * (sorted[high] - sorted[low])
}

/// Time each share of an edge in units of its 20 to 80 % time from the 20 %
/// crossing. `crossings` are in seconds or any one unit.
pub fn normalise(crossings: &[f64]) -> std::result::Result<Vec<f64>, String> {
    if crossings.len() != SHARES.len() {
        return Err(format!("an edge has {} crossings, not {}", crossings.len(), SHARES.len()));
    }
    let span = crossings[AT_80] - crossings[AT_20];
    if span.partial_cmp(&0.0) != Some(std::cmp::Ordering::Greater) {
        return Err(format!("the 20 to 80 % time is not positive ({span})"));
    }
    Ok(crossings.iter().map(|time| (time - crossings[AT_20]) / span).collect())
}

/// The median shape of normalised edges, share by share.
pub fn median_shape(edges: &[Vec<f64>]) -> std::result::Result<Shape, String> {
    if edges.is_empty() {
        return Err("no edges to take a shape from".into());
    }
    let times = (0..SHARES.len())
        .map(|share| median(&edges.iter().map(|edge| edge[share]).collect::<Vec<_>>()))
        .collect();
    Shape::new(times)
}

/// The thresholds that the shapes assume: slews from 20 to 80 %.
pub fn check_thresholds(thresholds: &Thresholds) -> Result<()> {
    let fits = [thresholds.slew_lower_rise, 100.0 - thresholds.slew_upper_fall]
        .iter()
        .all(|value| (value - 100.0 * SHARES[AT_20]).abs() < 1e-9)
        && [thresholds.slew_upper_rise, 100.0 - thresholds.slew_lower_fall]
            .iter()
            .all(|value| (value - 100.0 * SHARES[AT_80]).abs() < 1e-9);
    if fits {
        Ok(())
    } else {
        Err(Error::Input("the driver shapes are timed from 20 to 80 %, and the kit's slew thresholds differ".into()))
    }
}

/// The output edge of a measured driver.
#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord)]
pub enum OutputEdge {
    Rise,
    Fall,
}

impl OutputEdge {
    pub fn word(self) -> &'static str {
        match self {
            OutputEdge::Rise => "rise",
            OutputEdge::Fall => "fall",
        }
    }
}

/// One measured driver edge.
#[derive(Debug, Clone)]
pub struct Sample {
    pub cell: String,
    pub receiver: String,
    pub supply: String,
    pub load: f64,
    pub input_slew: f64,
    pub edge: OutputEdge,
    /// 20 to 80 % time in ns
    pub slew: f64,
    pub shape: Vec<f64>,
}

/// Everything the study measured and chose.
pub struct Study {
    pub samples: Vec<Sample>,
    pub by_supply: Vec<(String, EdgeShapes)>,
    pub pooled: EdgeShapes,
    pub flavour: Flavour,
    pub chosen: SupplyShapes,
    pub differences: Vec<TailDifference>,
    pub limit: f64,
}

/// One deck of the study: a driver, its receiver and a supply, with the
/// load (fF), pre-driver ramp (ps) and output edge of each of its edges.
pub struct WaveformDeck {
    pub cell: String,
    pub receiver: String,
    pub supply: f64,
    pub edges: Vec<(f64, f64, OutputEdge)>,
    pub job: Job,
}

fn short(name: &str) -> &str {
    name.strip_prefix("sky130_fd_sc_hd__").or_else(|| name.strip_prefix(crate::flavour::LOW_PREFIX)).unwrap_or(name)
}

/// The instance line of a cell with `input` on its arc pin, the other
/// inputs at their sensitising levels and the wells on their rails.
fn instance(label: &str, cell: &Cell, input: &str, output: &str) -> Result<String> {
    let function = Expr::parse(&cell.kit.function).map_err(|error| Error::Input(format!("{}: {error}", cell.kit.name)))?;
    let pin = &cell.kit.inputs[0];
    let (sides, _) = sensitise(&function, &cell.kit.inputs, pin)?;
    let nodes: Vec<String> = cell
        .subcircuit
        .ports
        .iter()
        .map(|port| match port.as_str() {
            "VGND" | "VNB" => "vgnd".to_string(),
            "VPB" | "VPWR" => "vpwr".to_string(),
            other if other == pin => input.to_string(),
            other if other == cell.kit.output => output.to_string(),
            other => match sides.get(other) {
                Some(true) => "vpwr".to_string(),
                Some(false) => "vgnd".to_string(),
                None => other.to_string(),
            },
        })
        .collect();
    Ok(format!("x{label} {} {}", nodes.join(" "), cell.kit.name))
}

/// The pre-driver of a cell: the inverter of its drive, the stronger one for
/// anything above the weakest.
fn pre_driver<'a>(cell: &Cell, inverters: &'a [Cell]) -> &'a Cell {
    let drive = cell.kit.name.rsplit('_').next().unwrap_or("1");
    inverters.iter().find(|inverter| inverter.kit.name.ends_with(&format!("_{drive}"))).unwrap_or(&inverters[inverters.len() - 1])
}

/// The name of a kit cell in a flavour.
fn in_flavour(name: &str, flavour: Flavour) -> Result<String> {
    match flavour {
        Flavour::High => Ok(name.to_string()),
        Flavour::Low => crate::flavour::low_name(name),
    }
}

/// Write the study's decks for one flavour, one a driver, receiver and
/// supply. Drivers, pre-drivers and receivers are all of that flavour.
pub fn decks(project: &Project, settings: &WaveformSettings, flavour: Flavour) -> Result<Vec<WaveformDeck>> {
    settings.check().map_err(Error::Input)?;
    let cells: Vec<Cell> = project.cells()?.into_iter().filter(|cell| cell.flavour == flavour).collect();
    if cells.is_empty() {
        return Err(Error::Input(format!("imdel.toml has no cell of the {} flavour", flavour.word())));
    }
    let pick = |names: &[String]| -> Result<Vec<Cell>> { names.iter().map(|name| project.cell(&in_flavour(name, flavour)?)).collect() };
    let inverters = pick(&settings.pre_drivers)?;
    let receivers = pick(&settings.receivers)?;
    let deck = spice::Template::load(&project.root.join("decks/waveform.sp"))?;
    let block = spice::Template::load(&project.root.join("decks/waveform_edge.sp"))?;
    let temp = project.config.corners[0].temp;
    let lead = project.config.step.lead_ps * 1e-3;

    let mut decks = Vec::new();
    for vdd in &settings.supplies {
        for cell in &cells {
            for receiver in &receivers {
                let mut edges = Vec::new();
                for load in &settings.loads_ff {
                    for slew in &settings.input_slews_ps {
                        for edge in [OutputEdge::Rise, OutputEdge::Fall] {
                            edges.push((*load, *slew, edge));
                        }
                    }
                }
                let pre = pre_driver(cell, &inverters);
                let mut subcircuits: Vec<&str> = Vec::new();
                for text in [&pre.subcircuit.text, &cell.subcircuit.text, &receiver.subcircuit.text] {
                    if !subcircuits.contains(&text.as_str()) {
                        subcircuits.push(text);
                    }
                }

                let mut blocks = Vec::new();
                let mut expect = Vec::new();
                for (index, (load, slew, edge)) in edges.iter().enumerate() {
                    let id = format!("e{index}");
                    let ramp = project.kit.thresholds.ramp(slew * 1e-3);
                    let (from, to, direction) = match edge {
                        OutputEdge::Rise => (0.0, *vdd, "rise"),
                        OutputEdge::Fall => (*vdd, 0.0, "fall"),
                    };
                    let mut measures = Vec::new();
                    for (number, share) in SHARES.iter().enumerate() {
                        let level = match edge {
                            OutputEdge::Rise => share * vdd,
                            OutputEdge::Fall => (1.0 - share) * vdd,
                        };
                        let name = format!("{id}_s{number:02}");
                        measures.push(format!("meas tran v_{name} when v(y)={level:.6} {direction}=1"));
                        measures.push(format!("echo \"{name} = $&v_{name}\""));
                        expect.push(name);
                    }
                    let mut values = BTreeMap::new();
                    values.insert("edge".to_string(), id.clone());
                    values.insert("output_dir".to_string(), direction.to_string());
                    values.insert("slew".to_string(), format!("{}", slew * 1e-3));
                    values.insert("load".to_string(), format!("{}", load * 1e-3));
                    values.insert("ramp".to_string(), format!("0 {from} {lead:.6}n {from} {:.6}n {to}", lead + ramp));
                    values.insert("step".to_string(), format!("{:.6}", settings.step_ps * 1e-3));
                    values.insert("stop".to_string(), format!("{:.6}", lead + ramp + settings.window_ns));
                    values.insert("measures".to_string(), measures.join("\n"));
                    blocks.push(block.render(&values)?);
                }

                let mut values = BTreeMap::new();
                values.insert("cell".to_string(), cell.kit.name.clone());
                values.insert("receiver".to_string(), receiver.kit.name.clone());
                values.insert("pre".to_string(), pre.kit.name.clone());
                values.insert("vdd".to_string(), format!("{vdd}"));
                values.insert("models".to_string(), project.models.deck_lines());
                values.insert("temp".to_string(), format!("{temp}"));
                values.insert("options".to_string(), format!("nopage reltol={}", project.config.step.reltol));
                values.insert("subckts".to_string(), subcircuits.iter().map(|text| text.trim_end()).collect::<Vec<_>>().join("\n"));
                values.insert("pre_line".to_string(), instance("pre", pre, "in", "a")?);
                values.insert("driver_line".to_string(), instance("drv", cell, "a", "y")?);
                values.insert("receiver_line".to_string(), instance("rcv", receiver, "y", "z")?);
                values.insert("receiver_load".to_string(), format!("{}p", settings.receiver_load_ff * 1e-3));
                values.insert("edges".to_string(), blocks.join("\n").trim_end().to_string());
                let part = |name: &str| name.strip_prefix("sky130_fd_sc_hd__").unwrap_or(name).to_string();
                let name = format!("waveform_{}_{}_{}", part(&cell.kit.name), part(&receiver.kit.name), supply_key(*vdd).replace('.', "v"));
                decks.push(WaveformDeck {
                    cell: cell.kit.name.clone(),
                    receiver: receiver.kit.name.clone(),
                    supply: *vdd,
                    edges,
                    job: Job::new(&name, deck.render(&values)?, expect),
                });
            }
        }
    }
    Ok(decks)
}

/// Measure the output edges of every cell driving every receiver, at each
/// supply, load and pre-driver slew, and take the median shapes.
pub fn study(project: &Project, pool: &Pool, settings: &WaveformSettings, flavour: Flavour) -> Result<Study> {
    check_thresholds(&project.kit.thresholds)?;
    let decks = decks(project, settings, flavour)?;
    let jobs: Vec<Job> = decks.iter().map(|deck| deck.job.clone()).collect();
    let runs = pool.run("waveform", &jobs)?;
    let mut samples = Vec::new();
    let mut failures = Vec::new();
    for (setting, run) in decks.iter().zip(runs) {
        let job = &setting.job;
        let values = match run {
            Ok(values) => values,
            Err(error) => {
                failures.push(format!("{}: {error}", job.name));
                continue;
            }
        };
        for (index, (load, slew, edge)) in setting.edges.iter().enumerate() {
            let crossings: Option<Vec<f64>> = (0..SHARES.len()).map(|number| values.get(&format!("e{index}_s{number:02}"))).collect();
            let Some(crossings) = crossings else {
                failures.push(format!("{}: edge e{index} printed no crossing of some share", job.name));
                continue;
            };
            match normalise(&crossings) {
                Ok(shape) => samples.push(Sample {
                    cell: setting.cell.clone(),
                    receiver: setting.receiver.clone(),
                    supply: supply_key(setting.supply),
                    load: *load,
                    input_slew: *slew,
                    edge: *edge,
                    slew: (crossings[AT_80] - crossings[AT_20]) * 1e9,
                    shape,
                }),
                Err(error) => failures.push(format!("{}: edge e{index}: {error}", job.name)),
            }
        }
    }
    if !failures.is_empty() {
        return Err(Error::Measure(format!("{} waveform edge(s) failed:\n  {}", failures.len(), failures.join("\n  "))));
    }

    let pair = |filter: &dyn Fn(&Sample) -> bool| -> Result<EdgeShapes> {
        let take = |edge: OutputEdge| -> Result<Shape> {
            let edges: Vec<Vec<f64>> = samples.iter().filter(|s| s.edge == edge && filter(s)).map(|s| s.shape.clone()).collect();
            median_shape(&edges).map_err(|error| Error::Measure(format!("{} shape: {error}", edge.word())))
        };
        Ok(EdgeShapes { rise: take(OutputEdge::Rise)?, fall: take(OutputEdge::Fall)? })
    };
    let mut by_supply = Vec::new();
    for supply in &settings.supplies {
        let key = supply_key(*supply);
        by_supply.push((key.clone(), pair(&|sample: &Sample| sample.supply == key)?));
    }
    let pooled = pair(&|_| true)?;
    let (chosen, differences) = choose(&by_supply, &pooled, settings.tail_limit);
    Ok(Study { samples, by_supply, pooled, flavour, chosen, differences, limit: settings.tail_limit })
}

/// The study as a short markdown report.
pub fn report(study: &Study, run: &str, against_high: Option<(&Option<SupplyShapes>, &[FlavourDifference])>) -> String {
    let mut text = match study.flavour {
        Flavour::High => String::from("# Driver waveform\n\n"),
        Flavour::Low => String::from("# Driver waveform of the low flavour\n\n"),
    };
    text.push_str(&format!(
        "Generated by `imdel waveform` ({run}), which measures both flavours. The shapes themselves are in `grids/driver.toml`.\n\n"
    ));
    if study.flavour == Flavour::Low {
        text.push_str("Every driver, pre-driver and receiver here is of the low flavour (`imdel_lvt__`).\n\n");
    }
    let cells: std::collections::BTreeSet<&str> = study.samples.iter().map(|s| short(&s.cell)).collect();
    let receivers: std::collections::BTreeSet<&str> = study.samples.iter().map(|s| short(&s.receiver)).collect();
    text.push_str(&format!(
        "Each of {} drove each of {} (pin A, plus a load of its own) through a pre-driver inverter of its own drive. \
         {} edges were measured. Times are in units of the edge's own 20 to 80 % time, from its 20 % crossing.\n\n",
        cells.into_iter().collect::<Vec<_>>().join(", "),
        receivers.into_iter().collect::<Vec<_>>().join(", "),
        study.samples.len()
    ));

    text.push_str("## Tails and heads\n\nThe tail is the time from 80 to 95 % and the head from 5 to 20 %. A straight ramp has 0.25 for both.\n\n");
    text.push_str("| supply | edge | edges | slews (ps) | tail median | tail 10 % | tail 90 % | tail range | head median |\n|---|---|---|---|---|---|---|---|---|\n");
    let mut supplies: Vec<&str> = study.by_supply.iter().map(|(supply, _)| supply.as_str()).collect();
    supplies.push("all");
    for supply in supplies {
        for edge in [OutputEdge::Rise, OutputEdge::Fall] {
            let chosen: Vec<&Sample> = study.samples.iter().filter(|s| s.edge == edge && (supply == "all" || s.supply == supply)).collect();
            if chosen.is_empty() {
                continue;
            }
            let tails: Vec<f64> = chosen.iter().map(|s| s.shape[AT_95] - s.shape[AT_80]).collect();
            let heads: Vec<f64> = chosen.iter().map(|s| s.shape[AT_20] - s.shape[0]).collect();
            let slews: Vec<f64> = chosen.iter().map(|s| s.slew * 1e3).collect();
            text.push_str(&format!(
                "| {supply} | {} | {} | {:.0} to {:.0} | {:.3} | {:.3} | {:.3} | {:.3} to {:.3} | {:.3} |\n",
                edge.word(),
                chosen.len(),
                percentile(&slews, 0.0),
                percentile(&slews, 1.0),
                median(&tails),
                percentile(&tails, 0.1),
                percentile(&tails, 0.9),
                percentile(&tails, 0.0),
                percentile(&tails, 1.0),
                median(&heads)
            ));
        }
    }

    text.push_str("\n## Tails by driver\n\n| driver | rise tail median | rise range | fall tail median | fall range |\n|---|---|---|---|---|\n");
    let drivers: std::collections::BTreeSet<&str> = study.samples.iter().map(|s| s.cell.as_str()).collect();
    for driver in drivers {
        let mut row = format!("| {} |", short(driver));
        for edge in [OutputEdge::Rise, OutputEdge::Fall] {
            let tails: Vec<f64> =
                study.samples.iter().filter(|s| s.cell == driver && s.edge == edge).map(|s| s.shape[AT_95] - s.shape[AT_80]).collect();
            row.push_str(&format!(" {:.3} | {:.3} to {:.3} |", median(&tails), percentile(&tails, 0.0), percentile(&tails, 1.0)));
        }
        text.push_str(&row);
        text.push('\n');
    }

    text.push_str("\n## One shape or one a supply\n\n");
    for difference in &study.differences {
        text.push_str(&format!(
            "At {} V the median tail differs from the {} V one by {:+.3} (rise) and {:+.3} (fall) of the slew.\n",
            difference.supply, study.by_supply[0].0, difference.rise, difference.fall
        ));
    }
    match &study.chosen {
        SupplyShapes::Every(_) => text.push_str(&format!(
            "\nBoth lie within {} of the slew, so one shape an edge, the median of every edge at every supply, serves every supply.\n",
            study.limit
        )),
        SupplyShapes::BySupply(_) => text.push_str(&format!(
            "\nAt least one lies beyond {} of the slew, so each supply has its own shapes, the median of its own edges.\n",
            study.limit
        )),
    }

    if let Some((own, differences)) = against_high {
        text.push_str("\n## Against the high flavour\n\n");
        for difference in differences {
            text.push_str(&format!(
                "At {} V the low flavour's median tail differs from the high flavour's shape by {:+.3} (rise) and {:+.3} (fall) of the slew.\n",
                difference.supply, difference.rise, difference.fall
            ));
        }
        text.push_str(&match own {
            Some(_) => format!(
                "\nAt least one lies beyond {} of the slew, so the low flavour carries its own shapes, `imdel_lvt_rise` and `imdel_lvt_fall`, on its pins.\n",
                study.limit
            ),
            None => format!("\nAll lie within {} of the slew, so the low flavour is driven with the high flavour's shapes.\n", study.limit),
        });
    }

    let plot = match study.flavour {
        Flavour::High => "waveform.svg",
        Flavour::Low => "waveform_lvt.svg",
    };
    text.push_str(&format!("\n## Shapes\n\n![shapes]({plot})\n\n| share |"));
    let columns: Vec<(String, &Shape)> = study
        .by_supply
        .iter()
        .flat_map(|(supply, shapes)| [(format!("rise {supply}"), &shapes.rise), (format!("fall {supply}"), &shapes.fall)])
        .chain([("rise, all".to_string(), &study.pooled.rise), ("fall, all".to_string(), &study.pooled.fall)])
        .collect();
    for (name, _) in &columns {
        text.push_str(&format!(" {name} |"));
    }
    text.push_str(" ramp |\n|---|");
    text.push_str(&"---|".repeat(columns.len() + 1));
    text.push('\n');
    for (number, share) in SHARES.iter().enumerate() {
        text.push_str(&format!("| {share:.2} |"));
        for (_, shape) in &columns {
            text.push_str(&format!(" {:.3} |", shape.times[number]));
        }
        text.push_str(&format!(" {:.3} |\n", (share - 0.2) / 0.6));
    }
    text
}

/// The chosen shapes and a straight ramp as an SVG plot of share against time.
pub fn plot(shapes: &[(String, &Shape)]) -> String {
    let (width, height, margin) = (640.0, 420.0, 50.0);
    let (low, high) = (-1.0, 2.5);
    let x = |time: f64| margin + (time - low) / (high - low) * (width - 2.0 * margin);
    let y = |share: f64| height - margin - share * (height - 2.0 * margin);
    let colours = ["#1f77b4", "#d62728", "#2ca02c", "#9467bd", "#8c564b", "#e377c2"];
    let mut svg = format!(
        "<svg xmlns=\"http://www.w3.org/2000/svg\" width=\"{width}\" height=\"{height}\" font-family=\"sans-serif\" font-size=\"12\">\n\
         <rect width=\"100%\" height=\"100%\" fill=\"white\"/>\n"
    );
    svg.push_str(&format!(
        "<line x1=\"{m}\" y1=\"{b}\" x2=\"{r}\" y2=\"{b}\" stroke=\"black\"/>\n<line x1=\"{m}\" y1=\"{t}\" x2=\"{m}\" y2=\"{b}\" stroke=\"black\"/>\n",
        m = margin,
        b = height - margin,
        r = width - margin,
        t = margin
    ));
    for tick in [-1.0, -0.5, 0.0, 0.5, 1.0, 1.5, 2.0, 2.5] {
        svg.push_str(&format!("<text x=\"{:.1}\" y=\"{:.1}\" text-anchor=\"middle\">{tick}</text>\n", x(tick), height - margin + 16.0));
    }
    for tick in [0.0, 0.2, 0.5, 0.8, 1.0] {
        svg.push_str(&format!("<text x=\"{:.1}\" y=\"{:.1}\" text-anchor=\"end\">{tick}</text>\n", margin - 6.0, y(tick) + 4.0));
        svg.push_str(&format!(
            "<line x1=\"{m}\" y1=\"{v:.1}\" x2=\"{r}\" y2=\"{v:.1}\" stroke=\"#dddddd\"/>\n",
            m = margin,
            r = width - margin,
            v = y(tick)
        ));
    }
    svg.push_str(&format!(
        "<text x=\"{:.1}\" y=\"{:.1}\" text-anchor=\"middle\">time in 20 to 80 % times from the 20 % crossing</text>\n",
        width / 2.0,
        height - 12.0
    ));
    svg.push_str(&format!("<text x=\"14\" y=\"{:.1}\" transform=\"rotate(-90 14 {:.1})\" text-anchor=\"middle\">share of the swing</text>\n", height / 2.0, height / 2.0));

    let ramp = [(-1.0 / 3.0, 0.0), (4.0 / 3.0, 1.0)];
    let mut lines: Vec<(String, Vec<(f64, f64)>)> = vec![("ramp".to_string(), ramp.to_vec())];
    for (name, shape) in shapes {
        lines.push((name.clone(), shape.points().iter().map(|(share, time)| (*time, *share)).collect()));
    }
    for (number, (name, points)) in lines.iter().enumerate() {
        let colour = if number == 0 { "#888888" } else { colours[(number - 1) % colours.len()] };
        let path: Vec<String> = points.iter().map(|(time, share)| format!("{:.1},{:.1}", x(*time), y(*share))).collect();
        svg.push_str(&format!("<polyline fill=\"none\" stroke=\"{colour}\" stroke-width=\"1.5\" points=\"{}\"/>\n", path.join(" ")));
        svg.push_str(&format!(
            "<text x=\"{:.1}\" y=\"{:.1}\" fill=\"{colour}\">{name}</text>\n",
            width - margin - 110.0,
            margin + 16.0 * (number as f64 + 1.0)
        ));
    }
    svg.push_str("</svg>\n");
    svg
}

#[cfg(test)]
mod tests {
    use super::*;

    fn ramp_times() -> Vec<f64> {
        SHARES.iter().map(|share| (share - 0.2) / 0.6).collect()
    }

    fn with_tail(tail: f64) -> Shape {
        let mut times = ramp_times();
        // stretch the shares above 80 % so that 95 % sits `tail` after 80 %
        for (number, share) in SHARES.iter().enumerate().skip(AT_80 + 1) {
            times[number] = 1.0 + (share - 0.8) / 0.15 * tail;
        }
        Shape::new(times).unwrap()
    }

    fn pair(rise_tail: f64, fall_tail: f64) -> EdgeShapes {
        EdgeShapes { rise: with_tail(rise_tail), fall: with_tail(fall_tail) }
    }

    #[test]
    fn ramp_shape_ends_at_the_rails() {
        let shape = Shape::new(ramp_times()).unwrap();
        assert!((shape.tail() - 0.25).abs() < 1e-12);
        assert!((shape.duration(0.06) - 0.1).abs() < 1e-12);
        assert!((shape.time_at(0.5, 0.06) - 0.05).abs() < 1e-12);
        let pwl = shape.pwl(0.02, 0.06, 1.8, 0.0);
        assert_eq!(pwl.len(), 21);
        assert!((pwl[0].0 - 0.02).abs() < 1e-12 && (pwl[0].1 - 1.8).abs() < 1e-12);
        assert!((pwl[20].0 - 0.12).abs() < 1e-12 && pwl[20].1.abs() < 1e-12);
    }

    #[test]
    fn a_long_tail_lengthens_the_edge_after_its_middle() {
        let shape = with_tail(0.6);
        // head and middle as for a ramp
        assert!((shape.time_at(0.5, 1.0) - 0.5 / 0.6 * 1.0).abs() < 1e-9);
        // 95 % at 1 + 0.6 from the 20 % crossing, 100 % one segment later
        assert!((shape.duration(1.0) - (1.0 / 3.0 + 1.6 + 0.2)).abs() < 1e-9);
    }

    #[test]
    fn times_that_do_not_rise_fail() {
        let mut times = ramp_times();
        times.swap(10, 11);
        assert!(Shape::new(times).unwrap_err().contains("do not rise"));
        let mut flat = ramp_times();
        flat[17] = flat[16];
        assert!(Shape::new(flat).is_err());
    }

    fn file(rise: &[f64], fall: Option<&[f64]>) -> String {
        let list = |times: &[f64]| times.iter().map(|t| format!("{t}")).collect::<Vec<_>>().join(", ");
        let shares = SHARES.iter().map(|s| format!("{s}")).collect::<Vec<_>>().join(", ");
        let mut text = format!("shares = [{shares}]\n[every]\nrise = [{}]\n", list(rise));
        if let Some(fall) = fall {
            text.push_str(&format!("fall = [{}]\n", list(fall)));
        }
        text
    }

    #[test]
    fn reader_takes_a_written_file_back() {
        // the file keeps four decimals, so a second writing is the first
        let shapes = DriverShapes { high: SupplyShapes::Every(pair(0.62, 0.5)), low: None };
        let text = shapes.to_toml("# test");
        assert_eq!(DriverShapes::parse(&text).unwrap().to_toml("# test"), text);
        let by_supply = SupplyShapes::BySupply(BTreeMap::from([("1.60".to_string(), pair(0.7, 0.5)), ("1.80".to_string(), pair(0.6, 0.5))]));
        let shapes = DriverShapes { high: by_supply, low: Some(SupplyShapes::Every(pair(0.68, 0.52))) };
        let text = shapes.to_toml("# test");
        let read = DriverShapes::parse(&text).unwrap();
        assert_eq!(read.to_toml("# test"), text);
        assert!((read.for_cell(Flavour::High, 1.6).unwrap().rise.tail() - 0.7).abs() < 1e-4);
        assert!((read.for_cell(Flavour::Low, 1.6).unwrap().rise.tail() - 0.68).abs() < 1e-4);
        assert!(read.for_cell(Flavour::High, 1.7).is_err());
    }

    #[test]
    fn the_low_flavour_takes_the_high_shapes_unless_it_has_its_own() {
        let shapes = DriverShapes { high: SupplyShapes::Every(pair(0.62, 0.5)), low: None };
        assert!((shapes.for_cell(Flavour::Low, 1.8).unwrap().rise.tail() - 0.62).abs() < 1e-4);
        assert!(!shapes.own(Flavour::Low) && shapes.own(Flavour::High));
        let text = shapes.to_toml("# test").replace("[every]", "[lvt.every]");
        assert!(DriverShapes::parse(&text).unwrap_err().contains("no shapes"), "a file with only low shapes");
    }

    #[test]
    fn reader_refuses_a_table_whose_times_do_not_rise() {
        let mut times = ramp_times();
        times[5] = times[7];
        let error = DriverShapes::parse(&file(&times, Some(&ramp_times()))).unwrap_err();
        assert!(error.contains("rise") && error.contains("do not rise"), "{error}");
    }

    #[test]
    fn reader_refuses_a_missing_edge() {
        let error = DriverShapes::parse(&file(&ramp_times(), None)).unwrap_err();
        assert!(error.contains("fall"), "{error}");
        assert!(DriverShapes::parse("shares = []\n").is_err());
        assert!(DriverShapes::parse("garbled [").is_err());
    }

    #[test]
    fn tails_at_the_limit_keep_one_shape() {
        let by_supply = vec![("1.80".to_string(), pair(0.60, 0.50)), ("1.60".to_string(), pair(0.65, 0.45))];
        let (chosen, differences) = choose(&by_supply, &pair(0.62, 0.48), 0.05);
        assert!(matches!(chosen, SupplyShapes::Every(_)));
        assert!((differences[0].rise - 0.05).abs() < 1e-9 && (differences[0].fall + 0.05).abs() < 1e-9);
    }

    #[test]
    fn tails_just_past_the_limit_give_a_shape_a_supply() {
        for (rise, fall) in [(0.6501, 0.50), (0.60, 0.4499)] {
            let by_supply = vec![("1.80".to_string(), pair(0.60, 0.50)), ("1.60".to_string(), pair(rise, fall))];
            let (chosen, _) = choose(&by_supply, &pair(0.62, 0.48), 0.05);
            match chosen {
                SupplyShapes::BySupply(shapes) => assert_eq!(shapes.len(), 2),
                other => panic!("one shape kept for tails {rise} and {fall}: {other:?}"),
            }
        }
    }

    #[test]
    fn low_tails_at_the_limit_share_the_high_shapes() {
        let high = SupplyShapes::Every(pair(0.60, 0.50));
        for (rise, fall) in [(0.65, 0.50), (0.55, 0.50), (0.60, 0.45), (0.60, 0.55)] {
            let low = vec![("1.80".to_string(), pair(rise, fall))];
            let (own, differences) = choose_flavour(&high, &low, &SupplyShapes::Every(pair(rise, fall)), 0.05).unwrap();
            assert!(own.is_none(), "tails {rise} and {fall}");
            assert!((differences[0].rise - (rise - 0.60)).abs() < 1e-9 && (differences[0].fall - (fall - 0.50)).abs() < 1e-9);
        }
    }

    #[test]
    fn low_tails_just_past_the_limit_get_their_own_shapes() {
        let high = SupplyShapes::BySupply(BTreeMap::from([("1.60".to_string(), pair(0.70, 0.50)), ("1.80".to_string(), pair(0.60, 0.50))]));
        // each supply and edge, longer and shorter
        for (supply, rise, fall) in [("1.80", 0.6501, 0.50), ("1.80", 0.5499, 0.50), ("1.60", 0.70, 0.5501), ("1.60", 0.70, 0.4499)] {
            let mut low = vec![("1.80".to_string(), pair(0.60, 0.50)), ("1.60".to_string(), pair(0.70, 0.50))];
            let entry = low.iter_mut().find(|(key, _)| key == supply).unwrap();
            entry.1 = pair(rise, fall);
            let (own, _) = choose_flavour(&high, &low, &SupplyShapes::Every(pair(0.66, 0.5)), 0.05).unwrap();
            assert!(own.is_some(), "{supply} V tails {rise} and {fall}");
        }
        let missing = vec![("1.70".to_string(), pair(0.60, 0.50))];
        assert!(choose_flavour(&high, &missing, &SupplyShapes::Every(pair(0.6, 0.5)), 0.05).is_err());
    }

    #[test]
    fn median_and_percentile_take_values_in_any_order() {
        assert_eq!(median(&[3.0, 1.0, 2.0]), 2.0);
        assert_eq!(median(&[1.0, 3.0, 2.0]), 2.0);
        assert_eq!(median(&[4.0, 1.0, 3.0, 2.0]), 2.5);
        assert_eq!(percentile(&[5.0, 1.0], 1.0), 5.0);
        assert_eq!(percentile(&[1.0, 5.0], 0.0), 1.0);
        assert!((percentile(&[0.0, 10.0], 0.9) - 9.0).abs() < 1e-12);
    }

    #[test]
    fn normalising_puts_20_and_80_percent_at_0_and_1() {
        let crossings: Vec<f64> = SHARES.iter().map(|share| 3.0 + 2.0 * share * share).collect();
        let shape = normalise(&crossings).unwrap();
        assert!(shape[AT_20].abs() < 1e-12 && (shape[AT_80] - 1.0).abs() < 1e-12);
        let expected = (2.0 * 0.95f64.powi(2) - 2.0 * 0.2f64.powi(2)) / (2.0 * 0.8f64.powi(2) - 2.0 * 0.2f64.powi(2));
        assert!((shape[AT_95] - expected).abs() < 1e-12);
        assert!(normalise(&crossings[..18]).is_err());
        let mut backwards = crossings.clone();
        backwards.reverse();
        assert!(normalise(&backwards).is_err());
    }

    #[test]
    fn median_shape_is_taken_share_by_share() {
        let short = with_tail(0.3).times;
        let long = with_tail(0.9).times;
        let middle = with_tail(0.6).times;
        for order in [vec![short.clone(), long.clone(), middle.clone()], vec![long.clone(), middle.clone(), short.clone()]] {
            let shape = median_shape(&order).unwrap();
            assert!((shape.tail() - 0.6).abs() < 1e-9);
        }
        assert!(median_shape(&[]).is_err());
    }
}
