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
    let results = pool.run("pool test", &[good.clone(), bad.clone()]).unwrap();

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
    let again = pool.run("pool test", &[good]).unwrap();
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
    let result = pool.run("pool test", std::slice::from_ref(&job)).unwrap().remove(0).expect("a partial run returns what it has");
    assert_eq!(result.get("other"), Some(1.5e-12));
    assert!(result.missing.contains_key("fall"));
    assert!(!folder.join("cache").join(pool.key(&job)).exists());

    job.partial = false;
    assert!(pool.run("pool test", std::slice::from_ref(&job)).unwrap().remove(0).is_err());
    let _ = std::fs::remove_dir_all(folder);
}

/// A deck that logs its name and run folder to `order` when ngspice starts
/// it, then runs `analysis` and prints `index`.
fn logged(name: &str, index: usize, order: &Path, analysis: &str) -> Job {
    let models = Models::load(&cases().join("models.lib"), "tt").unwrap();
    let text = format!(
        "* pool order {name}\n{}\n.subckt inv a y vdd vss\nmn y a vss vss tn w=1u l=0.15u\nmp y a vdd vdd tp w=2u l=0.15u\n.ends\n\
         vdd vdd 0 1.8\nva a 0 pulse(0 1.8 0 100p 100p 1n 2n)\nx1 a y vdd 0 inv\ncl y 0 5f\n.control\nset num_threads=1\n\
         shell 'echo {name} `pwd` >> {}'\nsave y\n{analysis}\necho \"index = {index}\"\n.endc\n.end\n",
        models.deck_lines(),
        order.display()
    );
    Job::new(name, text, vec!["index".into()])
}

/// Names and run folders in the order ngspice started the decks.
fn started(order: &Path) -> Vec<(String, String)> {
    let text = std::fs::read_to_string(order).unwrap_or_default();
    text.lines()
        .map(|line| {
            let (name, folder) = line.split_once(' ').expect("name and folder");
            (name.to_string(), Path::new(folder).file_name().unwrap().to_string_lossy().into_owned())
        })
        .collect()
}

/// Processes whose working folder lies under `folder`, such as ngspice left
/// running in a worker's run folder.
fn processes_in(folder: &Path) -> Vec<String> {
    let folder = folder.canonicalize().unwrap();
    std::fs::read_dir("/proc")
        .unwrap()
        .flatten()
        .filter(|entry| entry.file_name().to_string_lossy().bytes().all(|byte| byte.is_ascii_digit()))
        .filter(|entry| std::fs::read_link(entry.path().join("cwd")).is_ok_and(|cwd| cwd.starts_with(&folder)))
        .map(|entry| entry.file_name().to_string_lossy().into_owned())
        .collect()
}

