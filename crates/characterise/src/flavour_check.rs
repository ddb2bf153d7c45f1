// Flavour check

use crate::flavour::{self, Flavour};
use crate::grid;
use liberty::{Group, Table, Value};
use std::path::{Path, PathBuf};

/// The smallest speed-up, in percent, that a low cell must show over its
/// kit cell where drive decides the delay.
pub const SPEED_UP_LIMIT_PCT: f64 = 5.0;

/// Words of every speed-up failure.
pub const SHORT_WORDS: &str = "less than 5 % faster than the high flavour";

/// The delay tables compared, one an output edge.
pub const EDGES: [&str; 2] = ["cell_rise", "cell_fall"];

/// One point read from both cells' tables, delays in ns.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Point {
    pub slew: f64,
    pub load: f64,
    pub low: f64,
    pub high: f64,
}

impl Point {
    /// `1 - low / high`, defined only where the high delay is positive.
    pub fn speed_up(&self) -> Option<f64> {
        (self.high > 0.0).then(|| 1.0 - self.low / self.high)
    }

    pub fn slower(&self) -> bool {
        self.low > self.high
    }

    fn place(&self) -> String {
        format!("{:.4} ns and {:.5} pF", self.slew, self.load)
    }
}

/// One arc and edge of a low cell against its kit cell.
#[derive(Debug, Clone)]
pub struct Comparison {
    pub low_cell: String,
    pub high_cell: String,
    pub pin: String,
    pub table: &'static str,
    /// fastest slew, loads from the middle index up
    pub gated: Vec<Point>,
    /// every point of the kit cell's grid inside the low cell's table
    pub full: Vec<Point>,
}

impl Comparison {
    fn label(&self) -> String {
        format!("{} {} {}", self.low_cell, self.pin, self.table)
    }

    /// The pending-list key that would list this arc's speed-up miss.
    pub fn key(&self) -> String {
        format!("{LISTED_PREFIX}{}/{}/{}", self.low_cell, self.pin, self.table)
    }

    /// The gated point with the smallest speed-up.
    pub fn worst(&self) -> Option<&Point> {
        smallest(&self.gated)
    }
}

/// The gated point with the smallest speed-up over all comparisons.
pub fn worst(comparisons: &[Comparison]) -> Option<(&Comparison, &Point)> {
    let mut found: Option<(&Comparison, &Point)> = None;
    for comparison in comparisons {
        if let Some(point) = comparison.worst() {
            if found.map_or(true, |(_, best)| point.speed_up() < best.speed_up()) {
                found = Some((comparison, point));
            }
        }
    }
    found
}

fn smallest(points: &[Point]) -> Option<&Point> {
    let mut found: Option<(&Point, f64)> = None;
    for point in points {
        if let Some(speed_up) = point.speed_up() {
            if found.map_or(true, |(_, least)| speed_up < least) {
                found = Some((point, speed_up));
            }
        }
    }
    found.map(|(point, _)| point)
}

/// One netlist that was read, with its device count.
#[derive(Debug, Clone)]
pub struct Netlist {
    pub cell: String,
    pub file: PathBuf,
    pub devices: usize,
}

/// Everything one run found. `netlists` holds the netlists that could be
/// read.
#[derive(Debug, Clone)]
pub struct Check {
    pub library: PathBuf,
    pub netlist_folder: PathBuf,
    pub netlists: Vec<Netlist>,
    pub comparisons: Vec<Comparison>,
    pub failures: Vec<String>,
    /// speed-up misses that `signoff/pending` lists, with their figures
    pub listed: Vec<String>,
}

impl Check {
    pub fn passed(&self) -> bool {
        self.failures.is_empty()
    }
}

/// Check the netlists of `cells` in `netlists` and compare each low cell of
/// `cells` with its kit cell in `library`. `kit_cells` are the kit cells
/// whose low flavour is derived. Both parts always run to the end.
pub fn check(library: &Path, netlists: &Path, cells: &[String], kit_cells: &[String]) -> Check {
    let mut failures = Vec::new();

    // read every netlist
    let mut read = Vec::new();
    for cell in cells {
        let file = netlists.join(format!("{cell}.sp"));
        let (devices, found) = check_netlist(&file, cell);
        failures.extend(found);
        if let Some(devices) = devices {
            read.push(Netlist { cell: cell.clone(), file, devices });
        }
    }

    // compare the low cells with their kit cells
    let mut comparisons = Vec::new();
    let low_cells: Vec<&String> = cells.iter().filter(|cell| Flavour::of(cell) == Flavour::Low).collect();
    if low_cells.is_empty() {
        failures.push("no low-flavour cell is listed, so there is nothing to compare".to_string());
    }
    match read_library(library) {
        Ok(group) => {
            for low in low_cells {
                match flavour::kit_name(low, kit_cells) {
                    Ok(high) => {
                        let (found, missed) = compare_cells(&group, library, low, high);
                        comparisons.extend(found);
                        failures.extend(missed);
                    }
                    Err(error) => failures.push(error.to_string()),
                }
            }
        }
        Err(message) => failures.push(message),
    }

    Check { library: library.to_path_buf(), netlist_folder: netlists.to_path_buf(), netlists: read, comparisons, failures, listed: Vec::new() }
}

