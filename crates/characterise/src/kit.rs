// Kit views: Liberty header and cells, SPICE netlists, LEF sizes

use crate::{Error, Result};
use liberty::{Group, Item, Table, Value};
use std::collections::BTreeMap;
use std::path::Path;

/// Measurement conventions read from the kit's Liberty header.
#[derive(Debug, Clone, PartialEq)]
pub struct Thresholds {
    pub input_rise: f64,
    pub input_fall: f64,
    pub output_rise: f64,
    pub output_fall: f64,
    pub slew_lower_rise: f64,
    pub slew_upper_rise: f64,
    pub slew_lower_fall: f64,
    pub slew_upper_fall: f64,
    pub slew_derate: f64,
}

impl Thresholds {
    /// Full-swing time of a straight ramp whose measured slew is `slew`.
    pub fn ramp(&self, slew: f64) -> f64 {
        let rise = (self.slew_upper_rise - self.slew_lower_rise) / 100.0;
        slew * self.slew_derate / rise
    }
}

/// The kit library with its cells taken out, and the cells by name.
#[derive(Debug, Clone)]
pub struct KitLibrary {
    pub header: Group,
    pub thresholds: Thresholds,
    pub cells: BTreeMap<String, Group>,
}

impl KitLibrary {
    pub fn load(path: &Path) -> Result<KitLibrary> {
        let library = liberty::parse_file(path).map_err(|error| Error::Input(error.to_string()))?;
        KitLibrary::from_group(library, path)
    }

    pub fn from_group(mut library: Group, path: &Path) -> Result<KitLibrary> {
        let where_ = path.display().to_string();
        check_units(&library, &where_)?;
        let thresholds = read_thresholds(&library, &where_)?;

        let mut cells = BTreeMap::new();
        library.items.retain(|item| match item {
            Item::Group(group) if group.kind == "cell" => {
                cells.insert(group.name().to_string(), group.clone());
                false
            }
            _ => true,
        });
        Ok(KitLibrary { header: library, thresholds, cells })
    }

    pub fn cell(&self, name: &str) -> Result<&Group> {
        self.cells.get(name).ok_or_else(|| Error::Input(format!("cell {name} is not in the kit library")))
    }
}

fn number(group: &Group, name: &str, where_: &str) -> Result<f64> {
    group
        .simple(name)
        .and_then(Value::as_f64)
        .ok_or_else(|| Error::Input(format!("{where_}: no numeric {name} in the library header")))
}

fn read_thresholds(library: &Group, where_: &str) -> Result<Thresholds> {
    let get = |name: &str| number(library, name, where_);
    let thresholds = Thresholds {
        input_rise: get("input_threshold_pct_rise")?,
        input_fall: get("input_threshold_pct_fall")?,
        output_rise: get("output_threshold_pct_rise")?,
        output_fall: get("output_threshold_pct_fall")?,
        slew_lower_rise: get("slew_lower_threshold_pct_rise")?,
        slew_upper_rise: get("slew_upper_threshold_pct_rise")?,
        slew_lower_fall: get("slew_lower_threshold_pct_fall")?,
        slew_upper_fall: get("slew_upper_threshold_pct_fall")?,
        slew_derate: get("slew_derate_from_library")?,
    };
    let spans = [
        thresholds.slew_upper_rise - thresholds.slew_lower_rise,
        thresholds.slew_upper_fall - thresholds.slew_lower_fall,
    ];
    if spans.iter().any(|span| *span <= 0.0) || (spans[0] - spans[1]).abs() > 1e-9 {
        return Err(Error::Input(format!("{where_}: slew thresholds must span the same share on both edges")));
    }
    Ok(thresholds)
}

/// Refuse units other than those the decks are written in (ns, pF, V).
fn check_units(library: &Group, where_: &str) -> Result<()> {
    let time = library.simple("time_unit").map(Value::text).unwrap_or_default();
    let voltage = library.simple("voltage_unit").map(Value::text).unwrap_or_default();
    let load = library.complex("capacitive_load_unit").unwrap_or(&[]);
    let load_ok = load.len() == 2
        && load[0].as_f64() == Some(1.0)
        && load[1].text().eq_ignore_ascii_case("pf");
    if time != "1ns" || voltage != "1V" || !load_ok {
        return Err(Error::Input(format!(
            "{where_}: units must be 1ns, 1V and 1pF (found {time:?}, {voltage:?}, {load:?})"
        )));
    }
    Ok(())
}

