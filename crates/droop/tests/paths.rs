// Path deck against a hand-written deck

use characterise::deck::InputEdge;
use characterise::flavour::SUBSTITUTIONS;
use characterise::kit::{self, Subcircuit};
use droop::paths::{path_subcircuits, stimulus, stop_time, time_path, DrawnPath, PathDeck, PathLibrary, Reference, Stage};
use characterise::run::Project;
use spice::{Job, Pool, PoolConfig};
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

fn root() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("../..")
}

#[test]
fn one_stage_agrees_with_a_hand_deck() {
    let project = Project::load(&root().join("imdel.toml")).unwrap();
    let library = PathLibrary::load(&root().join("tests/cases/paths/shaped.lib")).unwrap();
    let corner = library.corner(&project.config.corners).unwrap();
    let path = DrawnPath {
        number: 1,
        stages: vec![Stage {
            cell: "sky130_fd_sc_hd__inv_1".into(),
            pin: "A".into(),
            output: "Y".into(),
            ties: BTreeMap::new(),
            load: 0.010,
            input: InputEdge::Rise,
        }],
    };

    // the product's deck
    let timing = time_path(&library, &path, 0.1).unwrap();
    let first = stimulus(&library, &path, 0.1).unwrap();
    assert_eq!(first.waveform, "imdel_rise");
    let template = PathDeck::load_template(&project).unwrap();
    let subcircuits = path_subcircuits(&project, std::slice::from_ref(&path)).unwrap();
    let deck = PathDeck { template: &template, project: &project, corner, thresholds: &library.thresholds, subcircuits: &subcircuits };
    let lead = project.config.step.lead_ps * 1e-3;
    let product = deck.job("one_stage", &path, &first, stop_time(lead, &first, &timing), 0.5e-3).unwrap();

    // the hand deck
    let pdk_root = std::env::var("PDK_ROOT").expect("PDK_ROOT must be set for the ngspice tests");
    let text = std::fs::read_to_string(root().join("tests/cases/paths/inv_1_shaped.sp")).unwrap();
    let hand = Job::new("one_stage_hand", text.replace("PDK_ROOT", &pdk_root), vec!["hand_delay".into(), "hand_input_slew".into()]);

    // an empty cache, so that both decks run
    let folder = std::env::temp_dir().join(format!("imdel-paths-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&folder);
    let config = PoolConfig { workers: 2, runs: folder.join("runs"), cache: folder.join("cache"), ngspice: "ngspice".into() };
    let pool = Pool::new(config, project.models.clone()).unwrap();
    eprintln!("running the product's one-stage path and the hand deck in ngspice");
    let mut results = pool.run("one stage", &[product, hand]).unwrap().into_iter();
    let product = Reference::read(&path, &results.next().unwrap().unwrap()).unwrap();
    let hand = results.next().unwrap().unwrap();

    let product_ps = product.delays()[0] * 1e3;
    let hand_ps = hand.get("hand_delay").unwrap() * 1e12;
    let slew_ps = hand.get("hand_input_slew").unwrap() * 1e12;
    eprintln!("stage delay: product {product_ps:.4} ps, hand deck {hand_ps:.4} ps, library {:.4} ps; hand input slew {slew_ps:.3} ps", timing.stages[0].delay * 1e3);
    assert!((slew_ps - 100.0).abs() < 0.01, "the hand deck's input takes {slew_ps} ps from 20 to 80 %");
    assert!((product_ps - hand_ps).abs() < 0.05, "product {product_ps} ps against hand deck {hand_ps} ps");
    let _ = std::fs::remove_dir_all(folder);
}

fn inverter(cell: &str, input: InputEdge) -> Stage {
    Stage { cell: cell.into(), pin: "A".into(), output: "Y".into(), ties: BTreeMap::new(), load: 0.005, input }
}

#[test]
fn a_low_stage_carries_its_own_subcircuit() {
    let project = Project::load(&root().join("imdel.toml")).unwrap();
    let library = PathLibrary::load(&root().join("tests/cases/paths/shaped.lib")).unwrap();
    let corner = library.corner(&project.config.corners).unwrap();
    let high = DrawnPath { number: 2, stages: vec![inverter("sky130_fd_sc_hd__inv_1", InputEdge::Rise)] };
    let path = DrawnPath { number: 2, stages: vec![high.stages[0].clone(), inverter("imdel_lvt__inv_1", InputEdge::Fall)] };

    // stand in for the derived cell: the kit's inv_1 with the low devices and name
    let kit_text = kit::subcircuit(&project.spice, "sky130_fd_sc_hd__inv_1").unwrap();
    let mut text = kit_text.text.replacen("sky130_fd_sc_hd__inv_1", "imdel_lvt__inv_1", 1);
    for (from, to) in SUBSTITUTIONS {
        text = text.replace(&format!("{from} "), &format!("{to} "));
    }
    let low = Subcircuit { name: "imdel_lvt__inv_1".into(), ports: kit_text.ports.clone(), text };
    let mut subcircuits = path_subcircuits(&project, std::slice::from_ref(&high)).unwrap();
    subcircuits.insert(low.name.clone(), low);

    // render the two-stage deck
    eprintln!("rendering a path of a high and a low inv_1");
    let first = stimulus(&library, &path, 0.1).unwrap();
    let template = PathDeck::load_template(&project).unwrap();
    let deck = PathDeck { template: &template, project: &project, corner, thresholds: &library.thresholds, subcircuits: &subcircuits };
    let job = deck.job("low_stage", &path, &first, 1.0, 0.5e-3).unwrap();
    assert!(job.deck.contains(".subckt sky130_fd_sc_hd__inv_1 ") && job.deck.contains(".subckt imdel_lvt__inv_1 "), "{}", job.deck);
    assert!(job.deck.contains("\nx1 n0 vgnd vgnd vpwr vpwr n1 sky130_fd_sc_hd__inv_1\n"), "{}", job.deck);
    assert!(job.deck.contains("\nx2 n1 vgnd vgnd vpwr vpwr n2 imdel_lvt__inv_1\n"), "{}", job.deck);
    assert!(job.deck.contains("sky130_fd_pr__pfet_01v8_lvt"));

    // a cell without a subcircuit fails by name
    let mut without = subcircuits.clone();
    without.remove("imdel_lvt__inv_1");
    let deck = PathDeck { subcircuits: &without, ..deck };
    let error = deck.job("low_stage", &path, &first, 1.0, 0.5e-3).unwrap_err().to_string();
    assert!(error.contains("imdel_lvt__inv_1") && error.contains("stage 2"), "{error}");
}