/// Prefix of the pending-list keys that name a speed-up miss of one arc
/// and edge: `case:flavours/CELL/PIN/TABLE`.
pub const LISTED_PREFIX: &str = "case:flavours/";

/// The keys of `signoff/pending` rows that name speed-up misses.
pub fn listed_keys(pending: &str) -> Vec<String> {
    pending
        .lines()
        .filter_map(|line| line.split_whitespace().next())
        .filter(|key| key.starts_with(LISTED_PREFIX))
        .map(str::to_string)
        .collect()
}

/// Move the speed-up misses that the pending list names from the failures
/// to the listed misses. A listed arc that is no longer short, or that was
/// not compared, fails, so that no row outlives its miss. Device failures
/// are never listed.
pub fn apply_listed(check: &mut Check, keys: &[String]) {
    let limit = SPEED_UP_LIMIT_PCT / 100.0;
    for key in keys {
        let found = check.comparisons.iter().find(|comparison| comparison.key() == *key);
        let short = found.filter(|comparison| comparison.gated.iter().any(|point| point.speed_up().is_some_and(|speed_up| speed_up < limit)));
        match short {
            Some(comparison) => {
                let prefix = format!("{}: ", comparison.label());
                let (moved, kept): (Vec<String>, Vec<String>) =
                    check.failures.drain(..).partition(|failure| failure.starts_with(&prefix) && failure.contains(SHORT_WORDS));
                check.failures = kept;
                check.listed.extend(moved);
            }
            None if found.is_some() => {
                check.failures.push(format!("signoff/pending lists {key}, but that arc is at least {SPEED_UP_LIMIT_PCT} % faster at every gated point; remove the row"))
            }
            None => check.failures.push(format!("signoff/pending lists {key}, which names no compared arc")),
        }
    }
}

fn read_library(library: &Path) -> std::result::Result<Group, String> {
    if !library.is_file() {
        return Err(format!("library {} is missing; `imdel characterise` writes it", library.display()));
    }
    liberty::parse_file(library).map_err(|error| format!("library {} cannot be read: {error}", library.display()))
}

/// The device count of a cell's netlist, if it could be read, and what is
/// wrong with it.
pub fn check_netlist(file: &Path, cell: &str) -> (Option<usize>, Vec<String>) {
    let flavour = Flavour::of(cell);
    let models = flavour.models();
    let where_ = format!("{}: {cell}", file.display());
    let text = match std::fs::read_to_string(file) {
        Ok(text) => text,
        Err(error) if error.kind() == std::io::ErrorKind::NotFound => {
            return (None, vec![format!("{where_}: the netlist is missing; `imdel characterise` writes it")]);
        }
        Err(error) => return (None, vec![format!("{where_}: the netlist cannot be read ({error})")]),
    };

    // join continuation lines
    let mut lines: Vec<String> = Vec::new();
    for line in text.lines() {
        match (line.trim_start().strip_prefix('+'), lines.last_mut()) {
            (Some(rest), Some(last)) => {
                last.push(' ');
                last.push_str(rest);
            }
            _ => lines.push(line.to_string()),
        }
    }

    let mut failures = Vec::new();
    let opens = |line: &String| {
        let words: Vec<&str> = line.split_whitespace().collect();
        words.len() >= 2 && words[0].eq_ignore_ascii_case(".subckt") && words[1] == cell
    };
    if !lines.iter().any(opens) {
        failures.push(format!("{where_}: the netlist has no .subckt {cell}"));
    }

    // check every device line
    let mut devices = 0;
    for line in &lines {
        let words: Vec<&str> = line.split_whitespace().collect();
        let Some(instance) = words.first() else { continue };
        if !instance.starts_with(['X', 'x', 'M', 'm']) {
            continue;
        }
        devices += 1;
        let positional: Vec<&str> = words.iter().copied().take_while(|word| !word.contains('=')).collect();
        // a sky130 FET has four terminals, so the model is the sixth word
        let [_, _, _, _, _, model] = positional.as_slice() else {
            failures.push(format!(
                "{where_}: the model of instance {instance} cannot be read (four nodes and a model are needed): {}",
                line.trim()
            ));
            continue;
        };
        if !models.iter().any(|allowed| allowed.eq_ignore_ascii_case(model)) {
            failures.push(format!(
                "{where_}: instance {instance} uses {model}, not a model of its flavour ({}: {})",
                flavour.word(),
                models.join(", ")
            ));
        }
    }
    if devices == 0 && failures.is_empty() {
        failures.push(format!("{where_}: the netlist has no device line"));
    }
    (Some(devices), failures)
}

