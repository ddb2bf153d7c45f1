// Cell decks: one transient an edge, each from DC, in two passes

use crate::config::{Corner, StepSettings};
use crate::kit::{KitCell, Subcircuit, Thresholds};
use crate::logic::{sensitise, Expr, Sense};
use crate::stimulus::{EdgeShapes, Shape};
use crate::{Error, Result};
use spice::{Job, Measurements, Models, Template};
use std::collections::BTreeMap;
use std::path::Path;

/// Share of the swing within which the output must sit at the end of an edge.
const SETTLED: f64 = 0.02;

/// The deck templates under `decks/`.
#[derive(Debug, Clone)]
pub struct Decks {
    pub cell: Template,
    pub coarse: Template,
    pub edge: Template,
    pub charge: Template,
}

impl Decks {
    pub fn load(folder: &Path) -> Result<Decks> {
        let load = |name: &str| Template::load(&folder.join(name)).map_err(Error::from);
        Ok(Decks {
            cell: load("cell.sp")?,
            coarse: load("edge_coarse.sp")?,
            edge: load("edge.sp")?,
            charge: load("edge_charge.sp")?,
        })
    }
}

/// One table point: an arc's input pin, its slew (ns) and load (pF). Its two
/// edges are run as separate transients.
#[derive(Debug, Clone, PartialEq)]
pub struct Point {
    pub pin: String,
    pub slew: f64,
    pub load: f64,
    pub charge: bool,
    /// A fixed largest step for both edges, in place of the step rule
    pub max_step: Option<f64>,
}

impl Point {
    pub fn new(pin: &str, slew: f64, load: f64) -> Point {
        Point { pin: pin.to_string(), slew, load, charge: false, max_step: None }
    }

    pub fn edges(&self) -> [Edge; 2] {
        InputEdge::BOTH.map(|input| Edge { pin: self.pin.clone(), slew: self.slew, load: self.load, input, charge: self.charge })
    }
}

/// The input's edge; the output moves the other way.
#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord)]
pub enum InputEdge {
    Rise,
    Fall,
}

impl InputEdge {
    pub const BOTH: [InputEdge; 2] = [InputEdge::Rise, InputEdge::Fall];

    pub fn word(self) -> &'static str {
        match self {
            InputEdge::Rise => "rise",
            InputEdge::Fall => "fall",
        }
    }

    pub fn output_word(self) -> &'static str {
        match self {
            InputEdge::Rise => "fall",
            InputEdge::Fall => "rise",
        }
    }

    pub fn delay_kind(self) -> TableKind {
        match self {
            InputEdge::Rise => TableKind::CellFall,
            InputEdge::Fall => TableKind::CellRise,
        }
    }

    pub fn transition_kind(self) -> TableKind {
        match self {
            InputEdge::Rise => TableKind::FallTransition,
            InputEdge::Fall => TableKind::RiseTransition,
        }
    }

    /// The edge whose output gives this table.
    pub fn of(kind: TableKind) -> InputEdge {
        match kind {
            TableKind::CellFall | TableKind::FallTransition => InputEdge::Rise,
            TableKind::CellRise | TableKind::RiseTransition => InputEdge::Fall,
        }
    }
}

/// One transient: a point's edge.
#[derive(Debug, Clone, PartialEq)]
pub struct Edge {
    pub pin: String,
    pub slew: f64,
    pub load: f64,
    pub input: InputEdge,
    pub charge: bool,
}

/// What the coarse pass measures of an edge, in ns: the delay, the output's
/// 20 to 80 % time (before derating) and the time at which the output comes
/// within the settling share of its final rail.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Coarse {
    pub delay: f64,
    pub edge: f64,
    pub settle: f64,
}

/// What the fine pass measures of an edge, in ns and pF, with the largest
/// step it ran at.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct EdgeValues {
    pub delay: f64,
    pub transition: f64,
    /// the pin charge to the pin's own 50 % crossing over half the swing, in pF
    pub charge: Option<f64>,
    /// the whole edge's pin charge over the swing, in pF, a reported figure
    pub charge_settled: Option<f64>,
    pub max_step: f64,
}

