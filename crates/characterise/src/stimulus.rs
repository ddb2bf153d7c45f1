// Driver stimulus: edge shapes and the shape file

use crate::flavour::Flavour;
use crate::kit::Thresholds;
use crate::{Error, Result};
use serde::Deserialize;
use std::collections::BTreeMap;
use std::path::Path;

/// Shares of the swing at which a shape gives its time.
pub const SHARES: [f64; 19] =
    [0.05, 0.10, 0.15, 0.20, 0.25, 0.30, 0.35, 0.40, 0.45, 0.50, 0.55, 0.60, 0.65, 0.70, 0.75, 0.80, 0.85, 0.90, 0.95];
pub const AT_20: usize = 3;
pub const AT_80: usize = 15;
pub const AT_95: usize = 18;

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

#[cfg(test)]
pub(crate) mod tests {
    use super::*;

    pub(crate) fn ramp_times() -> Vec<f64> {
        SHARES.iter().map(|share| (share - 0.2) / 0.6).collect()
    }

    pub(crate) fn with_tail(tail: f64) -> Shape {
        let mut times = ramp_times();
        // stretch the shares above 80 % so that 95 % sits `tail` after 80 %
        for (number, share) in SHARES.iter().enumerate().skip(AT_80 + 1) {
            times[number] = 1.0 + (share - 0.8) / 0.15 * tail;
        }
        Shape::new(times).unwrap()
    }

    pub(crate) fn pair(rise_tail: f64, fall_tail: f64) -> EdgeShapes {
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
    }}
