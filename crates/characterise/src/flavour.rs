// Threshold flavours

use crate::{Error, Result};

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
}