/// What one point measures, in ns and pF, and the largest steps of its
/// falling-output and rising-output transients.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Measured {
    pub cell_rise: f64,
    pub cell_fall: f64,
    pub rise_transition: f64,
    pub fall_transition: f64,
    pub capacitance: Option<(f64, f64)>,
    pub settled_capacitance: Option<(f64, f64)>,
    pub fall_step: f64,
    pub rise_step: f64,
}

impl Measured {
    /// Put a point together from its input-rising and input-falling edges.
    pub fn from_edges(rise: &EdgeValues, fall: &EdgeValues) -> Measured {
        Measured {
            cell_rise: fall.delay,
            cell_fall: rise.delay,
            rise_transition: fall.transition,
            fall_transition: rise.transition,
            capacitance: rise.charge.zip(fall.charge),
            settled_capacitance: rise.charge_settled.zip(fall.charge_settled),
            fall_step: rise.max_step,
            rise_step: fall.max_step,
        }
    }

    pub fn get(&self, kind: TableKind) -> f64 {
        match kind {
            TableKind::CellRise => self.cell_rise,
            TableKind::CellFall => self.cell_fall,
            TableKind::RiseTransition => self.rise_transition,
            TableKind::FallTransition => self.fall_transition,
        }
    }

    pub fn step(&self, kind: TableKind) -> f64 {
        match InputEdge::of(kind) {
            InputEdge::Rise => self.fall_step,
            InputEdge::Fall => self.rise_step,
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

/// The two passes of every edge.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Pass {
    Coarse,
    Fine,
}

impl Pass {
    pub fn word(self) -> &'static str {
        match self {
            Pass::Coarse => "coarse",
            Pass::Fine => "fine",
        }
    }
}

/// The timing of one edge's transient, in ns. For the coarse pass `step` is
/// ngspice's print step, which is also its default largest step; for the
/// fine pass it is the largest step.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Timing {
    /// the input edge from rail to rail
    pub input_edge: f64,
    pub first_edge: f64,
    pub stop: f64,
    pub step: f64,
}

impl Timing {
    /// The time of the last value read, one step before the stop, because
    /// ngspice may end a transient up to a step early.
    pub fn end(&self) -> f64 {
        self.stop - self.step
    }
}

/// Coarse pass: the edge waits the input edge (`input_edge` ns from rail to rail)
/// and a settling time that grows with the load, and ngspice chooses its own
/// steps within a fiftieth of the window.
pub fn coarse_timing(step: &StepSettings, input_edge: f64, load: f64, largest_load: f64) -> Timing {
    let settle = (step.settle_ns * load / largest_load).max(step.settle_floor_ps * 1e-3);
    let first_edge = step.lead_ps * 1e-3;
    let stop = first_edge + input_edge + settle;
    Timing { input_edge, first_edge, stop, step: stop / step.coarse_divisions }
}

/// Step rule: the largest step is the output edge's 20 to 80 % time over
/// `edge_divisions`. A delay under `near_zero_share` of that edge also keeps
/// the step below max(|delay|, floor) over `near_zero_divisions`, and no step
/// is under `min_step_ps`.
pub fn rule_step(step: &StepSettings, coarse: &Coarse) -> f64 {
    let mut limit = coarse.edge / step.edge_divisions;
    if coarse.delay.abs() < step.near_zero_share * coarse.edge {
        let guard = coarse.delay.abs().max(step.near_zero_floor_ps * 1e-3) / step.near_zero_divisions;
        limit = limit.min(guard);
    }
    limit.max(step.min_step_ps * 1e-3)
}

