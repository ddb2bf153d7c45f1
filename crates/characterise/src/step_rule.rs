// Step-rule study and per-point cost

use crate::config::Corner;
use crate::deck::{Coarse, Point, TableKind};
use crate::run::{measure, measure_coarse, Cell, Project, Work};
use crate::{Error, Result};
use spice::Pool;

/// The reference's largest time step, in ns, finer than the rule's smallest.
pub const REFERENCE_STEP: f64 = 0.05e-3;

/// The largest change the rule may make against the reference: this share
/// of the value, in percent, or this many ps, whichever is larger.
pub const STEP_BOUND_PCT: f64 = 0.2;
pub const STEP_BOUND_PS: f64 = 0.004;

/// One compared value of the study.
#[derive(Debug, Clone)]
pub struct StudyRow {
    pub cell: String,
    pub pin: String,
    pub slew: f64,
    pub load: f64,
    pub near_zero: bool,
    pub kind: TableKind,
    pub reference: f64,
    pub rule: f64,
    pub rule_step: f64,
}

impl StudyRow {
    pub fn change_ps(&self) -> f64 {
        1e3 * (self.rule - self.reference).abs()
    }

    pub fn change_pct(&self) -> f64 {
        100.0 * (self.rule - self.reference).abs() / self.reference.abs()
    }

    /// The allowed change in ps: the percentage of the reference or the
    /// absolute bound, whichever is larger.
    pub fn allowed_ps(&self) -> f64 {
        allowed_ps(self.reference)
    }

    /// The change as a share of what is allowed; over 1 misses.
    pub fn ratio(&self) -> f64 {
        bound_share(self.rule, self.reference)
    }
}

/// The change the study allows against a reference value in ns, in ps.
pub fn allowed_ps(reference: f64) -> f64 {
    (STEP_BOUND_PCT / 100.0 * reference.abs() * 1e3).max(STEP_BOUND_PS)
}

/// A value's change against a reference, both in ns, as a share of what
/// the study allows; over 1 misses.
pub fn bound_share(value: f64, reference: f64) -> f64 {
    1e3 * (value - reference).abs() / allowed_ps(reference)
}

/// The corners and middle of a cell's index, on every arc: the fastest,
/// middle and slowest slews at the smallest, middle and largest loads.
pub fn study_points(cell: &Cell) -> Vec<Point> {
    let pick = |axis: &[f64]| vec![axis[0], crate::grid::middle(axis), *axis.last().expect("index has points")];
    let mut points = Vec::new();
    for pin in &cell.kit.inputs {
        for slew in pick(&cell.index.slews) {
            for load in pick(&cell.index.loads) {
                points.push(Point::new(pin, slew, load));
            }
        }
    }
    points
}

/// Candidates for the near-zero-delay point: the slowest slew of the index
/// on the first arc, at each of the three smallest loads and the midpoints
/// between them.
pub fn near_zero_candidates(cell: &Cell) -> Vec<Point> {
    let pin = &cell.kit.inputs[0];
    let slew = *cell.index.slews.last().expect("index has points");
    let loads = &cell.index.loads[..cell.index.loads.len().min(3)];
    let mut candidates = Vec::new();
    for (index, load) in loads.iter().enumerate() {
        candidates.push(Point::new(pin, slew, *load));
        if let Some(next) = loads.get(index + 1) {
            candidates.push(Point::new(pin, slew, 0.5 * (load + next)));
        }
    }
    candidates
}

/// The candidate whose delay, on either edge, lies nearest zero as a share
/// of its output edge.
pub fn nearest_zero(candidates: &[Point], coarse: &[[Coarse; 2]]) -> Result<Point> {
    let share = |values: &[Coarse; 2]| values.iter().map(|value| value.delay.abs() / value.edge).fold(f64::INFINITY, f64::min);
    candidates
        .iter()
        .zip(coarse)
        .min_by(|a, b| share(a.1).total_cmp(&share(b.1)))
        .map(|(point, _)| point.clone())
        .ok_or_else(|| Error::Measure("no candidate for the near-zero-delay point".into()))
}