fn sized_pool(name: &str, workers: usize) -> (Pool, PathBuf) {
    let folder = std::env::temp_dir().join(format!("imdel-pool-{name}-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    let models = Models::load(&cases().join("models.lib"), "tt").unwrap();
    let config = PoolConfig { workers, runs: folder.join("runs"), cache: folder.join("cache"), ngspice: "ngspice".into() };
    (Pool::new(config, models).unwrap(), folder)
}

#[test]
fn one_worker_runs_the_decks_in_the_given_order() {
    let (pool, folder) = sized_pool("order", 1);
    let order = folder.join("order.log");
    let names = ["inv_c", "inv_a", "inv_f", "inv_b", "inv_e", "inv_d"];
    let jobs: Vec<Job> = names.iter().enumerate().map(|(index, name)| logged(name, index, &order, "op")).collect();
    eprintln!("running {} decks on one worker", jobs.len());
    let results = pool.run("order test", &jobs).unwrap();

    let started = started(&order);
    eprintln!("started: {started:?}");
    let started_names: Vec<&str> = started.iter().map(|(name, _)| name.as_str()).collect();
    assert_eq!(started_names, names);
    assert!(started.iter().all(|(_, worker)| worker == "w0"));
    for (index, result) in results.iter().enumerate() {
        assert_eq!(result.as_ref().unwrap().get("index"), Some(index as f64));
    }
    let _ = std::fs::remove_dir_all(folder);
}

#[test]
fn every_deck_runs_once_in_a_worker_folder() {
    let (pool, folder) = sized_pool("once", 3);
    let order = folder.join("order.log");
    let jobs: Vec<Job> = (0..12).map(|index| logged(&format!("inv_{index:02}"), index, &order, "tran 1p 2n")).collect();
    eprintln!("running {} decks on three workers", jobs.len());
    let results = pool.run("once test", &jobs).unwrap();

    let mut started = started(&order);
    started.sort();
    eprintln!("started: {started:?}");
    let names: Vec<String> = started.iter().map(|(name, _)| name.clone()).collect();
    let given: Vec<String> = jobs.iter().map(|job| job.name.clone()).collect();
    assert_eq!(names, given, "each deck starts exactly once");
    assert!(started.iter().all(|(_, worker)| ["w0", "w1", "w2"].contains(&worker.as_str())), "{started:?}");
    for (index, result) in results.iter().enumerate() {
        assert_eq!(result.as_ref().unwrap().get("index"), Some(index as f64), "results in the jobs' order");
    }
    assert_eq!(entries(&folder), 12);

    // a second run takes every deck from the cache
    std::fs::remove_file(&order).unwrap();
    let again = pool.run("once test", &jobs).unwrap();
    assert!(again.iter().enumerate().all(|(index, result)| result.as_ref().unwrap().get("index") == Some(index as f64)));
    assert!(!order.exists(), "no deck ran again");
    let _ = std::fs::remove_dir_all(folder);
}

#[test]
fn a_failing_deck_fails_its_result_and_caches_nothing() {
    let (pool, folder) = sized_pool("failing", 2);
    let order = folder.join("order.log");
    let good = logged("inv_good", 0, &order, "op");
    let mut bad = logged("inv_bad", 1, &order, "op");
    bad.deck = bad.deck.replace("x1 a y vdd 0 inv", "x1 a y vdd 0 no_such_cell");
    eprintln!("running a good deck and one with an unknown subcircuit");
    let results = pool.run("failing test", &[bad.clone(), good.clone()]).unwrap();

    let error = results[0].as_ref().expect_err("the bad deck fails").to_string();
    eprintln!("{error}");
    assert!(error.contains("no_such_cell") && error.contains("failed/inv_bad.log"), "{error}");
    assert_eq!(results[1].as_ref().unwrap().get("index"), Some(0.0));
    assert!(!folder.join("cache").join(pool.key(&bad)).exists());
    assert!(folder.join("cache").join(pool.key(&good)).exists());
    assert_eq!(entries(&folder), 1);
    assert!(folder.join("runs/failed/inv_bad.sp").exists());
    let _ = std::fs::remove_dir_all(folder);
}

/// Stops the pool when a failed assertion unwinds, so that the long decks
/// do not hold the test for minutes.
struct StopOnDrop(std::sync::Arc<std::sync::atomic::AtomicBool>);

impl Drop for StopOnDrop {
    fn drop(&mut self) {
        self.0.store(true, std::sync::atomic::Ordering::SeqCst);
    }
}

#[test]
fn a_stopped_pool_kills_its_runs_and_caches_nothing_from_them() {
    let (pool, folder) = sized_pool("stop", 2);
    let order = folder.join("order.log");
    let stop = StopOnDrop(pool.stop_flag());
    // 1e8 steps of 1 ps, minutes of ngspice; only the last 0.1 us is kept
    let long = |name: &str, index| logged(name, index, &order, "tran 1p 100u 99.9u 1p");
    let jobs = [long("inv_long", 0), logged("inv_quick", 1, &order, "tran 1p 2n"), long("inv_later", 2), logged("inv_never", 3, &order, "op")];
    let quick_entry = folder.join("cache").join(pool.key(&jobs[1]));

    std::thread::scope(|scope| {
        let run = scope.spawn(|| pool.run("stop test", &jobs));

        // wait for both long decks to start, the second after the quick one
        let mut polls = 0;
        while started(&order).iter().filter(|(name, _)| name != "inv_quick").count() < 2 {
            polls += 1;
            assert!(polls < 3000, "the decks did not start");
            std::thread::sleep(std::time::Duration::from_millis(10));
        }
        let stored = std::fs::read(&quick_entry).unwrap();
        eprintln!("long decks running after {polls} polls; stopping the pool");
        stop.0.store(true, std::sync::atomic::Ordering::SeqCst);

        // give the pool at most 100 polls of 10 ms
        let mut polls = 0;
        while !run.is_finished() {
            polls += 1;
            assert!(polls <= 100, "the pool did not stop within 100 polls");
            std::thread::sleep(std::time::Duration::from_millis(10));
        }
        eprintln!("pool stopped after {polls} polls");
        let error = run.join().unwrap().expect_err("a stopped run returns no results");
        eprintln!("{error}");
        assert!(matches!(error, spice::SpiceError::Interrupted { finished: 1, queued: 4, killed: 2 }), "{error}");
        assert_eq!(std::fs::read(&quick_entry).unwrap(), stored);
    });

    assert_eq!(entries(&folder), 1, "the quick deck only");
    assert!(!started(&order).iter().any(|(name, _)| name == "inv_never"));
    for name in ["inv_long", "inv_later"] {
        let kept = std::fs::read_dir(folder.join("runs"))
            .unwrap()
            .flatten()
            .any(|worker| worker.path().join(format!("{name}.sp")).exists() && worker.path().join(format!("{name}.log")).exists());
        assert!(kept, "{name} and its log stay in its run folder");
    }
    assert_eq!(processes_in(&folder), Vec::<String>::new(), "no ngspice left running");

    // a stopped pool starts nothing more
    assert!(pool.run("stop test", &jobs[..1]).is_err());
    let _ = std::fs::remove_dir_all(folder);
}
