// Table reading, writing and lookup

use liberty::{format_number, parse, parse_file, write, LookupError, Table, TableError};
use std::path::PathBuf;

/// A 3 by 3 table whose cells are not planes, so a wrong cell or swapped
/// axes give a different answer.
///
/// ```text
///            y = 1   y = 3   y = 5
///   x = 1      1       2       5
///   x = 2      3       7      11
///   x = 4      4      13      20
/// ```
fn sample() -> Table {
    Table {
        index_1: vec![1.0, 2.0, 4.0],
        index_2: vec![1.0, 3.0, 5.0],
        values: vec![vec![1.0, 2.0, 5.0], vec![3.0, 7.0, 11.0], vec![4.0, 13.0, 20.0]],
    }
}

fn close(found: f64, expected: f64) {
    assert!((found - expected).abs() < 1e-12, "found {found}, expected {expected}");
}

#[test]
fn lookup_in_first_intervals() {
    // x = 1.5 is halfway from 1 to 2, y = 1.5 a quarter of the way from 1 to 3.
    // Row x = 1: 1 + 0.25 * (2 - 1) = 1.25. Row x = 2: 3 + 0.25 * (7 - 3) = 4.
    // Across x: 1.25 + 0.5 * (4 - 1.25) = 2.625.
    close(sample().lookup(1.5, 1.5).unwrap(), 2.625);
}

#[test]
fn lookup_in_last_intervals() {
    // x = 3 is halfway from 2 to 4, y = 4.5 three quarters of the way from 3 to 5.
    // Row x = 2: 7 + 0.75 * (11 - 7) = 10. Row x = 4: 13 + 0.75 * (20 - 13) = 18.25.
    // Across x: 10 + 0.5 * (18.25 - 10) = 14.125.
    close(sample().lookup(3.0, 4.5).unwrap(), 14.125);
}

#[test]
fn lookup_on_grid_points() {
    let table = sample();
    assert_eq!(table.lookup(2.0, 3.0).unwrap(), 7.0);
    assert_eq!(table.lookup(1.0, 1.0).unwrap(), 1.0);
    assert_eq!(table.lookup(4.0, 5.0).unwrap(), 20.0);
    assert_eq!(table.lookup(4.0, 1.0).unwrap(), 4.0);
    assert_eq!(table.lookup(1.0, 5.0).unwrap(), 5.0);
}

#[test]
fn lookup_tells_axes_apart() {
    // (2.5, 1.5): x a quarter from 2 to 4, y a quarter from 1 to 3.
    // Row x = 2: 3 + 0.25 * (7 - 3) = 4. Row x = 4: 4 + 0.25 * (13 - 4) = 6.25.
    // Across x: 4 + 0.25 * (6.25 - 4) = 4.5625.
    // (1.5, 2.5): x halfway from 1 to 2, y three quarters from 1 to 3.
    // Row x = 1: 1 + 0.75 * (2 - 1) = 1.75. Row x = 2: 3 + 0.75 * (7 - 3) = 6.
    // Across x: 1.75 + 0.5 * (6 - 1.75) = 3.875.
    let table = sample();
    close(table.lookup(2.5, 1.5).unwrap(), 4.5625);
    close(table.lookup(1.5, 2.5).unwrap(), 3.875);
}

#[test]
fn lookup_refuses_points_outside() {
    let table = sample();
    for (x, y) in [(0.99, 2.0), (4.01, 2.0), (2.0, 0.99), (2.0, 5.01)] {
        let error = table.lookup(x, y).unwrap_err();
        println!("({x}, {y}): {error}");
        assert!(matches!(error, LookupError::OutOfRange { .. }));
    }
    assert_eq!(
        table.lookup(2.0, 5.01).unwrap_err().to_string(),
        "index_2 value 5.01 is outside the table range 1 to 5"
    );
    assert!(matches!(
        table.lookup(f64::NAN, 2.0),
        Err(LookupError::NotANumber { axis: "index_1" })
    ));

    // Accept rounding at the ends
    assert_eq!(table.lookup(4.0 * (1.0 + 1e-12), 1.0 - 1e-12).unwrap(), 4.0);
}

