// Cell decks: one transient an edge, each from DC, in two passes

use crate::config::{Corner, StepSettings};
use crate::kit::{merge_parallel, KitCell, Subcircuit, Thresholds};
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
    /// counts a fine edge's time points before the output leaves its rail by
    /// 1 %, and after it comes within 1 % of the other, for `imdel cost`
    pub steps: Template,
    /// a fine edge run from DC to its restart with ngspice's own steps, then
    /// from the state there with the rule's step
    pub restart: Template,
}

impl Decks {
    pub fn load(folder: &Path) -> Result<Decks> {
        let load = |name: &str| Template::load(&folder.join(name)).map_err(Error::from);
        Ok(Decks {
            cell: load("cell.sp")?,
            coarse: load("edge_coarse.sp")?,
            edge: load("edge.sp")?,
            charge: load("edge_charge.sp")?,
            steps: load("edge_steps.sp")?,
            restart: load("edge_restart.sp")?,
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
/// 20 to 80 % time (before derating), the time at which the output comes
/// within the settling share of its final rail, and the time at which it
/// leaves its first rail by that share.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Coarse {
    pub delay: f64,
    pub edge: f64,
    pub settle: f64,
    pub leave: f64,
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
    /// a fine edge that restarts: the time of its restart, reached from DC
    /// with ngspice's own steps
    pub restart: Option<f64>,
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
    Timing { input_edge, first_edge, stop, step: stop / step.coarse_divisions, restart: None }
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

/// The fine pass restarts an edge only where this many of its largest steps
/// lie between the start of the input edge and the restart: the run to the
/// restart costs about 40 time points of its own.
pub const RESTART_MIN_STEPS: f64 = 50.0;

/// The run to a restart takes steps of at most this many of the rule's.
pub const BRIDGE_STEPS: f64 = 10.0;

/// Time from which the held nodes run free after a restart, in ns.
pub const RELEASE: f64 = 1e-6;

/// Fine pass: the step from the rule, or a fixed one, and a stop
/// `settle_margin` output edges past the coarse pass's settling time. An edge
/// that measures the pin charge also waits for the input edge to end. The
/// circuit sits at its DC state until the input edge starts, so the fine
/// pass starts its edge after `fine_lead_steps` of its own largest steps
/// rather than the coarse pass's lead, and its window moves earlier by the
/// difference.
///
/// Where `restart_margin` is set, an edge of the rule (no fixed step, no
/// pin charge) restarts that many output edges before the earlier of the
/// coarse output leaving its rail and the input crossing its threshold
/// (`input_crossing` ns after the input edge starts), where that leaves at
/// least `RESTART_MIN_STEPS` steps out. Characterisation does not restart:
/// node voltages alone do not carry the whole state of an edge in motion,
/// and at a margin that the step study accepts the restart saved no CPU
/// time (`reports/budget.md`); `imdel cost --restart-margin` measures it.
pub fn fine_timing(step: &StepSettings, coarse_timing: &Timing, coarse: &Coarse, charge: bool, fixed: Option<f64>, input_crossing: f64) -> Timing {
    let max_step = fixed.unwrap_or_else(|| rule_step(step, coarse));
    let first_edge = coarse_timing.first_edge.min(step.fine_lead_steps * max_step);
    let shift = coarse_timing.first_edge - first_edge;
    let input_end = coarse_timing.first_edge + coarse_timing.input_edge;
    let settled = if charge { coarse.settle.max(input_end) } else { coarse.settle };
    let moves = coarse.leave.min(coarse_timing.first_edge + input_crossing) - shift;
    let restart = step.restart_margin.map(|margin| moves - margin * coarse.edge);
    let restarts = fixed.is_none() && !charge && restart.is_some_and(|time| time - first_edge >= RESTART_MIN_STEPS * max_step);
    Timing {
        input_edge: coarse_timing.input_edge,
        first_edge,
        stop: settled - shift + step.settle_margin * coarse.edge,
        step: max_step,
        restart: restart.filter(|_| restarts),
    }
}

/// The value of a piecewise-linear wave at `time`, held beyond its ends.
pub fn pwl_at(points: &[(f64, f64)], time: f64) -> f64 {
    let Some(first) = points.first() else { return f64::NAN };
    if time <= first.0 {
        return first.1;
    }
    for pair in points.windows(2) {
        let ((t0, v0), (t1, v1)) = (pair[0], pair[1]);
        if time <= t1 {
            return if t1 > t0 { v0 + (v1 - v0) * (time - t0) / (t1 - t0) } else { v1 };
        }
    }
    points[points.len() - 1].1
}

/// The input wave of a restarted edge: its value at the restart held until
/// `RELEASE`, then the rest of the wave moved to follow on.
pub fn restart_points(points: &[(f64, f64)], restart: f64) -> Vec<(f64, f64)> {
    let held = pwl_at(points, restart);
    let mut out = vec![(0.0, held), (RELEASE, held)];
    out.extend(points.iter().filter(|(time, _)| *time > restart).map(|(time, volts)| (time - restart + RELEASE, *volts)));
    out
}

/// Everything needed to write decks for one cell at one corner.
pub struct CellSetup<'a> {
    pub cell: &'a KitCell,
    /// the cell's subcircuit with its parallel devices merged, as the decks carry it
    pub subcircuit: Subcircuit,
    pub corner: &'a Corner,
    pub thresholds: &'a Thresholds,
    pub step: &'a StepSettings,
    pub models: &'a Models,
    pub decks: &'a Decks,
    pub shapes: &'a EdgeShapes,
    pub sides: BTreeMap<String, BTreeMap<String, bool>>,
    /// count each fine edge's time points before, across and after its output edge
    pub count_steps: bool,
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
        let subcircuit = merge_parallel(subcircuit)?;
        Ok(CellSetup { cell, subcircuit, corner, thresholds, step, models, decks, shapes, sides, count_steps: false })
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

        // a fine deck with a restarted edge holds the output and the internal
        // nodes through switches, closed only for a restart's DC state
        let holds = pass == Pass::Fine && edges.iter().any(|(_, timing)| timing.restart.is_some());
        let internal = internal_nodes(&self.subcircuit);
        let mut held = vec![self.cell.output.clone()];
        held.extend((0..internal.len()).map(|k| format!("xint{k}")));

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
            let mut wave = vec![(0.0, start)];
            wave.extend(self.shape(edge.input).pwl(timing.first_edge, self.span(edge.slew), start, end));
            let points = pwl_text(&wave);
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
                    put("leave_level", level(100.0 - settle_level));
                    for suffix in ["delay", "edge", "settle", "leave"] {
                        expect.push(format!("{id}_{suffix}"));
                    }
                    &self.decks.coarse
                }
                Pass::Fine => {
                    put("max_step", ns(timing.step));
                    put("end", ns(timing.end()));
                    put("hold", if holds { "alter @vhold[pwl] = [ 0 0 1n 0 ]".to_string() } else { String::new() });
                    if let Some(restart) = timing.restart {
                        let capture: Vec<String> = held
                            .iter()
                            .enumerate()
                            .map(|(k, node)| format!("let v_{id}_hold{k} = v({node})[length(time)-1]"))
                            .collect();
                        let release: Vec<String> =
                            (0..held.len()).map(|k| format!("alter vhold{k} dc = v_{id}_hold{k}")).collect();
                        put("restart", ns(restart));
                        put("bridge_step", ns(restart / 50.0));
                        put("bridge_max", ns(restart.min(BRIDGE_STEPS * timing.step)));
                        put("capture", capture.join("\n"));
                        put("release", release.join("\n"));
                        put("half_release", format!("{:.9}", RELEASE / 2.0));
                        put("release_time", format!("{:.9}", RELEASE));
                        put("restart_points", pwl_text(&restart_points(&wave, restart)));
                        put("stop", ns(timing.stop - restart + RELEASE));
                        put("end", ns(timing.end() - restart + RELEASE));
                        expect.push(format!("{id}_bridge"));
                    }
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
                    let steps = if self.count_steps {
                        let (leave, arrive) = match edge.input {
                            InputEdge::Rise => (99.0, 1.0),
                            InputEdge::Fall => (1.0, 99.0),
                        };
                        let mut step_values = BTreeMap::new();
                        step_values.insert("edge".to_string(), id.clone());
                        step_values.insert("output".to_string(), self.cell.output.clone());
                        step_values.insert("output_dir".to_string(), edge.input.output_word().to_string());
                        step_values.insert("leave_level".to_string(), level(leave));
                        step_values.insert("arrive_level".to_string(), level(arrive));
                        for suffix in ["points", "before", "after"] {
                            expect.push(format!("{id}_{suffix}"));
                        }
                        self.decks.steps.render(&step_values)?
                    } else {
                        String::new()
                    };
                    put("steps", steps.trim_end().to_string());
                    for suffix in ["delay", "transition", "settled"] {
                        expect.push(format!("{id}_{suffix}"));
                    }
                    if timing.restart.is_some() {
                        // the restart template holds its own switch line and measures no charge
                        values.remove("hold");
                        values.remove("charge");
                        if edge.charge {
                            return Err(Error::Input(format!("{name}: edge {id} measures the pin charge and cannot restart")));
                        }
                        &self.decks.restart
                    } else {
                        &self.decks.edge
                    }
                }
            };
            blocks.push_str(&template.render(&values)?);
            blocks.push('\n');
        }

