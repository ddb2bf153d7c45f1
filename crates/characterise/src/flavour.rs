// Threshold flavours

use crate::kit::Subcircuit;
use crate::{Error, Result};
use std::collections::BTreeMap;
use std::path::PathBuf;

/// Name prefix of the derived low-threshold cells.
pub const LOW_PREFIX: &str = "imdel_lvt__";

/// The kit's device of each high-flavour cell and its low-threshold
/// replacement.
pub const SUBSTITUTIONS: [(&str, &str); 2] = [
    ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_01v8_lvt"),
    ("sky130_fd_pr__pfet_01v8_hvt", "sky130_fd_pr__pfet_01v8_lvt"),
];

#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub enum Flavour {
    High,
    Low,
}

impl Flavour {
    /// The flavour a cell name belongs to.
    pub fn of(cell: &str) -> Flavour {
        if cell.starts_with(LOW_PREFIX) {
            Flavour::Low
        } else {
            Flavour::High
        }
    }

    /// The two device models a cell of this flavour may use.
    pub fn models(self) -> [&'static str; 2] {
        match self {
            Flavour::High => [SUBSTITUTIONS[0].0, SUBSTITUTIONS[1].0],
            Flavour::Low => [SUBSTITUTIONS[0].1, SUBSTITUTIONS[1].1],
        }
    }

    pub fn word(self) -> &'static str {
        match self {
            Flavour::High => "high",
            Flavour::Low => "low",
        }
    }
}

/// The part of a cell name after its library prefix (`inv_1`).
pub fn suffix(cell: &str) -> Result<&str> {
    match cell.split_once("__") {
        Some((_, suffix)) if !suffix.is_empty() => Ok(suffix),
        _ => Err(Error::Input(format!("cell {cell} has no library prefix ending in __"))),
    }
}

/// The low-flavour name of a kit cell (`imdel_lvt__nand2_8`).
pub fn low_name(kit_cell: &str) -> Result<String> {
    Ok(format!("{LOW_PREFIX}{}", suffix(kit_cell)?))
}

/// The kit cell among `kit_cells` that a low-flavour cell is derived from.
pub fn kit_name<'a>(low_cell: &str, kit_cells: &'a [String]) -> Result<&'a str> {
    let wanted = low_cell
        .strip_prefix(LOW_PREFIX)
        .ok_or_else(|| Error::Input(format!("{low_cell} is not a low-flavour cell name (no {LOW_PREFIX} prefix)")))?;
    kit_cells
        .iter()
        .find(|name| suffix(name).is_ok_and(|found| found == wanted))
        .map(String::as_str)
        .ok_or_else(|| Error::Input(format!("{low_cell}: no kit cell ends in __{wanted}")))
}


/// One bin of a device model: the drawn length and width it covers, in
/// metres, from `lmin` up to but not including `lmax` (and so for width).
#[derive(Debug, Clone, PartialEq)]
pub struct Bin {
    pub model: String,
    pub lmin: f64,
    pub lmax: f64,
    pub wmin: f64,
    pub wmax: f64,
}

/// Relative slack on bin edges, for sizes that went through a scale factor.
const EDGE_SLACK: f64 = 1e-9;

impl Bin {
    pub fn covers(&self, width: f64, length: f64) -> bool {
        let inside = |value: f64, low: f64, high: f64| value >= low * (1.0 - EDGE_SLACK) && value < high * (1.0 - EDGE_SLACK);
        inside(length, self.lmin, self.lmax) && inside(width, self.wmin, self.wmax)
    }

    /// The bin's range in microns, as messages give it.
    pub fn range(&self) -> String {
        format!(
            "{}: L {} to {} um, W {} to {} um",
            self.model,
            microns(self.lmin),
            microns(self.lmax),
            microns(self.wmin),
            microns(self.wmax)
        )
    }
}

fn microns(metres: f64) -> String {
    format!("{}", round(metres * 1e6))
}

fn round(value: f64) -> f64 {
    (value * 1e6).round() / 1e6
}

/// The bins of the low-threshold devices and the netlist scale, read from
/// the model files that the decks load.
#[derive(Debug, Clone, PartialEq)]
pub struct ModelBins {
    /// metres a netlist unit (`.option scale`)
    pub scale: f64,
    pub devices: BTreeMap<String, Vec<Bin>>,
}

