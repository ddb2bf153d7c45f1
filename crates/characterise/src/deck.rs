// Cell decks: one deck a cell and supply, one transient a point

use crate::config::{Corner, StepSettings};
use crate::kit::{KitCell, Subcircuit, Thresholds};
use crate::logic::{sensitise, Expr, Sense};
use crate::{Error, Result};
use spice::{Job, Measurements, Models, Template};
use std::collections::BTreeMap;
use std::path::Path;

/// Share of the swing within which the output must sit before each edge
/// and at the end of a point.
const SETTLED: f64 = 0.02;

/// The deck templates under `decks/`.
#[derive(Debug, Clone)]
pub struct Decks {
    pub cell: Template,
    pub point: Template,
    pub charge: Template,
}

impl Decks {
    pub fn load(folder: &Path) -> Result<Decks> {
        let load = |name: &str| Template::load(&folder.join(name)).map_err(Error::from);
        Ok(Decks { cell: load("cell.sp")?, point: load("cell_point.sp")?, charge: load("cell_charge.sp")? })
    }
}

/// One table point: an arc's input pin, its slew (ns) and load (pF).
#[derive(Debug, Clone, PartialEq)]
pub struct Point {
    pub pin: String,
    pub slew: f64,
    pub load: f64,
    pub charge: bool,
    pub max_step: Option<f64>,
}

impl Point {
    pub fn new(pin: &str, slew: f64, load: f64) -> Point {
        Point { pin: pin.to_string(), slew, load, charge: false, max_step: None }
    }
}

/// What one point measures, in ns and pF.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Measured {
    pub cell_rise: f64,
    pub cell_fall: f64,
    pub rise_transition: f64,
    pub fall_transition: f64,
    pub capacitance: Option<(f64, f64)>,
}

impl Measured {
    pub fn get(&self, kind: TableKind) -> f64 {
        match kind {
            TableKind::CellRise => self.cell_rise,
            TableKind::CellFall => self.cell_fall,
            TableKind::RiseTransition => self.rise_transition,
            TableKind::FallTransition => self.fall_transition,
        }
    }
}

#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord)]
pub enum TableKind {
    CellRise,
    CellFall,
    RiseTransition,
    FallTransition,
}

impl TableKind {
    pub const ALL: [TableKind; 4] =
        [TableKind::CellFall, TableKind::CellRise, TableKind::FallTransition, TableKind::RiseTransition];

    pub fn liberty(&self) -> &'static str {
        match self {
            TableKind::CellRise => "cell_rise",
            TableKind::CellFall => "cell_fall",
            TableKind::RiseTransition => "rise_transition",
            TableKind::FallTransition => "fall_transition",
        }
    }
}

/// The timing of one point's transient, in ns.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Timing {
    pub ramp: f64,
    pub first_edge: f64,
    pub second_edge: f64,
    pub stop: f64,
    pub max_step: f64,
}

/// Step rule: the largest time step follows the input ramp, capped, and each
/// edge is followed by a settling time that grows with the load.
pub fn timing(step: &StepSettings, thresholds: &Thresholds, slew: f64, load: f64, largest_load: f64) -> Timing {
    let ramp = thresholds.ramp(slew);
    let settle = (step.settle_ns * load / largest_load).max(step.settle_floor_ps * 1e-3);
    let first_edge = step.lead_ps * 1e-3;
    let window = ramp + settle;
    let max_step = (ramp / step.ramp_divisions).min(step.max_step_ps * 1e-3);
    Timing {
        ramp,
        first_edge,
        second_edge: first_edge + window,
        stop: first_edge + 2.0 * window,
        max_step,
    }
}

/// Everything needed to write decks for one cell at one corner.
pub struct CellSetup<'a> {
    pub cell: &'a KitCell,
    pub subcircuit: &'a Subcircuit,
    pub corner: &'a Corner,
    pub thresholds: &'a Thresholds,
    pub step: &'a StepSettings,
    pub models: &'a Models,
    pub decks: &'a Decks,
    pub sides: BTreeMap<String, BTreeMap<String, bool>>,
}

