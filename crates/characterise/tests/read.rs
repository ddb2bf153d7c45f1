// Reading a cell deck's measurements

use characterise::config::{Corner, StepSettings};
use characterise::deck::{CellSetup, Decks, Edge, InputEdge, Pass, Point, Timing};
use characterise::kit::{KitCell, Subcircuit, Thresholds};
use characterise::stimulus::{EdgeShapes, Shape, SHARES};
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
    shapes: EdgeShapes,
}

/// A straight ramp for rising inputs and, for falling ones, a ramp whose
/// last 20 % take 0.5 of the 20 to 80 % time to 95 %, so that the two differ.
fn shapes() -> EdgeShapes {
    let ramp: Vec<f64> = SHARES.iter().map(|share| (share - 0.2) / 0.6).collect();
    let tail: Vec<f64> = SHARES.iter().map(|share| if *share > 0.8 { 1.0 + (share - 0.8) / 0.15 * 0.5 } else { (share - 0.2) / 0.6 }).collect();
    EdgeShapes { rise: Shape::new(ramp).unwrap(), fall: Shape::new(tail).unwrap() }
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
            text: ".subckt nokit__nand2_1 A B VGND VNB VPB VPWR Y\n\
X0 VPWR A Y VPB nokit_pfet w=1 l=0.15\n\
X1 Y B VPWR VPB nokit_pfet w=1 l=0.15\n\
X2 n1 B VGND VNB nokit_nfet w=0.65 l=0.15\n\
X3 Y A n1 VNB nokit_nfet w=0.65 l=0.15\n\
.ends\n"
                .into(),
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
        step: StepSettings {
            edge_divisions: 40.0,
            near_zero_share: 0.25,
            near_zero_floor_ps: 2.0,
            near_zero_divisions: 20.0,
            min_step_ps: 0.1,
            coarse_divisions: 50.0,
            lead_ps: 20.0,
            fine_lead_steps: 5.0,
            restart_margin: None,
            settle_ns: 10.0,
            settle_floor_ps: 250.0,
            settle_level_pct: 1.0,
            settle_margin: 1.0,
            reltol: 1e-4,
        },
        models: Models { lib: "/nokit/models.lib".into(), section: "tt".into(), lines: vec![], files: vec![], digest: "0".repeat(64) },
        decks: Decks::load(&root().join("decks")).unwrap(),
        shapes: shapes(),
    }
}

const TIMING: Timing = Timing { input_edge: 0.0167, first_edge: 0.02, stop: 0.3, step: 0.001, restart: None };

fn edge(pin: &str, input: InputEdge, charge: bool) -> Edge {
    let mut edge = Point::new(pin, 0.01, 0.001).edges()[match input {
        InputEdge::Rise => 0,
        InputEdge::Fall => 1,
    }]
    .clone();
    edge.charge = charge;
    edge
}

/// Fine-pass values; a charge comes with a whole-edge charge 1.25 times
/// its double, as a Miller charge after the 50 % crossing would make it.
fn fine(settled: f64, charge: Option<f64>) -> Measurements {
    let mut m = Measurements::default();
    for (name, value) in [("e0_delay", 20e-12), ("e0_transition", 15e-12), ("e0_settled", settled)] {
        m.values.insert(name.into(), value);
    }
    if let Some(charge) = charge {
        m.values.insert("e0_charge".into(), charge);
        m.values.insert("e0_charge_settled".into(), 2.5 * charge);
    }
    m
}

fn coarse(delay: f64, edge: f64, settle: f64) -> Measurements {
    let mut m = Measurements::default();
    for (name, value) in [("e0_delay", delay), ("e0_edge", edge), ("e0_settle", settle), ("e0_leave", settle / 2.0)] {
        m.values.insert(name.into(), value);
    }
    m
}

