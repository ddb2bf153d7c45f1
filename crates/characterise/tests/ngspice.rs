// Product decks against independent figures

use characterise::deck::Point;
use characterise::run::{measure, Project};
use spice::{Job, Pool, PoolConfig};
use std::path::{Path, PathBuf};

fn root() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("../..")
}

/// A pool with its own empty cache, so that every deck runs in ngspice.
fn fresh_pool(project: &Project, name: &str) -> (Pool, PathBuf) {
    let folder = std::env::temp_dir().join(format!("imdel-{name}-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&folder);
    let config = PoolConfig { workers: 2, runs: folder.join("runs"), cache: folder.join("cache"), ngspice: "ngspice".into() };
    (Pool::new(config, project.models.clone()).unwrap(), folder)
}

fn pdk_root() -> String {
    std::env::var("PDK_ROOT").expect("PDK_ROOT must be set for the ngspice tests")
}

#[test]
fn edges_agree_with_a_separate_deck() {
    let project = Project::load(&root().join("imdel.toml")).unwrap();
    let (pool, folder) = fresh_pool(&project, "edges");
    let cell = project.cell("sky130_fd_sc_hd__inv_1").unwrap();
    let corner = project.config.corner("tt_025C_1v80").unwrap();
    let point = Point::new("A", 0.122474, 0.00952062);

    let text = std::fs::read_to_string(root().join("tests/cases/characterise/inv_1_edges.sp")).unwrap();
    let names = ["hand_fall_delay", "hand_rise_delay", "hand_fall_slew", "hand_rise_slew"];
    let separate = Job::new(
        "edges_separate",
        text.replace("PDK_ROOT", &pdk_root()),
        names.iter().map(|n| n.to_string()).collect(),
    );
    eprintln!("running the product's edges and the separate deck in ngspice");
    let measured = measure(&project, &pool, "edges", &[(&cell, corner, "edges".into(), vec![point])]).unwrap()[0][0];
    let results = pool.run("edges", &[separate]);
    let hand = results[0].as_ref().unwrap();

    let pairs = [
        ("cell_fall", measured.cell_fall, hand.get("hand_fall_delay").unwrap() * 1e9),
        ("cell_rise", measured.cell_rise, hand.get("hand_rise_delay").unwrap() * 1e9),
        ("fall_transition", measured.fall_transition, hand.get("hand_fall_slew").unwrap() * 1e9),
        ("rise_transition", measured.rise_transition, hand.get("hand_rise_slew").unwrap() * 1e9),
    ];
    for (name, product, separate) in pairs {
        eprintln!("{name}: product {:.3} ps, separate deck {:.3} ps", product * 1e3, separate * 1e3);
        assert!((product - separate).abs() <= 0.01 * separate.abs(), "{name}: {product} against {separate}");
    }

    // the two edges differ by far more than the agreement above, so a swap fails
    assert!(pairs[1].2 > 1.3 * pairs[0].2, "rise {} and fall {} are too close to tell apart", pairs[1].2, pairs[0].2);
    assert!(pairs[3].2 > 1.3 * pairs[2].2);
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

    // overlap and junction charge add to the oxide's, but never double it
    for value in [rise, fall] {
        assert!(value > 0.75 * hand_pf && value < 1.35 * hand_pf, "{value} pF against {hand_pf} pF");
    }
    let _ = std::fs::remove_dir_all(folder);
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