/// The loads at which two load indices are compared: both cells' own
/// points from their middle index up.
pub fn load_points(low: &[f64], high: &[f64]) -> Vec<f64> {
    let mut loads: Vec<f64> = Vec::new();
    for index in [low, high] {
        if index.is_empty() {
            continue;
        }
        let middle = grid::middle(index);
        loads.extend(index.iter().copied().filter(|load| *load >= middle));
    }
    loads.sort_by(f64::total_cmp);
    loads.dedup();
    loads
}

/// Compare every arc and edge of one low cell with its kit cell.
pub fn compare_cells(library: &Group, file: &Path, low: &str, high: &str) -> (Vec<Comparison>, Vec<String>) {
    let mut failures = Vec::new();
    let mut cell = |name: &str| {
        let found = library.group("cell", name);
        if found.is_none() {
            failures.push(format!("cell {name} is not in {}", file.display()));
        }
        found
    };
    let (low_group, high_group) = (cell(low), cell(high));
    let (Some(low_group), Some(high_group)) = (low_group, high_group) else {
        return (Vec::new(), failures);
    };
    let (low_arcs, high_arcs) = match (arcs(low_group, file), arcs(high_group, file)) {
        (Ok(low_arcs), Ok(high_arcs)) => (low_arcs, high_arcs),
        (low_arcs, high_arcs) => {
            failures.extend(low_arcs.err());
            failures.extend(high_arcs.err());
            return (Vec::new(), failures);
        }
    };

    // pins of either cell, the kit cell's order first
    let mut pins: Vec<&str> = high_arcs.iter().map(|(pin, _)| pin.as_str()).collect();
    for (pin, _) in &low_arcs {
        if !pins.contains(&pin.as_str()) {
            pins.push(pin);
        }
    }
    if pins.is_empty() {
        failures.push(format!("{low} and {high} have no timing arc in {}", file.display()));
    }

    let mut comparisons = Vec::new();
    for pin in pins {
        let low_timing = one_timing(low, pin, &low_arcs, file).map_err(|message| failures.push(message)).ok();
        let high_timing = one_timing(high, pin, &high_arcs, file).map_err(|message| failures.push(message)).ok();
        let (Some(low_timing), Some(high_timing)) = (low_timing, high_timing) else {
            continue;
        };
        for kind in EDGES {
            let low_table = delay_table(low, pin, kind, low_timing, file).map_err(|message| failures.push(message)).ok();
            let high_table = delay_table(high, pin, kind, high_timing, file).map_err(|message| failures.push(message)).ok();
            let (Some(low_table), Some(high_table)) = (low_table, high_table) else {
                continue;
            };
            let mut comparison = Comparison {
                low_cell: low.to_string(),
                high_cell: high.to_string(),
                pin: pin.to_string(),
                table: kind,
                gated: Vec::new(),
                full: Vec::new(),
            };
            failures.extend(compare_tables(&mut comparison, &low_table, &high_table));
            comparisons.push(comparison);
        }
    }
    (comparisons, failures)
}

/// Each timing group of a cell's output pin under its related pin.
fn arcs<'a>(cell: &'a Group, file: &Path) -> std::result::Result<Vec<(String, Vec<&'a Group>)>, String> {
    let outputs: Vec<&Group> = cell.groups("pin").filter(|pin| pin.simple("direction").map(Value::text) == Some("output")).collect();
    let [output] = outputs.as_slice() else {
        return Err(format!("{} has {} output pins in {}, one is needed", cell.name(), outputs.len(), file.display()));
    };
    let mut found: Vec<(String, Vec<&Group>)> = Vec::new();
    for timing in output.groups("timing") {
        let Some(related) = timing.simple("related_pin").map(Value::text) else {
            return Err(format!("{} pin {} has a timing group with no related_pin in {}", cell.name(), output.name(), file.display()));
        };
        match found.iter_mut().find(|(pin, _)| pin == related) {
            Some((_, groups)) => groups.push(timing),
            None => found.push((related.to_string(), vec![timing])),
        }
    }
    Ok(found)
}

/// The one timing group of a cell from `pin`.
fn one_timing<'a>(cell: &str, pin: &str, arcs: &[(String, Vec<&'a Group>)], file: &Path) -> std::result::Result<&'a Group, String> {
    let groups: Vec<&Group> = arcs.iter().filter(|(related, _)| related == pin).flat_map(|(_, groups)| groups.iter().copied()).collect();
    match groups.as_slice() {
        [one] => Ok(*one),
        [] => Err(format!("{cell} has no arc from {pin} in {}", file.display())),
        several => Err(format!("{cell} has {} timing groups from {pin} in {}, one is needed", several.len(), file.display())),
    }
}

