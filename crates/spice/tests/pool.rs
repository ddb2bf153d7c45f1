// Job pool against ngspice

use spice::{Job, Models, Pool, PoolConfig};
use std::path::{Path, PathBuf};

fn cases() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("../../tests/cases/spice")
}

fn pool(name: &str) -> (Pool, PathBuf) {
    let folder = std::env::temp_dir().join(format!("imdel-pool-{name}-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&folder);
    let models = Models::load(&cases().join("models.lib"), "tt").unwrap();
    let config = PoolConfig { workers: 2, runs: folder.join("runs"), cache: folder.join("cache"), ngspice: "ngspice".into() };
    (Pool::new(config, models).unwrap(), folder)
}

/// An inverter deck whose subcircuit carries the given n-device model.
fn deck(nmos: &str, measure: &str) -> Job {
    let models = Models::load(&cases().join("models.lib"), "tt").unwrap();
    let text = format!(
        "* pool test inverter\n{}\n.subckt inv a y vdd vss\nmn y a vss vss {nmos} w=1u l=0.15u\nmp y a vdd vdd tp w=2u l=0.15u\n.ends\n\
         vdd vdd 0 1.8\nva a 0 pwl(0 0 100p 0 200p 1.8)\nx1 a y vdd 0 inv\ncl y 0 5f\n.control\nset num_threads=1\ntran 1p 1n\n\
         meas tran v_fall trig v(a) val=0.9 rise=1 targ v(y) val=0.9 {measure}=1\necho \"fall = $&v_fall\"\n.endc\n.end\n",
        models.deck_lines()
    );
    Job::new(&format!("inv_{nmos}_{measure}"), text, vec!["fall".into()])
}

fn entries(folder: &Path) -> usize {
    std::fs::read_dir(folder.join("cache")).map(|dir| dir.count()).unwrap_or(0)
}

#[test]
fn one_device_model_changes_the_key() {
    let (pool, folder) = pool("key");
    let normal = deck("tn", "fall");
    let low = deck("tn_low", "fall");
    assert_ne!(pool.key(&normal), pool.key(&low));
    assert_eq!(pool.key(&normal), pool.key(&deck("tn", "fall")));
    let _ = std::fs::remove_dir_all(folder);
}

#[test]
fn models_reach_the_library_and_continuous_files_only() {
    let models = Models::load(&cases().join("models.lib"), "tt").unwrap();
    let cases = cases().canonicalize().unwrap();
    assert_eq!(models.files, vec![cases.join("continuous/devices.spice"), cases.join("models.lib")]);
    assert!(models.deck_lines().contains(".param vto_n=0.45"));
    assert!(!models.deck_lines().contains("legacy/devices.spice"));
}

#[test]
fn good_run_is_cached_and_failed_run_is_not() {
    let (pool, folder) = pool("runs");
    eprintln!("running two decks in ngspice");
    let good = deck("tn", "fall");
    // a rising output never happens on this edge, so the measurement fails
    let bad = deck("tn", "rise");
    let results = pool.run("pool test", &[good.clone(), bad.clone()]);

    let fall = results[0].as_ref().expect("good deck runs").get("fall").unwrap();
    assert!(fall > 1e-12 && fall < 500e-12, "fall delay {fall}");
    let error = results[1].as_ref().expect_err("bad deck fails").to_string();
    assert!(error.contains("fall") && error.contains("failed"), "{error}");
    assert!(error.contains(".log"), "{error}");

    assert!(pool.models().digest.len() == 64);
    assert!(folder.join("cache").join(pool.key(&good)).exists());
    assert!(!folder.join("cache").join(pool.key(&bad)).exists());
    assert_eq!(entries(&folder), 1);

    // a second run is served from the cache
    let again = pool.run("pool test", &[good]);
    assert_eq!(again[0].as_ref().unwrap().get("fall"), Some(fall));
    let _ = std::fs::remove_dir_all(folder);
}

#[test]
fn missing_ngspice_fails() {
    let models = Models::load(&cases().join("models.lib"), "tt").unwrap();
    let folder = std::env::temp_dir().join(format!("imdel-pool-none-{}", std::process::id()));
    let config = PoolConfig { workers: 1, runs: folder.join("runs"), cache: folder.join("cache"), ngspice: "/nonexistent/ngspice".into() };
    assert!(Pool::new(config, models).is_err());
    let _ = std::fs::remove_dir_all(folder);
}

#[test]
fn partial_run_lists_lost_values_and_is_not_cached() {
    let (pool, folder) = pool("partial");
    let mut job = deck("tn", "rise");
    job.name = "inv_partial".into();
    job.deck = job.deck.replace("echo \"fall = $&v_fall\"", "echo \"fall = $&v_fall\"\necho \"other = 1.5e-12\"");
    job.expect.push("other".into());
    job.partial = true;
    let result = pool.run("pool test", std::slice::from_ref(&job)).remove(0).expect("a partial run returns what it has");
    assert_eq!(result.get("other"), Some(1.5e-12));
    assert!(result.missing.contains_key("fall"));
    assert!(!folder.join("cache").join(pool.key(&job)).exists());

    job.partial = false;
    assert!(pool.run("pool test", std::slice::from_ref(&job)).remove(0).is_err());
    let _ = std::fs::remove_dir_all(folder);
}