/// Fine pass: the step from the rule, or a fixed one, and a stop
/// `settle_margin` output edges past the coarse pass's settling time. An edge
/// that measures the pin charge also waits for the input edge to end.
pub fn fine_timing(step: &StepSettings, coarse_timing: &Timing, coarse: &Coarse, charge: bool, fixed: Option<f64>) -> Timing {
    let input_end = coarse_timing.first_edge + coarse_timing.input_edge;
    let settled = if charge { coarse.settle.max(input_end) } else { coarse.settle };
    Timing {
        input_edge: coarse_timing.input_edge,
        first_edge: coarse_timing.first_edge,
        stop: settled + step.settle_margin * coarse.edge,
        step: fixed.unwrap_or_else(|| rule_step(step, coarse)),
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
    pub shapes: &'a EdgeShapes,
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
        shapes: &'a EdgeShapes,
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
        Ok(CellSetup { cell, subcircuit, corner, thresholds, step, models, decks, shapes, sides })
    }

    fn largest_load(&self) -> f64 {
        self.cell.loads.iter().copied().fold(f64::MIN, f64::max)
    }

    /// The input shape of an edge: a rising input is driven like a rising
    /// gate output.
    pub fn shape(&self, input: InputEdge) -> &Shape {
        match input {
            InputEdge::Rise => &self.shapes.rise,
            InputEdge::Fall => &self.shapes.fall,
        }
    }

    /// The 20 to 80 % time of the input edge at a slew, in ns.
    fn span(&self, slew: f64) -> f64 {
        slew * self.thresholds.slew_derate
    }

    /// From the start of the input edge to its crossing of the input threshold, in ns.
    pub fn input_crossing(&self, edge: &Edge) -> f64 {
        let share = match edge.input {
            InputEdge::Rise => self.thresholds.input_rise / 100.0,
            InputEdge::Fall => 1.0 - self.thresholds.input_fall / 100.0,
        };
        self.shape(edge.input).time_at(share, self.span(edge.slew))
    }

    pub fn coarse_timing(&self, edge: &Edge) -> Timing {
        let input_edge = self.shape(edge.input).duration(self.span(edge.slew));
        coarse_timing(self.step, input_edge, edge.load, self.largest_load())
    }

    /// A deck that loads the cell and its models, solves the operating point
    /// and stops, for timing the model load.
    pub fn load_only(&self, name: &str) -> Result<Job> {
        let mut job = self.job(name, Pass::Coarse, &[])?;
        job.deck = job.deck.replace("set num_threads=1\n", "set num_threads=1\nop\necho \"loaded = 1\"\n");
        job.expect = vec!["loaded".to_string()];
        Ok(job)
    }

    /// Render one deck of edges for a pass, each with its timing.
    pub fn job(&self, name: &str, pass: Pass, edges: &[(Edge, Timing)]) -> Result<Job> {
        let vdd = self.corner.vdd;
        let level = |pct: f64| format!("{:.6}", vdd * pct / 100.0);
        let node = |port: &str| match port {
            "VGND" | "VNB" => "vgnd".to_string(),
            "VPB" | "VPWR" => "vpwr".to_string(),
            other => other.to_string(),
        };

        let mut blocks = String::new();
        let mut expect = Vec::new();
        for (index, (edge, timing)) in edges.iter().enumerate() {
            let sides = self
                .sides
                .get(&edge.pin)
                .ok_or_else(|| Error::Input(format!("{}: no arc from pin {}", self.cell.name, edge.pin)))?;
            let id = format!("e{index}");
            let (start, end) = match edge.input {
                InputEdge::Rise => (0.0, vdd),
                InputEdge::Fall => (vdd, 0.0),
            };
            let shaped: Vec<String> = self
                .shape(edge.input)
                .pwl(timing.first_edge, self.span(edge.slew), start, end)
                .iter()
                .map(|(time, volts)| format!("{}n {volts:.6}", ns(*time)))
                .collect();
            let points = format!("0 {start} {}", shaped.join(" "));
            let side: Vec<String> = sides
                .iter()
                .map(|(pin, high)| {
                    let value = if *high { vdd } else { 0.0 };
                    format!("alter @v{pin}[pwl] = [ 0 {value} 1n {value} ]")
                })
                .collect();
            let (input_level, output_level, edge_from, edge_to, settle_level) = match edge.input {
                InputEdge::Rise => (
                    self.thresholds.input_rise,
                    self.thresholds.output_fall,
                    self.thresholds.slew_upper_fall,
                    self.thresholds.slew_lower_fall,
                    self.step.settle_level_pct,
                ),
                InputEdge::Fall => (
                    self.thresholds.input_fall,
                    self.thresholds.output_rise,
                    self.thresholds.slew_lower_rise,
                    self.thresholds.slew_upper_rise,
                    100.0 - self.step.settle_level_pct,
                ),
            };

            let mut values = BTreeMap::new();
            let mut put = |key: &str, value: String| {
                values.insert(key.to_string(), value);
            };
            put("edge", id.clone());
            put("pin", edge.pin.clone());
            put("output", self.cell.output.clone());
            put("input_dir", edge.input.word().to_string());
            put("output_dir", edge.input.output_word().to_string());
            put("slew", format!("{}", edge.slew));
            put("load", format!("{}", edge.load));
            put("points", points);
            put("side", side.join("\n"));
            put("stop", ns(timing.stop));
            put("input_level", level(input_level));
            put("output_level", level(output_level));
            put("edge_from", level(edge_from));
            put("edge_to", level(edge_to));

            let template = match pass {
                Pass::Coarse => {
                    put("step", ns(timing.step));
                    put("settle_level", level(settle_level));
                    for suffix in ["delay", "edge", "settle"] {
                        expect.push(format!("{id}_{suffix}"));
                    }
                    &self.decks.coarse
                }
                Pass::Fine => {
                    put("max_step", ns(timing.step));
                    put("end", ns(timing.end()));
                    let charge = if edge.charge {
                        let mut charge_values = BTreeMap::new();
                        charge_values.insert("edge".to_string(), id.clone());
                        charge_values.insert("pin".to_string(), edge.pin.clone());
                        charge_values.insert("first_edge".to_string(), ns(timing.first_edge));
                        charge_values.insert("half".to_string(), ns(timing.first_edge + self.input_crossing(edge)));
                        charge_values.insert("end".to_string(), ns(timing.end()));
                        expect.push(format!("{id}_charge"));
                        expect.push(format!("{id}_charge_settled"));
                        self.decks.charge.render(&charge_values)?
                    } else {
                        String::new()
                    };
                    put("charge", charge.trim_end().to_string());
                    for suffix in ["delay", "transition", "settled"] {
                        expect.push(format!("{id}_{suffix}"));
                    }
                    &self.decks.edge
                }
            };
            blocks.push_str(&template.render(&values)?);
            blocks.push('\n');
        }

        let drivers: Vec<String> = self.cell.inputs.iter().map(|pin| format!("v{pin} {pin} vgnd pwl(0 0 1n 0)")).collect();
        let ports: Vec<String> = self.subcircuit.ports.iter().map(|port| node(port)).collect();
        let mut values = BTreeMap::new();
        values.insert("cell".to_string(), self.cell.name.clone());
        values.insert("corner".to_string(), self.corner.name.clone());
        values.insert("pass".to_string(), pass.word().to_string());
        values.insert("models".to_string(), self.models.deck_lines());
        values.insert("temp".to_string(), format!("{}", self.corner.temp));
        values.insert("options".to_string(), format!("nopage reltol={}", self.step.reltol));
        values.insert("subckt".to_string(), self.subcircuit.text.trim_end().to_string());
        values.insert("vdd".to_string(), format!("{}", vdd));
        values.insert("drivers".to_string(), drivers.join("\n"));
        values.insert("ports".to_string(), ports.join(" "));
        values.insert("output".to_string(), self.cell.output.clone());
        values.insert("edges".to_string(), blocks.trim_end().to_string());
        let deck = self.decks.cell.render(&values)?;
        Ok(Job::new(name, deck, expect))
    }

    fn place(job: &Job, index: usize, edge: &Edge) -> String {
        format!("deck {}, edge e{index} ({} {} at {} ns, {} pF)", job.name, edge.pin, edge.input.word(), edge.slew, edge.load)
    }

    fn value(job: &Job, index: usize, edge: &Edge, measurements: &Measurements, suffix: &str) -> Result<f64> {
        let name = format!("e{index}_{suffix}");
        if let Some(message) = measurements.missing.get(&name) {
            return Err(Error::Missing(format!("{}: {name}: {message}", Self::place(job, index, edge))));
        }
        measurements.get(&name).ok_or_else(|| Error::Missing(format!("{}: no value {name}", Self::place(job, index, edge))))
    }

    /// Read an edge of a coarse deck. A threshold that the output never
    /// crossed fails the edge, so that no fine run is made for it.
    pub fn read_coarse(&self, job: &Job, index: usize, edge: &Edge, timing: &Timing, measurements: &Measurements) -> Result<Coarse> {
        let get = |suffix: &str| Self::value(job, index, edge, measurements, suffix);
        let coarse = Coarse { delay: get("delay")? * 1e9, edge: get("edge")? * 1e9, settle: get("settle")? * 1e9 };
        if coarse.edge <= 0.0 {
            return Err(Error::Measure(format!("{}: the coarse output edge is not positive", Self::place(job, index, edge))));
        }
        if coarse.settle <= timing.first_edge || coarse.settle > timing.stop {
            return Err(Error::Measure(format!(
                "{}: the coarse settling time {:.6} ns lies outside the edge's window",
                Self::place(job, index, edge),
                coarse.settle
            )));
        }
        Ok(coarse)
    }

    /// Read an edge of a fine deck, checking that the output settled and that
    /// the slew and the pin charge have the right sign.
    pub fn read_fine(&self, job: &Job, index: usize, edge: &Edge, timing: &Timing, measurements: &Measurements) -> Result<EdgeValues> {
        let vdd = self.corner.vdd;
        let place = || Self::place(job, index, edge);
        let get = |suffix: &str| Self::value(job, index, edge, measurements, suffix);

        let settled = get("settled")?;
        let unsettled = match edge.input {
            InputEdge::Rise => settled > SETTLED * vdd,
            InputEdge::Fall => settled < (1.0 - SETTLED) * vdd,
        };
        if unsettled {
            return Err(Error::Measure(format!("{}: output did not settle ({settled:.4} V at the end)", place())));
        }

        let transition = get("transition")? * 1e9 / self.thresholds.slew_derate;
        if transition <= 0.0 {
            return Err(Error::Measure(format!("{}: the slew is not positive", place())));
        }
        // the source delivers charge on the rising edge, so its current is negative there
        let capacitance = |name: &str, swing: f64| -> Result<f64> {
            let charge = get(name)?;
            let capacitance = match edge.input {
                InputEdge::Rise => -charge,
                InputEdge::Fall => charge,
            } / swing
                * 1e12;
            if capacitance <= 0.0 {
                return Err(Error::Measure(format!("{}: pin charge {name} has the wrong sign ({capacitance} pF)", place())));
            }
            Ok(capacitance)
        };
        let (charge, charge_settled) = if edge.charge {
            let share = match edge.input {
                InputEdge::Rise => self.thresholds.input_rise,
                InputEdge::Fall => 100.0 - self.thresholds.input_fall,
            } / 100.0;
            (Some(capacitance("charge", share * vdd)?), Some(capacitance("charge_settled", vdd)?))
        } else {
            (None, None)
        };
        Ok(EdgeValues { delay: get("delay")? * 1e9, transition, charge, charge_settled, max_step: timing.step })
    }
}