        let drivers: Vec<String> = self.cell.inputs.iter().map(|pin| format!("v{pin} {pin} vgnd pwl(0 0 1n 0)")).collect();
        let mut ports: Vec<String> = self.subcircuit.ports.iter().map(|port| node(port)).collect();
        let mut subckt = self.subcircuit.text.trim_end().to_string();
        let mut hold = String::new();
        if holds {
            // the internal nodes become ports so that the switches reach them
            let (first, rest) = subckt.split_once('\n').ok_or_else(|| Error::Input(format!("{}: empty subcircuit", self.cell.name)))?;
            subckt = format!("{first} {}\n{rest}", internal.join(" "));
            ports.extend(held[1..].iter().cloned());
            hold.push_str("* hold switches: closed for the DC state of a restarted edge, open from 1 fs\n");
            hold.push_str(".model imdel_hold sw vt=0.5 vh=0 ron=1m roff=1e15\nvhold hold vgnd pwl(0 0 1n 0)\n");
            for (k, node) in held.iter().enumerate() {
                hold.push_str(&format!("vhold{k} hold{k} vgnd 0\nshold{k} {node} hold{k} hold vgnd imdel_hold\n"));
            }
        }
        let mut values = BTreeMap::new();
        values.insert("cell".to_string(), self.cell.name.clone());
        values.insert("corner".to_string(), self.corner.name.clone());
        values.insert("pass".to_string(), pass.word().to_string());
        values.insert("models".to_string(), self.models.deck_lines());
        values.insert("temp".to_string(), format!("{}", self.corner.temp));
        values.insert("options".to_string(), format!("nopage reltol={}", self.step.reltol));
        values.insert("subckt".to_string(), subckt);
        values.insert("hold".to_string(), hold.trim_end().to_string());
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
        let coarse =
            Coarse { delay: get("delay")? * 1e9, edge: get("edge")? * 1e9, settle: get("settle")? * 1e9, leave: get("leave")? * 1e9 };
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

/// A piecewise-linear wave as a deck's `pwl` list, times in ns.
fn pwl_text(points: &[(f64, f64)]) -> String {
    let mut words = Vec::new();
    for (index, (time, volts)) in points.iter().enumerate() {
        // the first point is at 0, as the source's own definition has it
        if index == 0 && *time == 0.0 {
            words.push(format!("0 {volts}"));
        } else {
            words.push(format!("{}n {volts:.6}", ns(*time)));
        }
    }
    words.join(" ")
}

/// The nodes of a subcircuit's instance lines that are not its ports, in
/// the order they first appear. An instance line's nodes are its words
/// between the name and the model, which is the last word before the
/// first `key=value`.
pub fn internal_nodes(subcircuit: &Subcircuit) -> Vec<String> {
    let mut nodes: Vec<String> = Vec::new();
    for line in subcircuit.text.lines() {
        let words: Vec<&str> = line.split_whitespace().collect();
        if !words.first().is_some_and(|word| word.starts_with(['X', 'x', 'M', 'm'])) {
            continue;
        }
        let last = words.iter().position(|word| word.contains('=')).unwrap_or(words.len());
        for word in words.get(1..last.saturating_sub(1)).unwrap_or(&[]) {
            if !subcircuit.ports.iter().any(|port| port == word) && !nodes.iter().any(|node| node == word) {
                nodes.push(word.to_string());
            }
        }
    }
    nodes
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
            fine_lead_steps: 5.0,
            restart_margin: Some(4.0),
            settle_ns: 10.0,
            settle_floor_ps: 100.0,
            settle_level_pct: 1.0,
            settle_margin: 1.0,
            reltol: 1e-4,
        }
    }

    fn coarse(delay_ps: f64, edge_ps: f64) -> Coarse {
        Coarse { delay: delay_ps * 1e-3, edge: edge_ps * 1e-3, settle: 1.0, leave: 0.5 }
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
        let fast = Coarse { delay: 0.05, edge: 0.1, settle: 0.52, leave: 0.02 };
        let timing = fine_timing(&step(), &coarse_window, &fast, false, None, 0.01);
        // a 2.5 ps step: a lead of five steps, 12.5 ps, so the window moves 7.5 ps earlier; it stops one output edge past the settling time
        assert!((timing.step - 0.1 / 40.0).abs() < 1e-12);
        assert!((timing.first_edge - 0.0125).abs() < 1e-12, "{timing:?}");
        assert!((timing.stop - (0.52 - 0.0075 + 0.1)).abs() < 1e-12, "{timing:?}");

        // an output that settles before the input edge ends waits for it only when the pin charge is measured
        let early = Coarse { delay: 0.01, edge: 0.02, settle: 0.07, leave: 0.02 };
        let timing = fine_timing(&step(), &coarse_window, &early, false, Some(0.05e-3), 0.01);
        assert_eq!(timing.step, 0.05e-3);
        assert!((timing.first_edge - 0.25e-3).abs() < 1e-15);
        assert!((timing.stop - (0.07 - (0.02 - 0.25e-3) + 0.02)).abs() < 1e-12, "{timing:?}");
        let timing = fine_timing(&step(), &coarse_window, &early, true, None, 0.01);
        assert!((timing.stop - (0.12 - (0.02 - 2.5e-3) + 0.02)).abs() < 1e-12, "{timing:?}");
    }

    #[test]
    fn fine_lead_is_the_coarse_lead_when_five_steps_are_longer() {
        // a 200 ps edge gives a 5 ps step; five of them pass the 20 ps lead, so the lead stays
        let coarse_window = coarse_timing(&step(), 0.1, 0.01, 0.1);
        let slow = Coarse { delay: 0.3, edge: 0.2, settle: 0.9, leave: 0.02 };
        let timing = fine_timing(&step(), &coarse_window, &slow, false, None, 0.01);
        assert!((timing.step - 0.005).abs() < 1e-12);
        assert_eq!(timing.first_edge, coarse_window.first_edge);
        assert!((timing.stop - (0.9 + 0.2)).abs() < 1e-12);
        // just under: a 159.9 ps edge gives five steps of 19.99 ps in all
        let under = Coarse { delay: 0.3, edge: 0.1599, settle: 0.9, leave: 0.02 };
        let timing = fine_timing(&step(), &coarse_window, &under, false, None, 0.01);
        assert!((timing.first_edge - 5.0 * 0.1599 / 40.0).abs() < 1e-12);
    }

    /// A slow edge whose output leaves its rail at `leave` ns and whose input
    /// crosses its threshold `crossing` ns after it starts.
    fn restart_of(leave: f64, crossing: f64, charge: bool, fixed: Option<f64>) -> Timing {
        let coarse_window = coarse_timing(&step(), 3.0, 0.001, 0.1);
        // a 100 ps output edge: a 2.5 ps step and a 12.5 ps fine lead, 7.5 ps earlier than the coarse one
        let slow = Coarse { delay: 0.2, edge: 0.1, settle: 2.5, leave };
        fine_timing(&step(), &coarse_window, &slow, charge, fixed, crossing)
    }

    #[test]
    fn a_slow_edge_restarts_four_output_edges_before_it_moves() {
        // the output leaves first: 1.5 ns less the 7.5 ps shift less four 100 ps edges
        let timing = restart_of(1.5, 2.0, false, None);
        assert!((timing.restart.unwrap() - (1.5 - 0.0075 - 0.4)).abs() < 1e-12, "{timing:?}");
        // the input crosses first: 0.02 + 1.0 ns, the same way
        let timing = restart_of(1.5, 1.0, false, None);
        assert!((timing.restart.unwrap() - (1.02 - 0.0075 - 0.4)).abs() < 1e-12, "{timing:?}");
        // the stop and the step are those of the whole fine pass
        assert_eq!(Timing { restart: None, ..timing }, restart_of(0.0, 0.0, false, None));
    }

    #[test]
    fn an_edge_restarts_only_past_fifty_steps() {
        // fifty 2.5 ps steps after the 12.5 ps lead end at 137.5 ps, so a restart there needs the output to leave at 537.5 ps
        let at = 0.1375 + 0.0075 + 0.4;
        let just_past = restart_of(at + 1e-6, 2.0, false, None);
        assert!(just_past.restart.is_some(), "{just_past:?}");
        let just_short = restart_of(at - 1e-6, 2.0, false, None);
        assert_eq!(just_short.restart, None);
    }

    #[test]
    fn no_margin_no_restart() {
        let coarse_window = coarse_timing(&step(), 3.0, 0.001, 0.1);
        let slow = Coarse { delay: 0.2, edge: 0.1, settle: 2.5, leave: 1.5 };
        let unset = StepSettings { restart_margin: None, ..step() };
        assert_eq!(fine_timing(&unset, &coarse_window, &slow, false, None, 2.0).restart, None);
        assert!(fine_timing(&step(), &coarse_window, &slow, false, None, 2.0).restart.is_some());
    }

    #[test]
    fn a_charge_edge_or_a_fixed_step_never_restarts() {
        assert_eq!(restart_of(1.5, 2.0, true, None).restart, None);
        assert_eq!(restart_of(1.5, 2.0, false, Some(0.05e-3)).restart, None);
    }

    #[test]
    fn a_restarted_wave_continues_where_it_was() {
        // corners at unequal steps; the restart falls inside the second segment
        let wave = [(0.0, 0.0), (0.02, 0.0), (0.05, 0.9), (0.09, 1.7), (0.15, 1.8)];
        assert!((pwl_at(&wave, 0.06) - (0.9 + 0.8 * 0.25)).abs() < 1e-12);
        // in the last segment, and beyond both ends
        assert!((pwl_at(&wave, 0.12) - 1.75).abs() < 1e-12);
        assert_eq!(pwl_at(&wave, 0.5), 1.8);
        assert_eq!(pwl_at(&wave, -1.0), 0.0);
        assert!(pwl_at(&[], 0.1).is_nan());

        let restarted = restart_points(&wave, 0.06);
        assert_eq!(restarted.len(), 4);
        assert!(restarted[0].0 == 0.0 && (restarted[0].1 - 1.1).abs() < 1e-12);
        assert!(restarted[1].0 == RELEASE && restarted[1].1 == restarted[0].1);
        assert!((restarted[2].0 - (0.03 + RELEASE)).abs() < 1e-15 && restarted[2].1 == 1.7);
        assert!((restarted[3].0 - (0.09 + RELEASE)).abs() < 1e-15 && restarted[3].1 == 1.8);
        // every later point is where the original wave has it, moved by the restart
        for (time, volts) in &restarted[1..] {
            assert!((pwl_at(&wave, time - RELEASE + 0.06) - volts).abs() < 1e-12);
        }
    }

    #[test]
    fn internal_nodes_are_the_instance_nodes_that_are_not_ports() {
        let subcircuit = Subcircuit {
            name: "cell_x".into(),
            ports: ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"].map(String::from).to_vec(),
            text: ".subckt cell_x A B VGND VNB VPB VPWR Y\nX0 Y A n2 VNB nfet w=1 l=1 m=2\nX1 n2 B n1# VNB nfet w=1 l=1\nX2 n1# B VGND VNB nfet\n* X9 comment n9 n9 n9 nfet\n.ends\n".into(),
        };
        assert_eq!(internal_nodes(&subcircuit), ["n2", "n1#"]);
        let none = Subcircuit { text: ".subckt cell_x A Y\nX0 Y A VGND VNB nfet w=1\n.ends\n".into(), ..subcircuit };
        assert!(internal_nodes(&none).is_empty());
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
