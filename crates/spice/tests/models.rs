// Whole model section against its continuous part

use spice::Models;
use std::path::{Path, PathBuf};
use std::process::Command;
use std::time::Instant;

const CELL: &str = "sky130_fd_sc_hd__inv_1";
const NAMES: [&str; 4] = ["fall_delay", "rise_delay", "fall_slew", "rise_slew"];

fn pdk_root() -> PathBuf {
    let root = std::env::var("PDK_ROOT").expect("PDK_ROOT is not set, so the kit cannot be read");
    PathBuf::from(root)
}

/// The cell's subcircuit from the kit netlist, and its ports.
fn subcircuit(netlist: &Path) -> (String, Vec<String>) {
    let text = std::fs::read_to_string(netlist).unwrap_or_else(|error| panic!("{}: {error}", netlist.display()));
    let opening = format!(".subckt {CELL} ");
    let mut lines = text.lines().skip_while(|line| !line.to_ascii_lowercase().starts_with(&opening));
    let first = lines.next().unwrap_or_else(|| panic!("{}: no {CELL}", netlist.display()));
    let ports: Vec<String> = first.split_whitespace().skip(2).take_while(|word| !word.contains('=')).map(str::to_string).collect();

    let mut body = vec![first.to_string()];
    for line in lines {
        body.push(line.to_string());
        if line.trim().to_ascii_lowercase().starts_with(".ends") {
            return (body.join("\n"), ports);
        }
    }
    panic!("{}: {CELL} has no .ends", netlist.display());
}

/// An inverter deck driving 5 fF from a 50 ps ramp, wells tied to their rails.
fn deck(title: &str, models: &str, subckt: &str, ports: &[String]) -> String {
    let nodes: Vec<&str> = ports
        .iter()
        .map(|port| match port.as_str() {
            "A" => "a",
            "Y" => "y",
            "VPWR" | "VPB" => "vpwr",
            "VGND" | "VNB" => "vgnd",
            other => panic!("{CELL}: unexpected port {other}"),
        })
        .collect();
    let echoes: Vec<String> = NAMES.iter().map(|name| format!("echo \"{name} = $&{name}\"")).collect();
    format!(
        "* {CELL} with {title}\n{models}\n\n{subckt}\n\n\
         vpwr vpwr 0 1.8\nvgnd vgnd 0 0\nva a vgnd pwl(0 0 100p 0 150p 1.8 1100p 1.8 1150p 0)\n\
         xinv {} {CELL}\ncload y vgnd 5f\n\n\
         .control\nset num_threads=1\nrusage netloadtime\ntran 1p 2n\n\
         meas tran fall_delay trig v(a) val=0.9 rise=1 targ v(y) val=0.9 fall=1\n\
         meas tran rise_delay trig v(a) val=0.9 fall=1 targ v(y) val=0.9 rise=1\n\
         meas tran fall_slew trig v(y) val=1.44 fall=1 targ v(y) val=0.36 fall=1\n\
         meas tran rise_slew trig v(y) val=0.36 rise=1 targ v(y) val=1.44 rise=1\n\
         {}\n.endc\n.end\n",
        nodes.join(" "),
        echoes.join("\n")
    )
}

/// What one run printed for the four measurements, and its load time.
struct Run {
    printed: Vec<String>,
    echoed: Vec<String>,
    load: String,
}

fn run(folder: &Path, name: &str, text: &str) -> Run {
    let deck = folder.join(format!("{name}.sp"));
    std::fs::write(&deck, text).unwrap();
    let start = Instant::now();
    let output = Command::new("ngspice")
        .arg("-b")
        .arg(&deck)
        .current_dir(folder)
        .env("OMP_NUM_THREADS", "1")
        .output()
        .unwrap_or_else(|error| panic!("cannot run ngspice: {error}"));
    let wall = start.elapsed().as_secs_f64();
    let log = format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
    std::fs::write(folder.join(format!("{name}.log")), &log).unwrap();
    assert!(output.status.success(), "{}: ngspice exits with {}", deck.display(), output.status);

    // keep every line that reports a measurement
    let printed: Vec<String> = log
        .lines()
        .filter(|line| line.split_whitespace().next().is_some_and(|word| NAMES.contains(&word)))
        .map(str::to_string)
        .collect();

    // each echo must carry one positive number
    let echoed: Vec<String> = NAMES
        .iter()
        .map(|name| {
            let prefix = format!("{name} = ");
            let lines: Vec<&str> = printed.iter().filter(|line| line.starts_with(&prefix)).map(String::as_str).collect();
            assert_eq!(lines.len(), 1, "{}: {name} echoed {} times", deck.display(), lines.len());
            let value = &lines[0][prefix.len()..];
            let number: f64 = value.trim().parse().unwrap_or_else(|_| panic!("{}: {name} = {value:?}", deck.display()));
            assert!(number > 0.0, "{}: {name} = {number}", deck.display());
            lines[0].to_string()
        })
        .collect();

    let load = log
        .lines()
        .find_map(|line| line.strip_prefix("Netlist loading time"))
        .map(|rest| rest.trim_start_matches(|c: char| c == '=' || c.is_whitespace()).to_string())
        .unwrap_or_else(|| panic!("{}: no netlist loading time", deck.display()));
    eprintln!("{name}: netlist loading time {load} s, run {wall:.2} s wall");
    Run { printed, echoed, load }
}

#[test]
fn part_measures_as_the_whole_section() {
    let root = pdk_root();
    let library = root.join("sky130A/libs.tech/combined/sky130.lib.spice");
    let netlist = root.join("sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice");
    let models = Models::load(&library, "tt").unwrap();
    eprintln!("part of section tt reaches {} files:", models.files.len());
    for file in &models.files {
        eprintln!("  {}", file.display());
    }
    assert!(models.files.iter().all(|file| file == &library.canonicalize().unwrap() || file.parent().unwrap().ends_with("continuous")));

    let (subckt, ports) = subcircuit(&netlist);
    let folder = std::env::temp_dir().join(format!("imdel-models-ngspice-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();

    eprintln!("running {CELL} with the whole section");
    let whole = run(&folder, "whole", &deck("the whole section", &models.whole_line(), &subckt, &ports));
    eprintln!("running {CELL} with the part");
    let part = run(&folder, "part", &deck("the part", &models.deck_lines(), &subckt, &ports));

    for line in &part.echoed {
        eprintln!("  {line}");
    }
    assert_eq!(whole.echoed, part.echoed, "runs kept in {}", folder.display());
    assert_eq!(whole.printed, part.printed, "runs kept in {}", folder.display());
    eprintln!("load time: whole section {} s, part {} s", whole.load, part.load);
    std::fs::remove_dir_all(&folder).unwrap();
}