/// The delay table `kind` of a timing group, with a load index.
fn delay_table(cell: &str, pin: &str, kind: &str, timing: &Group, file: &Path) -> std::result::Result<Table, String> {
    let place = format!("{cell} {pin} {kind}");
    let table = match timing.groups(kind).collect::<Vec<_>>().as_slice() {
        [one] => Table::from_group(one).map_err(|error| format!("{place} in {}: {error}", file.display()))?,
        [] => return Err(format!("{place}: no table in {}", file.display())),
        several => return Err(format!("{place}: {} tables in {}, one is needed", several.len(), file.display())),
    };
    if table.index_2.is_empty() {
        return Err(format!("{place} in {}: the table has no load index", file.display()));
    }
    Ok(table)
}

/// Fill a comparison's points from two tables and return its failures.
pub fn compare_tables(comparison: &mut Comparison, low: &Table, high: &Table) -> Vec<String> {
    let mut failures = Vec::new();
    let label = comparison.label();

    // gated points: the later first slew, so that neither table extrapolates
    let slew = low.index_1[0].max(high.index_1[0]);
    for load in load_points(&low.index_2, &high.index_2) {
        match (low.lookup(slew, load), high.lookup(slew, load)) {
            (Ok(low_delay), Ok(high_delay)) => comparison.gated.push(Point { slew, load, low: low_delay, high: high_delay }),
            (low_read, high_read) => {
                for (flavour, error) in [("low", low_read.err()), ("high", high_read.err())] {
                    if let Some(error) = error {
                        failures.push(format!("{label} at {slew:.4} ns and {load:.5} pF: the {flavour} table cannot be read there ({error})"));
                    }
                }
            }
        }
    }
    for point in comparison.gated.iter().filter(|point| point.speed_up().is_none()) {
        failures.push(format!(
            "{label} at {}: the high flavour's delay is {:.2} ps, so no speed-up is defined",
            point.place(),
            point.high * 1e3
        ));
    }
    let limit = SPEED_UP_LIMIT_PCT / 100.0;
    let short: Vec<&Point> = comparison.gated.iter().filter(|point| point.speed_up().is_some_and(|speed_up| speed_up < limit)).collect();
    if let (false, Some(worst)) = (short.is_empty(), comparison.worst()) {
        failures.push(format!(
            "{label}: {} of {} points at the fastest slew {} {SHORT_WORDS}, worst {:.2} % at {} (low {:.2} ps, high {:.2} ps)",
            short.len(),
            comparison.gated.len(),
            if short.len() == 1 { "is" } else { "are" },
            worst.speed_up().unwrap_or(f64::NAN) * 100.0,
            worst.place(),
            worst.low * 1e3,
            worst.high * 1e3
        ));
    }

    // whole grid of the kit cell inside the low cell's table, not gated
    let inside = |value: f64, axis: &[f64]| value >= axis[0] && value <= axis[axis.len() - 1];
    for (row, slew) in high.index_1.iter().enumerate() {
        for (column, load) in high.index_2.iter().enumerate() {
            if !(inside(*slew, &low.index_1) && inside(*load, &low.index_2)) {
                continue;
            }
            match low.lookup(*slew, *load) {
                Ok(low_delay) => comparison.full.push(Point { slew: *slew, load: *load, low: low_delay, high: high.values[row][column] }),
                Err(error) => failures.push(format!("{label} at {slew:.4} ns and {load:.5} pF: the low table cannot be read there ({error})")),
            }
        }
    }
    failures
}

/// The figures of one comparison over the whole grid.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Spread {
    pub points: usize,
    pub smallest: Option<f64>,
    pub largest: Option<f64>,
    pub slower: usize,
    pub undefined: usize,
}

pub fn spread(points: &[Point]) -> Spread {
    let speed_ups: Vec<f64> = points.iter().filter_map(Point::speed_up).collect();
    Spread {
        points: points.len(),
        smallest: speed_ups.iter().copied().reduce(f64::min),
        largest: speed_ups.iter().copied().reduce(f64::max),
        slower: points.iter().filter(|point| point.slower()).count(),
        undefined: points.len() - speed_ups.len(),
    }
}

fn short_name(cell: &str) -> &str {
    flavour::suffix(cell).unwrap_or(cell)
}

fn percent(value: Option<f64>) -> String {
    value.map_or("none".to_string(), |value| format!("{:.2}", value * 100.0))
}