/// One kit cell as the characteriser needs it.
#[derive(Debug, Clone)]
pub struct KitCell {
    pub name: String,
    pub inputs: Vec<String>,
    pub output: String,
    pub function: String,
    pub footprint: Option<String>,
    pub pg_pins: Vec<Group>,
    pub slews: Vec<f64>,
    pub loads: Vec<f64>,
}

impl KitCell {
    /// Read pins, function and the index grid of the cell's first delay
    /// table. Table values are never read.
    pub fn read(group: &Group) -> Result<KitCell> {
        let name = group.name().to_string();
        let mut inputs = Vec::new();
        let mut outputs = Vec::new();
        for pin in group.groups("pin") {
            match pin.simple("direction").map(Value::text) {
                Some("input") => inputs.push(pin.name().to_string()),
                Some("output") => outputs.push(pin),
                other => return Err(Error::Input(format!("{name}: pin {} has direction {other:?}", pin.name()))),
            }
        }
        let [output] = outputs.as_slice() else {
            return Err(Error::Input(format!("{name}: expected one output pin, found {}", outputs.len())));
        };
        let function = output
            .simple("function")
            .map(|value| value.text().to_string())
            .ok_or_else(|| Error::Input(format!("{name}: output {} has no function", output.name())))?;

        let timing = output
            .groups("timing")
            .next()
            .ok_or_else(|| Error::Input(format!("{name}: no timing group")))?;
        let delay = timing
            .groups("cell_rise")
            .next()
            .ok_or_else(|| Error::Input(format!("{name}: no cell_rise table")))?;
        let index = |attribute: &'static str| Table::index(delay, attribute).map_err(|error| Error::Input(format!("{name}: {error}")));
        let slews = index("index_1")?;
        let loads = index("index_2")?;

        Ok(KitCell {
            name: name.clone(),
            inputs,
            output: output.name().to_string(),
            function,
            footprint: group.simple("cell_footprint").map(|value| value.text().to_string()),
            pg_pins: group.groups("pg_pin").cloned().collect(),
            slews,
            loads,
        })
    }
}

/// A cell's subcircuit text and port order, from the kit's SPICE.
#[derive(Debug, Clone, PartialEq)]
pub struct Subcircuit {
    pub name: String,
    pub ports: Vec<String>,
    pub text: String,
}

impl Subcircuit {
    /// Device and instance lines, a measure of a transient's cost.
    pub fn devices(&self) -> usize {
        self.text
            .lines()
            .filter(|line| line.trim_start().chars().next().is_some_and(|first| matches!(first.to_ascii_lowercase(), 'x' | 'm')))
            .count()
    }
}

pub fn subcircuit(spice: &str, cell: &str) -> Result<Subcircuit> {
    let mut lines = spice.lines();
    while let Some(line) = lines.next() {
        let words: Vec<&str> = line.split_whitespace().collect();
        if words.len() >= 2 && words[0].eq_ignore_ascii_case(".subckt") && words[1] == cell {
            let mut text = format!("{line}\n");
            for body in lines.by_ref() {
                text.push_str(body);
                text.push('\n');
                if body.split_whitespace().next().is_some_and(|word| word.eq_ignore_ascii_case(".ends")) {
                    let ports = words[2..].iter().map(|port| port.to_string()).collect();
                    return Ok(Subcircuit { name: cell.to_string(), ports, text });
                }
            }
            return Err(Error::Input(format!("subcircuit {cell} has no .ends")));
        }
    }
    Err(Error::Input(format!("subcircuit {cell} is not in the kit's SPICE")))
}

