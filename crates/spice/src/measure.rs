// Measurement lines

use crate::{Result, SpiceError};
use std::collections::BTreeMap;
use std::path::Path;

/// Values a deck printed as `name = value`, in SI units, and the expected
/// names that a partial run left without a value.
#[derive(Debug, Clone, Default, PartialEq)]
pub struct Measurements {
    pub values: BTreeMap<String, f64>,
    pub missing: BTreeMap<String, String>,
}

impl Measurements {
    pub fn get(&self, name: &str) -> Option<f64> {
        self.values.get(name).copied()
    }

    /// The cache's text form: one `name = value` line each, full precision.
    pub fn to_text(&self) -> String {
        self.values.iter().map(|(name, value)| format!("{name} = {value:e}\n")).collect()
    }
}

/// Read every expected name from a run's output. Each must appear exactly
/// once, as a single number; anything else fails with the deck and log named.
pub fn read_measurements(text: &str, expect: &[String], deck: &Path, log: &Path) -> Result<Measurements> {
    let measurements = read_partial(text, expect, deck, log)?;
    match measurements.missing.iter().next() {
        Some((name, message)) => Err(SpiceError::Measurement {
            deck: deck.to_path_buf(),
            log: log.to_path_buf(),
            name: name.clone(),
            message: message.clone(),
        }),
        None => Ok(measurements),
    }
}

/// Read as above, but list a name with no value, or with an empty one from a
/// failed measurement, as missing. A garbled or repeated value still fails.
pub fn read_partial(text: &str, expect: &[String], deck: &Path, log: &Path) -> Result<Measurements> {
    let error = |name: &str, message: String| SpiceError::Measurement {
        deck: deck.to_path_buf(),
        log: log.to_path_buf(),
        name: name.to_string(),
        message,
    };

    let wanted: std::collections::BTreeSet<&str> = expect.iter().map(String::as_str).collect();
    let mut values = BTreeMap::new();
    let mut missing = BTreeMap::new();
    for line in text.lines() {
        let Some((name, rest)) = line.split_once('=') else { continue };
        let name = name.trim();
        if !wanted.contains(name) {
            continue;
        }
        let rest = rest.trim();
        if values.contains_key(name) || missing.contains_key(name) {
            return Err(error(name, "printed twice".into()));
        }
        if rest.is_empty() {
            missing.insert(name.to_string(), "no value (the measurement failed)".to_string());
            continue;
        }
        if rest.split_whitespace().count() != 1 {
            return Err(error(name, format!("not a single number: {rest:?}")));
        }
        let value = parse_number(rest).ok_or_else(|| error(name, format!("unparsable number {rest:?}")))?;
        values.insert(name.to_string(), value);
    }

    for name in expect {
        if !values.contains_key(name) && !missing.contains_key(name) {
            let failed = text.lines().any(|l| l.contains("meas") && l.contains(name.as_str()) && l.contains("failed"));
            let message = if failed { "ngspice reports the measurement failed" } else { "missing from the output" };
            missing.insert(name.clone(), message.to_string());
        }
    }
    Ok(Measurements { values, missing })
}

/// Parse a plain number, as ngspice prints it (`8.03984E-11`).
fn parse_number(text: &str) -> Option<f64> {
    let value: f64 = text.parse().ok()?;
    value.is_finite().then_some(value)
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::path::PathBuf;

    fn read(text: &str, names: &[&str]) -> Result<Measurements> {
        let expect: Vec<String> = names.iter().map(|s| s.to_string()).collect();
        read_measurements(text, &expect, &PathBuf::from("d.sp"), &PathBuf::from("d.log"))
    }

    #[test]
    fn reads_echoed_values() {
        let text = "Doing analysis\np0_cell_fall = 8.03984E-11\np0_fall_transition = 5.7E-11\nnoise = 3\n";
        let got = read(text, &["p0_cell_fall", "p0_fall_transition"]).unwrap();
        assert_eq!(got.get("p0_cell_fall"), Some(8.03984e-11));
        assert_eq!(got.get("p0_fall_transition"), Some(5.7e-11));
        assert_eq!(got.values.len(), 2);
    }

    #[test]
    fn failed_measure_fails() {
        let text = " meas tran p0_cell_fall trig v(a) val=0.9 rise=3 targ v(y) val=0.9 fall=1 failed!\np0_cell_fall = \n";
        let error = read(text, &["p0_cell_fall"]).unwrap_err().to_string();
        assert!(error.contains("p0_cell_fall") && error.contains("d.log") && error.contains("d.sp"), "{error}");
    }

    #[test]
    fn missing_name_fails() {
        let error = read("p0_cell_fall = 1e-11\n", &["p0_cell_fall", "p0_cell_rise"]).unwrap_err().to_string();
        assert!(error.contains("p0_cell_rise") && error.contains("missing"), "{error}");
    }

    #[test]
    fn garbled_number_fails() {
        assert!(read("p0_cell_fall = 8.0398x-11\n", &["p0_cell_fall"]).is_err());
        assert!(read("p0_cell_fall = 8.0e-11 targ= 2e-10\n", &["p0_cell_fall"]).is_err());
        assert!(read("p0_cell_fall = nan\n", &["p0_cell_fall"]).is_err());
    }

    #[test]
    fn repeated_name_fails() {
        assert!(read("a = 1\na = 1\n", &["a"]).is_err());
    }

    #[test]
    fn partial_reading_lists_what_is_missing() {
        let expect: Vec<String> = ["a", "b", "c"].iter().map(|s| s.to_string()).collect();
        let got = read_partial("a = 1\nb = \n", &expect, &PathBuf::from("d.sp"), &PathBuf::from("d.log")).unwrap();
        assert_eq!(got.get("a"), Some(1.0));
        assert_eq!(got.missing.keys().collect::<Vec<_>>(), ["b", "c"]);
        assert!(read_partial("a = 1x\n", &expect, &PathBuf::from("d.sp"), &PathBuf::from("d.log")).is_err());
    }

    #[test]
    fn cache_text_reads_back() {
        let got = read("a = 1.234567890123e-11\nb = -3e-15\n", &["a", "b"]).unwrap();
        let again = read(&got.to_text(), &["a", "b"]).unwrap();
        assert_eq!(got, again);
    }
}