impl<'a> CellSetup<'a> {
    pub fn new(
        cell: &'a KitCell,
        subcircuit: &'a Subcircuit,
        corner: &'a Corner,
        thresholds: &'a Thresholds,
        step: &'a StepSettings,
        models: &'a Models,
        decks: &'a Decks,
    ) -> Result<CellSetup<'a>> {
        let function = Expr::parse(&cell.function).map_err(|error| Error::Input(format!("{}: {error}", cell.name)))?;
        let mut sides = BTreeMap::new();
        for pin in &cell.inputs {
            let (state, sense) = sensitise(&function, &cell.inputs, pin)?;
            if sense != Sense::NegativeUnate {
                return Err(Error::Input(format!("{}: arc {pin} is {}; the decks measure inverting arcs only", cell.name, sense.liberty())));
            }
            sides.insert(pin.clone(), state);
        }
        for port in &subcircuit.ports {
            if !cell.inputs.contains(port) && *port != cell.output && !matches!(port.as_str(), "VGND" | "VNB" | "VPB" | "VPWR") {
                return Err(Error::Input(format!("{}: subcircuit port {port} is neither a pin nor a supply", cell.name)));
            }
        }
        Ok(CellSetup { cell, subcircuit, corner, thresholds, step, models, decks, sides })
    }

    fn largest_load(&self) -> f64 {
        self.cell.loads.iter().copied().fold(f64::MIN, f64::max)
    }

    pub fn timing(&self, point: &Point) -> Timing {
        let mut timing = timing(self.step, self.thresholds, point.slew, point.load, self.largest_load());
        if let Some(max_step) = point.max_step {
            timing.max_step = max_step;
        }
        timing
    }

    /// A deck that loads the cell and its models, solves the operating point
    /// and stops, for timing the model load.
    pub fn load_only(&self, name: &str) -> Result<Job> {
        let mut job = self.job(name, &[])?;
        job.deck = job.deck.replace("set num_threads=1\n", "set num_threads=1\nop\necho \"loaded = 1\"\n");
        job.expect = vec!["loaded".to_string()];
        Ok(job)
    }

    /// Render one deck for the given points.
    pub fn job(&self, name: &str, points: &[Point]) -> Result<Job> {
        let vdd = self.corner.vdd;
        let level = |pct: f64| format!("{:.6}", vdd * pct / 100.0);
        let node = |port: &str| match port {
            "VGND" | "VNB" => "vgnd".to_string(),
            "VPB" | "VPWR" => "vpwr".to_string(),
            other => other.to_string(),
        };

        let mut blocks = String::new();
        let mut expect = Vec::new();
        for (index, point) in points.iter().enumerate() {
            let sides = self
                .sides
                .get(&point.pin)
                .ok_or_else(|| Error::Input(format!("{}: no arc from pin {}", self.cell.name, point.pin)))?;
            let timing = self.timing(point);
            let id = format!("p{index}");
            let ramp = format!(
                "0 0 {first}n 0 {first_top}n {vdd} {second}n {vdd} {second_bottom}n 0",
                first = ns(timing.first_edge),
                first_top = ns(timing.first_edge + timing.ramp),
                second = ns(timing.second_edge),
                second_bottom = ns(timing.second_edge + timing.ramp),
            );
            let side: Vec<String> = sides
                .iter()
                .map(|(pin, high)| {
                    let value = if *high { vdd } else { 0.0 };
                    format!("alter @v{pin}[pwl] = [ 0 {value} 1n {value} ]")
                })
                .collect();

            let mut values = BTreeMap::new();
            let mut put = |key: &str, value: String| {
                values.insert(key.to_string(), value);
            };
            put("point", id.clone());
            put("pin", point.pin.clone());
            put("output", self.cell.output.clone());
            put("slew", format!("{}", point.slew));
            put("load", format!("{}", point.load));
            put("ramp", ramp);
            put("side", side.join("\n"));
            put("step", ns(timing.max_step));
            put("stop", ns(timing.stop));
            put("end", ns(timing.stop - timing.max_step));
            put("max_step", ns(timing.max_step));
            put("second_edge", ns(timing.second_edge));
            put("input_rise", level(self.thresholds.input_rise));
            put("input_fall", level(self.thresholds.input_fall));
            put("output_rise", level(self.thresholds.output_rise));
            put("output_fall", level(self.thresholds.output_fall));
            put("fall_upper", level(self.thresholds.slew_upper_fall));
            put("fall_lower", level(self.thresholds.slew_lower_fall));
            put("rise_lower", level(self.thresholds.slew_lower_rise));
            put("rise_upper", level(self.thresholds.slew_upper_rise));

            let charge = if point.charge {
                let mut charge_values = BTreeMap::new();
                charge_values.insert("point".to_string(), id.clone());
                charge_values.insert("pin".to_string(), point.pin.clone());
                charge_values.insert("first_edge".to_string(), ns(timing.first_edge));
                charge_values.insert("second_edge".to_string(), ns(timing.second_edge));
                charge_values.insert("stop".to_string(), ns(timing.stop));
                expect.push(format!("{id}_charge_rise"));
                expect.push(format!("{id}_charge_fall"));
                self.decks.charge.render(&charge_values)?
            } else {
                String::new()
            };
            put("charge", charge.trim_end().to_string());
            blocks.push_str(&self.decks.point.render(&values)?);
            blocks.push('\n');
            for suffix in ["cell_fall", "cell_rise", "fall_transition", "rise_transition", "settled_low", "settled_high"] {
                expect.push(format!("{id}_{suffix}"));
            }
        }

        let drivers: Vec<String> = self.cell.inputs.iter().map(|pin| format!("v{pin} {pin} vgnd pwl(0 0 1n 0)")).collect();
        let ports: Vec<String> = self.subcircuit.ports.iter().map(|port| node(port)).collect();
        let mut values = BTreeMap::new();
        values.insert("cell".to_string(), self.cell.name.clone());
        values.insert("corner".to_string(), self.corner.name.clone());
        values.insert("models".to_string(), self.models.lib_line());
        values.insert("temp".to_string(), format!("{}", self.corner.temp));
        values.insert("options".to_string(), "nopage".to_string());
        values.insert("subckt".to_string(), self.subcircuit.text.trim_end().to_string());
        values.insert("vdd".to_string(), format!("{}", vdd));
        values.insert("drivers".to_string(), drivers.join("\n"));
        values.insert("ports".to_string(), ports.join(" "));
        values.insert("output".to_string(), self.cell.output.clone());
        values.insert("points".to_string(), blocks.trim_end().to_string());
        let deck = self.decks.cell.render(&values)?;
        Ok(Job::new(name, deck, expect))
    }

    /// Turn one deck's measurements into values per point, checking that the
    /// output settled and that every slew and capacitance is positive.
    pub fn read(&self, job: &Job, points: &[Point], measurements: &Measurements) -> Result<Vec<Measured>> {
        self.read_points(job, points, measurements).into_iter().collect()
    }

    /// The same, point by point, so that a point lost to an early stop can be
    /// run again on its own.
    pub fn read_points(&self, job: &Job, points: &[Point], measurements: &Measurements) -> Vec<Result<Measured>> {
        points.iter().enumerate().map(|(index, point)| self.read_point(job, index, point, measurements)).collect()
    }

    fn read_point(&self, job: &Job, index: usize, point: &Point, measurements: &Measurements) -> Result<Measured> {
        let vdd = self.corner.vdd;
        let place = || format!("deck {}, point p{index} ({} at {} ns, {} pF)", job.name, point.pin, point.slew, point.load);
        let get = |suffix: &str| -> Result<f64> {
            let name = format!("p{index}_{suffix}");
            if let Some(message) = measurements.missing.get(&name) {
                return Err(Error::Missing(format!("{}: {name}: {message}", place())));
            }
            measurements.get(&name).ok_or_else(|| Error::Missing(format!("{}: no value {name}", place())))
        };

        let low = get("settled_low")?;
        let high = get("settled_high")?;
        if low > SETTLED * vdd || high < (1.0 - SETTLED) * vdd {
            return Err(Error::Measure(format!(
                "{}: output did not settle ({low:.4} V before the second edge, {high:.4} V at the end)",
                place()
            )));
        }

        let measured = Measured {
            cell_rise: get("cell_rise")? * 1e9,
            cell_fall: get("cell_fall")? * 1e9,
            rise_transition: get("rise_transition")? * 1e9 / self.thresholds.slew_derate,
            fall_transition: get("fall_transition")? * 1e9 / self.thresholds.slew_derate,
            capacitance: if point.charge {
                // the source delivers charge on the rising edge, so its current is negative there
                let rise = -get("charge_rise")? / vdd * 1e12;
                let fall = get("charge_fall")? / vdd * 1e12;
                if rise <= 0.0 || fall <= 0.0 {
                    return Err(Error::Measure(format!("{}: pin charge has the wrong sign ({rise} pF, {fall} pF)", place())));
                }
                Some((rise, fall))
            } else {
                None
            },
        };
        if measured.rise_transition <= 0.0 || measured.fall_transition <= 0.0 {
            return Err(Error::Measure(format!("{}: a slew is not positive", place())));
        }
        Ok(measured)
    }
}