/// Run the study on some cells: find each one's near-zero-delay point, then
/// run every study point with the rule's step and with the reference step.
pub fn study(project: &Project, pool: &Pool, cells: &[Cell], corner: &Corner) -> Result<Vec<StudyRow>> {
    // the near-zero-delay point of each cell, from the coarse pass
    let candidates: Vec<Vec<Point>> = cells.iter().map(near_zero_candidates).collect();
    let work: Vec<Work> = cells
        .iter()
        .zip(&candidates)
        .map(|(cell, points)| (cell, corner, format!("step_rule_zero_{}", cell.kit.name), points.clone()))
        .collect();
    let coarse = measure_coarse(project, pool, "step rule, near-zero search", &work)?;

    let mut work: Vec<Work> = Vec::new();
    for ((cell, points), coarse) in cells.iter().zip(&candidates).zip(&coarse) {
        let mut rule_points = study_points(cell);
        rule_points.push(nearest_zero(points, coarse)?);
        let reference_points: Vec<Point> =
            rule_points.iter().cloned().map(|point| Point { max_step: Some(REFERENCE_STEP), ..point }).collect();
        work.push((cell, corner, format!("step_rule_{}", cell.kit.name), rule_points));
        work.push((cell, corner, format!("step_rule_reference_{}", cell.kit.name), reference_points));
    }
    let measured = measure(project, pool, "step rule", &work)?;

    // the last point of each cell is its near-zero-delay point
    let mut rows = Vec::new();
    for (items, values) in work.chunks(2).zip(measured.chunks(2)) {
        let (cell, _, _, points) = &items[0];
        for (index, ((point, rule), reference)) in points.iter().zip(&values[0]).zip(&values[1]).enumerate() {
            for kind in TableKind::ALL {
                rows.push(StudyRow {
                    cell: cell.kit.name.clone(),
                    pin: point.pin.clone(),
                    slew: point.slew,
                    load: point.load,
                    near_zero: index + 1 == points.len(),
                    kind,
                    reference: reference.get(kind),
                    rule: rule.get(kind),
                    rule_step: rule.step(kind),
                });
            }
        }
    }
    Ok(rows)
}

/// The row whose value the rule moves most against what is allowed.
pub fn worst(rows: &[StudyRow]) -> Result<&StudyRow> {
    rows.iter().max_by(|a, b| a.ratio().total_cmp(&b.ratio())).ok_or_else(|| Error::Measure("the step study has no rows".into()))
}

/// CPU seconds that this process's finished children have used, from
/// /proc, so that a serial run's deck cost can be taken as a difference.
pub fn children_cpu_seconds() -> Result<f64> {
    let path = std::path::Path::new("/proc/self/stat");
    let text = std::fs::read_to_string(path).map_err(|error| Error::file(path, error))?;
    // the command name may hold spaces, so count fields after its closing parenthesis
    let after = text.rsplit_once(')').map(|(_, rest)| rest).ok_or_else(|| Error::file(path, "unreadable"))?;
    let fields: Vec<&str> = after.split_whitespace().collect();
    let ticks = |index: usize| -> Result<f64> {
        fields.get(index).and_then(|f| f.parse::<f64>().ok()).ok_or_else(|| Error::file(path, "unreadable child times"))
    };
    // cutime and cstime are fields 16 and 17 of the whole line, 14 and 15 here
    Ok((ticks(13)? + ticks(14)?) / clock_ticks())
}