#[test]
fn deck_sets_the_side_input_and_names_every_value() {
    let f = fixture();
    let setup = CellSetup::new(&f.cell, &f.subcircuit, &f.corner, &f.thresholds, &f.step, &f.models, &f.decks, &f.shapes).unwrap();
    let job = setup.job("nand", Pass::Fine, &[(edge("A", InputEdge::Rise, true), TIMING)]).unwrap();
    assert!(job.deck.contains("alter @vB[pwl] = [ 0 1.8 1n 1.8 ]"), "{}", job.deck);
    // a 10 ps slew on the straight rise shape: 16.667 ps from rail to rail
    assert!(job.deck.contains("alter @vA[pwl] = [ 0 0 0.020000n 0.000000 0.020833n 0.090000 0.021667n 0.180000 "), "{}", job.deck);
    assert!(job.deck.contains(" 0.035833n 1.710000 0.036667n 1.800000 ]"), "{}", job.deck);
    assert!(job.deck.contains("tran 0.001000n 0.300000n 0 0.001000n"));
    assert!(job.deck.contains("xdut A B vgnd vgnd vpwr vpwr Y nokit__nand2_1"));
    assert!(job.deck.contains(".subckt nokit__nand2_1"));
    // the pin charge runs to the input's 50 % crossing, 8.333 ps into the edge
    assert!(job.deck.contains("integ i(vA) from=0.020000n to=0.028333n"), "{}", job.deck);
    assert!(job.deck.contains("integ i(vA) from=0.020000n to=0.299000n"), "{}", job.deck);
    assert_eq!(job.expect.len(), 5);

    // the falling input starts high and follows the fall shape, 20 ps from
    // rail to rail, and the coarse pass has no largest step
    let job = setup.job("nand", Pass::Coarse, &[(edge("B", InputEdge::Fall, false), TIMING)]).unwrap();
    assert!(job.deck.contains("alter @vB[pwl] = [ 0 1.8 0.020000n 1.800000 0.020833n 1.710000 "), "{}", job.deck);
    assert!(job.deck.contains(" 0.036667n 0.180000 0.038333n 0.090000 0.040000n 0.000000 ]"), "{}", job.deck);
    assert!(job.deck.contains("alter @vA[pwl] = [ 0 1.8 1n 1.8 ]"));
    assert!(job.deck.contains("tran 0.001000n 0.300000n\n"));
    assert!(job.deck.contains("when v(Y)=1.782000 rise=1"));
    // the output leaves its low rail at 1 %
    assert!(job.deck.contains("meas tran v_e0_leave when v(Y)=0.018000 rise=1"), "{}", job.deck);
    assert_eq!(job.expect.len(), 4);
    assert!(setup.job("nand", Pass::Fine, &[(edge("C", InputEdge::Rise, false), TIMING)]).is_err());
}

#[test]
fn values_convert_to_ns_and_pf() {
    let f = fixture();
    let setup = CellSetup::new(&f.cell, &f.subcircuit, &f.corner, &f.thresholds, &f.step, &f.models, &f.decks, &f.shapes).unwrap();
    // 1.8 fC into the pin by its 50 % crossing is 2 fF over half of 1.8 V,
    // and 4.5 fC over the whole edge is 2.5 fF; the source delivers both on the rising edge
    let rising = edge("A", InputEdge::Rise, true);
    let job = setup.job("nand", Pass::Fine, &[(rising.clone(), TIMING)]).unwrap();
    let read = setup.read_fine(&job, 0, &rising, &TIMING, &fine(0.0, Some(-1.8e-15))).unwrap();
    assert!((read.delay - 0.020).abs() < 1e-12);
    assert!((read.transition - 0.015).abs() < 1e-12);
    assert!((read.charge.unwrap() - 0.002).abs() < 1e-12);
    assert!((read.charge_settled.unwrap() - 0.0025).abs() < 1e-12);
    assert_eq!(read.max_step, 0.001);

    let falling = edge("A", InputEdge::Fall, true);
    let read = setup.read_fine(&job, 0, &falling, &TIMING, &fine(1.8, Some(1.8e-15))).unwrap();
    assert!((read.charge.unwrap() - 0.002).abs() < 1e-12);
    assert!((read.charge_settled.unwrap() - 0.0025).abs() < 1e-12);
}

#[test]
fn settling_limit_is_two_percent_of_the_rail() {
    let f = fixture();
    let setup = CellSetup::new(&f.cell, &f.subcircuit, &f.corner, &f.thresholds, &f.step, &f.models, &f.decks, &f.shapes).unwrap();
    let rising = edge("A", InputEdge::Rise, false);
    let falling = edge("A", InputEdge::Fall, false);
    let job = setup.job("nand", Pass::Fine, &[(rising.clone(), TIMING)]).unwrap();
    let read = |edge: &Edge, settled: f64| setup.read_fine(&job, 0, edge, &TIMING, &fine(settled, None));
    assert!(read(&rising, 0.0359).is_ok());
    assert!(read(&rising, 0.0361).is_err());
    assert!(read(&falling, 1.7641).is_ok());
    assert!(read(&falling, 1.7639).is_err());
}

#[test]
fn wrong_sign_charge_and_missing_values_fail() {
    let f = fixture();
    let setup = CellSetup::new(&f.cell, &f.subcircuit, &f.corner, &f.thresholds, &f.step, &f.models, &f.decks, &f.shapes).unwrap();
    let rising = edge("B", InputEdge::Rise, true);
    let falling = edge("B", InputEdge::Fall, true);
    let job = setup.job("nand", Pass::Fine, &[(rising.clone(), TIMING)]).unwrap();
    assert!(setup.read_fine(&job, 0, &rising, &TIMING, &fine(0.0, Some(3.6e-15))).is_err());
    assert!(setup.read_fine(&job, 0, &falling, &TIMING, &fine(1.8, Some(-3.6e-15))).is_err());
    assert!(setup.read_fine(&job, 0, &rising, &TIMING, &fine(0.0, None)).is_err());
    let mut garbled = fine(0.0, Some(-3.6e-15));
    garbled.values.remove("e0_transition");
    assert!(setup.read_fine(&job, 0, &rising, &TIMING, &garbled).is_err());
    let mut no_settled = fine(0.0, Some(-3.6e-15));
    no_settled.values.remove("e0_charge_settled");
    assert!(setup.read_fine(&job, 0, &rising, &TIMING, &no_settled).is_err());
}

