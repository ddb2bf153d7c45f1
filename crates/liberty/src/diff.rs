// Tree differences

use crate::label::child_labels;
use crate::{Group, Item, Value};
use std::collections::HashMap;
use std::fmt;

/// One difference between two trees, at a path written as for
/// `imdel lib edit` (`cell(x)/pin(A)/capacitance`).
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Difference {
    pub path: String,
    pub left: String,
    pub right: String,
}

impl fmt::Display for Difference {
    fn fmt(&self, out: &mut fmt::Formatter<'_>) -> fmt::Result {
        write!(out, "{}: {} | {}", self.path, self.left, self.right)
    }
}

/// Up to `limit` differences, in the first tree's order. Two trees with
/// no difference compare equal, and the reverse holds too: items that
/// match but stand in another order are reported as such.
pub fn diff(left: &Group, right: &Group, limit: usize) -> Vec<Difference> {
    let mut found = Vec::new();
    if left.kind != right.kind || left.args != right.args {
        found.push(Difference { path: "library".into(), left: head(left), right: head(right) });
    }
    compare(left, right, "", &mut found, limit);
    found.truncate(limit);
    found
}

fn head(group: &Group) -> String {
    let args: Vec<String> = group.args.iter().map(value_text).collect();
    format!("{} ({})", group.kind, args.join(", "))
}

fn value_text(value: &Value) -> String {
    match value {
        Value::Quoted(text) => format!("\"{text}\""),
        Value::Number(text) | Value::Bare(text) => text.clone(),
    }
}

fn args_text(args: &[Value]) -> String {
    let texts: Vec<String> = args.iter().map(value_text).collect();
    format!("({})", texts.join(", "))
}

/// Each item of a group under a key that is unique within the group.
fn keyed(group: &Group) -> Vec<(String, &Item)> {
    let mut labels = child_labels(group).into_iter().map(|(label, _)| label);
    let mut seen: HashMap<String, usize> = HashMap::new();
    let mut unique = |key: String| {
        let count = seen.entry(key.clone()).or_default();
        *count += 1;
        if *count == 1 {
            key
        } else {
            format!("{key}#{count}")
        }
    };
    group
        .items
        .iter()
        .map(|item| {
            let key = match item {
                Item::Group(_) => labels.next().expect("one label a group"),
                Item::Simple { name, .. } | Item::Complex { name, .. } => unique(name.clone()),
                Item::Define(args) => unique(format!("define{}", args_text(args))),
            };
            (key, item)
        })
        .collect()
}

fn compare(left: &Group, right: &Group, path: &str, found: &mut Vec<Difference>, limit: usize) {
    let join = |key: &str| if path.is_empty() { key.to_string() } else { format!("{path}/{key}") };
    let left_items = keyed(left);
    let right_items = keyed(right);
    let right_map: HashMap<&str, &Item> = right_items.iter().map(|(key, item)| (key.as_str(), *item)).collect();
    let left_map: HashMap<&str, &Item> = left_items.iter().map(|(key, item)| (key.as_str(), *item)).collect();
    let before = found.len();

    for (key, item) in &left_items {
        if found.len() >= limit {
            return;
        }
        let Some(other) = right_map.get(key.as_str()) else {
            found.push(Difference { path: join(key), left: describe(item), right: "(absent)".into() });
            continue;
        };
        match (item, other) {
            (Item::Group(a), Item::Group(b)) => compare(a, b, &join(key), found, limit),
            (Item::Complex { args: a, .. }, Item::Complex { args: b, .. }) if a != b => {
                found.push(complex_difference(join(key), a, b));
            }
            (a, b) if a != b => found.push(Difference { path: join(key), left: describe(a), right: describe(b) }),
            _ => {}
        }
    }
    for (key, item) in &right_items {
        if found.len() >= limit {
            return;
        }
        if !left_map.contains_key(key.as_str()) {
            found.push(Difference { path: join(key), left: "(absent)".into(), right: describe(item) });
        }
    }

    // Same items in another order still make unequal trees
    if found.len() == before && left.items != right.items {
        let where_ = if path.is_empty() { "library".to_string() } else { path.to_string() };
        found.push(Difference { path: where_, left: "items in one order".into(), right: "the same items in another order".into() });
    }
}

fn describe(item: &Item) -> String {
    match item {
        Item::Simple { value, .. } => value_text(value),
        Item::Complex { args, .. } => args_text(args),
        Item::Define(args) => format!("define{}", args_text(args)),
        Item::Group(group) => format!("{} group", head(group)),
    }
}

/// For number lists such as `values`, the first entry that differs;
/// otherwise the two argument lists.
fn complex_difference(path: String, left: &[Value], right: &[Value]) -> Difference {
    let lists = |args: &[Value]| -> Option<Vec<Vec<String>>> {
        args.iter()
            .map(|arg| {
                let words: Vec<String> = arg.text().split(',').map(|word| word.trim().to_string()).collect();
                words.iter().all(|word| word.parse::<f64>().is_ok()).then_some(words)
            })
            .collect()
    };
    if let (Some(a), Some(b)) = (lists(left), lists(right)) {
        if a.len() == b.len() && a.iter().zip(&b).all(|(x, y)| x.len() == y.len()) {
            for (row, (x, y)) in a.iter().zip(&b).enumerate() {
                if let Some(column) = x.iter().zip(y).position(|(p, q)| p != q) {
                    return Difference {
                        path: format!("{path} row {} entry {}", row + 1, column + 1),
                        left: x[column].clone(),
                        right: y[column].clone(),
                    };
                }
            }
        }
    }
    Difference { path, left: args_text(left), right: args_text(right) }
}