#[test]
fn lookup_in_one_dimension() {
    // 1 + 0.25 * (3 - 1) = 1.5, and y is ignored
    let table = Table {
        index_1: vec![0.0, 2.0, 4.0],
        index_2: vec![],
        values: vec![vec![1.0, 3.0, 8.0]],
    };
    close(table.lookup(0.5, 99.0).unwrap(), 1.5);
    close(table.lookup(3.0, 99.0).unwrap(), 5.5);
    assert!(table.lookup(4.5, 0.0).is_err());
}

#[test]
fn malformed_tables_are_refused() {
    let mut table = sample();
    table.values[1][2] = f64::NAN;
    assert!(matches!(
        table.lookup(2.0, 2.0),
        Err(LookupError::Table(TableError::NotFinite { .. }))
    ));

    let mut table = sample();
    table.index_1[1] = 1.0;
    assert!(matches!(
        table.check(),
        Err(TableError::NotIncreasing {
            axis: "index_1",
            position: 1,
            ..
        })
    ));

    let mut table = sample();
    table.values.pop();
    assert!(matches!(table.check(), Err(TableError::Shape { .. })));
}

#[test]
fn garbled_tables_fail() {
    let path = PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("../../tests/cases/liberty/garbled.lib");
    let library = parse_file(&path).unwrap();
    let cell = library.group("cell", "faults").unwrap();
    let tables = cell.groups("cell_rise").chain(cell.groups("rise_constraint"));
    let mut checked = 0;
    for group in tables {
        let result = Table::from_group(group);
        println!("{}: {result:?}", group.name());
        let expected = match group.name() {
            "sound" => result.is_ok(),
            "short_row" | "extra_row" | "one_dimension_short" => matches!(result, Err(TableError::Shape { .. })),
            "not_a_number" => {
                result
                    == Err(TableError::NotNumber {
                        attribute: "values",
                        text: "5x".into(),
                    })
            }
            "nan_entry" => {
                result
                    == Err(TableError::NotNumber {
                        attribute: "values",
                        text: "nan".into(),
                    })
            }
            "one_point" => {
                result
                    == Err(TableError::TooFewPoints {
                        axis: "index_1",
                        count: 1,
                    })
            }
            "not_increasing" => matches!(
                result,
                Err(TableError::NotIncreasing {
                    axis: "index_2",
                    position: 2,
                    ..
                })
            ),
            "no_values" => result == Err(TableError::Missing("values")),
            other => panic!("unexpected table {other}"),
        };
        assert!(expected, "{}: {result:?}", group.name());
        checked += 1;
    }
    assert_eq!(checked, 9);
}

#[test]
fn table_group_reads_back() {
    let mut table = sample();
    table.values[0][0] = 0.0143656;
    let group = table.to_group("cell_rise", "del_3_3");
    let text = write(&group);
    println!("{text}");
    assert!(text.starts_with("cell_rise (\"del_3_3\") {\n    index_1(\"1.0000000000, 2.0000000000, 4.0000000000\");\n"));
    assert!(text.contains("values(\"0.0143656000, 2.0000000000, 5.0000000000\", \\\n        \"3.0000000000"));
    assert_eq!(Table::from_group(&group).unwrap(), table);

    // Read it back through text, inside a library
    let mut library = parse("library (t) {\n}\n", "inline").unwrap();
    library.push(liberty::Item::Group(group));
    let again = parse(&write(&library), "written").unwrap();
    assert_eq!(
        Table::from_group(again.group("cell_rise", "del_3_3").unwrap()).unwrap(),
        table
    );
}

#[test]
fn numbers_keep_ten_digits() {
    assert_eq!(format_number(0.0143656), "0.0143656000");
    assert_eq!(format_number(0.0), "0.0000000000");
    assert_eq!(format_number(-1.5), "-1.5000000000");
    assert_eq!(format_number(1.234567891e-6), "1.234567891e-6");
    assert_eq!(format_number(2.5e7), "2.500000000e7");
}

#[test]
fn index_reads_without_values_and_refuses_garbled_axes() {
    let text = "library (l) {\n  t (x) {\n    index_1(\"0.01, 0.1\");\n    index_2(\"0.02, 0.01\");\n    index_3(\"0.1, 1x\");\n  }\n}\n";
    let library = parse(text, "index.lib").unwrap();
    let table = library.groups("t").next().unwrap();
    assert_eq!(Table::index(table, "index_1").unwrap(), vec![0.01, 0.1]);
    assert!(Table::index(table, "index_2").is_err());
    assert!(Table::index(table, "index_3").is_err());
    assert!(Table::index(table, "values").is_err());
}