/// The report page, `reports/flavours.md`.
pub fn report(check: &Check, commit: &str) -> String {
    let devices: usize = check.netlists.iter().map(|netlist| netlist.devices).sum();
    let [low_n, low_p] = Flavour::Low.models();
    let [high_n, high_p] = Flavour::High.models();
    let mut text = String::from("# Flavour check\n\n");
    text.push_str(&format!(
        "Generated by `imdel flavours` at commit {commit} from `{}` and the netlists in `{}`.\n\n",
        check.library.display(),
        check.netlist_folder.display()
    ));
    text.push_str(&format!(
        "The check reads every cell's netlist and requires each device of a low cell to be `{low_n}` or `{low_p}`, and each device of a kit cell `{high_n}` or `{high_p}`. \
         It read {} netlists with {devices} devices. \
         It then compares each low cell with its kit cell where drive decides the delay. \
         That is at the fastest input slew that both tables hold and at every load of either cell's index from its middle point up, on every arc and for `cell_rise` and `cell_fall`. \
         The speed-up is 1 - low delay / high delay, and it must be at least {SPEED_UP_LIMIT_PCT} % at every such point. \
         Both delays are read from the library by bilinear interpolation, which is exact at each cell's own grid points.\n\n",
        check.netlists.len()
    ));

    // gated region
    text.push_str("## Gated region\n\nEach row gives the point with the smallest speed-up.\n\n");
    text.push_str("| cell | arc | table | slew (ns) | load (pF) | low (ps) | high (ps) | speed-up (%) |\n|---|---|---|---|---|---|---|---|\n");
    for comparison in &check.comparisons {
        let cells = format!("| {} | {} | {} ", short_name(&comparison.low_cell), comparison.pin, comparison.table);
        match comparison.worst() {
            Some(point) => text.push_str(&format!(
                "{cells}| {:.4} | {:.5} | {:.2} | {:.2} | {} |\n",
                point.slew,
                point.load,
                point.low * 1e3,
                point.high * 1e3,
                percent(point.speed_up())
            )),
            None => text.push_str(&format!("{cells}| | | | | none |\n")),
        }
    }
    match worst(&check.comparisons) {
        Some((comparison, point)) => text.push_str(&format!(
            "\nThe smallest speed-up is {} % on {}, arc {}, `{}`, at {}.\n\n",
            percent(point.speed_up()),
            comparison.low_cell,
            comparison.pin,
            comparison.table,
            point.place()
        )),
        None => text.push_str("\nNo point was compared.\n\n"),
    }

    // whole grid
    text.push_str(
        "## Whole grid\n\n\
         This comparison is reported and not gated. \
         At slow input slews and light loads the low-threshold PMOS raises the switching point, so the low flavour can be slower there on a sound build. \
         Each row covers every point of the kit cell's grid that lies inside the low cell's table. \
         Where the high delay is not positive no speed-up is defined, and such a point counts only towards the slower points.\n\n",
    );
    text.push_str("| cell | arc | table | points | smallest speed-up (%) | largest speed-up (%) | slower in low | no speed-up |\n|---|---|---|---|---|---|---|---|\n");
    for comparison in &check.comparisons {
        let figures = spread(&comparison.full);
        text.push_str(&format!(
            "| {} | {} | {} | {} | {} | {} | {} | {} |\n",
            short_name(&comparison.low_cell),
            comparison.pin,
            comparison.table,
            figures.points,
            percent(figures.smallest),
            percent(figures.largest),
            figures.slower,
            figures.undefined
        ));
    }

    // listed misses
    if !check.listed.is_empty() {
        text.push_str(&format!(
            "\n## Listed misses\n\n`signoff/pending` lists these arcs under `{LISTED_PREFIX}` rows, so they are reported and do not fail the check. A listed arc that reaches {SPEED_UP_LIMIT_PCT} % fails until its row is removed.\n\n"
        ));
        for listed in &check.listed {
            text.push_str(&format!("- {listed}\n"));
        }
    }

    // result
    if check.passed() {
        text.push_str("\nThe check passed.\n");
    } else {
        text.push_str(&format!("\nThe check failed {} times:\n\n", check.failures.len()));
        for failure in &check.failures {
            text.push_str(&format!("- {failure}\n"));
        }
    }
    text
}

#[cfg(test)]
mod tests {
    use super::*;

    fn case(name: &str) -> PathBuf {
        Path::new(env!("CARGO_MANIFEST_DIR")).join("../../tests/cases/characterise/flavours").join(name)
    }

    /// Compare the two flavours of a kit suffix in a case library.
    fn compare(file: &str, suffix: &str) -> (Vec<Comparison>, Vec<String>) {
        let path = case(file);
        eprintln!("comparing {suffix} in {file}");
        let library = liberty::parse_file(&path).unwrap();
        compare_cells(&library, &path, &format!("imdel_lvt__{suffix}"), &format!("sky130_fd_sc_hd__{suffix}"))
    }

    /// The kit cells and every cell name of some kit suffixes.
    fn names(suffixes: &[&str]) -> (Vec<String>, Vec<String>) {
        let kit: Vec<String> = suffixes.iter().map(|suffix| format!("sky130_fd_sc_hd__{suffix}")).collect();
        let low = suffixes.iter().map(|suffix| format!("imdel_lvt__{suffix}"));
        (kit.clone(), kit.iter().cloned().chain(low).collect())
    }