/// A time in ns as the decks print it.
fn ns(value: f64) -> String {
    format!("{value:.6}")
}

/// Cut the edges of several groups (cells at a corner) into decks. A deck
/// holds edges of one group in their given order and closes once its
/// estimated cost reaches `target`. The decks come back largest first.
pub fn cut_decks(groups: &[usize], costs: &[f64], target: f64) -> Vec<Vec<usize>> {
    assert_eq!(groups.len(), costs.len(), "a group and a cost for every edge");
    let mut order: Vec<usize> = (0..groups.len()).collect();
    order.sort_by_key(|index| groups[*index]);

    let mut decks: Vec<(f64, Vec<usize>)> = Vec::new();
    let mut current: Vec<usize> = Vec::new();
    let mut cost = 0.0;
    for index in order {
        let other_group = current.last().is_some_and(|last| groups[*last] != groups[index]);
        if other_group || (!current.is_empty() && cost >= target) {
            decks.push((cost, std::mem::take(&mut current)));
            cost = 0.0;
        }
        current.push(index);
        cost += costs[index];
    }
    if !current.is_empty() {
        decks.push((cost, current));
    }
    decks.sort_by(|a, b| b.0.total_cmp(&a.0).then(a.1[0].cmp(&b.1[0])));
    decks.into_iter().map(|(_, deck)| deck).collect()
}

