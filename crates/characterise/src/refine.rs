// Grid refinement at interval midpoints

use crate::config::{Corner, GridSettings};
use crate::deck::{Measured, Point, TableKind};
use crate::grid::{insert_midpoints, misses, Index};
use crate::run::{measure, Cell, Project};
use crate::Result;
use spice::Pool;
use std::collections::BTreeMap;

/// Where a probe lies: a grid point, the middle of a slew interval at a
/// grid load, of a load interval at a grid slew, or an interval centre.
#[derive(Debug, Clone, Copy, PartialEq)]
enum Place {
    Grid(usize, usize),
    SlewMiddle(usize, usize),
    LoadMiddle(usize, usize),
    Centre(usize, usize),
}

/// The outcome for one cell.
#[derive(Debug, Clone)]
pub struct Refined {
    pub index: Index,
    pub rounds: usize,
    pub misses: Vec<String>,
    pub worst_ratio: f64,
}

/// Marks from one pass: intervals to split, worst error over the bound.
#[derive(Debug, Default)]
struct Marks {
    slews: BTreeMap<usize, f64>,
    loads: BTreeMap<usize, f64>,
    misses: Vec<String>,
    worst_ratio: f64,
}

fn probes(index: &Index) -> Vec<(Place, f64, f64)> {
    let (slews, loads) = (&index.slews, &index.loads);
    let middle = |axis: &[f64], i: usize| 0.5 * (axis[i] + axis[i + 1]);
    let mut out = Vec::new();
    for i in 0..slews.len() {
        for j in 0..loads.len() {
            out.push((Place::Grid(i, j), slews[i], loads[j]));
            if i + 1 < slews.len() {
                out.push((Place::SlewMiddle(i, j), middle(slews, i), loads[j]));
            }
            if j + 1 < loads.len() {
                out.push((Place::LoadMiddle(i, j), slews[i], middle(loads, j)));
            }
            if i + 1 < slews.len() && j + 1 < loads.len() {
                out.push((Place::Centre(i, j), middle(slews, i), middle(loads, j)));
            }
        }
    }
    out
}

/// Compare every midpoint with interpolation of its grid neighbours.
fn judge(cell: &str, corner: &str, pin: &str, probes: &[(Place, f64, f64)], values: &[Measured], settings: &GridSettings, marks: &mut Marks) {
    let mut grid = BTreeMap::new();
    for ((place, _, _), value) in probes.iter().zip(values) {
        if let Place::Grid(i, j) = place {
            grid.insert((*i, *j), *value);
        }
    }
    let bound_ns = settings.bound_ps * 1e-3;
    for ((place, slew, load), value) in probes.iter().zip(values) {
        for kind in TableKind::ALL {
            let at = |i: usize, j: usize| grid[&(i, j)].get(kind);
            let interpolated = match *place {
                Place::Grid(..) => continue,
                Place::SlewMiddle(i, j) => 0.5 * (at(i, j) + at(i + 1, j)),
                Place::LoadMiddle(i, j) => 0.5 * (at(i, j) + at(i, j + 1)),
                Place::Centre(i, j) => 0.25 * (at(i, j) + at(i + 1, j) + at(i, j + 1) + at(i + 1, j + 1)),
            };
            let simulated = value.get(kind);
            let ratio = (interpolated - simulated).abs() / (simulated.abs() * settings.bound_pct / 100.0).max(bound_ns);
            marks.worst_ratio = marks.worst_ratio.max(ratio);
            if !misses(interpolated, simulated, settings.bound_pct, bound_ns) {
                continue;
            }
            marks.misses.push(format!(
                "{cell} {corner} {pin} {} at {slew:.6} ns, {load:.7} pF: {:.2} ps interpolated, {:.2} ps simulated",
                kind.liberty(),
                interpolated * 1e3,
                simulated * 1e3
            ));
            match *place {
                Place::SlewMiddle(i, _) => bump(&mut marks.slews, i, ratio),
                Place::LoadMiddle(_, j) => bump(&mut marks.loads, j, ratio),
                Place::Centre(i, j) => {
                    // a centre that misses with both of its edges fine needs both axes split
                    if !marks.slews.contains_key(&i) && !marks.loads.contains_key(&j) {
                        bump(&mut marks.slews, i, ratio);
                        bump(&mut marks.loads, j, ratio);
                    }
                }
                Place::Grid(..) => {}
            }
        }
    }
}

