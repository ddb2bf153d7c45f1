// Paths, edits, merges, differences and table records

use liberty::{
    child_labels, delete, diff, glob, merge, parse, parse_file, parse_value, preamble, set, subset, table_records, AttributePath, Group,
    Value,
};
use std::path::PathBuf;

fn case(name: &str) -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("../../tests/cases/liberty/commands").join(name)
}

fn small() -> Group {
    parse_file(&case("small.lib")).unwrap()
}

fn path(text: &str) -> AttributePath {
    text.parse().unwrap_or_else(|error| panic!("{error}"))
}

fn cell_names(library: &Group) -> Vec<&str> {
    library.groups("cell").map(Group::name).collect()
}

#[test]
fn glob_patterns() {
    let cases = [
        ("small_*", "small_inv", true),
        ("small_*", "big_inv", false),
        ("*inv*", "small_inv", true),
        ("small_nand?", "small_nand2", true),
        ("small_nand?", "small_nand22", false),
        ("*_[0-9]", "inv_1", true),
        ("*_[!0-9]", "inv_1", false),
        ("inv_[18]", "inv_8", true),
        ("inv_[18]", "inv_2", false),
        ("", "", true),
        ("*", "", true),
        ("a[", "a[", true),
    ];
    for (pattern, text, expected) in cases {
        assert_eq!(glob(pattern, text), expected, "{pattern} on {text}");
    }
}

#[test]
fn labels_number_only_repeated_groups() {
    let library = parse(
        "library (x) {\n g (a) { }\n g (a) { }\n g (b) { }\n timing () { related_pin : \"A\"; when : \"!B\"; }\n}\n",
        "inline",
    )
    .unwrap();
    let labels: Vec<String> = child_labels(&library).into_iter().map(|(label, _)| label).collect();
    assert_eq!(labels, ["g(a)#1", "g(a)#2", "g(b)", "timing()[related_pin=A;when=!B]"]);
}

#[test]
fn paths_that_do_not_read_fail() {
    for text in ["", "cell(a)//pin", "cell(a", "cell(a))", "cell(a)#0", "cell(a)#x", "cell(a)x", "pin[related_pin]", "(a)"] {
        let error = text.parse::<AttributePath>().expect_err(text);
        println!("{text:?}: {error}");
    }
}

#[test]
fn set_replaces_adds_and_names_a_miss() {
    let mut library = small();
    let count = set(&mut library, &path("cell(small_inv)/pin(A)/capacitance"), &Value::Number("0.003".into())).unwrap();
    assert_eq!((count.replaced, count.added), (1, 0));
    let pin = library.group("cell", "small_inv").unwrap().group("pin", "A").unwrap();
    assert_eq!(pin.simple("capacitance").unwrap().text(), "0.003");

    // Append where the attribute is missing, on every matching cell
    let count = set(&mut library, &path("cell(small_n*)/dont_use"), &Value::Bare("true".into())).unwrap();
    assert_eq!((count.replaced, count.added), (0, 2));

    // A parent that matches nothing, and a complex attribute, fail
    let error = set(&mut library, &path("cell(small_xor2)/area"), &Value::Number("1".into())).unwrap_err();
    assert!(error.to_string().contains("no group matches `cell(small_xor2)`"), "{error}");
    let error = set(&mut library, &path("capacitive_load_unit"), &Value::Number("1".into())).unwrap_err();
    assert!(error.to_string().contains("complex attribute"), "{error}");
    let error = set(&mut library, &path("cell(small_inv)/pin(A)"), &Value::Number("1".into())).unwrap_err();
    assert!(error.to_string().contains("must be an attribute name"), "{error}");
}