#[test]
fn coarse_values_are_checked() {
    let f = fixture();
    let setup = CellSetup::new(&f.cell, &f.subcircuit, &f.corner, &f.thresholds, &f.step, &f.models, &f.decks, &f.shapes).unwrap();
    let rising = edge("A", InputEdge::Rise, false);
    let job = setup.job("nand", Pass::Coarse, &[(rising.clone(), TIMING)]).unwrap();
    let read = |values: Measurements| setup.read_coarse(&job, 0, &rising, &TIMING, &values);
    let good = read(coarse(-5e-12, 30e-12, 0.1e-9)).unwrap();
    assert!((good.delay + 0.005).abs() < 1e-12 && (good.edge - 0.03).abs() < 1e-12 && (good.settle - 0.1).abs() < 1e-12);

    // a settling time outside the window, just past each end
    assert!(read(coarse(5e-12, 30e-12, 0.0199e-9)).is_err());
    assert!(read(coarse(5e-12, 30e-12, 0.3001e-9)).is_err());
    assert!(read(coarse(5e-12, 0.0, 0.1e-9)).is_err());

    // a threshold the output never crossed leaves the value empty
    let mut missing = coarse(5e-12, 30e-12, 0.1e-9);
    missing.values.remove("e0_edge");
    missing.missing.insert("e0_edge".into(), "no value (the measurement failed)".into());
    let error = read(missing).unwrap_err();
    assert!(matches!(error, characterise::Error::Missing(_)), "{error}");

    // the time the output leaves its rail is read too, and its loss is a lost edge
    assert!((good.leave - 0.05).abs() < 1e-12);
    let mut no_leave = coarse(5e-12, 30e-12, 0.1e-9);
    no_leave.values.remove("e0_leave");
    no_leave.missing.insert("e0_leave".into(), "no value (the measurement failed)".into());
    assert!(matches!(read(no_leave), Err(characterise::Error::Missing(_))));
}

#[test]
fn a_restarted_edge_holds_the_output_and_the_stack_node() {
    let f = fixture();
    let setup = CellSetup::new(&f.cell, &f.subcircuit, &f.corner, &f.thresholds, &f.step, &f.models, &f.decks, &f.shapes).unwrap();
    let rising = edge("A", InputEdge::Rise, false);
    let falling = edge("A", InputEdge::Fall, false);
    let restarted = Timing { restart: Some(0.025), ..TIMING };

    // a deck with no restart has no switch
    let plain = setup.job("nand", Pass::Fine, &[(rising.clone(), TIMING)]).unwrap();
    assert!(!plain.deck.contains("imdel_hold") && !plain.deck.contains("vhold"), "{}", plain.deck);
    assert!(plain.deck.contains(".subckt nokit__nand2_1 A B VGND VNB VPB VPWR Y\n"));

    let job = setup.job("nand", Pass::Fine, &[(falling.clone(), TIMING), (rising.clone(), restarted)]).unwrap();
    let deck = &job.deck;
    // the stack node is a port, and a switch holds it and the output
    assert!(deck.contains(".subckt nokit__nand2_1 A B VGND VNB VPB VPWR Y n1\n"), "{deck}");
    assert!(deck.contains("xdut A B vgnd vgnd vpwr vpwr Y xint0 nokit__nand2_1"), "{deck}");
    assert!(deck.contains("shold0 Y hold0 hold vgnd imdel_hold") && deck.contains("shold1 xint0 hold1 hold vgnd imdel_hold"), "{deck}");
    // the edge from DC keeps its switches open; the restarted one runs to 25 ps, then from there
    let (first, second) = deck.split_once("* edge e1:").unwrap();
    assert!(first.contains("alter @vhold[pwl] = [ 0 0 1n 0 ]\ntran "), "{first}");
    assert!(second.contains("tran 0.000500n 0.025000n 0 0.010000n"), "{second}");
    assert!(second.contains("alter vhold0 dc = v_e1_hold0") && second.contains("let v_e1_hold1 = v(xint0)[length(time)-1]"), "{second}");
    // the stop and the settled check move with the restart
    assert!(second.contains(&format!("tran 0.001000n {:.6}n 0 0.001000n", 0.3 - 0.025 + 1e-6)), "{second}");
    assert!(second.contains(&format!("find v(Y) at={:.6}n", 0.299 - 0.025 + 1e-6)), "{second}");
    assert!(job.expect.contains(&"e1_bridge".to_string()) && !job.expect.contains(&"e0_bridge".to_string()));

    // a pin-charge edge cannot restart
    let charge = edge("A", InputEdge::Rise, true);
    assert!(setup.job("nand", Pass::Fine, &[(charge, restarted)]).is_err());
}

#[test]
fn positive_arcs_are_refused() {
    let mut f = fixture();
    f.cell.function = "(A&B)".into();
    assert!(CellSetup::new(&f.cell, &f.subcircuit, &f.corner, &f.thresholds, &f.step, &f.models, &f.decks, &f.shapes).is_err());
}