impl ModelBins {
    pub fn read(files: &[PathBuf]) -> Result<ModelBins> {
        let mut texts = Vec::new();
        for file in files {
            let text = std::fs::read_to_string(file).map_err(|error| Error::file(file, error))?;
            texts.push((file.display().to_string(), text));
        }
        ModelBins::parse(&texts, &Flavour::Low.models())
    }

    /// Follow each device's subcircuit to the model its transistor line
    /// names, and collect that model's bins.
    pub fn parse(texts: &[(String, String)], devices: &[&str]) -> Result<ModelBins> {
        let mut scale = None;
        let mut subcircuits: BTreeMap<String, String> = BTreeMap::new();
        let mut models: BTreeMap<String, Vec<Bin>> = BTreeMap::new();
        let mut garbled: BTreeMap<String, String> = BTreeMap::new();
        for (place, text) in texts {
            let mut current: Option<String> = None;
            for statement in statements(text) {
                let words: Vec<&str> = statement.split_whitespace().collect();
                let Some(first) = words.first() else { continue };
                let keyword = first.to_ascii_lowercase();
                match keyword.as_str() {
                    ".option" | ".options" => {
                        if let Some(value) = assignment(&statement, "scale") {
                            let value = number(&value).ok_or_else(|| Error::Input(format!("{place}: unreadable .option scale in {statement:?}")))?;
                            scale = Some(value);
                        }
                    }
                    ".subckt" if words.len() > 1 => current = Some(words[1].to_string()),
                    ".ends" => current = None,
                    ".model" if words.len() > 2 => {
                        let name = words[1];
                        let Some((base, _)) = name.rsplit_once('.') else { continue };
                        let limits = ["lmin", "lmax", "wmin", "wmax"].map(|key| assignment(&statement, key));
                        if limits.iter().all(Option::is_none) {
                            continue;
                        }

                        // a bin with some limits missing or unreadable fails its device below
                        match limits.iter().map(|text| text.as_deref().and_then(number)).collect::<Option<Vec<f64>>>().as_deref() {
                            Some(&[lmin, lmax, wmin, wmax]) => {
                                models.entry(base.to_string()).or_default().push(Bin { model: name.to_string(), lmin, lmax, wmin, wmax })
                            }
                            _ => {
                                garbled.entry(base.to_string()).or_insert_with(|| format!("{place}: .model {name} has unreadable or missing bin limits"));
                            }
                        }
                    }
                    _ => {
                        // take the model from the device's transistor line
                        if let Some(device) = &current {
                            if keyword.starts_with('m') && words.len() > 5 && !subcircuits.contains_key(device) {
                                subcircuits.insert(device.clone(), words[5].to_string());
                            }
                        }
                    }
                }
            }
        }

        let scale = scale.ok_or_else(|| Error::Input("the model files set no .option scale".into()))?;
        let mut found = BTreeMap::new();
        for device in devices {
            let model = subcircuits
                .get(*device)
                .ok_or_else(|| Error::Input(format!("the model files have no subcircuit {device} with a transistor line")))?;
            if let Some(message) = garbled.get(model) {
                return Err(Error::Input(format!("{device}: {message}")));
            }
            let bins = models
                .get(model)
                .filter(|bins| !bins.is_empty())
                .ok_or_else(|| Error::Input(format!("the model files have no binned .model {model}.N for {device}")))?;
            found.insert(device.to_string(), bins.clone());
        }
        Ok(ModelBins { scale, devices: found })
    }

    pub fn bins(&self, device: &str) -> Result<&[Bin]> {
        self.devices.get(device).map(Vec::as_slice).ok_or_else(|| Error::Input(format!("no bins were read for {device}")))
    }
}

/// SPICE statements with their `+` continuation lines joined and comments dropped.
fn statements(text: &str) -> Vec<String> {
    let mut out: Vec<String> = Vec::new();
    for line in text.lines() {
        let trimmed = line.trim();
        if trimmed.is_empty() || trimmed.starts_with('*') {
            continue;
        }
        if let Some(rest) = trimmed.strip_prefix('+') {
            if let Some(last) = out.last_mut() {
                last.push(' ');
                last.push_str(rest);
                continue;
            }
        }
        out.push(trimmed.to_string());
    }
    out
}

/// The value after `key =` in a statement, spaces around `=` allowed.
fn assignment(statement: &str, key: &str) -> Option<String> {
    let spaced = statement.replace('=', " = ");
    let words: Vec<&str> = spaced.split_whitespace().collect();
    words
        .windows(3)
        .find(|window| window[0].eq_ignore_ascii_case(key) && window[1] == "=")
        .map(|window| window[2].to_string())
}

