// Liberty writer

use crate::{Group, Item, Value};

/// Liberty text for a group, indented 4 spaces a level as in the kit.
/// Multi-row `values` tables put one quoted row on each line.
pub fn write(group: &Group) -> String {
    let mut out = String::new();
    write_group(&mut out, group, 0);
    out
}

fn write_group(out: &mut String, group: &Group, depth: usize) {
    indent(out, depth);
    out.push_str(&group.kind);
    out.push_str(" (");
    write_args(out, &group.args, ", ");
    out.push_str(") {\n");

    for item in &group.items {
        match item {
            Item::Group(child) => write_group(out, child, depth + 1),
            Item::Simple { name, value } => {
                indent(out, depth + 1);
                out.push_str(name);
                out.push_str(" : ");
                write_value(out, value);
                out.push_str(";\n");
            }
            Item::Complex { name, args } => write_complex(out, name, args, depth + 1),
            Item::Define(args) => {
                indent(out, depth + 1);
                out.push_str("define(");
                write_args(out, args, ",");
                out.push_str(");\n");
            }
        }
    }

    indent(out, depth);
    out.push_str("}\n");
}

fn write_complex(out: &mut String, name: &str, args: &[Value], depth: usize) {
    indent(out, depth);
    out.push_str(name);
    out.push('(');
    if name == "values" && args.len() > 1 {
        let mut separator = String::from(", \\\n");
        for _ in 0..=depth {
            separator.push_str("    ");
        }
        write_args(out, args, &separator);
    } else {
        write_args(out, args, ", ");
    }
    out.push_str(");\n");
}

fn write_args(out: &mut String, args: &[Value], separator: &str) {
    for (index, arg) in args.iter().enumerate() {
        if index > 0 {
            out.push_str(separator);
        }
        write_value(out, arg);
    }
}

fn write_value(out: &mut String, value: &Value) {
    match value {
        Value::Quoted(text) => {
            out.push('"');
            out.push_str(text);
            out.push('"');
        }
        Value::Number(text) | Value::Bare(text) => out.push_str(text),
    }
}

fn indent(out: &mut String, depth: usize) {
    for _ in 0..depth {
        out.push_str("    ");
    }
}
