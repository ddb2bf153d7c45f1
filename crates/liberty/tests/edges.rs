// Corners of the syntax that the kit files do not show

use liberty::{parse, Item, Value};

fn library(body: &str) -> Vec<Item> {
    let text = format!("library (x) {{\n{body}\n}}\n");
    parse(&text, "inline").unwrap_or_else(|error| panic!("{error}")).items
}

fn simple(body: &str) -> Value {
    match library(body).remove(0) {
        Item::Simple { value, .. } => value,
        other => panic!("not a simple attribute: {other:?}"),
    }
}

#[test]
fn numbers_and_words_are_told_apart() {
    let number = |text: &str| Value::Number(text.into());
    let bare = |text: &str| Value::Bare(text.into());
    let cases = [
        ("1", number("1")),
        ("-1.5e-3", number("-1.5e-3")),
        ("+.5", number("+.5")),
        ("1.", number("1.")),
        ("2E+10", number("2E+10")),
        ("1e99999", number("1e99999")),
        ("-inf", number("-inf")),
        ("+NaN", number("+NaN")),
        (".", bare(".")),
        ("-", bare("-")),
        ("1e", bare("1e")),
        ("0x10", bare("0x10")),
        ("1_0", bare("1_0")),
        ("inf", bare("inf")),
        ("nan", bare("nan")),
        ("a/b", bare("a/b")),
    ];
    for (text, value) in cases {
        assert_eq!(simple(&format!("a : {text};")), value, "{text}");
    }
}

#[test]
fn quoted_strings_keep_escapes_and_drop_continuations() {
    assert_eq!(simple(r#"a : "x\"y";"#), Value::Quoted(r#"x\"y"#.into()));
    assert_eq!(simple("a : \"x\\ \t\r\ny\";"), Value::Quoted("xy".into()));
    assert_eq!(simple("a : \"x\\\ny\\\nz\";"), Value::Quoted("xyz".into()));
    assert_eq!(simple("a : \"é, ü\";"), Value::Quoted("é, ü".into()));
    assert_eq!(simple("a : \"\";"), Value::Quoted("".into()));
}

#[test]
fn comments_blanks_and_line_ends() {
    let items = library("a : 1 /* note */ ;\r\n// line\r\nb (\"c\" , d /* e */) \x0c;\r\nf : g/*h*/\ni : \\\n  j");
    assert_eq!(items.len(), 4);
    assert_eq!(items[0], Item::Simple { name: "a".into(), value: Value::Number("1".into()) });
    assert_eq!(
        items[1],
        Item::Complex {
            name: "b".into(),
            args: vec![Value::Quoted("c".into()), Value::Bare("d".into())]
        }
    );
    assert_eq!(items[2], Item::Simple { name: "f".into(), value: Value::Bare("g".into()) });
    assert_eq!(items[3], Item::Simple { name: "i".into(), value: Value::Bare("j".into()) });
}

#[test]
fn byte_order_mark_and_group_lines() {
    let text = "\u{feff}library (x) {\r\n  g (1, \"2\") {\r\n  }\r\n  h () { }\n}";
    let library = parse(text, "inline").unwrap();
    assert_eq!(library.line, 1);
    let lines: Vec<usize> = library
        .items
        .iter()
        .map(|item| match item {
            Item::Group(group) => group.line,
            other => panic!("not a group: {other:?}"),
        })
        .collect();
    assert_eq!(lines, [2, 4]);
}

#[test]
fn error_columns_count_characters() {
    let error = parse("\u{feff}library (x) {\n  é : 1;\n}\n", "inline").unwrap_err();
    assert_eq!((error.line, error.column), (2, 3));
    assert_eq!(error.message, "expected an attribute or group name");
    let error = parse("\u{feff}library (x) {", "inline").unwrap_err();
    assert_eq!((error.line, error.column), (1, 15));
    let error = parse("library (x) {\n  a : \"é\" b;\n}\n", "inline").unwrap_err();
    assert_eq!((error.line, error.column), (2, 11));
    assert_eq!(error.message, "expected `;`");
}
