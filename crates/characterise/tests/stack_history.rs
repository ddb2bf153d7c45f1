// NOR2 stack-node history

use characterise::deck::Point;
use characterise::run::{measure, Project};
use characterise::stimulus::{DriverShapes, EdgeShapes, Shape, SupplyShapes, SHARES};
use spice::{Job, Models, Pool, PoolConfig};
use std::path::{Path, PathBuf};

const RAIL: f64 = 1.8;

fn root() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("../..")
}

/// Fail unless the output sits within 2 % of ground as the second edge begins.
fn check_settled(name: &str, volts: f64) -> Result<(), String> {
    if volts.abs() <= 0.02 * RAIL {
        Ok(())
    } else {
        Err(format!("{name}: output at {volts} V before the second edge, not settled"))
    }
}

/// Fail unless the delay after a first edge is shorter than the one from DC
/// by at least `least` ps.
fn check_shorter(name: &str, from_dc: f64, after_edge: f64, least: f64) -> Result<(), String> {
    let shorter = (from_dc - after_edge) * 1e12;
    if shorter >= least {
        Ok(())
    } else {
        Err(format!("{name}: {shorter:.3} ps shorter after an edge, less than {least} ps"))
    }
}

/// Fail unless a value lies within a quarter of the history difference of
/// the delay from DC.
fn check_nearer(name: &str, value: f64, from_dc: f64, after_edge: f64) -> Result<(), String> {
    if (value - from_dc).abs() <= 0.25 * (from_dc - after_edge).abs() {
        Ok(())
    } else {
        Err(format!("{name}: {:.3} ps is not near the delay from DC, {:.3} ps", value * 1e12, from_dc * 1e12))
    }
}

#[test]
fn nearer_limit_on_both_sides() {
    assert!(check_nearer("y", 46.24e-12, 46.0e-12, 45.0e-12).is_ok());
    assert!(check_nearer("y", 45.76e-12, 46.0e-12, 45.0e-12).is_ok());
    assert!(check_nearer("y", 46.26e-12, 46.0e-12, 45.0e-12).is_err());
    assert!(check_nearer("y", 45.74e-12, 46.0e-12, 45.0e-12).is_err());
}

#[test]
fn settled_limit() {
    assert!(check_settled("y", 0.036).is_ok());
    assert!(check_settled("y", -0.036).is_ok());
    assert!(check_settled("y", 0.0361).is_err());
    assert!(check_settled("y", -0.0361).is_err());
}

#[test]
fn shorter_limit_and_order() {
    assert!(check_shorter("y", 46.0e-12, 45.0e-12, 0.999).is_ok());
    assert!(check_shorter("y", 46.0e-12, 45.002e-12, 1.0).is_err());
    assert!(check_shorter("y", 45.0e-12, 46.0e-12, 1.0).is_err());
}

#[test]
fn nor2_a_rises_sooner_after_an_edge() {
    let pdk = std::env::var("PDK_ROOT").expect("PDK_ROOT must be set for the ngspice tests");
    let text = std::fs::read_to_string(root().join("tests/cases/characterise/nor2_stack_history.sp")).unwrap();

    // name every figure the deck prints
    let mut names = Vec::new();
    for point in ["10ps", "50ps"] {
        for cell in ["nor2_1", "nor2_8"] {
            for pin in ["a", "b"] {
                for kind in ["dc", "edge", "low"] {
                    names.push(format!("{cell}_{pin}_{point}_{kind}"));
                }
                if pin == "a" {
                    names.push(format!("{cell}_a_{point}_dc_stack"));
                    names.push(format!("{cell}_a_{point}_edge_stack"));
                }
            }
        }
    }

    // run the deck on a fresh cache
    let folder = std::env::temp_dir().join(format!("imdel-stack-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&folder);
    let lib = PathBuf::from(&pdk).join("sky130A/libs.tech/combined/sky130.lib.spice");
    let models = Models::load(&lib, "tt").unwrap();
    let config = PoolConfig { workers: 1, runs: folder.join("runs"), cache: folder.join("cache"), ngspice: "ngspice".into() };
    let pool = Pool::new(config, models).unwrap();
    let job = Job::new("nor2_stack_history", text.replace("PDK_ROOT", &pdk), names.clone());
    eprintln!("running the nor2 stack-history deck in ngspice");
    let start = std::time::Instant::now();
    let results = pool.run("stack", std::slice::from_ref(&job)).unwrap();
    let measured = results[0].as_ref().unwrap();
    eprintln!("deck done in {:.1} s", start.elapsed().as_secs_f64());

    // report and check each arc
    let value = |name: String| measured.get(&name).unwrap_or_else(|| panic!("{name} missing"));
    let mut failures = Vec::new();
    for (point, slew, load) in [("10ps", 10, 0.5), ("50ps", 50, 1.0)] {
        for cell in ["nor2_1", "nor2_8"] {
            for pin in ["a", "b"] {
                let stem = format!("{cell}_{pin}_{point}");
                let from_dc = value(format!("{stem}_dc"));
                let after_edge = value(format!("{stem}_edge"));
                let low = value(format!("{stem}_low"));
                eprintln!(
                    "{cell} {} to Y rise, {slew} ps, {load} fF: from DC {:.3} ps, after an edge {:.3} ps, {:.3} ps shorter",
                    pin.to_uppercase(),
                    from_dc * 1e12,
                    after_edge * 1e12,
                    (from_dc - after_edge) * 1e12
                );
                if pin == "a" {
                    eprintln!(
                        "    node between the series PMOS devices as A falls: from DC {:.3} V, after an edge {:.3} V",
                        value(format!("{stem}_dc_stack")),
                        value(format!("{stem}_edge_stack"))
                    );
                }
                failures.extend(check_settled(&stem, low).err());
            }
        }
    }
    failures.extend(
        check_shorter("nor2_1_a_10ps", value("nor2_1_a_10ps_dc".into()), value("nor2_1_a_10ps_edge".into()), 1.0).err(),
    );

    // the product's own edge of the same point starts from DC too; the
    // hand deck drives straight ramps, so the product does here as well
    let mut project = Project::load(&root().join("imdel.toml")).unwrap();
    let ramp = Shape::new(SHARES.iter().map(|share| (share - 0.2) / 0.6).collect()).unwrap();
    project.shapes = Some(DriverShapes { high: SupplyShapes::Every(EdgeShapes { rise: ramp.clone(), fall: ramp }), low: None });
    let config = PoolConfig { workers: 2, runs: folder.join("product_runs"), cache: folder.join("product_cache"), ngspice: "ngspice".into() };
    let pool = Pool::new(config, project.models.clone()).unwrap();
    let cell = project.cell("sky130_fd_sc_hd__nor2_1").unwrap();
    let corner = project.config.corner("tt_025C_1v80").unwrap();
    let work = [(&cell, corner, "stack_product".to_string(), vec![Point::new("A", 0.01, 0.0005)])];
    let product = measure(&project, &pool, "stack product", &work).unwrap()[0][0].cell_rise * 1e-9;
    let (from_dc, after_edge) = (value("nor2_1_a_10ps_dc".into()), value("nor2_1_a_10ps_edge".into()));
    eprintln!("nor2_1 A to Y rise, 10 ps, 0.5 fF: product {:.3} ps", product * 1e12);
    failures.extend(check_nearer("nor2_1_a_10ps product", product, from_dc, after_edge).err());

    assert!(failures.is_empty(), "{}", failures.join("\n"));
    let _ = std::fs::remove_dir_all(folder);
}