/// Merge parallel devices: instance lines of one model, one gate, one bulk,
/// the same sizes and the same two channel nodes (in either order) become
/// the first of them with `m=` set to their count. A device's drain and
/// source are interchangeable here because the kit's lines give no
/// asymmetric parameter (areas, perimeters or contact distances) and the
/// models default them alike; a line that gives one, a line continued on
/// the next (`+`), or any other line, is kept as it is. The merged circuit
/// is the same circuit to ngspice
/// with fewer instances to evaluate, which the characterisation decks run
/// (`tests/restart.rs` compares a merged and an unmerged deck at one point
/// of every cell).
pub fn merge_parallel(subcircuit: &Subcircuit) -> Result<Subcircuit> {
    const ASYMMETRIC: [&str; 10] = ["ad", "as", "pd", "ps", "nrd", "nrs", "sa", "sb", "sd", "mult"];
    let mut lines: Vec<String> = Vec::new();
    // merge key, then the line's index in `lines` and its count
    let mut merged: Vec<(String, usize, u32)> = Vec::new();
    let text: Vec<&str> = subcircuit.text.lines().collect();
    for (number, line) in text.iter().enumerate() {
        let words: Vec<&str> = line.split_whitespace().collect();
        let continued = text.get(number + 1).is_some_and(|next| next.trim_start().starts_with('+'));
        let is_instance = words.first().is_some_and(|word| word.starts_with(['X', 'x'])) && !continued;
        let params = words.get(6..).unwrap_or(&[]);
        let sized = params.iter().all(|param| {
            param.split_once('=').is_some_and(|(key, value)| {
                !key.is_empty() && !value.is_empty() && !ASYMMETRIC.contains(&key.to_ascii_lowercase().as_str()) && key.to_ascii_lowercase() != "m"
            })
        });
        if !is_instance || words.len() < 6 || !sized {
            lines.push(line.to_string());
            continue;
        }
        let (drain, gate, source, bulk, model) = (words[1], words[2], words[3], words[4], words[5]);
        let (first, second) = if drain <= source { (drain, source) } else { (source, drain) };
        let mut sizes: Vec<&str> = params.to_vec();
        sizes.sort_unstable();
        let key = format!("{model} {gate} {bulk} {first} {second} {}", sizes.join(" "));
        match merged.iter_mut().find(|(other, _, _)| *other == key) {
            Some((_, _, count)) => *count += 1,
            None => {
                merged.push((key, lines.len(), 1));
                lines.push(line.to_string());
            }
        }
    }
    for (_, index, count) in &merged {
        if *count > 1 {
            lines[*index] = format!("{} m={count}", lines[*index].trim_end());
        }
    }
    if subcircuit.devices() == 0 {
        return Err(Error::Input(format!("subcircuit {} has no device line", subcircuit.name)));
    }
    let mut text = lines.join("\n");
    text.push('\n');
    Ok(Subcircuit { name: subcircuit.name.clone(), ports: subcircuit.ports.clone(), text })
}