/// A SPICE number with its scale suffix (`650000u`, `1e+06u`, `0.35`).
pub fn number(text: &str) -> Option<f64> {
    let lower = text.to_ascii_lowercase();
    let bytes = lower.as_bytes();
    let mut split = lower.len();
    for (index, byte) in bytes.iter().enumerate() {
        if byte.is_ascii_alphabetic() {
            let exponent = *byte == b'e' && bytes.get(index + 1).is_some_and(|next| next.is_ascii_digit() || *next == b'+' || *next == b'-');
            if !exponent {
                split = index;
                break;
            }
        }
    }
    let (mantissa, suffix) = lower.split_at(split);
    let value: f64 = mantissa.parse().ok()?;
    let factor = if suffix.starts_with("meg") {
        1e6
    } else {
        match suffix.chars().next() {
            None => 1.0,
            Some('t') => 1e12,
            Some('g') => 1e9,
            Some('k') => 1e3,
            Some('m') => 1e-3,
            Some('u') => 1e-6,
            Some('n') => 1e-9,
            Some('p') => 1e-12,
            Some('f') => 1e-15,
            Some(_) => return None,
        }
    };
    value.is_finite().then_some(value * factor)
}

/// A netlist size in the kit's style (`350000u` for 0.35).
fn netlist_size(value: f64) -> String {
    let micro = value * 1e6;
    if (micro - micro.round()).abs() < 1e-6 * micro.abs().max(1.0) {
        format!("{}u", micro.round() as i64)
    } else {
        format!("{micro}u")
    }
}

/// One device resized because no bin of its new model covered it. Sizes
/// are in microns.
#[derive(Debug, Clone, PartialEq)]
pub struct Resize {
    pub cell: String,
    pub instance: String,
    pub model: String,
    pub old_width: f64,
    pub old_length: f64,
    pub new_width: f64,
    pub new_length: f64,
    pub bin: Bin,
}

/// The size nearest to `(width, length)` that some bin covers, with the
/// bin that covers it. Nearness is the summed log ratio of both sides.
fn nearest_covered(bins: &[Bin], width: f64, length: f64) -> Option<(f64, f64, &Bin)> {
    let mut best: Option<(f64, f64, f64, &Bin)> = None;
    for bin in bins {
        let new_length = length.clamp(bin.lmin, bin.lmax);
        let new_width = width.clamp(bin.wmin, bin.wmax);
        let Some(cover) = bins.iter().find(|other| other.covers(new_width, new_length)) else { continue };
        let cost = (new_width / width).ln().abs() + (new_length / length).ln().abs();
        if best.as_ref().map_or(true, |(least, ..)| cost < *least) {
            best = Some((cost, new_width, new_length, cover));
        }
    }
    best.map(|(_, new_width, new_length, bin)| (new_width, new_length, bin))
}

