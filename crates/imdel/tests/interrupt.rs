// imdel stopped by a signal

use std::collections::BTreeMap;
use std::os::unix::process::CommandExt;
use std::path::{Path, PathBuf};
use std::process::{Child, Command, Output, Stdio};
use std::time::Duration;

const POLL: Duration = Duration::from_millis(10);

fn models() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("../../tests/cases/spice/models.lib").canonicalize().unwrap()
}

/// An inverter deck that prints its falling delay as `fall`.
fn deck(title: &str, analysis: &str) -> String {
    format!(
        "* {title}\n.lib {} tt\n.subckt inv a y vdd vss\nmn y a vss vss tn w=1u l=0.15u\nmp y a vdd vdd tp w=2u l=0.15u\n.ends\n\
         vdd vdd 0 1.8\nva a 0 pulse(0 1.8 0 100p 100p 1n 2n)\nx1 a y vdd 0 inv\ncl y 0 5f\n.control\nset num_threads=1\nsave a y\n{analysis}\n\
         meas tran v_fall trig v(a) val=0.9 rise=1 targ v(y) val=0.9 fall=1\necho \"fall = $&v_fall\"\n.endc\n.end\n",
        models().display()
    )
}

/// A project folder whose set-up takes the test models, with two quick
/// decks and one that would run for minutes.
fn project(name: &str) -> PathBuf {
    let root = std::env::temp_dir().join(format!("imdel-interrupt-{name}-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&root);
    std::fs::create_dir_all(&root).unwrap();
    let setup = std::fs::read_to_string(Path::new(env!("CARGO_MANIFEST_DIR")).join("../../imdel.toml")).unwrap();
    let setup: String = setup
        .lines()
        .map(|line| if line.starts_with("models = ") { format!("models = \"{}\"\n", models().display()) } else { format!("{line}\n") })
        .collect();
    std::fs::write(root.join("imdel.toml"), setup).unwrap();
    std::fs::write(root.join("quick_a.sp"), deck("quick inverter a", "tran 1p 2n")).unwrap();
    std::fs::write(root.join("quick_b.sp"), deck("quick inverter b", "tran 1p 3n")).unwrap();
    // 1e8 steps of 1 ps; only the last 0.1 us is kept
    std::fs::write(root.join("long.sp"), deck("long inverter", "tran 1p 100u 99.9u 1p")).unwrap();
    root
}

fn imdel(root: &Path, arguments: &[&str]) -> Command {
    let mut command = Command::new(env!("CARGO_BIN_EXE_imdel"));
    command.arg("--config").arg(root.join("imdel.toml")).args(arguments).current_dir(root);
    command
}

fn cache(root: &Path) -> BTreeMap<String, Vec<u8>> {
    let Ok(folder) = std::fs::read_dir(root.join("build/cache")) else { return BTreeMap::new() };
    folder.flatten().map(|entry| (entry.file_name().to_string_lossy().into_owned(), std::fs::read(entry.path()).unwrap())).collect()
}

fn long_deck_started(root: &Path) -> bool {
    let Ok(folder) = std::fs::read_dir(root.join("build/runs")) else { return false };
    folder.flatten().any(|worker| worker.path().join("long.sp").exists() && worker.path().join("long.log").exists())
}

/// Processes whose working folder lies under `root`, such as ngspice left
/// running in a worker's run folder.
fn processes_in(root: &Path) -> Vec<String> {
    let root = root.canonicalize().unwrap();
    std::fs::read_dir("/proc")
        .unwrap()
        .flatten()
        .filter(|entry| entry.file_name().to_string_lossy().bytes().all(|byte| byte.is_ascii_digit()))
        .filter(|entry| std::fs::read_link(entry.path().join("cwd")).is_ok_and(|cwd| cwd.starts_with(&root)))
        .map(|entry| entry.file_name().to_string_lossy().into_owned())
        .collect()
}

/// Kills the run's process group when a failed assertion unwinds, so that
/// no ngspice outlives the test.
struct Group(u32);

impl Drop for Group {
    fn drop(&mut self) {
        if std::thread::panicking() {
            let _ = send_signal("KILL", &format!("-{}", self.0));
        }
    }
}

/// Send a signal through the shell's own kill, which takes a process group
/// as a negative number.
fn send_signal(name: &str, target: &str) -> bool {
    Command::new("sh").arg("-c").arg(format!("kill -s {name} -- {target}")).stderr(Stdio::null()).status().is_ok_and(|status| status.success())
}

fn finish(child: Child) -> Output {
    let output = child.wait_with_output().unwrap();
    eprint!("{}", String::from_utf8_lossy(&output.stderr));
    output
}

/// Run quick_a to completion, then long and quick_b on two workers, and
/// send `signal` to the run (`group` as Ctrl-C does) once quick_b is cached
/// and long is running.
fn interrupt(name: &str, signal: &str, group: bool) {
    let root = project(name);

    // cache one deck
    eprintln!("imdel simulate quick_a.sp in {}", root.display());
    let output = imdel(&root, &["simulate", "quick_a.sp", "--values", "fall"]).output().unwrap();
    eprint!("{}", String::from_utf8_lossy(&output.stderr));
    assert!(output.status.success());
    let first = String::from_utf8(output.stdout).unwrap();
    assert!(first.starts_with("quick_a\tfall\t"), "{first}");
    assert_eq!(cache(&root).len(), 1);

    // start the long deck beside a quick one
    eprintln!("imdel --jobs 2 simulate long.sp quick_b.sp");
    let child = imdel(&root, &["--jobs", "2", "simulate", "long.sp", "quick_b.sp", "--values", "fall"])
        .process_group(0)
        .stdout(Stdio::piped())
        .stderr(Stdio::piped())
        .spawn()
        .unwrap();
    let pid = child.id();
    let guard = Group(pid);
    let mut polls = 0;
    while !(long_deck_started(&root) && cache(&root).len() == 2) {
        polls += 1;
        assert!(polls < 3000, "the decks did not start");
        std::thread::sleep(POLL);
    }
    let before = cache(&root);
    eprintln!("long deck running and quick_b cached after {polls} polls; sending SIG{signal}");

    // signal and give the run at most 100 polls of 10 ms
    let target = if group { format!("-{pid}") } else { pid.to_string() };
    assert!(send_signal(signal, &target));
    let mut child = child;
    let mut polls = 0;
    while child.try_wait().unwrap().is_none() {
        polls += 1;
        assert!(polls <= 100, "imdel still runs 100 polls after SIG{signal}");
        std::thread::sleep(POLL);
    }
    eprintln!("imdel exited {polls} polls after SIG{signal}");
    let output = finish(child);
    drop(guard);

    // check the exit, the cache and the run folder
    let stderr = String::from_utf8_lossy(&output.stderr);
    let expected = if signal == "INT" { 130 } else { 143 };
    assert_eq!(output.status.code(), Some(expected));
    assert!(stderr.lines().any(|line| line == "imdel: interrupted: 1 of 2 decks finished, 1 killed"), "{stderr}");
    assert_eq!(cache(&root), before, "the cache is unchanged after the signal");
    let models = spice::Models::load(&models(), "tt").unwrap();
    let version = spice::ngspice_version(Path::new("ngspice")).unwrap();
    let key = |file: &str| spice::cache_key(&spice::with_include_digest(&std::fs::read_to_string(root.join(file)).unwrap()).unwrap(), &models, &version);
    assert!(before.contains_key(&key("quick_b.sp")), "the finished deck's entry is kept");
    assert!(!before.contains_key(&key("long.sp")), "no entry for the killed deck");
    assert!(long_deck_started(&root), "the killed deck and its log stay in its run folder");
    assert_eq!(processes_in(&root), Vec::<String>::new(), "no ngspice left running");

    // rerun the quick decks from the cache
    eprintln!("imdel simulate quick_a.sp quick_b.sp");
    let output = imdel(&root, &["simulate", "quick_a.sp", "quick_b.sp", "--values", "fall"]).output().unwrap();
    eprint!("{}", String::from_utf8_lossy(&output.stderr));
    assert!(output.status.success());
    let again = String::from_utf8(output.stdout).unwrap();
    assert!(again.starts_with(&first) && again.contains("quick_b\tfall\t"), "{again}");
    assert_eq!(cache(&root), before);
    let _ = std::fs::remove_dir_all(root);
}

#[test]
fn ctrl_c_stops_a_run_and_caches_nothing_from_it() {
    interrupt("int", "INT", true);
}

#[test]
fn sigterm_stops_a_run_and_caches_nothing_from_it() {
    interrupt("term", "TERM", false);
}