/// Cell area from the LEF macro's SIZE, in square microns.
pub fn lef_area(lef: &str, cell: &str) -> Result<f64> {
    let mut inside = false;
    for line in lef.lines() {
        let words: Vec<&str> = line.split_whitespace().collect();
        match words.as_slice() {
            ["MACRO", name] => inside = *name == cell,
            ["SIZE", width, "BY", height, ..] if inside => {
                let parse = |text: &str| text.trim_end_matches(';').parse::<f64>().ok();
                return match (parse(width), parse(height)) {
                    (Some(width), Some(height)) => Ok(width * height),
                    _ => Err(Error::Input(format!("LEF macro {cell}: unreadable SIZE line {line:?}"))),
                };
            }
            _ => {}
        }
    }
    Err(Error::Input(format!("LEF has no macro {cell} with a SIZE")))
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn lef_area_reads_size() {
        let lef = "MACRO a\n  SIZE 9 BY 9 ;\nEND a\nMACRO cell_x\n  CLASS CORE ;\n  SIZE 1.380 BY 2.720 ;\nEND cell_x\n";
        assert!((lef_area(lef, "cell_x").unwrap() - 3.7536).abs() < 1e-12);
        assert!(lef_area(lef, "cell_y").is_err());
        assert!(lef_area("MACRO cell_x\n SIZE 1.3x BY 2 ;\n", "cell_x").is_err());
    }

    #[test]
    fn parallel_devices_merge_in_either_channel_order() {
        let spice = ".subckt cell_x A B VGND VNB VPB VPWR Y\n\
X0 Y A VPWR VPB pfet w=1e+06u l=150000u\n\
X1 VGND B n1 VNB nfet w=650000u l=150000u\n\
X2 VPWR A Y VPB pfet w=1e+06u l=150000u\n\
X3 Y A VPWR VPB pfet l=150000u w=1e+06u\n\
X4 Y A VPWR VPB pfet w=1e+06u l=350000u\n\
X5 Y A VPWR VPB pfet_lvt w=1e+06u l=150000u\n\
X6 Y B VPWR VPB pfet w=1e+06u l=150000u\n\
X7 Y A VPWR VNB pfet w=1e+06u l=150000u\n\
X8 Y A VPWR VPB pfet w=1e+06u l=150000u ad=1\n\
X9 Y A VPWR VPB pfet w=1e+06u l=150000u ad=1\n\
X10 n1 B VGND VNB nfet w=650000u l=150000u\n\
.ends\n";
        let kit = subcircuit(spice, "cell_x").unwrap();
        let merged = merge_parallel(&kit).unwrap();
        let lines: Vec<&str> = merged.text.lines().collect();
        assert_eq!(
            lines,
            [
                ".subckt cell_x A B VGND VNB VPB VPWR Y",
                // X0, X2 (channel nodes swapped) and X3 (sizes in the other order)
                "X0 Y A VPWR VPB pfet w=1e+06u l=150000u m=3",
                "X1 VGND B n1 VNB nfet w=650000u l=150000u m=2",
                // another length, another model, another gate, another bulk: each its own
                "X4 Y A VPWR VPB pfet w=1e+06u l=350000u",
                "X5 Y A VPWR VPB pfet_lvt w=1e+06u l=150000u",
                "X6 Y B VPWR VPB pfet w=1e+06u l=150000u",
                "X7 Y A VPWR VNB pfet w=1e+06u l=150000u",
                // a drain area makes the ends unequal, so it is left alone
                "X8 Y A VPWR VPB pfet w=1e+06u l=150000u ad=1",
                "X9 Y A VPWR VPB pfet w=1e+06u l=150000u ad=1",
                ".ends",
            ]
        );
        assert_eq!(merged.ports, kit.ports);
        assert_eq!(merged.devices(), 8);
        // merging again changes nothing
        assert_eq!(merge_parallel(&merged).unwrap().text, merged.text);
        // a subcircuit with no device line is an error
        let empty = subcircuit(".subckt cell_y A Y\n.ends\n", "cell_y").unwrap();
        assert!(merge_parallel(&empty).is_err());
        // devices of which none can merge are kept, not refused
        let unmergeable = subcircuit(".subckt cell_z A Y\nX0 Y A VGND VNB nfet w=1 ad=1\nX1 Y A VGND VNB nfet w=1 ad=1\n.ends\n", "cell_z").unwrap();
        assert_eq!(merge_parallel(&unmergeable).unwrap().text, unmergeable.text);
    }

    #[test]
    fn a_continued_device_line_is_not_merged() {
        // the sizes of X0 and X1 stand on their continuation lines, which merging must not orphan
        let spice = ".subckt cell_c A Y\nX0 Y A VGND VNB nfet\n+ w=1 l=1\nX1 Y A VGND VNB nfet\n+ w=2 l=1\nX2 Y A VGND VNB nfet w=1 l=1\nX3 VGND A Y VNB nfet w=1 l=1\n.ends\n";
        let kit = subcircuit(spice, "cell_c").unwrap();
        let merged = merge_parallel(&kit).unwrap();
        assert_eq!(
            merged.text,
            ".subckt cell_c A Y\nX0 Y A VGND VNB nfet\n+ w=1 l=1\nX1 Y A VGND VNB nfet\n+ w=2 l=1\nX2 Y A VGND VNB nfet w=1 l=1 m=2\n.ends\n"
        );
    }

    #[test]
    fn subcircuit_keeps_text_and_ports() {
        let spice = ".subckt other A Y\n.ends\n.subckt cell_x A VGND VNB VPB VPWR Y\nX0 VGND A Y VNB nfet w=1 l=1\n.ends\n";
        let found = subcircuit(spice, "cell_x").unwrap();
        assert_eq!(found.ports, ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]);
        assert!(found.text.starts_with(".subckt cell_x") && found.text.ends_with(".ends\n"));
        assert_eq!(found.devices(), 1);
        assert!(subcircuit(spice, "cell_z").is_err());
        assert!(subcircuit(".subckt cell_x A Y\nX0 a b\n", "cell_x").is_err());
    }
}