    fn table(kind: &'static str, comparisons: &[Comparison], pin: &str) -> Comparison {
        comparisons.iter().find(|comparison| comparison.table == kind && comparison.pin == pin).cloned().unwrap()
    }

    fn close(value: f64, expected: f64) -> bool {
        (value - expected).abs() < 1e-9
    }

    #[test]
    fn speed_up_needs_a_positive_high_delay() {
        let point = |low, high| Point { slew: 0.01, load: 0.01, low, high };
        assert!(close(point(0.095, 0.1).speed_up().unwrap(), 0.05));
        assert_eq!(point(-0.049, -0.062).speed_up(), None);
        assert_eq!(point(0.01, 0.0).speed_up(), None);
        assert!(point(-0.049, -0.062).slower());
        assert!(!point(0.09, 0.1).slower());
    }

    #[test]
    fn speed_up_just_under_the_limit_fails_and_just_over_passes() {
        let (comparisons, failures) = compare("limit.lib", "inv_1");
        assert_eq!(failures.len(), 1, "{failures:?}");
        assert!(failures[0].starts_with("imdel_lvt__inv_1 A cell_rise: 1 of 2 points"), "{}", failures[0]);
        assert!(failures[0].contains("less than 5 % faster than the high flavour, worst 4.99 % at 0.0100 ns and 0.01000 pF"), "{}", failures[0]);
        let (comparison, point) = worst(&comparisons).unwrap();
        assert_eq!((comparison.table, point.load), ("cell_rise", 0.01));
        assert!(close(point.speed_up().unwrap(), 0.0499));

        // the slower point below the middle load is reported only
        let rise = table("cell_rise", &comparisons, "A");
        assert!(rise.gated.iter().all(|point| point.load >= 0.01));
        assert_eq!(spread(&rise.full).slower, 1);

        let (comparisons, failures) = compare("limit.lib", "inv_8");
        assert!(failures.is_empty(), "{failures:?}");
        let (comparison, point) = worst(&comparisons).unwrap();
        assert_eq!((comparison.table, point.load), ("cell_rise", 0.01));
        assert!(close(point.speed_up().unwrap(), 0.0501));
    }

    #[test]
    fn fastest_slew_is_the_later_of_the_two_first_slews() {
        // the low inv_1 starts at 0.02 ns, the kit's at 0.01 ns
        let (comparisons, failures) = compare("slews.lib", "inv_1");
        assert!(failures.is_empty(), "{failures:?}");
        assert_eq!(comparisons.len(), 2);
        for comparison in &comparisons {
            assert!(comparison.gated.iter().all(|point| point.slew == 0.02), "{:?}", comparison.gated);
            let loads: Vec<f64> = comparison.gated.iter().map(|point| point.load).collect();
            assert_eq!(loads, vec![0.01, 0.02, 0.1]);
            assert_eq!(comparison.full.len(), 6, "the kit's 0.01 ns row lies outside the low table");
        }
        let rise = table("cell_rise", &comparisons, "A");
        assert!(close(rise.gated[0].high, 0.055) && close(rise.gated[0].low, 0.045), "{:?}", rise.gated[0]);

        // the kit's inv_8 starts at 0.03 ns, the low one at 0.01 ns
        let (comparisons, failures) = compare("slews.lib", "inv_8");
        assert!(failures.is_empty(), "{failures:?}");
        for comparison in &comparisons {
            assert!(comparison.gated.iter().all(|point| point.slew == 0.03), "{:?}", comparison.gated);
            let loads: Vec<f64> = comparison.gated.iter().map(|point| point.load).collect();
            assert_eq!(loads, vec![0.02, 0.05, 0.2]);
            assert_eq!(comparison.full.len(), 6);
        }
        let rise = table("cell_rise", &comparisons, "A");
        assert!(close(rise.gated[0].high, 0.025) && close(rise.gated[0].low, 0.01875), "{:?}", rise.gated[0]);
    }

    #[test]
    fn worst_speed_up_is_found_in_either_arc() {
        let (first, failures) = compare("worst.lib", "nand2_1");
        assert!(failures.is_empty(), "{failures:?}");
        let (comparison, point) = worst(&first).unwrap();
        assert_eq!((comparison.pin.as_str(), comparison.table, point.load), ("A", "cell_rise", 0.01));
        assert!(close(point.speed_up().unwrap(), 0.08));
        assert_eq!(table("cell_fall", &first, "A").worst().unwrap().load, 0.1);

        let (second, failures) = compare("worst.lib", "nand2_8");
        assert!(failures.is_empty(), "{failures:?}");
        let (comparison, point) = worst(&second).unwrap();
        assert_eq!((comparison.pin.as_str(), comparison.table, point.load), ("B", "cell_fall", 0.1));
        assert!(close(point.speed_up().unwrap(), 0.06));

        // over both cells in either order
        for pair in [[&first, &second], [&second, &first]] {
            let both: Vec<Comparison> = pair.iter().flat_map(|list| list.iter().cloned()).collect();
            let (comparison, _) = worst(&both).unwrap();
            assert_eq!((comparison.low_cell.as_str(), comparison.pin.as_str()), ("imdel_lvt__nand2_8", "B"));
        }
    }