/// Derive the low-flavour subcircuit of a kit cell: substitute each device
/// model, resize a device only where no bin of its new model covers it, and
/// rename the subcircuit. `limit` is the largest factor by which a side may
/// change.
pub fn derive(kit: &Subcircuit, low_name: &str, bins: &ModelBins, limit: f64) -> Result<(Subcircuit, Vec<Resize>)> {
    let fail = |message: String| Error::Input(format!("{low_name} (from {}): {message}", kit.name));
    let mut text = String::new();
    let mut resizes = Vec::new();
    let mut devices = 0;
    for line in kit.text.lines() {
        let words: Vec<&str> = line.split_whitespace().collect();
        let Some(first) = words.first() else {
            text.push('\n');
            continue;
        };
        let lower = first.to_ascii_lowercase();

        // rename the subcircuit and keep its ports
        if lower == ".subckt" {
            if words.get(1) != Some(&kit.name.as_str()) {
                return Err(fail(format!("the first line opens {:?}, not {}", words.get(1), kit.name)));
            }
            text.push_str(&format!(".subckt {low_name} {}\n", words[2..].join(" ")));
            continue;
        }
        if lower == ".ends" || lower.starts_with('*') {
            text.push_str(line);
            text.push('\n');
            continue;
        }
        if lower.starts_with('+') {
            return Err(fail(format!("continuation line {line:?} is not read")));
        }
        if !lower.starts_with('x') {
            return Err(fail(format!("line {line:?} is not a transistor")));
        }

        // substitute the model
        let instance = words[0];
        let position = words.iter().position(|word| word.contains('=')).unwrap_or(words.len());
        if position < 2 {
            return Err(fail(format!("instance {instance} names no model")));
        }
        let model = words[position - 1];
        let new_model = SUBSTITUTIONS
            .iter()
            .find(|(high, _)| *high == model)
            .map(|(_, low)| *low)
            .ok_or_else(|| fail(format!("instance {instance} uses {model}, which has no low-threshold substitute")))?;
        devices += 1;

        // read its size
        let mut width = None;
        let mut length = None;
        let mut fingers = 1.0;
        for word in &words[position..] {
            let (key, value) = word.split_once('=').ok_or_else(|| fail(format!("instance {instance}: unreadable parameter {word:?}")))?;
            let read = || number(value).ok_or_else(|| fail(format!("instance {instance}: unreadable {key} {value:?}")));
            match key.to_ascii_lowercase().as_str() {
                "w" => width = Some(read()?),
                "l" => length = Some(read()?),
                "nf" => fingers = read()?,
                _ => {}
            }
        }
        let (Some(width), Some(length)) = (width, length) else {
            return Err(fail(format!("instance {instance} has no w and l")));
        };

        // resize only where no bin covers the device
        let device_bins = bins.bins(new_model)?;
        let metres = |value: f64| value * bins.scale;
        let (mut new_width, mut new_length) = (width, length);
        if !device_bins.iter().any(|bin| bin.covers(metres(width) / fingers, metres(length))) {
            let (fitted_width, fitted_length, bin) = nearest_covered(device_bins, metres(width) / fingers, metres(length))
                .ok_or_else(|| fail(format!("instance {instance}: no bin of {new_model} covers any size")))?;
            let factor = |new: f64, old: f64| (new / old).max(old / new);
            let worst = factor(fitted_width, metres(width) / fingers).max(factor(fitted_length, metres(length)));
            if worst > limit {
                return Err(fail(format!(
                    "instance {instance} ({new_model}, W {} um, L {} um) fits no bin: the nearest, {}, needs a side changed {worst:.2} times, over the limit of {limit}",
                    microns(metres(width)),
                    microns(metres(length)),
                    bin.range()
                )));
            }
            new_width = fitted_width * fingers / bins.scale;
            new_length = fitted_length / bins.scale;
            resizes.push(Resize {
                cell: low_name.to_string(),
                instance: instance.to_string(),
                model: new_model.to_string(),
                old_width: round(metres(width) * 1e6),
                old_length: round(metres(length) * 1e6),
                new_width: round(metres(new_width) * 1e6),
                new_length: round(metres(new_length) * 1e6),
                bin: bin.clone(),
            });
        }

        // write the line back with the new model and size
        let mut out: Vec<String> = words[..position - 1].iter().map(|word| word.to_string()).collect();
        out.push(new_model.to_string());
        for word in &words[position..] {
            let (key, value) = word.split_once('=').expect("read above");
            let value = match key.to_ascii_lowercase().as_str() {
                "w" if new_width != width => netlist_size(new_width),
                "l" if new_length != length => netlist_size(new_length),
                _ => value.to_string(),
            };
            out.push(format!("{key}={value}"));
        }
        text.push_str(&out.join(" "));
        text.push('\n');
    }
    if devices == 0 {
        return Err(fail("the subcircuit has no device".into()));
    }
    Ok((Subcircuit { name: low_name.to_string(), ports: kit.ports.clone(), text }, resizes))
}

