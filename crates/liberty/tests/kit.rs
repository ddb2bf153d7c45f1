// Kit library read and rewrite

use liberty::{parse, parse_file, write, Table};
use std::path::PathBuf;
use std::time::Instant;

#[test]
fn kit_tt_library_reads_back_equal() {
    let root = std::env::var("PDK_ROOT").expect("PDK_ROOT must name the PDK install for this test");
    let path = PathBuf::from(root).join("sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib");
    assert!(path.is_file(), "{} is missing", path.display());

    // Read the kit file
    let start = Instant::now();
    let library = parse_file(&path).unwrap();
    let cells = library.groups("cell").count();
    println!(
        "parsed {} ({cells} cells) in {:.2} s",
        path.display(),
        start.elapsed().as_secs_f64()
    );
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
    assert_eq!(
        table.lookup(table.index_1[0], table.index_2[0]).unwrap(),
        table.values[0][0]
    );

    // Write and read again
    let text = write(&library);
    let again = parse(&text, "written").unwrap();
    println!("wrote {} lines and read them back", text.lines().count());
    assert!(again == library, "rewritten kit library differs");
}
