// Liberty syntax and error positions

use liberty::{parse, parse_file, write, Group, Item, LibertyError, Value};
use std::path::PathBuf;

fn case(name: &str) -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
        .join("../../tests/cases/liberty")
        .join(name)
}

fn failure(name: &str) -> LibertyError {
    let error = parse_file(&case(name)).expect_err("a broken file must not parse");
    println!("{name}: {error}");
    error
}

#[test]
fn every_construct_is_read() {
    let library = parse_file(&case("syntax.lib")).unwrap();

    // Check the header attributes
    assert_eq!(library.kind, "library");
    assert_eq!(library.args, [Value::Bare("demo".into())]);
    assert_eq!(library.line, 2);
    assert_eq!(
        library.items[0],
        Item::Define(vec![
            Value::Bare("drive_note".into()),
            Value::Bare("cell".into()),
            Value::Bare("string".into())
        ])
    );
    assert_eq!(library.complex("technology"), Some(&[Value::Quoted("cmos".into())][..]));
    assert_eq!(library.simple("delay_model"), Some(&Value::Bare("table_lookup".into())));
    assert_eq!(library.simple("time_unit"), Some(&Value::Quoted("1ns".into())));
    assert_eq!(library.simple("revision"), Some(&Value::Number("1.5000000000".into())));
    assert_eq!(
        library.complex("capacitive_load_unit"),
        Some(&[Value::Number("1".into()), Value::Bare("pf".into())][..])
    );
    assert_eq!(library.simple("comment").unwrap().text(), r#"a \"quoted\" word"#);
    assert_eq!(library.simple("nom_voltage").and_then(Value::as_f64), Some(1.8));
    assert_eq!(library.simple("long_note").unwrap().text(), "first part, second part");

    // Check the cell, its pins and its table
    let cell = library.group("cell", "demo_inv").unwrap();
    assert_eq!(cell.line, 20);
    assert_eq!(cell.simple("area").and_then(Value::as_f64), Some(2.5));
    let input = cell.group("pin", "A").unwrap();
    assert_eq!(input.simple("capacitance"), Some(&Value::Number("0.0020000000".into())));
    let output = cell.group("pin", "Y").unwrap();
    assert_eq!(output.simple("function"), Some(&Value::Quoted("(!A)".into())));
    let timing = output.groups("timing").next().unwrap();
    assert_eq!(timing.name(), "");
    assert_eq!(timing.simple("related_pin").unwrap().text(), "A");
    let table = timing.group("cell_rise", "del_2_3").unwrap();
    assert_eq!(table.complex("values").unwrap().len(), 2);
    assert_eq!(table.line, 30);
}

#[test]
fn written_file_reads_back_equal() {
    let library = parse_file(&case("syntax.lib")).unwrap();
    let text = write(&library);
    println!("{text}");
    assert!(text.contains(
        "    values(\"0.0200000000, 0.0400000000, 0.2100000000\", \\\n                        \"0.2500000000"
    ));
    assert_eq!(parse(&text, "written").unwrap(), library);
}

#[test]
fn group_edits() {
    let mut library = parse_file(&case("syntax.lib")).unwrap();

    // Replace and append simple attributes
    library.set_simple("revision", Value::Number("2.0".into()));
    library.set_simple("default_fanout_load", Value::number(1.0));
    assert_eq!(library.simple("revision").and_then(Value::as_f64), Some(2.0));
    assert_eq!(library.simple("default_fanout_load").unwrap().text(), "1.0000000000");

    // Add and drop groups
    let cell = library.group_mut("cell", "demo_inv").unwrap();
    cell.push(Item::Group(Group::new("pin", vec![Value::quoted("B")])));
    assert_eq!(cell.groups("pin").count(), 3);
    assert_eq!(cell.remove_groups(|pin| pin.name() != "Y"), 2);
    assert_eq!(cell.groups("pin").map(Group::name).collect::<Vec<_>>(), ["Y"]);
    assert_eq!(library.remove_groups(|group| group.kind == "cell"), 1);
    assert!(library.group("cell", "demo_inv").is_none());
}

#[test]
fn cut_file_fails_at_end_of_file() {
    // The last line ends in a newline, so the end of the file is line 6, column 1
    let error = failure("cut.lib");
    assert_eq!((error.line, error.column), (6, 1));
    assert!(error.message.contains("`pin` group opened on line 4"), "{error}");
    assert!(error
        .to_string()
        .ends_with("cut.lib:6:1: file ends inside the `pin` group opened on line 4"));
}

#[test]
fn unterminated_string_fails_at_opening_quote() {
    let error = failure("unterminated.lib");
    assert_eq!((error.line, error.column), (4, 24));
    assert_eq!(error.message, "unterminated string");
}

#[test]
fn stray_brace_fails_at_the_brace() {
    let error = failure("stray.lib");
    assert_eq!((error.line, error.column), (6, 3));
    assert_eq!(error.message, "`}` closes no group");
}

#[test]
fn other_faults_fail_where_they_stand() {
    let cases = [
        ("library (a) {\n    area : 1 pin : 2;\n}\n", 2, 14, "expected `;`"),
        ("library (a) {\n    pin (A, ) { }\n}\n", 2, 13, "missing argument"),
        ("library (a) {\n    /* open comment\n}\n", 2, 5, "unterminated comment"),
        (
            "library (a) {\n    area = 1;\n}\n",
            2,
            10,
            "expected `:` or `(` after `area`",
        ),
        (
            "library (a) {\n}\ncell (b) {\n}\n",
            3,
            1,
            "text follows the end of the library group on line 2",
        ),
        ("cell (b) {\n}\n", 1, 1, "expected a `library` group, found `cell`"),
        ("  \n", 2, 1, "no library group"),
    ];
    for (text, line, column, message) in cases {
        let error = parse(text, "inline").expect_err(text);
        println!("{error}");
        assert_eq!((error.line, error.column), (line, column), "{error}");
        assert!(error.message.starts_with(message), "{error}");
    }
}

#[test]
fn deep_nesting_is_refused_without_overflow() {
    let depth = 100_000;
    let text = format!(
        "library (deep) {{\n{}{}}}\n",
        "g () {\n".repeat(depth),
        "}\n".repeat(depth)
    );
    let error = parse(&text, "deep").unwrap_err();
    assert_eq!((error.line, error.column), (101, 1));
    assert!(error.message.contains("deeper than 100"), "{error}");
}

#[test]
fn unreadable_file_names_the_file() {
    let error = parse_file(&case("absent.lib")).unwrap_err();
    assert!(error.to_string().contains("absent.lib:0:0: cannot read"), "{error}");
}