fn clock_ticks() -> f64 {
    std::process::Command::new("getconf")
        .arg("CLK_TCK")
        .output()
        .ok()
        .and_then(|out| String::from_utf8_lossy(&out.stdout).trim().parse().ok())
        .unwrap_or(100.0)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn row(reference: f64, rule: f64) -> StudyRow {
        StudyRow {
            cell: "nokit__inv_1".into(),
            pin: "A".into(),
            slew: 0.01,
            load: 0.001,
            near_zero: false,
            kind: TableKind::CellFall,
            reference,
            rule,
            rule_step: 1e-3,
        }
    }

    #[test]
    fn worst_picks_the_largest_share_of_the_bound_in_either_order() {
        // 0.4 % of 200 ps against 0.1 % of 100 ps
        let rows = [row(0.1, 0.1001), row(0.2, 0.2008)];
        assert!((worst(&rows).unwrap().change_pct() - 0.4).abs() < 1e-9);
        let rows = [row(0.2, 0.2008), row(0.1, 0.1001)];
        assert!((worst(&rows).unwrap().change_pct() - 0.4).abs() < 1e-9);
        // a small value is judged by the absolute bound, not its percentage
        let rows = [row(0.001, 0.001003), row(0.1, 0.10018)];
        assert!((worst(&rows).unwrap().reference - 0.1).abs() < 1e-12);
        let rows = [row(0.1, 0.10018), row(0.001, 0.001003)];
        assert!((worst(&rows).unwrap().reference - 0.1).abs() < 1e-12);
        assert!(worst(&[]).is_err());
    }

    #[test]
    fn bound_is_the_larger_of_the_share_and_the_picoseconds() {
        // 0.2 % of 10 ps is 0.02 ps; 0.004 ps rules below 2 ps
        assert!(row(0.010, 0.010 + 0.0199e-3).ratio() < 1.0);
        assert!(row(0.010, 0.010 + 0.0201e-3).ratio() > 1.0);
        assert!(row(0.001, 0.001 + 0.0039e-3).ratio() < 1.0);
        assert!(row(0.001, 0.001 - 0.0041e-3).ratio() > 1.0);
        assert!(row(-0.001, -0.001 + 0.0039e-3).ratio() < 1.0);
        assert!(row(-0.05, -0.05 - 0.101e-3).ratio() > 1.0);
    }

    #[test]
    fn nearest_zero_takes_the_smallest_share_of_the_edge_in_either_order() {
        let coarse = |delay: f64, edge: f64| Coarse { delay, edge, settle: 1.0, leave: 0.5 };
        let points = [Point::new("A", 1.5, 0.0005), Point::new("A", 1.5, 0.001)];
        let far = [coarse(0.05, 0.1), coarse(0.2, 0.3)];
        let near = [coarse(0.08, 0.2), coarse(-0.004, 0.1)];
        assert_eq!(nearest_zero(&points, &[far, near]).unwrap().load, 0.001);
        let swapped = [points[1].clone(), points[0].clone()];
        assert_eq!(nearest_zero(&swapped, &[near, far]).unwrap().load, 0.001);
        assert!(nearest_zero(&[], &[]).is_err());
    }

    #[test]
    fn child_time_agrees_with_gnu_time() {
        // burn about a second of CPU in a child that GNU time also measures
        let before = children_cpu_seconds().unwrap();
        let output = std::process::Command::new("/usr/bin/time")
            .args(["-f", "%U %S", "python3", "-c", "sum(i * i for i in range(12_000_000))"])
            .output()
            .expect("/usr/bin/time and python3 must be installed");
        let after = children_cpu_seconds().unwrap();
        assert!(output.status.success());
        let text = String::from_utf8_lossy(&output.stderr);
        let reported: f64 = text.lines().last().unwrap().split_whitespace().map(|word| word.parse::<f64>().unwrap()).sum();
        let measured = after - before;
        eprintln!("GNU time {reported:.2} s, /proc {measured:.2} s");
        assert!(reported > 0.3, "the child ran too briefly to compare: {reported} s");
        assert!((measured - reported).abs() <= 0.2 * reported + 0.05, "{measured} s against {reported} s");
    }
}
