// imdel lib commands on small cases

use std::path::{Path, PathBuf};
use std::process::{Command, Output};

fn case(name: &str) -> String {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
        .join("../../tests/cases/liberty/commands")
        .join(name)
        .display()
        .to_string()
}

/// An empty scratch folder under build/ for one test.
fn scratch(name: &str) -> PathBuf {
    let folder = PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("../../build/test-lib-commands").join(name);
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    folder
}

fn imdel(args: &[&str]) -> Output {
    println!("imdel {}", args.join(" "));
    let output = Command::new(env!("CARGO_BIN_EXE_imdel")).args(args).output().unwrap();
    print!("{}", String::from_utf8_lossy(&output.stdout));
    print!("{}", String::from_utf8_lossy(&output.stderr));
    output
}

fn succeeds(args: &[&str]) -> String {
    let output = imdel(args);
    assert!(output.status.success(), "imdel {} failed", args.join(" "));
    String::from_utf8(output.stdout).unwrap()
}

/// The command fails with exit status `code` and says `message`.
fn fails(args: &[&str], code: i32, message: &str) {
    let output = imdel(args);
    assert_eq!(output.status.code(), Some(code), "imdel {}", args.join(" "));
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert!(stderr.contains(message), "`{stderr}` does not say `{message}`");
}

fn files_in(folder: &Path) -> Vec<String> {
    let mut names: Vec<String> = std::fs::read_dir(folder).unwrap().map(|entry| entry.unwrap().file_name().to_string_lossy().into_owned()).collect();
    names.sort();
    names
}

fn read(path: &Path) -> liberty::Group {
    liberty::parse_file(path).unwrap_or_else(|error| panic!("{error}"))
}

fn out(folder: &Path, name: &str) -> String {
    folder.join(name).display().to_string()
}

#[test]
fn write_keeps_tree_and_leading_comment() {
    let folder = scratch("write");
    succeeds(&["lib", "write", &case("small.lib"), "-o", &out(&folder, "small.lib")]);
    let text = std::fs::read_to_string(folder.join("small.lib")).unwrap();
    assert!(text.starts_with("/* Made-up three-cell library"), "{text}");
    assert_eq!(succeeds(&["lib", "diff", &case("small.lib"), &out(&folder, "small.lib")]), "");
}

#[test]
fn subset_of_two_cells() {
    let folder = scratch("subset");
    succeeds(&["lib", "subset", &case("small.lib"), "--cells", "small_inv", "small_no*", "-o", &out(&folder, "two.lib")]);
    let kept = read(&folder.join("two.lib"));
    let names: Vec<&str> = kept.groups("cell").map(|cell| cell.name()).collect();
    assert_eq!(names, ["small_inv", "small_nor2"]);
}

#[test]
fn merge_of_two_cell_files() {
    let folder = scratch("merge");
    succeeds(&["lib", "merge", "--header", &case("header.lib"), &case("cell_inv.lib"), &case("cell_nor2.lib"), "-o", &out(&folder, "merged.lib")]);
    succeeds(&["lib", "subset", &case("small.lib"), "--cells", "small_inv", "small_nor2", "-o", &out(&folder, "subset.lib")]);
    assert_eq!(read(&folder.join("merged.lib")), read(&folder.join("subset.lib")));
    let text = std::fs::read_to_string(folder.join("merged.lib")).unwrap();
    assert!(text.starts_with("/* Made-up header"), "the header's comment should lead");
}

