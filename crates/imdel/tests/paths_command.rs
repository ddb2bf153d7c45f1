// imdel paths without a kit run

use std::process::Command;

#[test]
fn droop_paths_are_refused_for_now() {
    println!("imdel paths --report build/none.md");
    let output = Command::new(env!("CARGO_BIN_EXE_imdel")).args(["paths", "--report", "build/none.md"]).output().unwrap();
    let stderr = String::from_utf8_lossy(&output.stderr);
    print!("{stderr}");
    assert!(!output.status.success());
    assert!(stderr.contains("--no-noise") && stderr.contains("droop step"), "{stderr}");
}
