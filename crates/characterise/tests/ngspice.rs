// Product decks against independent figures

use characterise::flavour::Flavour;
use characterise::deck::Point;
use characterise::run::{measure, Project};
use common::{fresh_pool, root};
use spice::Job;
use std::path::PathBuf;

mod common;

fn pdk_root() -> String {
    std::env::var("PDK_ROOT").expect("PDK_ROOT must be set for the ngspice tests")
}

/// The PWL points of one measured shape at a 20 to 80 % time of `span` ns,
/// from `from` to `to` volts, starting at 0.5 ns; the ends continue the
/// first and last segments to the rails.
fn edge_points(times: &[f64], span: f64, from: f64, to: f64) -> String {
    let shares: Vec<f64> = (1..=19).map(|k| k as f64 * 0.05).collect();
    let mut points = vec![(0.0, times[0] - (times[1] - times[0]))];
    points.extend(shares.iter().copied().zip(times.iter().copied()));
    points.push((1.0, times[18] + (times[18] - times[17])));
    let origin = points[0].1;
    let mut text = format!("0 {from}");
    for (share, time) in points {
        text.push_str(&format!(" {:.9}n {:.9}", 0.5 + (time - origin) * span, from + share * (to - from)));
    }
    text
}

#[test]
fn shaped_edges_agree_with_a_separate_deck() {
    let project = Project::load(&root().join("imdel.toml")).unwrap();
    let (pool, folder) = fresh_pool(&project, "edges");
    let cell = project.cell("sky130_fd_sc_hd__inv_1").unwrap();
    let corner = project.config.corner("tt_025C_1v80").unwrap();
    let shapes = project.shapes(Flavour::High, corner.vdd).unwrap();
    let (slew, load) = (0.122474, 0.00952062);
    let point = Point::new("A", slew, load);

    // each input edge through its own shape, and through the other edge's shape
    let text = std::fs::read_to_string(root().join("tests/cases/characterise/inv_1_shaped_edge.sp")).unwrap().replace("PDK_ROOT", &pdk_root());
    let deck = |name: &str, times: &[f64], rising: bool| {
        let (from, to, input, output, slew_from, slew_to) =
            if rising { (0.0, 1.8, "rise", "fall", "1.44", "0.36") } else { (1.8, 0.0, "fall", "rise", "0.36", "1.44") };
        let deck = text
            .replace("EDGE_POINTS", &edge_points(times, slew, from, to))
            .replace("IN_DIR", input)
            .replace("OUT_DIR", output)
            .replace("SLEW_FROM", slew_from)
            .replace("SLEW_TO", slew_to);
        Job::new(name, deck, vec!["hand_delay".into(), "hand_slew".into()])
    };
    let jobs = [
        deck("rising_input", &shapes.rise.times, true),
        deck("falling_input", &shapes.fall.times, false),
        deck("rising_input_swapped", &shapes.fall.times, true),
        deck("falling_input_swapped", &shapes.rise.times, false),
    ];
    eprintln!("running the product's edges and four separate decks in ngspice");
    let measured = measure(&project, &pool, "edges", &[(&cell, corner, "edges".into(), vec![point])]).unwrap()[0][0];
    let results: Vec<spice::Measurements> = pool.run("edges", &jobs).unwrap().into_iter().map(|run| run.unwrap()).collect();
    let hand = |index: usize, name: &str| results[index].get(name).unwrap() * 1e9;

    let pairs = [
        ("cell_fall", measured.cell_fall, hand(0, "hand_delay"), hand(2, "hand_delay")),
        ("fall_transition", measured.fall_transition, hand(0, "hand_slew"), hand(2, "hand_slew")),
        ("cell_rise", measured.cell_rise, hand(1, "hand_delay"), hand(3, "hand_delay")),
        ("rise_transition", measured.rise_transition, hand(1, "hand_slew"), hand(3, "hand_slew")),
    ];
    for (name, product, separate, swapped) in pairs {
        eprintln!("{name}: product {:.3} ps, separate deck {:.3} ps, with the shapes swapped {:.3} ps", product * 1e3, separate * 1e3, swapped * 1e3);
        assert!((product - separate).abs() <= TOLERANCE_NS, "{name}: {product} against {separate}");
    }

    // swapped shapes move both delays by far more than the agreement above
    for (name, _, separate, swapped) in pairs.iter().filter(|pair| pair.0.starts_with("cell")) {
        assert!((swapped - separate).abs() > 3.0 * TOLERANCE_NS, "{name}: swapped shapes give {swapped} against {separate}");
    }
    let _ = std::fs::remove_dir_all(folder);
}