fn bump(marks: &mut BTreeMap<usize, f64>, key: usize, ratio: f64) {
    let entry = marks.entry(key).or_insert(0.0);
    *entry = entry.max(ratio);
}

/// Refine every cell's index at the given corners. Each round simulates all
/// probes, splits the intervals that miss, and stops when none does, after
/// `rounds` splits, or when an axis is full; a last pass lists what still misses.
pub fn refine(project: &Project, pool: &Pool, cells: &[Cell], corners: &[&Corner], settings: &GridSettings) -> Result<BTreeMap<String, Refined>> {
    let mut indices: BTreeMap<String, Index> = cells.iter().map(|cell| (cell.kit.name.clone(), cell.index.clone())).collect();
    let mut open: Vec<String> = indices.keys().cloned().collect();
    let mut results: BTreeMap<String, Refined> = BTreeMap::new();

    for round in 0..=settings.rounds {
        if open.is_empty() {
            break;
        }
        let marks = pass(project, pool, cells, corners, settings, &indices, &open, round)?;
        let mut still_open = Vec::new();
        for (name, marks) in marks {
            let index = &indices[&name];
            let splits = marks.slews.len() + marks.loads.len();
            let grown = Index {
                slews: insert_midpoints(&index.slews, &marks.slews, settings.max_points),
                loads: insert_midpoints(&index.loads, &marks.loads, settings.max_points),
            };
            let done = splits == 0 || round == settings.rounds || grown == *index;
            eprintln!(
                "grid {name}: pass {round}, {} misses, worst {:.2} of the bound, {}x{} points",
                marks.misses.len(),
                marks.worst_ratio,
                index.slews.len(),
                index.loads.len()
            );
            if done {
                results.insert(name.clone(), Refined { index: index.clone(), rounds: round, misses: marks.misses, worst_ratio: marks.worst_ratio });
            } else {
                indices.insert(name.clone(), grown);
                still_open.push(name);
            }
        }
        open = still_open;
    }
    Ok(results)
}