#[cfg(test)]
mod tests {
    use super::*;

    pub(crate) fn step() -> StepSettings {
        StepSettings {
            edge_divisions: 40.0,
            near_zero_share: 0.25,
            near_zero_floor_ps: 2.0,
            near_zero_divisions: 20.0,
            min_step_ps: 0.1,
            coarse_divisions: 50.0,
            lead_ps: 20.0,
            settle_ns: 10.0,
            settle_floor_ps: 100.0,
            settle_level_pct: 1.0,
            settle_margin: 1.0,
            reltol: 1e-4,
        }
    }

    fn coarse(delay_ps: f64, edge_ps: f64) -> Coarse {
        Coarse { delay: delay_ps * 1e-3, edge: edge_ps * 1e-3, settle: 1.0 }
    }

    #[test]
    fn coarse_window_is_the_input_edge_and_a_settling_time_with_a_floor() {
        let timing = coarse_timing(&step(), 0.1, 0.01, 0.1);
        assert!((timing.input_edge - 0.1).abs() < 1e-12);
        assert!((timing.stop - (0.02 + 0.1 + 1.0)).abs() < 1e-12);
        assert!((timing.step - timing.stop / 50.0).abs() < 1e-12);
        let timing = coarse_timing(&step(), 0.01 / 0.6, 0.0005, 0.18);
        assert!((timing.stop - timing.first_edge - (0.01 / 0.6 + 0.1)).abs() < 1e-12);
    }