#[test]
fn delete_removes_attributes_and_groups() {
    let mut library = small();

    // Remove one timing group by its key attribute
    let count = delete(&mut library, &path("cell(small_nand2)/pin(Y)/timing[related_pin=B]")).unwrap();
    assert_eq!(count.removed, 1);
    let output = library.group("cell", "small_nand2").unwrap().group("pin", "Y").unwrap();
    assert_eq!(output.groups("timing").map(|timing| timing.simple("related_pin").unwrap().text()).collect::<Vec<_>>(), ["A"]);

    // A bare name removes attributes of every matching pin
    let count = delete(&mut library, &path("cell(*)/pin/capacitance")).unwrap();
    assert_eq!(count.removed, 5);

    // Removing what is not there fails
    let error = delete(&mut library, &path("cell(*)/pin/capacitance")).unwrap_err();
    assert!(error.to_string().contains("nothing matches"), "{error}");
    let error = delete(&mut library, &path("cell(small_inv)/pin(Q)")).unwrap_err();
    assert!(error.to_string().contains("nothing matches"), "{error}");
}

#[test]
fn ordinal_picks_one_of_equal_groups() {
    let mut library = parse("library (x) {\n g (a) { n : 1; }\n g (a) { n : 2; }\n}\n", "inline").unwrap();
    set(&mut library, &path("g(a)#2/n"), &Value::Number("3".into())).unwrap();
    let values: Vec<&str> = library.groups("g").map(|group| group.simple("n").unwrap().text()).collect();
    assert_eq!(values, ["1", "3"]);
}

#[test]
fn values_are_read_with_the_file_grammar() {
    assert_eq!(parse_value("0.5").unwrap(), Value::Number("0.5".into()));
    assert_eq!(parse_value("\"(!A)\"").unwrap(), Value::Quoted("(!A)".into()));
    assert_eq!(parse_value("true").unwrap(), Value::Bare("true".into()));
    for text in ["\"open", "a b", "", "x; y : 2"] {
        let error = parse_value(text).expect_err(text);
        println!("{text:?}: {error}");
    }
}

#[test]
fn subset_keeps_the_header_and_names_misses() {
    let library = small();
    let kept = subset(&library, &["small_inv".into(), "small_no*".into()]).unwrap();
    assert_eq!(cell_names(&kept), ["small_inv", "small_nor2"]);
    let header = |group: &Group| {
        let mut header = group.clone();
        header.remove_groups(|child| child.kind == "cell");
        header
    };
    assert_eq!(header(&kept), header(&library));

    let error = subset(&library, &["small_inv".into(), "small_xor2".into(), "big_*".into()]).unwrap_err();
    assert_eq!(error.to_string(), "no cell of library small matches small_xor2, big_*");
}

#[test]
fn merge_equals_the_subset_it_rebuilds() {
    let header = parse_file(&case("header.lib")).unwrap();
    let sources: Vec<(String, Group)> =
        ["cell_inv.lib", "cell_nor2.lib"].iter().map(|name| (name.to_string(), parse_file(&case(name)).unwrap())).collect();
    let merged = merge(&header, &sources).unwrap();
    let expected = subset(&small(), &["small_inv".into(), "small_nor2".into()]).unwrap();
    assert_eq!(merged, expected);
}

#[test]
fn merge_names_a_repeated_cell_and_a_missing_template() {
    let header = parse_file(&case("header.lib")).unwrap();
    let load = |name: &str| (name.to_string(), parse_file(&case(name)).unwrap());

    let error = merge(&header, &[load("cell_inv.lib"), load("cell_nand2.lib"), load("cell_inv.lib")]).unwrap_err();
    assert_eq!(error.to_string(), "cell small_inv comes twice, in cell_inv.lib and in cell_inv.lib");

    let error = merge(&header, &[load("cell_bad_template.lib")]).unwrap_err();
    assert!(error.to_string().contains("cell small_inv_x"), "{error}");
    assert!(error.to_string().contains("cell_rise(del_9_9) uses template del_9_9"), "{error}");

    // A header cell counts as a first copy
    let error = merge(&small(), &[load("cell_nor2.lib")]).unwrap_err();
    assert_eq!(error.to_string(), "cell small_nor2 comes twice, in the header and in cell_nor2.lib");
}