/// The resize record as CSV, sizes in microns, after a comment line that
/// names its generator.
pub fn resize_csv(resizes: &[Resize], generator: &str) -> String {
    let mut text = format!("# {generator}\ncell,instance,model,old_w_um,old_l_um,new_w_um,new_l_um,bin,bin_lmin_um,bin_lmax_um,bin_wmin_um,bin_wmax_um\n");
    for resize in resizes {
        text.push_str(&format!(
            "{},{},{},{},{},{},{},{},{},{},{},{}\n",
            resize.cell,
            resize.instance,
            resize.model,
            resize.old_width,
            resize.old_length,
            resize.new_width,
            resize.new_length,
            resize.bin.model,
            microns(resize.bin.lmin),
            microns(resize.bin.lmax),
            microns(resize.bin.wmin),
            microns(resize.bin.wmax)
        ));
    }
    text
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn names_map_both_ways() {
        let kit = vec!["sky130_fd_sc_hd__inv_1".to_string(), "sky130_fd_sc_hd__nand2_8".to_string()];
        assert_eq!(low_name(&kit[1]).unwrap(), "imdel_lvt__nand2_8");
        assert_eq!(kit_name("imdel_lvt__nand2_8", &kit).unwrap(), "sky130_fd_sc_hd__nand2_8");
        assert!(kit_name("imdel_lvt__nor2_1", &kit).is_err());
        assert!(kit_name("sky130_fd_sc_hd__inv_1", &kit).is_err());
        assert!(low_name("inv_1").is_err());
        assert_eq!(Flavour::of("imdel_lvt__inv_1"), Flavour::Low);
        assert_eq!(Flavour::of("sky130_fd_sc_hd__inv_1"), Flavour::High);
        assert_eq!(Flavour::Low.models(), ["sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8_lvt"]);
    }

    fn bins() -> ModelBins {
        let models = "\
.option scale=1.0u
.subckt sky130_fd_pr__nfet_01v8_lvt d g s b mult=1
.param l=1 w=1
Msky130_fd_pr__nfet_01v8_lvt d g s b nlow l = {l} w = {w}
.ends sky130_fd_pr__nfet_01v8_lvt
.model nlow.1 nmos
+ level = 54 lmin = 1.5E-7 lmax = 1.8E-7 wmin = 4.2E-7
+ wmax = 1E-6 version = 4.5
.model nlow.2 nmos
+ lmin = 1.8E-7 lmax = 5E-7 wmin = 4.2E-7 wmax = 1E-6
.subckt sky130_fd_pr__pfet_01v8_lvt d g s b mult=1
Msky130_fd_pr__pfet_01v8_lvt d g s b plow l = {l} w = {w}
.ends sky130_fd_pr__pfet_01v8_lvt
.model plow.1 pmos
+ lmin = 3.5E-7 lmax = 5E-7 wmin = 5.5E-7 wmax = 1E-6
.model plow.2 pmos
+ lmin = 3.5E-7 lmax = 5E-7 wmin = 1E-6 wmax = 3E-6
";
        ModelBins::parse(&[("models.spice".into(), models.into())], &Flavour::Low.models()).unwrap()
    }

    fn inverter(nfet: &str, pfet: &str) -> Subcircuit {
        let text = format!(
            ".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y\nX0 VGND A Y VNB sky130_fd_pr__nfet_01v8 {nfet}\nX1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt {pfet}\n.ends\n"
        );
        Subcircuit { name: "sky130_fd_sc_hd__inv_1".into(), ports: ["A", "VGND", "VNB", "VPB", "VPWR", "Y"].map(String::from).to_vec(), text }
    }

    #[test]
    fn numbers_read_with_suffixes() {
        assert_eq!(number("650000u"), Some(0.65));
        assert_eq!(number("1e+06u"), Some(1.0));
        assert_eq!(number("1.5E-7"), Some(1.5e-7));
        assert_eq!(number("2meg"), Some(2e6));
        assert_eq!(number("0.35"), Some(0.35));
        assert_eq!(number("abc"), None);
        assert_eq!(number("1x"), None);
        assert_eq!(netlist_size(0.35), "350000u");
    }

    #[test]
    fn bins_come_from_the_model_text() {
        let bins = bins();
        assert_eq!(bins.scale, 1e-6);
        assert_eq!(bins.bins("sky130_fd_pr__nfet_01v8_lvt").unwrap().len(), 2);
        assert_eq!(bins.bins("sky130_fd_pr__pfet_01v8_lvt").unwrap()[1].model, "plow.2");
        let missing = ModelBins::parse(&[("m".into(), ".option scale=1u\n".into())], &Flavour::Low.models()).unwrap_err().to_string();
        assert!(missing.contains("no subcircuit sky130_fd_pr__nfet_01v8_lvt"), "{missing}");
        let no_scale = ModelBins::parse(&[("m".into(), "* nothing\n".into())], &Flavour::Low.models()).unwrap_err().to_string();
        assert!(no_scale.contains("scale"), "{no_scale}");

        // a bin of a device's model with an unreadable or missing limit fails
        let text = "\
.option scale=1.0u
.subckt sky130_fd_pr__nfet_01v8_lvt d g s b
Mn d g s b nlow l = {l} w = {w}
.ends
.subckt sky130_fd_pr__pfet_01v8_lvt d g s b
Mp d g s b plow l = {l} w = {w}
.ends
.model nlow.1 nmos lmin = 1.5E-7 lmax = 1.8E-7 wmin = 4.2E-7 wmax = 1E-6
.model plow.1 pmos lmin = 3.5E-7 lmax = 5E-7 wmin = 5.5E-7 wmax = 1E-6
";
        assert!(ModelBins::parse(&[("m".into(), text.into())], &Flavour::Low.models()).is_ok());
        for broken in [text.replace("wmax = 1E-6\n.model plow", "wmax = {w}\n.model plow"), text.replace(" lmax = 5E-7", "")] {
            let error = ModelBins::parse(&[("m".into(), broken)], &Flavour::Low.models()).unwrap_err().to_string();
            assert!(error.contains("bin limits"), "{error}");
        }
    }

    #[test]
    fn a_device_inside_its_bins_keeps_its_size() {
        let (low, resizes) = derive(&inverter("w=650000u l=350000u", "w=1e+06u l=400000u"), "imdel_lvt__inv_1", &bins(), 3.0).unwrap();
        assert!(resizes.is_empty(), "{resizes:?}");
        assert!(low.text.starts_with(".subckt imdel_lvt__inv_1 A VGND VNB VPB VPWR Y\n"), "{}", low.text);
        assert!(low.text.contains("X0 VGND A Y VNB sky130_fd_pr__nfet_01v8_lvt w=650000u l=350000u\n"), "{}", low.text);
        assert!(low.text.contains("X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_lvt w=1e+06u l=400000u\n"), "{}", low.text);
        assert_eq!(low.ports, ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]);
    }

    #[test]
    fn a_device_just_outside_the_nearest_bin_goes_to_its_edge() {
        let (low, resizes) = derive(&inverter("w=650000u l=150000u", "w=1e+06u l=340000u"), "imdel_lvt__inv_1", &bins(), 3.0).unwrap();
        assert_eq!(resizes.len(), 1, "{resizes:?}");
        let resize = &resizes[0];
        assert_eq!((resize.instance.as_str(), resize.model.as_str()), ("X1", "sky130_fd_pr__pfet_01v8_lvt"));
        assert_eq!((resize.old_length, resize.new_length, resize.new_width), (0.34, 0.35, 1.0), "{resize:?}");
        assert_eq!(resize.bin.model, "plow.2");
        assert!(low.text.contains("X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_lvt w=1e+06u l=350000u\n"), "{}", low.text);
        let csv = resize_csv(&resizes, "generated by a test");
        assert!(csv.contains("imdel_lvt__inv_1,X1,sky130_fd_pr__pfet_01v8_lvt,1,0.34,1,0.35,plow.2,0.35,0.5,1,3\n"), "{csv}");
    }

    #[test]
    fn a_device_that_fits_no_bin_fails_by_name() {
        let error = derive(&inverter("w=650000u l=150000u", "w=1e+06u l=50000u"), "imdel_lvt__inv_1", &bins(), 3.0).unwrap_err().to_string();
        assert!(error.contains("imdel_lvt__inv_1") && error.contains("X1") && error.contains("limit"), "{error}");
        let error = derive(&inverter("w=100000u l=150000u", "w=1e+06u l=350000u"), "imdel_lvt__inv_1", &bins(), 3.0).unwrap_err().to_string();
        assert!(error.contains("X0") && error.contains("nlow.1"), "{error}");
    }

    #[test]
    fn an_unknown_model_fails() {
        let mut cell = inverter("w=650000u l=150000u", "w=1e+06u l=350000u");
        cell.text = cell.text.replace("sky130_fd_pr__pfet_01v8_hvt", "sky130_fd_pr__pfet_01v8");
        let error = derive(&cell, "imdel_lvt__inv_1", &bins(), 3.0).unwrap_err().to_string();
        assert!(error.contains("X1") && error.contains("sky130_fd_pr__pfet_01v8,") && error.contains("no low-threshold substitute"), "{error}");
        cell.text = cell.text.replace("X1 ", "R1 ");
        assert!(derive(&cell, "imdel_lvt__inv_1", &bins(), 3.0).unwrap_err().to_string().contains("not a transistor"));
    }
}
