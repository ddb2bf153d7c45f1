// Project set-up file

use crate::{Error, Result};
use serde::Deserialize;
use std::path::{Path, PathBuf};

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Config {
    pub kit: Kit,
    #[serde(rename = "corner")]
    pub corners: Vec<Corner>,
    pub cells: Cells,
    pub grid: GridSettings,
    pub step: StepSettings,
    pub waveform: WaveformSettings,
    pub seeds: Seeds,
    pub paths: Paths,
    pub paths_study: PathStudy,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Kit {
    pub liberty: String,
    pub spice: String,
    pub lef: String,
    pub models: String,
    pub section: String,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Corner {
    pub name: String,
    pub vdd: f64,
    pub temp: f64,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Cells {
    pub high: Vec<String>,
    /// kit cells whose low-threshold flavour is derived
    pub low: Vec<String>,
    /// largest factor by which a derived device's side may change to fit a bin
    pub resize_limit: f64,
}

impl Cells {
    /// Every cell name: the kit's cells, then the derived ones.
    pub fn names(&self) -> crate::Result<Vec<String>> {
        let mut names = self.high.clone();
        for kit in &self.low {
            names.push(crate::flavour::low_name(kit)?);
        }
        Ok(names)
    }
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct GridSettings {
    pub file: PathBuf,
    pub rounds: usize,
    pub max_points: usize,
    pub bound_pct: f64,
    pub bound_ps: f64,
}

/// Transient settings; see `reports/step_rule.md` for the study behind them.
#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct StepSettings {
    pub edge_divisions: f64,
    pub near_zero_share: f64,
    pub near_zero_floor_ps: f64,
    pub near_zero_divisions: f64,
    pub min_step_ps: f64,
    pub coarse_divisions: f64,
    pub lead_ps: f64,
    /// the fine pass's lead before its input edge, in its own largest steps
    pub fine_lead_steps: f64,
    /// where set, a fine edge restarts this many output edges (20 to 80 %
    /// times) before its output or input starts to move; characterisation
    /// leaves it unset, and `imdel cost --restart-margin` measures it
    #[serde(default)]
    pub restart_margin: Option<f64>,
    pub settle_ns: f64,
    pub settle_floor_ps: f64,
    pub settle_level_pct: f64,
    pub settle_margin: f64,
    pub reltol: f64,
}

impl StepSettings {
    /// Refuse settings that would give no step, no window or a settling
    /// level that the end-of-edge check could not confirm.
    pub fn check(&self) -> std::result::Result<(), String> {
        let positive = [
            ("edge_divisions", self.edge_divisions),
            ("near_zero_floor_ps", self.near_zero_floor_ps),
            ("near_zero_divisions", self.near_zero_divisions),
            ("min_step_ps", self.min_step_ps),
            ("coarse_divisions", self.coarse_divisions),
            ("lead_ps", self.lead_ps),
            ("fine_lead_steps", self.fine_lead_steps),
            ("settle_floor_ps", self.settle_floor_ps),
            ("settle_margin", self.settle_margin),
        ];
        for (name, value) in positive {
            if !(value > 0.0 && value.is_finite()) {
                return Err(format!("{name} must be above 0, not {value}"));
            }
        }
        if let Some(margin) = self.restart_margin {
            if !(margin > 0.0 && margin.is_finite()) {
                return Err(format!("restart_margin must be above 0, not {margin}"));
            }
        }
        if !(self.settle_ns >= 0.0 && self.settle_ns.is_finite()) {
            return Err(format!("settle_ns must not be negative, not {}", self.settle_ns));
        }
        if !(self.near_zero_share > 0.0 && self.near_zero_share <= 1.0) {
            return Err(format!("near_zero_share must lie in (0, 1], not {}", self.near_zero_share));
        }
        // the fine pass checks 2 % at its end, so the coarse level must lie inside it
        if !(self.settle_level_pct > 0.0 && self.settle_level_pct < 2.0) {
            return Err(format!("settle_level_pct must lie in (0, 2), not {}", self.settle_level_pct));
        }
        if !(self.reltol > 0.0 && self.reltol <= 1e-3) {
            return Err(format!("reltol must lie in (0, 1e-3], not {}", self.reltol));
        }
        Ok(())
    }
}

/// The driver-waveform study: drivers, receivers, loads and supplies.
#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct WaveformSettings {
    pub shapes: PathBuf,
    pub supplies: Vec<f64>,
    pub pre_drivers: Vec<String>,
    pub receivers: Vec<String>,
    pub loads_ff: Vec<f64>,
    pub input_slews_ps: Vec<f64>,
    pub receiver_load_ff: f64,
    pub step_ps: f64,
    pub window_ns: f64,
    pub tail_limit: f64,
}

impl WaveformSettings {
    pub fn check(&self) -> std::result::Result<(), String> {
        let lists = [("supplies", &self.supplies), ("loads_ff", &self.loads_ff), ("input_slews_ps", &self.input_slews_ps)];
        for (name, values) in lists {
            if values.is_empty() || values.iter().any(|value| !(*value > 0.0 && value.is_finite())) {
                return Err(format!("[waveform] {name} must be a list of values above 0"));
            }
        }
        if self.pre_drivers.is_empty() || self.receivers.is_empty() {
            return Err("[waveform] needs pre_drivers and receivers".into());
        }
        for (name, value) in [("receiver_load_ff", self.receiver_load_ff), ("step_ps", self.step_ps), ("window_ns", self.window_ns)] {
            if !(value > 0.0 && value.is_finite()) {
                return Err(format!("[waveform] {name} must be above 0, not {value}"));
            }
        }
        if !(self.tail_limit > 0.0 && self.tail_limit < 1.0) {
            return Err(format!("[waveform] tail_limit must lie in (0, 1), not {}", self.tail_limit));
        }
        Ok(())
    }
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Seeds {
    pub unseen: u64,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Paths {
    pub netlists: PathBuf,
    pub libraries: PathBuf,
    pub runs: PathBuf,
    pub cache: PathBuf,
}

/// Random paths of the no-noise study: counts, load range and the first
/// stage's slew.
#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct PathStudy {
    pub seed: u64,
    pub paths: usize,
    pub stages: usize,
    pub load_min_ff: f64,
    pub load_max_ff: f64,
    pub first_slew_ps: f64,
    pub max_step_ps: f64,
}

impl PathStudy {
    pub fn check(&self) -> std::result::Result<(), String> {
        if self.paths == 0 || self.stages == 0 {
            return Err("paths and stages must be at least 1".into());
        }
        if !(self.load_min_ff > 0.0 && self.load_min_ff < self.load_max_ff && self.load_max_ff.is_finite()) {
            return Err(format!("loads must rise from above 0 fF, not {} to {}", self.load_min_ff, self.load_max_ff));
        }
        if !(self.first_slew_ps > 0.0 && self.first_slew_ps.is_finite() && self.max_step_ps > 0.0 && self.max_step_ps.is_finite()) {
            return Err("first_slew_ps and max_step_ps must be above 0".into());
        }
        Ok(())
    }
}

impl Config {
    pub fn load(path: &Path) -> Result<Config> {
        let text = std::fs::read_to_string(path).map_err(|error| Error::file(path, error))?;
        Config::parse(&text, path)
    }

    pub fn parse(text: &str, path: &Path) -> Result<Config> {
        let config: Config = toml::from_str(text).map_err(|error| Error::file(path, error))?;
        if config.corners.is_empty() {
            return Err(Error::file(path, "no [[corner]]"));
        }
        if config.cells.high.is_empty() {
            return Err(Error::file(path, "no cells"));
        }
        if !(config.cells.resize_limit >= 1.0 && config.cells.resize_limit.is_finite()) {
            return Err(Error::file(path, format!("[cells] resize_limit must be at least 1, not {}", config.cells.resize_limit)));
        }
        for kit in &config.cells.low {
            if !config.cells.high.contains(kit) {
                return Err(Error::file(path, format!("[cells] low names {kit}, which is not in high")));
            }
        }
        config.step.check().map_err(|message| Error::file(path, format!("[step] {message}")))?;
        config.waveform.check().map_err(|message| Error::file(path, message))?;
        config.paths_study.check().map_err(|message| Error::file(path, format!("[paths_study] {message}")))?;
        Ok(config)
    }

    pub fn corner(&self, name: &str) -> Result<&Corner> {
        self.corners
            .iter()
            .find(|corner| corner.name == name)
            .ok_or_else(|| Error::Input(format!("corner {name} is not in imdel.toml")))
    }
}

/// Expand `$NAME` and `${NAME}` from the environment. An unset variable is
/// an error, so that a missing kit is named rather than read as a bad path.
pub fn expand(text: &str) -> Result<PathBuf> {
    let mut out = String::new();
    let mut rest = text;
    while let Some(start) = rest.find('$') {
        out.push_str(&rest[..start]);
        let after = &rest[start + 1..];
        let (name, tail) = if let Some(inner) = after.strip_prefix('{') {
            let end = inner.find('}').ok_or_else(|| Error::Input(format!("unclosed ${{ in {text}")))?;
            (&inner[..end], &inner[end + 1..])
        } else {
            let end = after.find(|c: char| !(c.is_ascii_alphanumeric() || c == '_')).unwrap_or(after.len());
            (&after[..end], &after[end..])
        };
        let value = std::env::var(name).map_err(|_| Error::Input(format!("${name} is not set (needed by {text})")))?;
        out.push_str(&value);
        rest = tail;
    }
    out.push_str(rest);
    Ok(PathBuf::from(out))
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn expands_and_refuses_unset() {
        std::env::set_var("IMDEL_TEST_ROOT", "/kit");
        assert_eq!(expand("$IMDEL_TEST_ROOT/a").unwrap(), PathBuf::from("/kit/a"));
        assert_eq!(expand("${IMDEL_TEST_ROOT}x/b").unwrap(), PathBuf::from("/kitx/b"));
        assert!(expand("$IMDEL_TEST_UNSET_NAME/a").is_err());
    }

    #[test]
    fn project_file_reads() {
        let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("../../imdel.toml");
        let config = Config::load(&path).unwrap();
        assert!(config.corner("tt_025C_1v80").is_ok());
        assert!(config.corner("nokit_1v80").is_err());
    }

    #[test]
    fn step_settings_just_past_each_limit_fail() {
        let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("../../imdel.toml");
        let text = std::fs::read_to_string(&path).unwrap();
        let with = |key: &str, value: &str| {
            let line = text.lines().find(|line| line.starts_with(&format!("{key} ="))).unwrap_or_else(|| panic!("no {key} line"));
            Config::parse(&text.replace(line, &format!("{key} = {value}")), &path)
        };
        assert!(with("edge_divisions", "0").is_err());
        assert!(with("edge_divisions", "0.001").is_ok());
        assert!(with("min_step_ps", "-0.1").is_err());
        assert!(with("near_zero_share", "1.0").is_ok());
        assert!(with("near_zero_share", "1.001").is_err());
        assert!(with("settle_level_pct", "1.99").is_ok());
        assert!(with("settle_level_pct", "2.0").is_err());
        assert!(with("settle_ns", "0").is_ok());
        assert!(with("settle_ns", "-0.001").is_err());
        assert!(with("reltol", "1e-3").is_ok());
        assert!(with("reltol", "1.1e-3").is_err());
        assert!(with("reltol", "0").is_err());
        assert!(with("resize_limit", "1.0").is_ok());
        assert!(with("resize_limit", "0.999").is_err());
        assert!(with("tail_limit", "0.999").is_ok());
        assert!(with("tail_limit", "1.0").is_err());
        assert!(with("window_ns", "0").is_err());
        assert!(with("loads_ff", "[1, 0]").is_err());
        assert!(with("loads_ff", "[]").is_err());
    }

    #[test]
    fn unknown_key_fails() {
        let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("../../imdel.toml");
        let text = std::fs::read_to_string(&path).unwrap().replace("[seeds]", "[seeds]\nbogus = 1");
        assert!(Config::parse(&text, &path).is_err());
    }
}