#[test]
fn diff_names_the_changed_entry() {
    let changed = parse_file(&case("small_changed.lib")).unwrap();
    let differences = diff(&small(), &changed, 10);
    assert_eq!(differences.len(), 1);
    assert_eq!(
        differences[0].to_string(),
        "cell(small_nand2)/pin(Y)/timing()[related_pin=A;timing_type=combinational]/cell_fall(del_2_3)/values row 2 entry 3: 0.4620000000 | 0.4621000000"
    );
    assert!(diff(&small(), &small(), 10).is_empty());
}

#[test]
fn diff_sees_absent_items_order_and_its_limit() {
    let left = parse("library (x) {\n a : 1;\n b : 2;\n}\n", "left").unwrap();
    let swapped = parse("library (x) {\n b : 2;\n a : 1;\n}\n", "swapped").unwrap();
    let differences = diff(&left, &swapped, 10);
    assert_eq!(differences.len(), 1);
    assert!(differences[0].right.contains("another order"), "{}", differences[0]);

    let other = parse("library (y) {\n a : 3;\n c : 4;\n}\n", "other").unwrap();
    let differences: Vec<String> = diff(&left, &other, 10).iter().map(ToString::to_string).collect();
    assert_eq!(differences, ["library: library (x) | library (y)", "a: 1 | 3", "b: 2 | (absent)", "c: (absent) | 4"]);
    assert_eq!(diff(&left, &other, 2).len(), 2);
}

#[test]
fn records_list_every_table_with_its_place() {
    let library = small();
    let records = table_records(&library).unwrap();
    let lines: Vec<String> = records.iter().map(ToString::to_string).collect();
    assert_eq!(lines.len(), 3);
    assert_eq!(
        lines[1],
        "small_nand2\tY\ttiming()[related_pin=A;timing_type=combinational]\tcell_fall(del_2_3)\t0.01,0.5\t0.001,0.01,0.1\t\t\t0.022,0.042,0.212;0.252,0.282,0.462"
    );

    // A word where a number stands fails with its place
    let garbled = parse(
        "library (x) {\n cell (c) {\n pin (Y) {\n t (s) {\n index_1 (\"1, 2\");\n values (\"1, x\");\n }\n }\n }\n}\n",
        "inline",
    )
    .unwrap();
    let error = table_records(&garbled).unwrap_err();
    assert_eq!(error.to_string(), "c/Y/t(s): values entry \"x\" is not a number");

    // Rows must follow the indices: the last runs along a row
    let shape = |indices: &str, values: &str| {
        let text = format!("library (x) {{\n v (s) {{\n {indices}\n values ({values});\n }}\n}}\n");
        table_records(&parse(&text, "inline").unwrap()).map(|records| records.len())
    };
    assert_eq!(shape("index_1 (\"1\"); index_2 (\"2\"); index_3 (\"1, 2, 3\");", "\"1, 2, 3\""), Ok(1));
    assert_eq!(shape("index_1 (\"1, 2\"); index_2 (\"1, 2, 3\");", "\"1, 2, 3\", \"4, 5, 6\""), Ok(1));
    assert_eq!(shape("", "\"7\""), Ok(1));
    for (indices, values) in [
        ("index_1 (\"1\"); index_2 (\"2\"); index_3 (\"1, 2, 3\");", "\"1, 2\""),
        ("index_1 (\"1, 2\"); index_2 (\"1, 2, 3\");", "\"1, 2, 3\""),
        ("index_1 (\"1, 2\");", "\"1, 2\", \"3, 4\""),
        ("index_1 (\"1, 2\"); index_1 (\"1, 2\");", "\"1, 2\""),
        ("index_1 (\"1, 2\"); values (\"1, 2\");", "\"1, 2\""),
    ] {
        let error = shape(indices, values).expect_err(values);
        println!("{indices} {values}: {error}");
    }
}

#[test]
fn preamble_keeps_leading_comments_only() {
    assert_eq!(preamble("/* a */\n// b\nlibrary (x) { }\n"), "/* a */\n// b");
    assert_eq!(preamble("library (x) { /* inside */ }\n"), "");
    assert_eq!(preamble("\n\n/* a */ library (x) { }"), "/* a */");
}