    #[test]
    fn load_points_start_at_each_middle_index() {
        let odd = [0.001, 0.002, 0.004, 0.008, 0.016];
        let even = [0.001, 0.003, 0.006, 0.016];
        assert_eq!(load_points(&odd, &even), vec![0.004, 0.006, 0.008, 0.016]);
        assert_eq!(load_points(&even, &odd), vec![0.004, 0.006, 0.008, 0.016]);
        assert_eq!(load_points(&[0.001, 0.01], &[0.002, 0.01]), vec![0.01]);
        assert_eq!(load_points(&[0.001, 0.002, 0.01], &[0.001, 0.002, 0.01]), vec![0.002, 0.01]);
    }

    #[test]
    fn non_positive_high_delay_fails_at_its_point() {
        let low = Table { index_1: vec![0.01, 0.1], index_2: vec![0.001, 0.01], values: vec![vec![0.002, 0.009], vec![0.004, 0.02]] };
        let high = Table { index_1: vec![0.01, 0.1], index_2: vec![0.001, 0.01], values: vec![vec![0.003, -0.001], vec![0.005, 0.03]] };
        let mut comparison =
            Comparison { low_cell: "imdel_lvt__inv_1".into(), high_cell: "sky130_fd_sc_hd__inv_1".into(), pin: "A".into(), table: "cell_fall", gated: Vec::new(), full: Vec::new() };
        let failures = compare_tables(&mut comparison, &low, &high);
        assert_eq!(failures.len(), 1, "{failures:?}");
        assert!(failures[0].contains("at 0.0100 ns and 0.01000 pF: the high flavour's delay is -1.00 ps"), "{}", failures[0]);
        assert_eq!(spread(&comparison.full).undefined, 1);
    }

    #[test]
    fn device_models_of_the_wrong_flavour_fail_by_instance() {
        let folder = case("netlists");
        let run = |cell: &str| {
            let (devices, failures) = check_netlist(&folder.join(format!("{cell}.sp")), cell);
            eprintln!("{cell}: {devices:?} devices, {} failures", failures.len());
            (devices, failures)
        };
        assert_eq!(run("sky130_fd_sc_hd__inv_1"), (Some(2), vec![]));
        assert_eq!(run("imdel_lvt__inv_1"), (Some(2), vec![]));

        let (devices, failures) = run("imdel_lvt__inv_8");
        assert_eq!((devices, failures.len()), (Some(16), 1), "{failures:?}");
        assert!(failures[0].contains("imdel_lvt__inv_8: instance X5 uses sky130_fd_pr__pfet_01v8_hvt, not a model of its flavour"), "{}", failures[0]);

        let (_, failures) = run("sky130_fd_sc_hd__nand2_1");
        assert_eq!(failures.len(), 1, "{failures:?}");
        assert!(failures[0].contains("instance X1 uses sky130_fd_pr__pfet_01v8_lvt, not a model of its flavour (high:"), "{}", failures[0]);

        let (_, failures) = run("imdel_lvt__nor2_1");
        assert_eq!(failures.len(), 1, "{failures:?}");
        assert!(failures[0].contains("imdel_lvt__nor2_1.sp: imdel_lvt__nor2_1: the model of instance X2 cannot be read"), "{}", failures[0]);

        let (_, failures) = run("imdel_lvt__nand2_8");
        assert_eq!(failures, vec![format!("{}: imdel_lvt__nand2_8: the netlist has no .subckt imdel_lvt__nand2_8", folder.join("imdel_lvt__nand2_8.sp").display())]);

        let (devices, failures) = run("sky130_fd_sc_hd__nand2_8");
        assert_eq!(devices, None);
        assert!(failures[0].contains("sky130_fd_sc_hd__nand2_8.sp: sky130_fd_sc_hd__nand2_8: the netlist is missing"), "{failures:?}");
    }

