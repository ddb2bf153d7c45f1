// Driver waveform: measured gate edges as the decks' input shape

use crate::config::WaveformSettings;
use crate::flavour::Flavour;
use crate::logic::{sensitise, Expr};
use crate::run::{Cell, Project};
use crate::stimulus::{check_thresholds, supply_key, EdgeShapes, Shape, SupplyShapes, AT_20, AT_80, AT_95, SHARES};
use crate::{Error, Result};
use spice::{Job, Pool};
use std::collections::BTreeMap;

/// Two shapes count as one when their tails differ by no more than the
/// limit, give or take this much rounding.
const ROUNDING: f64 = 1e-9;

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

/// The chosen shapes and a straight ramp as CSV for python/plots.py: one
/// row a share from 0 to 1, one column of times a line.
pub fn plot_data(shapes: &[(String, &Shape)]) -> String {
    let ramp = Shape::new(SHARES.iter().map(|share| (share - 0.2) / 0.6).collect()).expect("a straight ramp is a shape");
    let mut columns = vec![ramp.points()];
    columns.extend(shapes.iter().map(|(_, shape)| shape.points()));

    let mut text = String::from("share,ramp");
    for (name, _) in shapes {
        text.push_str(&format!(",{name}"));
    }
    text.push('\n');
    for (row, (share, _)) in columns[0].iter().enumerate() {
        text.push_str(&format!("{share:.2}"));
        for points in &columns {
            text.push_str(&format!(",{:.4}", points[row].1));
        }
        text.push('\n');
    }
    text
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::stimulus::tests::{pair, with_tail};

    #[test]
    fn plot_data_has_a_row_a_share_and_a_column_a_line() {
        let (rise, fall) = (with_tail(0.6), with_tail(0.3));
        let text = plot_data(&[("rise".to_string(), &rise), ("fall 1.80 V".to_string(), &fall)]);
        let lines: Vec<&str> = text.lines().collect();
        assert_eq!(lines[0], "share,ramp,rise,fall 1.80 V");
        assert_eq!(lines.len(), SHARES.len() + 3);
        assert_eq!(lines[1 + 1 + AT_20], "0.20,0.0000,0.0000,0.0000");
        assert_eq!(lines[1 + 1 + AT_80], "0.80,1.0000,1.0000,1.0000");
        assert_eq!(lines[1 + 1 + AT_95], "0.95,1.2500,1.6000,1.3000");
        assert!(lines.last().unwrap().starts_with("1.00,1.3333,"));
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
