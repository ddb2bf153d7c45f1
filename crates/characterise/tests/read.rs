// Reading a cell deck's measurements

use characterise::config::{Corner, StepSettings};
use characterise::deck::{CellSetup, Decks, Point};
use characterise::kit::{KitCell, Subcircuit, Thresholds};
use spice::{Measurements, Models};
use std::path::{Path, PathBuf};

fn root() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("../..")
}

struct Fixture {
    cell: KitCell,
    subcircuit: Subcircuit,
    corner: Corner,
    thresholds: Thresholds,
    step: StepSettings,
    models: Models,
    decks: Decks,
}

fn fixture() -> Fixture {
    Fixture {
        cell: KitCell {
            name: "nokit__nand2_1".into(),
            inputs: vec!["A".into(), "B".into()],
            output: "Y".into(),
            function: "(!(A&B))".into(),
            footprint: None,
            pg_pins: vec![],
            slews: vec![0.01, 0.1],
            loads: vec![0.001, 0.01],
        },
        subcircuit: Subcircuit {
            name: "nokit__nand2_1".into(),
            ports: ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"].iter().map(|s| s.to_string()).collect(),
            text: ".subckt nokit__nand2_1 A B VGND VNB VPB VPWR Y\n.ends\n".into(),
        },
        corner: Corner { name: "tt_025C_1v80".into(), vdd: 1.8, temp: 25.0 },
        thresholds: Thresholds {
            input_rise: 50.0,
            input_fall: 50.0,
            output_rise: 50.0,
            output_fall: 50.0,
            slew_lower_rise: 20.0,
            slew_upper_rise: 80.0,
            slew_lower_fall: 20.0,
            slew_upper_fall: 80.0,
            slew_derate: 1.0,
        },
        step: StepSettings { ramp_divisions: 50.0, max_step_ps: 1.0, lead_ps: 20.0, settle_ns: 10.0, settle_floor_ps: 250.0 },
        models: Models { lib: "/nokit/models.lib".into(), section: "tt".into(), lines: vec![], files: vec![], digest: "0".repeat(64) },
        decks: Decks::load(&root().join("decks")).unwrap(),
    }
}

fn values(low: f64, high: f64, charge: Option<(f64, f64)>) -> Measurements {
    let mut m = Measurements::default();
    for (name, value) in [
        ("p0_cell_fall", 20e-12),
        ("p0_cell_rise", 30e-12),
        ("p0_fall_transition", 15e-12),
        ("p0_rise_transition", 25e-12),
        ("p0_settled_low", low),
        ("p0_settled_high", high),
    ] {
        m.values.insert(name.into(), value);
    }
    if let Some((rise, fall)) = charge {
        m.values.insert("p0_charge_rise".into(), rise);
        m.values.insert("p0_charge_fall".into(), fall);
    }
    m
}

#[test]
fn deck_sets_the_side_input_and_names_every_value() {
    let f = fixture();
    let setup = CellSetup::new(&f.cell, &f.subcircuit, &f.corner, &f.thresholds, &f.step, &f.models, &f.decks).unwrap();
    let mut point = Point::new("A", 0.01, 0.001);
    point.charge = true;
    let job = setup.job("nand", &[point]).unwrap();
    assert!(job.deck.contains("alter @vB[pwl] = [ 0 1.8 1n 1.8 ]"), "{}", job.deck);
    assert!(job.deck.contains("xdut A B vgnd vgnd vpwr vpwr Y nokit__nand2_1"));
    assert!(job.deck.contains(".subckt nokit__nand2_1"));
    assert_eq!(job.expect.len(), 8);
    assert!(setup.job("nand", &[Point::new("C", 0.01, 0.001)]).is_err());
}

#[test]
fn values_convert_to_ns_and_pf() {
    let f = fixture();
    let setup = CellSetup::new(&f.cell, &f.subcircuit, &f.corner, &f.thresholds, &f.step, &f.models, &f.decks).unwrap();
    let mut point = Point::new("A", 0.01, 0.001);
    point.charge = true;
    let job = setup.job("nand", std::slice::from_ref(&point)).unwrap();
    // 3.6 fC into the pin on the rising edge is 2 fF at 1.8 V
    let read = setup.read(&job, &[point], &values(0.0, 1.8, Some((-3.6e-15, 3.6e-15)))).unwrap()[0];
    assert!((read.cell_fall - 0.020).abs() < 1e-12);
    assert!((read.cell_rise - 0.030).abs() < 1e-12);
    assert!((read.rise_transition - 0.025).abs() < 1e-12);
    let (rise, fall) = read.capacitance.unwrap();
    assert!((rise - 0.002).abs() < 1e-12 && (fall - 0.002).abs() < 1e-12);
}

#[test]
fn settling_limit_is_two_percent_of_the_rail() {
    let f = fixture();
    let setup = CellSetup::new(&f.cell, &f.subcircuit, &f.corner, &f.thresholds, &f.step, &f.models, &f.decks).unwrap();
    let point = Point::new("A", 0.01, 0.001);
    let job = setup.job("nand", std::slice::from_ref(&point)).unwrap();
    let read = |low: f64, high: f64| setup.read(&job, std::slice::from_ref(&point), &values(low, high, None));
    assert!(read(0.0359, 1.7641).is_ok());
    assert!(read(0.0361, 1.8).is_err());
    assert!(read(0.0, 1.7639).is_err());
}

#[test]
fn wrong_sign_charge_and_missing_values_fail() {
    let f = fixture();
    let setup = CellSetup::new(&f.cell, &f.subcircuit, &f.corner, &f.thresholds, &f.step, &f.models, &f.decks).unwrap();
    let mut point = Point::new("B", 0.01, 0.001);
    point.charge = true;
    let job = setup.job("nand", std::slice::from_ref(&point)).unwrap();
    assert!(setup.read(&job, std::slice::from_ref(&point), &values(0.0, 1.8, Some((3.6e-15, 3.6e-15)))).is_err());
    assert!(setup.read(&job, std::slice::from_ref(&point), &values(0.0, 1.8, None)).is_err());
}

#[test]
fn positive_arcs_are_refused() {
    let mut f = fixture();
    f.cell.function = "(A&B)".into();
    assert!(CellSetup::new(&f.cell, &f.subcircuit, &f.corner, &f.thresholds, &f.step, &f.models, &f.decks).is_err());
}