#[test]
fn edit_sets_and_deletes() {
    let folder = scratch("edit");
    succeeds(&[
        "lib",
        "edit",
        &case("small.lib"),
        "--set",
        "cell(small_inv)/pin(A)/capacitance=0.0031000000",
        "--set",
        "cell(small_inv)/pin(Y)/function=\"(!A)\"",
        "--delete",
        "cell(small_nand2)/pin(Y)/timing()[related_pin=B;timing_type=combinational]",
        "-o",
        &out(&folder, "edited.lib"),
    ]);
    let edited = read(&folder.join("edited.lib"));
    let inv = edited.group("cell", "small_inv").unwrap();
    assert_eq!(inv.group("pin", "A").unwrap().simple("capacitance").unwrap().text(), "0.0031000000");
    let nand = edited.group("cell", "small_nand2").unwrap().group("pin", "Y").unwrap();
    assert_eq!(nand.groups("timing").count(), 1);

    // Nothing else moved
    let listing = imdel(&["lib", "diff", "--limit", "10", &case("small.lib"), &out(&folder, "edited.lib")]);
    assert_eq!(listing.status.code(), Some(1));
    let lines = String::from_utf8(listing.stdout).unwrap();
    assert_eq!(lines.lines().count(), 4, "two headers and two differences expected");
}

#[test]
fn diff_of_one_table_value() {
    let output = imdel(&["lib", "diff", &case("small.lib"), &case("small_changed.lib")]);
    assert_eq!(output.status.code(), Some(1));
    let text = String::from_utf8(output.stdout).unwrap();
    assert!(text.contains("cell_fall(del_2_3)/values row 2 entry 3: 0.4620000000 | 0.4621000000"), "{text}");
}

#[test]
fn tables_print_one_record_a_table() {
    let text = succeeds(&["lib", "tables", &case("small.lib")]);
    let lines: Vec<&str> = text.lines().collect();
    assert_eq!(lines.len(), 3);
    assert!(lines.iter().all(|line| line.split('\t').count() == 9), "{text}");
    assert!(lines[2].starts_with("small_nand2\tY\ttiming()[related_pin=B;timing_type=combinational]\tcell_fall(del_2_3)\t"));
}

#[test]
fn failures_are_named_and_leave_no_file() {
    let folder = scratch("failures");
    let target = out(&folder, "out.lib");
    let small = case("small.lib");

    fails(&["lib", "subset", &small, "--cells", "small_inv", "small_xor2", "-o", &target], 1, "no cell of library small matches small_xor2");
    fails(
        &["lib", "merge", "--header", &case("header.lib"), &case("cell_inv.lib"), &case("cell_nand2.lib"), &case("cell_inv.lib"), "-o", &target],
        1,
        "cell small_inv comes twice",
    );
    fails(
        &["lib", "merge", "--header", &case("header.lib"), &case("cell_bad_template.lib"), "-o", &target],
        1,
        "uses template del_9_9, which the header does not declare",
    );
    fails(&["lib", "edit", &small, "--set", "cell(small_xor2)/area=1", "-o", &target], 1, "no group matches `cell(small_xor2)`");
    fails(&["lib", "edit", &small, "--delete", "cell(small_inv)/pin(A)/max_transition", "-o", &target], 1, "nothing matches");
    fails(&["lib", "edit", &small, "--set", "cell(small_inv)/area", "-o", &target], 1, "expected PATH=VALUE");
    fails(&["lib", "edit", &small, "--set", "cell(small_inv)/area=\"open", "-o", &target], 1, "is not a Liberty value");
    fails(&["lib", "edit", &small, "-o", &target], 1, "at least one --set or --delete");
    fails(&["lib", "write", &case("absent.lib"), "-o", &target], 1, "absent.lib:0:0: cannot read");
    fails(&["lib", "tables", &case("absent.lib")], 1, "cannot read");
    fails(&["lib", "diff", &small, &case("absent.lib")], 2, "cannot read");
    let other_case = |name: &str| PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("../../tests/cases/liberty").join(name).display().to_string();
    fails(&["lib", "write", &other_case("stray.lib"), "-o", &target], 1, "stray.lib:6:3: `}` closes no group");
    fails(&["lib", "tables", &other_case("garbled.lib")], 1, "cell_rise(short_row): values has 2 rows of [3, 2]");
    assert!(files_in(&folder).is_empty(), "a failed command left {:?}", files_in(&folder));

    // An output in a folder that does not exist
    let missing = out(&folder.join("no-such-folder"), "out.lib");
    fails(&["lib", "write", &small, "-o", &missing], 1, "does not exist");
    assert!(files_in(&folder).is_empty(), "a failed write left {:?}", files_in(&folder));
}