/// Agreement of the product's edges with the separate deck, 0.1 ps.
const TOLERANCE_NS: f64 = 1e-4;

#[test]
fn low_flavour_fall_agrees_with_a_separate_deck() {
    let project = Project::load(&root().join("imdel.toml")).unwrap();
    let (pool, folder) = fresh_pool(&project, "lvt-edge");
    let cell = project.cell("imdel_lvt__inv_1").unwrap();
    let corner = project.config.corner("tt_025C_1v80").unwrap();
    let shapes = project.shapes(Flavour::Low, corner.vdd).unwrap();
    let slew = characterise::grid::middle(&cell.index.slews);
    let load = characterise::grid::middle(&cell.index.loads);
    let point = Point::new("A", slew, load);

    // the hand deck with the low-threshold models, and with the kit's own
    let text = std::fs::read_to_string(root().join("tests/cases/characterise/lvt_inv_1_fall.sp"))
        .unwrap()
        .replace("PDK_ROOT", &pdk_root())
        .replace("EDGE_POINTS", &edge_points(&shapes.rise.times, slew, 0.0, 1.8))
        .replace("LOAD", &format!("{}p", load));
    let deck = |name: &str, nmodel: &str, pmodel: &str| {
        Job::new(name, text.replace("NMODEL", nmodel).replace("PMODEL", pmodel), vec!["hand_delay".into()])
    };
    let jobs = [
        deck("low_models", "sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8_lvt"),
        deck("swapped_models", "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt"),
    ];
    eprintln!("running imdel_lvt__inv_1 at {slew} ns and {load} pF and two separate decks in ngspice");
    let measured = measure(&project, &pool, "lvt edge", &[(&cell, corner, "lvt_edge".into(), vec![point])]).unwrap()[0][0];
    let results: Vec<spice::Measurements> = pool.run("lvt edge", &jobs).unwrap().into_iter().map(|run| run.unwrap()).collect();
    let separate = results[0].get("hand_delay").unwrap() * 1e9;
    let swapped = results[1].get("hand_delay").unwrap() * 1e9;
    eprintln!(
        "cell_fall: product {:.3} ps, separate deck {:.3} ps, with the high-threshold models {:.3} ps",
        measured.cell_fall * 1e3,
        separate * 1e3,
        swapped * 1e3
    );
    assert!((measured.cell_fall - separate).abs() <= TOLERANCE_NS, "{} against {separate}", measured.cell_fall);
    assert!((swapped - separate).abs() > 3.0 * TOLERANCE_NS, "swapped models give {swapped} against {separate}");
    let _ = std::fs::remove_dir_all(folder);
}

/// Oxide thickness of the first model bin after a device's subcircuit.
fn toxe(models: &str, device: &str) -> f64 {
    let start = models
        .find(&format!(".subckt  {device}  "))
        .or_else(|| models.find(&format!(".subckt {device} ")))
        .unwrap_or_else(|| panic!("no subcircuit {device} in the model file"));
    let rest = &models[start..];
    let at = rest.find("toxe = ").expect("a toxe after the subcircuit");
    let value = rest[at + 7..].split_whitespace().next().unwrap();
    value.parse().unwrap_or_else(|_| panic!("toxe {value:?} of {device} is not a number"))
}

