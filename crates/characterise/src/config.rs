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
    pub seeds: Seeds,
    pub paths: Paths,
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
    pub settle_ns: f64,
    pub settle_floor_ps: f64,
    pub settle_level_pct: f64,
    pub settle_margin: f64,
    pub reltol: f64,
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
    fn unknown_key_fails() {
        let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("../../imdel.toml");
        let text = std::fs::read_to_string(&path).unwrap().replace("[seeds]", "[seeds]\nbogus = 1");
        assert!(Config::parse(&text, &path).is_err());
    }
}