    #[test]
    fn step_follows_the_output_edge() {
        // 100 ps edge and a 60 ps delay: edge over 40
        assert!((rule_step(&step(), &coarse(60.0, 100.0)) - 2.5e-3).abs() < 1e-12);
        // a negative delay far from zero is no reason for the guard
        assert!((rule_step(&step(), &coarse(-60.0, 100.0)) - 2.5e-3).abs() < 1e-12);
    }

    #[test]
    fn near_zero_guard_starts_at_a_quarter_of_the_edge() {
        // a quarter of a 400 ps edge is 100 ps; the edge alone asks for 10 ps
        let just_under = rule_step(&step(), &coarse(99.9, 400.0));
        assert!((just_under - 99.9e-3 / 20.0).abs() < 1e-12, "{just_under}");
        let just_over = rule_step(&step(), &coarse(100.1, 400.0));
        assert!((just_over - 10e-3).abs() < 1e-12, "{just_over}");
        let negative_under = rule_step(&step(), &coarse(-99.9, 400.0));
        assert!((negative_under - 99.9e-3 / 20.0).abs() < 1e-12);
        let negative_over = rule_step(&step(), &coarse(-100.1, 400.0));
        assert!((negative_over - 10e-3).abs() < 1e-12);
    }

    #[test]
    fn near_zero_delay_keeps_a_floor() {
        let tiny = rule_step(&step(), &coarse(0.001, 133.8));
        assert!((tiny - 0.1e-3).abs() < 1e-15, "{tiny}");
        assert!(rule_step(&step(), &coarse(0.0, 133.8)) >= 0.1e-3);
        // the floor term and the edge term, each the smaller in turn
        assert!((rule_step(&step(), &coarse(1.0, 20.0)) - 0.1e-3).abs() < 1e-15);
        assert!((rule_step(&step(), &coarse(3.0, 13.0)) - 3e-3 / 20.0).abs() < 1e-15);
    }