/// A time in ns as the decks print it.
fn ns(value: f64) -> String {
    format!("{value:.6}")
}

#[cfg(test)]
mod tests {
    use super::*;

    fn thresholds() -> Thresholds {
        Thresholds {
            input_rise: 50.0,
            input_fall: 50.0,
            output_rise: 50.0,
            output_fall: 50.0,
            slew_lower_rise: 20.0,
            slew_upper_rise: 80.0,
            slew_lower_fall: 20.0,
            slew_upper_fall: 80.0,
            slew_derate: 1.0,
        }
    }

    fn step() -> StepSettings {
        StepSettings { ramp_divisions: 50.0, max_step_ps: 1.0, lead_ps: 20.0, settle_ns: 10.0, settle_floor_ps: 100.0 }
    }

    #[test]
    fn ramp_is_slew_over_the_threshold_span() {
        let timing = timing(&step(), &thresholds(), 0.06, 0.01, 0.1);
        assert!((timing.ramp - 0.1).abs() < 1e-12);
        assert!((timing.max_step - 0.002_f64.min(0.001)).abs() < 1e-12);
        assert!((timing.second_edge - (0.02 + 0.1 + 1.0)).abs() < 1e-12);
        assert!((timing.stop - (0.02 + 2.0 * 1.1)).abs() < 1e-12);
    }

    #[test]
    fn step_follows_a_fast_ramp_and_settle_has_a_floor() {
        let timing = timing(&step(), &thresholds(), 0.01, 0.0005, 0.18);
        assert!((timing.max_step - 0.01 / 0.6 / 50.0).abs() < 1e-12);
        assert!((timing.second_edge - timing.first_edge - (0.01 / 0.6 + 0.1)).abs() < 1e-12);
    }
}
