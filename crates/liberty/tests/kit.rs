// Kit libraries read, rewritten and cut

use liberty::{diff, parse, parse_file, read_source, write, write_file, Group, Item, Table};
use rand::{Rng, SeedableRng};
use rand_chacha::ChaCha8Rng;
use std::path::PathBuf;
use std::time::Instant;

/// The hd Liberty files the kit ships: every corner, the two ccsnoise
/// files included.
const KIT_FILE_COUNT: usize = 18;
const TRUNCATION_SEED: u64 = 6;
const TRUNCATION_CUTS: usize = 200;

fn kit_folder() -> PathBuf {
    let root = std::env::var("PDK_ROOT").expect("PDK_ROOT must name the PDK install for this test");
    PathBuf::from(root).join("sky130A/libs.ref/sky130_fd_sc_hd/lib")
}

fn kit_tt() -> PathBuf {
    let path = kit_folder().join("sky130_fd_sc_hd__tt_025C_1v80.lib");
    assert!(path.is_file(), "{} is missing", path.display());
    path
}

#[test]
fn kit_tt_library_reads_back_equal() {
    let path = kit_tt();

    // Read the kit file
    let start = Instant::now();
    let library = parse_file(&path).unwrap();
    let cells = library.groups("cell").count();
    println!("parsed {} ({cells} cells) in {:.2} s", path.display(), start.elapsed().as_secs_f64());
    assert_eq!(library.name(), "sky130_fd_sc_hd__tt_025C_1v80");
    assert!(cells > 400, "only {cells} cells");

    // Look up the first delay table at its own corner
    let timing = library
        .groups("cell")
        .flat_map(|cell| cell.groups("pin"))
        .flat_map(|pin| pin.groups("timing"))
        .next()
        .unwrap();
    let table = Table::from_group(timing.groups("cell_rise").next().unwrap()).unwrap();
    assert_eq!(table.lookup(table.index_1[0], table.index_2[0]).unwrap(), table.values[0][0]);

    // Write and read again
    let text = write(&library);
    let again = parse(&text, "written").unwrap();
    println!("wrote {} lines and read them back", text.lines().count());
    assert!(again == library, "rewritten kit library differs");
}

/// Every group's line, in file order.
fn group_lines(group: &Group, out: &mut Vec<usize>) {
    out.push(group.line);
    for item in &group.items {
        if let Item::Group(child) = item {
            group_lines(child, out);
        }
    }
}

/// Every Liberty file in the kit's hd folder, found by listing it, reads
/// the same from the file in pieces as from its whole text, group lines
/// included, and is written under build/ and read back to an equal tree.
#[test]
fn every_kit_corner_round_trips() {
    let mut files: Vec<PathBuf> = std::fs::read_dir(kit_folder())
        .expect("the kit's hd Liberty folder must be readable")
        .map(|entry| entry.unwrap().path())
        .filter(|path| path.extension().is_some_and(|extension| extension == "lib"))
        .collect();
    files.sort();
    let names: Vec<String> = files.iter().map(|path| path.file_name().unwrap().to_string_lossy().into_owned()).collect();
    println!("{} files: {}", files.len(), names.join(", "));
    assert_eq!(files.len(), KIT_FILE_COUNT, "the kit's hd folder should hold {KIT_FILE_COUNT} Liberty files");

    let out = PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("../../build/roundtrip");
    std::fs::create_dir_all(&out).unwrap();
    let start = Instant::now();
    let mut tables = 0;
    for (path, name) in files.iter().zip(&names) {
        let began = Instant::now();
        let source = read_source(path).unwrap_or_else(|error| panic!("{error}"));
        let in_pieces = parse_file(path).unwrap_or_else(|error| panic!("{error}"));
        let (mut whole_lines, mut piece_lines) = (Vec::new(), Vec::new());
        group_lines(&source.library, &mut whole_lines);
        group_lines(&in_pieces, &mut piece_lines);
        assert!(in_pieces == source.library && piece_lines == whole_lines, "{name} reads differently from file and text");
        drop(in_pieces);
        let rewrite = out.join(name);
        write_file(&rewrite, &source.preamble, &source.library).unwrap();
        let again = parse_file(&rewrite).unwrap_or_else(|error| panic!("{error}"));
        let differences = diff(&source.library, &again, 5);
        assert!(
            differences.is_empty() && again == source.library,
            "{name} reads back different: {differences:?}"
        );
        let count = liberty::table_records(&again).unwrap().len();
        tables += count;
        println!("{name}: {} cells, {count} tables, equal after rewrite ({:.2} s)", again.groups("cell").count(), began.elapsed().as_secs_f64());
        std::fs::remove_file(&rewrite).unwrap();
    }
    println!("{} files, {tables} tables, round trip {:.1} s", files.len(), start.elapsed().as_secs_f64());
}

/// The kit file cut short anywhere before its last brace fails with a
/// position inside the text, and never panics.
#[test]
fn truncated_kit_file_fails_with_a_position() {
    let text = std::fs::read_to_string(kit_tt()).unwrap();
    let end = text.rfind('}').expect("the library closes");
    let mut random = ChaCha8Rng::seed_from_u64(TRUNCATION_SEED);
    let cuts: Vec<usize> = (0..TRUNCATION_CUTS).map(|_| random.gen_range(0..end)).collect();
    println!("{TRUNCATION_CUTS} cuts with seed {TRUNCATION_SEED}, first at byte {}", cuts[0]);

    let workers = std::thread::available_parallelism().map_or(2, |count| count.get()).min(8);
    let chunks: Vec<&[usize]> = cuts.chunks(cuts.len().div_ceil(workers)).collect();
    std::thread::scope(|scope| {
        for chunk in chunks {
            let text = &text;
            scope.spawn(move || {
                for &cut in chunk {
                    let short = &text[..cut];
                    let error = parse(short, "cut").expect_err(&format!("a cut at byte {cut} must fail"));
                    let lines = short.lines().count().max(1);
                    assert!(
                        error.line >= 1 && error.line <= lines + 1 && error.column >= 1,
                        "cut at byte {cut}: {error} is not a position in the text"
                    );
                }
            });
        }
    });
    println!("all {TRUNCATION_CUTS} cuts failed with a line and column");

    // Read every tenth cut from a file too, which goes through the piece reader first
    let folder = PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("../../build/truncated");
    std::fs::create_dir_all(&folder).unwrap();
    for &cut in cuts.iter().step_by(10) {
        let path = folder.join(format!("cut_{cut}.lib"));
        std::fs::write(&path, &text[..cut]).unwrap();
        let from_file = parse_file(&path).expect_err("a cut file must fail");
        let from_text = parse(&text[..cut], &path.display().to_string()).unwrap_err();
        assert_eq!(from_file, from_text, "cut at byte {cut}");
        std::fs::remove_file(&path).unwrap();
    }
    println!("{} cut files failed as their texts do", cuts.len().div_ceil(10));
}