#[test]
fn pin_capacitance_matches_the_gate_oxide() {
    let project = Project::load(&root().join("imdel.toml")).unwrap();
    let (pool, folder) = fresh_pool(&project, "pincap");
    let cell = project.cell("sky130_fd_sc_hd__inv_1").unwrap();
    let corner = project.config.corner("tt_025C_1v80").unwrap();

    // gate area of every device on pin A, from the kit netlist
    let mut cox_area = 0.0;
    let models_path = PathBuf::from(pdk_root()).join("sky130A/libs.tech/combined/continuous/models_fet.spice");
    let models = std::fs::read_to_string(&models_path).unwrap();
    for line in cell.subcircuit.text.lines().filter(|l| l.starts_with('X')) {
        let words: Vec<&str> = line.split_whitespace().collect();
        assert_eq!(words[2], "A", "every inv_1 device has its gate on A");
        let size = |key: &str| -> f64 {
            let text = words.iter().find_map(|w| w.strip_prefix(key)).unwrap();
            text.trim_end_matches('u').parse::<f64>().unwrap() * 1e-6 * 1e-6
        };
        let oxide = 3.9 * 8.854e-12 / toxe(&models, words[5]);
        cox_area += oxide * size("w=") * size("l=");
    }
    let hand_pf = cox_area * 1e12;

    let mut point = Point::new("A", characterise::grid::middle(&cell.index.slews), characterise::grid::middle(&cell.index.loads));
    point.charge = true;
    eprintln!("running the pin-capacitance point in ngspice");
    let measured = measure(&project, &pool, "pincap", &[(&cell, corner, "pincap".into(), vec![point])]).unwrap()[0][0];
    let (rise, fall) = measured.capacitance.unwrap();
    eprintln!("oxide capacitance {hand_pf:.5} pF; measured rise {rise:.5} pF, fall {fall:.5} pF");

    // the charge to the pin's 50 % crossing leaves out the Miller charge
    // that follows it, so it lies below the oxide's, but never at half of it
    for value in [rise, fall] {
        assert!(value > 0.6 * hand_pf && value < 1.1 * hand_pf, "{value} pF against {hand_pf} pF");
    }
    // the whole edge's charge adds overlap and junction charge to the oxide's
    let (settled_rise, settled_fall) = measured.settled_capacitance.unwrap();
    for value in [settled_rise, settled_fall] {
        assert!(value > 0.9 * hand_pf && value < 1.35 * hand_pf, "settled {value} pF against {hand_pf} pF");
    }
    let _ = std::fs::remove_dir_all(folder);
}

