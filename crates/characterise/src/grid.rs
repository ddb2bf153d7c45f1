// Index grids and their refinement

use crate::{Error, Result};
use std::collections::BTreeMap;
use std::path::Path;

/// One cell's index: input slews (ns) and output loads (pF).
#[derive(Debug, Clone, PartialEq)]
pub struct Index {
    pub slews: Vec<f64>,
    pub loads: Vec<f64>,
}

/// Read `grids/hd.toml`: a table a cell, with `slews` and `loads`.
pub fn read_grids(path: &Path) -> Result<BTreeMap<String, Index>> {
    let text = std::fs::read_to_string(path).map_err(|error| Error::file(path, error))?;
    let table: toml::Table = text.parse().map_err(|error| Error::file(path, error))?;
    let mut grids = BTreeMap::new();
    for (cell, value) in table {
        let entry = value.as_table().ok_or_else(|| Error::file(path, format!("{cell} is not a table")))?;
        let list = |key: &str| -> Result<Vec<f64>> {
            let values = entry
                .get(key)
                .and_then(|v| v.as_array())
                .ok_or_else(|| Error::file(path, format!("{cell} has no {key} list")))?;
            let numbers: Option<Vec<f64>> = values.iter().map(|v| v.as_float().or(v.as_integer().map(|i| i as f64))).collect();
            let numbers = numbers.ok_or_else(|| Error::file(path, format!("{cell}.{key} holds a value that is not a number")))?;
            if numbers.len() < 2 || numbers.windows(2).any(|pair| pair[1] <= pair[0]) {
                return Err(Error::file(path, format!("{cell}.{key} must rise through two or more points")));
            }
            Ok(numbers)
        };
        let index = Index { slews: list("slews")?, loads: list("loads")? };
        if let Some(key) = entry.keys().find(|key| !matches!(key.as_str(), "slews" | "loads" | "rounds" | "misses")) {
            return Err(Error::file(path, format!("{cell} has an unknown key {key}")));
        }
        grids.insert(cell, index);
    }
    Ok(grids)
}

/// Index of the middle point, for the pin-capacitance point.
pub fn middle(values: &[f64]) -> f64 {
    values[values.len() / 2]
}

/// Whether an interpolated value misses the simulated one by more than
/// the bound (a share of the value, or an absolute time, whichever is larger).
pub fn misses(interpolated: f64, simulated: f64, bound_pct: f64, bound_ns: f64) -> bool {
    (interpolated - simulated).abs() > (simulated.abs() * bound_pct / 100.0).max(bound_ns)
}

/// Add the midpoints of the marked intervals to an axis, worst first,
/// until it holds `limit` points.
pub fn insert_midpoints(axis: &[f64], marked: &BTreeMap<usize, f64>, limit: usize) -> Vec<f64> {
    let mut order: Vec<(usize, f64)> = marked.iter().map(|(interval, error)| (*interval, *error)).collect();
    order.sort_by(|a, b| b.1.total_cmp(&a.1).then(a.0.cmp(&b.0)));
    let room = limit.saturating_sub(axis.len());
    let mut out = axis.to_vec();
    for (interval, _) in order.into_iter().take(room) {
        out.push(0.5 * (axis[interval] + axis[interval + 1]));
    }
    out.sort_by(f64::total_cmp);
    out
}

/// Write the grids file, generated, with its generator named first.
pub fn write_grids(path: &Path, header: &str, grids: &BTreeMap<String, (Index, usize, Vec<String>)>) -> Result<()> {
    let mut text = String::from(header);
    for (cell, (index, rounds, misses)) in grids {
        text.push_str(&format!("\n[\"{cell}\"]\n"));
        text.push_str(&format!("rounds = {rounds}\n"));
        text.push_str(&format!("slews = [{}]\n", list(&index.slews)));
        text.push_str(&format!("loads = [{}]\n", list(&index.loads)));
        let quoted: Vec<String> = misses.iter().map(|miss| format!("{miss:?}")).collect();
        text.push_str(&format!("misses = [{}]\n", quoted.join(", ")));
    }
    std::fs::write(path, text).map_err(|error| Error::file(path, error))
}

fn list(values: &[f64]) -> String {
    values.iter().map(|v| format!("{v:.10e}")).collect::<Vec<_>>().join(", ")
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn miss_bound_takes_the_larger_share() {
        // 1.25 % of 100 ps is 1.25 ps, above the 0.5 ps floor
        assert!(!misses(0.10124, 0.100, 1.25, 0.0005));
        assert!(misses(0.10126, 0.100, 1.25, 0.0005));
        // at 10 ps the 0.5 ps floor rules
        assert!(!misses(0.01049, 0.010, 1.25, 0.0005));
        assert!(misses(0.01051, 0.010, 1.25, 0.0005));
        assert!(misses(0.00949, 0.010, 1.25, 0.0005));
    }

    #[test]
    fn midpoints_go_worst_first_up_to_the_limit() {
        let axis = [0.0, 1.0, 2.0, 4.0];
        let marked: BTreeMap<usize, f64> = [(0, 0.1), (2, 0.3), (1, 0.2)].into();
        assert_eq!(insert_midpoints(&axis, &marked, 5), vec![0.0, 1.0, 2.0, 3.0, 4.0]);
        assert_eq!(insert_midpoints(&axis, &marked, 6), vec![0.0, 1.0, 1.5, 2.0, 3.0, 4.0]);
        let reversed: BTreeMap<usize, f64> = [(0, 0.3), (2, 0.1), (1, 0.2)].into();
        assert_eq!(insert_midpoints(&axis, &reversed, 5), vec![0.0, 0.5, 1.0, 2.0, 4.0]);
        assert_eq!(insert_midpoints(&axis, &marked, 4), axis.to_vec());
    }

    #[test]
    fn garbled_grid_file_fails() {
        let folder = std::env::temp_dir().join(format!("imdel-grid-{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        let path = folder.join("g.toml");
        std::fs::write(&path, "[\"c\"]\nslews = [0.01, 0.02]\nloads = [0.001, 0.0005]\n").unwrap();
        assert!(read_grids(&path).is_err());
        std::fs::write(&path, "[\"c\"]\nslews = [0.01, \"x\"]\nloads = [0.001, 0.002]\n").unwrap();
        assert!(read_grids(&path).is_err());
        std::fs::write(&path, "[\"c\"]\nslews = [0.01, 0.02]\n").unwrap();
        assert!(read_grids(&path).is_err());
        std::fs::write(&path, "# generated\n[\"c\"]\nslews = [0.01, 0.02]\nloads = [0.001, 0.002]\nmisses = []\n").unwrap();
        assert_eq!(read_grids(&path).unwrap()["c"].loads, vec![0.001, 0.002]);
        std::fs::remove_dir_all(&folder).unwrap();
    }
}
