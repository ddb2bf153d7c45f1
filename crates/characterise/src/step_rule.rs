// Step-rule study and per-point cost

use crate::config::Corner;
use crate::deck::{Measured, Point, TableKind};
use crate::run::{measure, Cell, Project};
use crate::{Error, Result};
use spice::Pool;

/// The reference time step of the study, in ns.
pub const REFERENCE_STEP: f64 = 0.25e-3;

/// The largest change the rule may make against the reference, in percent.
pub const STEP_BOUND_PCT: f64 = 0.2;

/// One compared value of the study.
#[derive(Debug, Clone)]
pub struct StudyRow {
    pub pin: String,
    pub slew: f64,
    pub load: f64,
    pub kind: TableKind,
    pub reference: f64,
    pub rule: f64,
    pub rule_step: f64,
}

impl StudyRow {
    pub fn change_pct(&self) -> f64 {
        100.0 * (self.rule - self.reference).abs() / self.reference.abs()
    }
}

/// The study's points: every slew of the cell's index, the fastest and
/// slowest among them, at its smallest, middle and largest loads, on every arc.
pub fn study_points(cell: &Cell) -> Vec<Point> {
    let slews = cell.index.slews.clone();
    let loads = [cell.index.loads[0], crate::grid::middle(&cell.index.loads), *cell.index.loads.last().expect("index has points")];
    let mut points = Vec::new();
    for pin in &cell.kit.inputs {
        for slew in slews.iter().copied() {
            for load in loads {
                points.push(Point::new(pin, slew, load));
            }
        }
    }
    points
}

/// Run the study points with the rule's step and with the reference step.
pub fn study(project: &Project, pool: &Pool, cell: &Cell, corner: &Corner) -> Result<Vec<StudyRow>> {
    let rule_points = study_points(cell);
    let reference_points: Vec<Point> =
        rule_points.iter().cloned().map(|point| Point { max_step: Some(REFERENCE_STEP), ..point }).collect();

    // one deck a point, so the reference runs spread over the workers
    let mut work = Vec::new();
    for (index, point) in rule_points.iter().chain(&reference_points).enumerate() {
        work.push((cell, corner, format!("step_rule_{}_{index}", cell.kit.name), vec![point.clone()]));
    }
    let measured: Vec<Measured> = measure(project, pool, "step rule", &work)?.into_iter().flatten().collect();
    let (rule, reference) = measured.split_at(rule_points.len());

    let setup = project.setup(cell, corner)?;
    let mut rows = Vec::new();
    for ((point, rule), reference) in rule_points.iter().zip(rule).zip(reference) {
        for kind in TableKind::ALL {
            rows.push(StudyRow {
                pin: point.pin.clone(),
                slew: point.slew,
                load: point.load,
                kind,
                reference: reference.get(kind),
                rule: rule.get(kind),
                rule_step: setup.timing(point).max_step,
            });
        }
    }
    Ok(rows)
}

/// The row whose value the rule moves most.
pub fn worst(rows: &[StudyRow]) -> Result<&StudyRow> {
    rows.iter()
        .max_by(|a, b| a.change_pct().total_cmp(&b.change_pct()))
        .ok_or_else(|| Error::Measure("the step study has no rows".into()))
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
        StudyRow { pin: "A".into(), slew: 0.01, load: 0.001, kind: TableKind::CellFall, reference, rule, rule_step: 1e-3 }
    }

    #[test]
    fn worst_picks_the_largest_change_in_either_order() {
        let rows = [row(0.1, 0.1001), row(0.2, 0.2008)];
        assert!((worst(&rows).unwrap().change_pct() - 0.4).abs() < 1e-9);
        let rows = [row(0.2, 0.2008), row(0.1, 0.1001)];
        assert!((worst(&rows).unwrap().change_pct() - 0.4).abs() < 1e-9);
        assert!(worst(&[]).is_err());
    }

    #[test]
    fn change_counts_both_signs() {
        assert!((row(-0.05, -0.0501).change_pct() - 0.2).abs() < 1e-9);
        assert!((row(0.05, 0.0499).change_pct() - 0.2).abs() < 1e-9);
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