/// Drive a cell's pin A from a real inverter, written apart in `deck_file`,
/// whose added loads (`rise_extra`, `fall_extra`) bring its edges near the
/// middle slew, and compare the charge to the pin's 50 % crossing with the
/// product's shaped edge at the slew the real driver gave.
fn pin_charge_against_a_real_driver(name: &str, deck_file: &str, rise_extra: &str, fall_extra: &str) {
    let project = Project::load(&root().join("imdel.toml")).unwrap();
    let (pool, folder) = fresh_pool(&project, &format!("pindriver-{name}"));
    let cell = project.cell(name).unwrap();
    let corner = project.config.corner("tt_025C_1v80").unwrap();
    let middle_slew = characterise::grid::middle(&cell.index.slews);
    let middle_load = characterise::grid::middle(&cell.index.loads);

    // the real driver's two edges
    let text = std::fs::read_to_string(root().join(deck_file)).unwrap().replace("PDK_ROOT", &pdk_root());
    let deck = |name: &str, rising: bool| {
        let (input, extra, direction, from, to) =
            if rising { ("0 1.8 0.5n 1.8 0.7n 0", rise_extra, "rise", "0.36", "1.44") } else { ("0 0 0.5n 0 0.7n 1.8", fall_extra, "fall", "1.44", "0.36") };
        let deck = text
            .replace("DRIVER_INPUT", input)
            .replace("EXTRA", extra)
            .replace("LOAD", &format!("{middle_load}p"))
            .replace("DIR", direction)
            .replace("SLEW_FROM", from)
            .replace("SLEW_TO", to);
        Job::new(name, deck, vec!["hand_charge".into(), "hand_slew".into()])
    };
    eprintln!("running {name} A behind a real driver in ngspice");
    let results: Vec<spice::Measurements> =
        pool.run("pindriver", &[deck("rising_pin", true), deck("falling_pin", false)]).unwrap().into_iter().map(|run| run.unwrap()).collect();
    let real_rise = results[0].get("hand_charge").unwrap() / 0.9 * 1e12;
    let real_fall = -results[1].get("hand_charge").unwrap() / 0.9 * 1e12;
    let rise_slew = results[0].get("hand_slew").unwrap() * 1e9;
    let fall_slew = results[1].get("hand_slew").unwrap() * 1e9;
    for slew in [rise_slew, fall_slew] {
        assert!((slew / middle_slew - 1.0).abs() < 0.1, "the driver's edge of {slew} ns is not near the middle slew {middle_slew} ns");
    }

    // the product's shaped edge at the slew the real driver gave
    let points: Vec<Point> = [rise_slew, fall_slew]
        .iter()
        .map(|slew| {
            let mut point = Point::new("A", *slew, middle_load);
            point.charge = true;
            point
        })
        .collect();
    let measured = measure(&project, &pool, "pindriver", &[(&cell, corner, "pindriver".into(), points)]).unwrap();
    let shaped_rise = measured[0][0].capacitance.unwrap().0;
    let shaped_fall = measured[0][1].capacitance.unwrap().1;
    for (edge, shaped, real) in [("rise", shaped_rise, real_rise), ("fall", shaped_fall, real_fall)] {
        eprintln!("{name} {edge}: shaped edge {:.4} fF, real driver {:.4} fF", shaped * 1e3, real * 1e3);
        assert!((shaped - real).abs() <= 0.25e-3, "{edge}: {shaped} pF against {real} pF");
    }
    // the two edges differ by more than the bound, so a swapped edge fails
    assert!((real_rise - real_fall).abs() > 0.25e-3, "rise {real_rise} and fall {real_fall} are too close to tell apart");
    let _ = std::fs::remove_dir_all(folder);
}

#[test]
fn pin_charge_agrees_with_a_real_driver() {
    pin_charge_against_a_real_driver("sky130_fd_sc_hd__inv_1", "tests/cases/characterise/inv_1_pin_driver.sp", "16.5f", "45f");
}

#[test]
fn low_flavour_pin_charge_agrees_with_a_real_driver() {
    pin_charge_against_a_real_driver("imdel_lvt__inv_1", "tests/cases/characterise/lvt_inv_1_pin_driver.sp", "8.6f", "30f");
}

#[test]
fn a_coarse_pass_that_misses_a_threshold_fails_the_point_and_caches_nothing() {
    let mut project = Project::load(&root().join("imdel.toml")).unwrap();
    // a window that ends a picosecond after the input ramp, before the output crosses 50 %
    project.config.step.settle_ns = 0.0;
    project.config.step.settle_floor_ps = 1.0;
    let (pool, folder) = fresh_pool(&project, "short");
    let cell = project.cell("sky130_fd_sc_hd__inv_1").unwrap();
    let corner = project.config.corner("tt_025C_1v80").unwrap();
    let point = Point::new("A", 0.01, cell.index.loads[cell.index.loads.len() / 2]);

    eprintln!("running an edge whose coarse window is too short");
    let error = measure(&project, &pool, "short", &[(&cell, corner, "short".into(), vec![point])]).unwrap_err().to_string();
    eprintln!("{error}");
    assert!(error.contains("coarse pass"), "{error}");
    let cached = std::fs::read_dir(folder.join("cache")).unwrap().count();
    assert_eq!(cached, 0, "a failed coarse run must not be cached");
    let _ = std::fs::remove_dir_all(folder);
}