#[allow(clippy::too_many_arguments)]
fn pass(
    project: &Project,
    pool: &Pool,
    cells: &[Cell],
    corners: &[&Corner],
    settings: &GridSettings,
    indices: &BTreeMap<String, Index>,
    open: &[String],
    round: usize,
) -> Result<BTreeMap<String, Marks>> {
    let mut work = Vec::new();
    let mut plan = Vec::new();
    for cell in cells.iter().filter(|cell| open.contains(&cell.kit.name)) {
        let index = &indices[&cell.kit.name];
        let cell_probes = probes(index);
        for corner in corners {
            for pin in &cell.kit.inputs {
                let points: Vec<Point> = cell_probes.iter().map(|(_, slew, load)| Point::new(pin, *slew, *load)).collect();
                work.push((cell, *corner, format!("grid_{}_{}_{pin}_r{round}", cell.kit.name, corner.name), points));
                plan.push((cell.kit.name.clone(), corner.name.clone(), pin.clone(), work.len()));
            }
        }
    }
    let measured = measure(project, pool, &format!("grid pass {round}"), &work)?;

    let mut marks: BTreeMap<String, Marks> = BTreeMap::new();
    let mut start = 0;
    for (cell, corner, pin, end) in plan {
        let values: Vec<Measured> = measured[start..end].iter().flatten().copied().collect();
        start = end;
        let index = &indices[&cell];
        let cell_marks = marks.entry(cell.clone()).or_default();
        judge(&cell, &corner, &pin, &probes(index), &values, settings, cell_marks);
    }
    Ok(marks)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn settings() -> GridSettings {
        GridSettings { file: "g.toml".into(), rounds: 3, max_points: 15, bound_pct: 1.25, bound_ps: 0.5 }
    }

    fn measured(value: f64) -> Measured {
        Measured { cell_rise: value, cell_fall: value, rise_transition: value, fall_transition: value, capacitance: None, settled_capacitance: None, fall_step: 1e-3, rise_step: 1e-3 }
    }

    /// Values of f(slew, load) at every probe of a 3 by 3 grid.
    fn values_of(index: &Index, f: impl Fn(f64, f64) -> f64) -> (Vec<(Place, f64, f64)>, Vec<Measured>) {
        let probes = probes(index);
        let values = probes.iter().map(|(_, s, l)| measured(f(*s, *l))).collect();
        (probes, values)
    }

    #[test]
    fn bilinear_surface_needs_no_split() {
        let index = Index { slews: vec![0.01, 0.1, 1.0], loads: vec![0.001, 0.01, 0.1] };
        let (probes, values) = values_of(&index, |s, l| 0.02 + 0.3 * s + 4.0 * l + 2.0 * s * l);
        let mut marks = Marks::default();
        judge("c", "tt", "A", &probes, &values, &settings(), &mut marks);
        assert!(marks.misses.is_empty(), "{:?}", marks.misses);
        assert!(marks.worst_ratio < 1e-6);
    }

    #[test]
    fn curvature_in_slew_splits_the_slew_axis_only() {
        let index = Index { slews: vec![0.01, 0.1, 1.0], loads: vec![0.001, 0.01, 0.1] };
        let (probes, values) = values_of(&index, |s, l| 0.2 + 0.5 * s * s + 4.0 * l);
        let mut marks = Marks::default();
        judge("c", "tt", "A", &probes, &values, &settings(), &mut marks);
        assert!(marks.loads.is_empty());
        assert_eq!(marks.slews.keys().copied().collect::<Vec<_>>(), vec![1]);
    }

    #[test]
    fn curvature_in_load_splits_the_load_axis_only() {
        let index = Index { slews: vec![0.01, 0.1, 1.0], loads: vec![0.001, 0.01, 0.1] };
        let (probes, values) = values_of(&index, |s, l| 0.2 + 0.3 * s + 40.0 * l * l);
        let mut marks = Marks::default();
        judge("c", "tt", "A", &probes, &values, &settings(), &mut marks);
        assert!(marks.slews.is_empty());
        assert_eq!(marks.loads.keys().copied().collect::<Vec<_>>(), vec![1]);
    }

    #[test]
    fn interval_keeps_its_worst_miss_in_either_order() {
        let mut marks = BTreeMap::new();
        bump(&mut marks, 2, 1.5);
        bump(&mut marks, 2, 3.0);
        assert_eq!(marks[&2], 3.0);
        let mut marks = BTreeMap::new();
        bump(&mut marks, 2, 3.0);
        bump(&mut marks, 2, 1.5);
        assert_eq!(marks[&2], 3.0);
    }

    #[test]
    fn worst_ratio_is_the_largest_miss_in_either_order() {
        let index = Index { slews: vec![0.0, 1.0], loads: vec![0.0, 1.0] };
        let probes = probes(&index);
        let centre = probes.iter().position(|(place, _, _)| matches!(place, Place::Centre(..))).unwrap();
        let slew_middle = probes.iter().position(|(place, _, _)| matches!(place, Place::SlewMiddle(..))).unwrap();
        for (first, second) in [(0.003, 0.006), (0.006, 0.003)] {
            let mut values: Vec<Measured> = probes.iter().map(|_| measured(1.0)).collect();
            values[centre] = measured(1.0 + first);
            values[slew_middle] = measured(1.0 + second);
            let mut marks = Marks::default();
            judge("c", "tt", "A", &probes, &values, &settings(), &mut marks);
            // 0.6 % over a 1.25 % bound of about 1 ns
            let expected = 0.006 / ((1.006f64).max(1.003) * 0.0125);
            assert!((marks.worst_ratio - expected).abs() < 0.01, "{} against {expected}", marks.worst_ratio);
        }
    }

    #[test]
    fn probes_cover_every_midpoint_once() {
        let index = Index { slews: vec![0.0, 1.0, 2.0], loads: vec![0.0, 1.0] };
        let probes = probes(&index);
        assert_eq!(probes.len(), 6 + 2 * 2 + 3 + 2);
        assert!(probes.contains(&(Place::Centre(1, 0), 1.5, 0.5)));
    }
}