    #[test]
    fn missing_cells_arcs_and_tables_fail() {
        let (comparisons, failures) = compare("missing.lib", "inv_1");
        assert!(comparisons.is_empty());
        assert_eq!(failures.len(), 1, "{failures:?}");
        assert!(failures[0].starts_with("cell imdel_lvt__inv_1 is not in") && failures[0].ends_with("missing.lib"), "{}", failures[0]);

        let (_, failures) = compare("missing.lib", "inv_8");
        assert_eq!(failures.len(), 1, "{failures:?}");
        assert!(failures[0].starts_with("cell sky130_fd_sc_hd__inv_8 is not in"), "{}", failures[0]);

        let (comparisons, failures) = compare("missing.lib", "nand2_1");
        assert_eq!(comparisons.len(), 2, "arc A is still compared");
        assert_eq!(failures.len(), 1, "{failures:?}");
        assert!(failures[0].starts_with("imdel_lvt__nand2_1 has no arc from B in"), "{}", failures[0]);

        let (comparisons, failures) = compare("missing.lib", "nor2_1");
        assert_eq!(comparisons.len(), 3);
        assert_eq!(failures.len(), 1, "{failures:?}");
        assert!(failures[0].starts_with("sky130_fd_sc_hd__nor2_1 A cell_fall: no table in"), "{}", failures[0]);
    }

    #[test]
    fn missing_or_garbled_library_fails_and_the_netlists_are_still_checked() {
        let (kit, cells) = names(&["inv_1", "inv_8"]);
        for (file, says) in [("absent.lib", "is missing"), ("garbled.lib", "cannot be read")] {
            eprintln!("checking against {file}");
            let result = check(&case(file), &case("netlists"), &cells, &kit);
            assert!(result.comparisons.is_empty());
            assert_eq!(result.failures.len(), 2, "{:?}", result.failures);
            assert!(result.failures.iter().any(|failure| failure.contains("instance X5")), "{:?}", result.failures);
            assert!(result.failures.iter().any(|failure| failure.starts_with(&format!("library {}", case(file).display())) && failure.contains(says)), "{:?}", result.failures);
        }
    }

    #[test]
    fn whole_check_reports_every_failure_and_the_report_names_the_worst() {
        let (kit, cells) = names(&["inv_1", "inv_8"]);
        let result = check(&case("limit.lib"), &case("netlists"), &cells, &kit);
        assert_eq!(result.failures.len(), 2, "{:?}", result.failures);
        assert!(result.failures[0].contains("not a model of its flavour"));
        assert!(result.failures[1].contains("less than 5 % faster than the high flavour"));
        assert_eq!((result.netlists.len(), result.comparisons.len()), (4, 4));

        let text = report(&result, "0000000");
        eprintln!("{text}");
        assert!(text.contains("Generated by `imdel flavours` at commit 0000000"));
        assert!(text.contains("| inv_1 | A | cell_rise | 0.0100 | 0.01000 | 47.50 | 50.00 | 4.99 |"), "{text}");
        assert!(text.contains("The smallest speed-up is 4.99 % on imdel_lvt__inv_1, arc A, `cell_rise`"), "{text}");
        assert!(text.contains("| inv_1 | A | cell_rise | 6 | -5.00 | 12.12 | 1 | 0 |"), "{text}");
        assert!(text.contains("The check failed 2 times"));
    }

    #[test]
    fn a_listed_speed_up_miss_is_reported_and_does_not_fail() {
        let (kit, cells) = names(&["inv_1", "inv_8"]);
        let mut result = check(&case("limit.lib"), &case("netlists"), &cells, &kit);
        let pending = "# open items\ncase:flavours/imdel_lvt__inv_1/A/cell_rise   4.99 %, under 5 %\nplan:other/*   not built\n";
        let keys = listed_keys(pending);
        assert_eq!(keys, ["case:flavours/imdel_lvt__inv_1/A/cell_rise"]);
        apply_listed(&mut result, &keys);
        assert_eq!(result.listed.len(), 1, "{:?}", result.listed);
        assert!(result.listed[0].contains(SHORT_WORDS));
        // the device failure is never listed
        assert_eq!(result.failures.len(), 1, "{:?}", result.failures);
        assert!(result.failures[0].contains("not a model of its flavour"));
        assert!(report(&result, "0000000").contains("## Listed misses"));
    }

    #[test]
    fn a_row_for_an_arc_that_is_fast_enough_or_absent_fails() {
        let (kit, cells) = names(&["inv_1", "inv_8"]);
        let mut result = check(&case("limit.lib"), &case("netlists"), &cells, &kit);
        let before = result.failures.len();
        // inv_8 passes at 5.01 %, and inv_1 has no arc B
        let keys = vec!["case:flavours/imdel_lvt__inv_8/A/cell_rise".to_string(), "case:flavours/imdel_lvt__inv_1/B/cell_fall".to_string()];
        apply_listed(&mut result, &keys);
        assert_eq!(result.failures.len(), before + 2, "{:?}", result.failures);
        assert!(result.failures.iter().any(|failure| failure.contains("imdel_lvt__inv_8/A/cell_rise") && failure.contains("remove the row")));
        assert!(result.failures.iter().any(|failure| failure.contains("imdel_lvt__inv_1/B/cell_fall") && failure.contains("names no compared arc")));
        assert!(result.listed.is_empty());
    }
}