    #[test]
    fn no_step_is_under_the_minimum() {
        // a 2 ps edge over 40 would be 0.05 ps
        assert!((rule_step(&step(), &coarse(5.0, 2.0)) - 0.1e-3).abs() < 1e-15);
    }

    #[test]
    fn fine_window_ends_an_output_edge_past_the_settling_time() {
        let coarse_window = coarse_timing(&step(), 0.1, 0.01, 0.1);
        let fast = Coarse { delay: 0.05, edge: 0.1, settle: 0.52 };
        let timing = fine_timing(&step(), &coarse_window, &fast, false, None);
        assert!((timing.stop - (0.52 + 0.1)).abs() < 1e-12);
        assert!((timing.step - 0.1 / 40.0).abs() < 1e-12);

        // an output that settles before the input edge ends waits for it only when the pin charge is measured
        let early = Coarse { delay: 0.01, edge: 0.02, settle: 0.07 };
        let timing = fine_timing(&step(), &coarse_window, &early, false, Some(0.05e-3));
        assert!((timing.stop - (0.07 + 0.02)).abs() < 1e-12);
        assert_eq!(timing.step, 0.05e-3);
        let timing = fine_timing(&step(), &coarse_window, &early, true, None);
        assert!((timing.stop - (0.12 + 0.02)).abs() < 1e-12);
    }

    fn check_cut(groups: &[usize], costs: &[f64], target: f64) -> Vec<Vec<usize>> {
        let decks = cut_decks(groups, costs, target);
        let mut seen = vec![0; groups.len()];
        for deck in &decks {
            assert!(!deck.is_empty());
            assert!(deck.iter().all(|index| groups[*index] == groups[deck[0]]), "a deck mixes groups: {deck:?}");
            for index in deck {
                seen[*index] += 1;
            }
        }
        assert!(seen.iter().all(|count| *count == 1), "every edge once: {seen:?}");
        let totals: Vec<f64> = decks.iter().map(|deck| deck.iter().map(|index| costs[*index]).sum()).collect();
        assert!(totals.windows(2).all(|pair| pair[0] >= pair[1]), "largest first: {totals:?}");
        decks
    }

    #[test]
    fn every_edge_lands_in_one_deck() {
        // two cells whose edges cost more towards the end, then the reverse
        let groups = [0, 0, 0, 0, 0, 1, 1, 1, 1, 1, 1, 1];
        let rising = [1.0, 1.0, 2.0, 3.0, 5.0, 1.0, 2.0, 4.0, 8.0, 16.0, 32.0, 64.0];
        let falling: Vec<f64> = rising.iter().rev().copied().collect();
        let decks = check_cut(&groups, &rising, 10.0);
        assert_eq!(decks[0], vec![11]);
        let decks = check_cut(&groups, &falling, 10.0);
        assert_eq!(decks[0], vec![0]);

        // groups given out of order still cut per group
        check_cut(&[1, 0, 1, 0, 2], &[3.0, 1.0, 2.0, 5.0, 0.5], 2.0);
        // a target above the total leaves one deck a group
        assert_eq!(check_cut(&groups, &rising, 1e9).len(), 2);
        assert!(cut_decks(&[], &[], 1.0).is_empty());
    }
}
