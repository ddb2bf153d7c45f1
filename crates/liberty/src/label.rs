// Group labels

use crate::{Group, Item, Value};

/// Simple attributes that tell apart groups which have no arguments of
/// their own, such as the `timing` groups of one pin.
pub const KEY_ATTRIBUTES: [&str; 4] = ["related_pin", "related_pg_pin", "timing_type", "when"];

/// A group's label without its ordinal: `kind(arg,arg)`, then the key
/// attributes it has as `[name=value;name=value]`.
pub fn base_label(group: &Group) -> String {
    let args: Vec<&str> = group.args.iter().map(Value::text).collect();
    let mut label = format!("{}({})", group.kind, args.join(","));
    let keys: Vec<String> = KEY_ATTRIBUTES
        .iter()
        .filter_map(|name| group.simple(name).map(|value| format!("{name}={}", value.text())))
        .collect();
    if !keys.is_empty() {
        label.push('[');
        label.push_str(&keys.join(";"));
        label.push(']');
    }
    label
}

/// The labels of a parent's child groups in file order. Groups that share
/// a base label get `#1`, `#2` and so on, so every label is unique.
pub fn child_labels(parent: &Group) -> Vec<(String, &Group)> {
    let children: Vec<&Group> = parent
        .items
        .iter()
        .filter_map(|item| match item {
            Item::Group(group) => Some(group),
            _ => None,
        })
        .collect();
    let bases: Vec<String> = children.iter().map(|group| base_label(group)).collect();
    let mut seen: std::collections::HashMap<&str, usize> = std::collections::HashMap::new();
    let mut counts: std::collections::HashMap<&str, usize> = std::collections::HashMap::new();
    for base in &bases {
        *counts.entry(base.as_str()).or_default() += 1;
    }
    bases
        .iter()
        .zip(children)
        .map(|(base, group)| {
            if counts[base.as_str()] > 1 {
                let ordinal = seen.entry(base.as_str()).or_default();
                *ordinal += 1;
                (format!("{base}#{ordinal}"), group)
            } else {
                (base.clone(), group)
            }
        })
        .collect()
}
