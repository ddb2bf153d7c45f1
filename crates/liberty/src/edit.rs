// Paths, edits, subsets and merges

use crate::label::{base_label, child_labels};
use crate::{parse, Group, Item, Value};
use std::collections::{BTreeSet, HashMap};

#[derive(Debug, Clone, PartialEq, Eq, thiserror::Error)]
#[error("{0}")]
pub struct EditError(pub String);

fn error<T>(message: impl Into<String>) -> Result<T, EditError> {
    Err(EditError(message.into()))
}

/// One step of a path: a group kind with optional argument patterns,
/// key-attribute filters and an ordinal, or, as the last step, a bare
/// attribute name.
#[derive(Debug, Clone, PartialEq)]
struct Step {
    kind: String,
    args: Option<Vec<String>>,
    filters: Vec<(String, String)>,
    ordinal: Option<usize>,
}

impl Step {
    fn is_bare(&self) -> bool {
        self.args.is_none() && self.filters.is_empty() && self.ordinal.is_none()
    }
}

/// A path such as `cell(sky130_fd_sc_hd__inv_*)/pin(A)/capacitance`,
/// relative to the library group. Steps are written as in `imdel lib diff`
/// output: `kind(args)[name=value;...]#N`, where args and values are
/// shell-style patterns and a bare `kind` matches every group of that kind.
#[derive(Debug, Clone, PartialEq)]
pub struct Path {
    steps: Vec<Step>,
    text: String,
}

impl std::fmt::Display for Path {
    fn fmt(&self, out: &mut std::fmt::Formatter<'_>) -> std::fmt::Result {
        out.write_str(&self.text)
    }
}

impl std::str::FromStr for Path {
    type Err = EditError;

    fn from_str(text: &str) -> Result<Path, EditError> {
        let pieces = split_outside_brackets(text, '/')?;
        if pieces.iter().any(|piece| piece.trim().is_empty()) {
            return error(format!("path `{text}` has an empty step"));
        }
        let steps = pieces
            .iter()
            .map(|piece| parse_step(piece.trim()).map_err(|EditError(message)| EditError(format!("path `{text}`: {message}"))))
            .collect::<Result<_, _>>()?;
        Ok(Path { steps, text: text.to_string() })
    }
}

/// Split at `separator` where no parenthesis or bracket is open.
fn split_outside_brackets(text: &str, separator: char) -> Result<Vec<&str>, EditError> {
    let mut pieces = Vec::new();
    let mut depth = 0i32;
    let mut start = 0;
    for (offset, character) in text.char_indices() {
        match character {
            '(' | '[' => depth += 1,
            ')' | ']' => {
                depth -= 1;
                if depth < 0 {
                    return error(format!("`{text}` closes a bracket it never opened"));
                }
            }
            _ if character == separator && depth == 0 => {
                pieces.push(&text[start..offset]);
                start = offset + character.len_utf8();
            }
            _ => {}
        }
    }
    if depth != 0 {
        return error(format!("`{text}` leaves a bracket open"));
    }
    pieces.push(&text[start..]);
    Ok(pieces)
}

fn parse_step(text: &str) -> Result<Step, EditError> {
    let kind_end = text.find(['(', '[', '#']).unwrap_or(text.len());
    let kind = &text[..kind_end];
    if kind.is_empty() || !kind.chars().all(|c| c.is_ascii_alphanumeric() || c == '_' || c == '.') {
        return error(format!("`{text}` does not start with a group or attribute name"));
    }
    let mut rest = &text[kind_end..];
    let mut step = Step { kind: kind.to_string(), args: None, filters: Vec::new(), ordinal: None };

    // Read the arguments
    if rest.starts_with('(') {
        let close = closing(rest, '(', ')').ok_or_else(|| EditError(format!("`{text}` leaves `(` open")))?;
        let inner = &rest[1..close];
        step.args = Some(if inner.trim().is_empty() {
            Vec::new()
        } else {
            split_outside_brackets(inner, ',')?.iter().map(|arg| arg.trim().trim_matches('"').to_string()).collect()
        });
        rest = &rest[close + 1..];
    }

    // Read the attribute filters
    if rest.starts_with('[') {
        let close = closing(rest, '[', ']').ok_or_else(|| EditError(format!("`{text}` leaves `[` open")))?;
        for filter in split_outside_brackets(&rest[1..close], ';')? {
            let Some((name, value)) = filter.split_once('=') else {
                return error(format!("filter `{filter}` in `{text}` is not name=value"));
            };
            step.filters.push((name.trim().to_string(), value.trim().trim_matches('"').to_string()));
        }
        rest = &rest[close + 1..];
    }

    // Read the ordinal
    if let Some(number) = rest.strip_prefix('#') {
        match number.parse::<usize>() {
            Ok(ordinal) if ordinal > 0 => step.ordinal = Some(ordinal),
            _ => return error(format!("`{text}` has an ordinal that is not a whole number from 1")),
        }
        rest = "";
    }
    if !rest.is_empty() {
        return error(format!("`{text}` has `{rest}` after its end"));
    }
    Ok(step)
}

/// The offset of the bracket that closes the one at the start of `text`.
fn closing(text: &str, open: char, close: char) -> Option<usize> {
    let mut depth = 0;
    for (offset, character) in text.char_indices() {
        if character == open {
            depth += 1;
        } else if character == close {
            depth -= 1;
            if depth == 0 {
                return Some(offset);
            }
        }
    }
    None
}

/// Shell-style pattern match with `*`, `?` and `[...]` classes (`[!...]`
/// negates).
pub fn glob(pattern: &str, text: &str) -> bool {
    let pattern: Vec<char> = pattern.chars().collect();
    let text: Vec<char> = text.chars().collect();
    glob_from(&pattern, &text)
}

fn glob_from(pattern: &[char], text: &[char]) -> bool {
    match pattern.first() {
        None => text.is_empty(),
        Some('*') => (0..=text.len()).any(|skip| glob_from(&pattern[1..], &text[skip..])),
        Some('?') => !text.is_empty() && glob_from(&pattern[1..], &text[1..]),
        Some('[') => {
            let Some(end) = pattern.iter().skip(2).position(|&c| c == ']').map(|position| position + 2) else {
                return text.first() == Some(&'[') && glob_from(&pattern[1..], &text[1..]);
            };
            let Some(&character) = text.first() else {
                return false;
            };
            let (negate, class) = match pattern[1] {
                '!' | '^' => (true, &pattern[2..end]),
                _ => (false, &pattern[1..end]),
            };
            let mut found = false;
            let mut index = 0;
            while index < class.len() {
                if index + 2 < class.len() && class[index + 1] == '-' {
                    found |= (class[index]..=class[index + 2]).contains(&character);
                    index += 3;
                } else {
                    found |= class[index] == character;
                    index += 1;
                }
            }
            found != negate && glob_from(&pattern[end + 1..], &text[1..])
        }
        Some(&literal) => text.first() == Some(&literal) && glob_from(&pattern[1..], &text[1..]),
    }
}

fn step_matches(step: &Step, group: &Group, ordinal: usize) -> bool {
    if group.kind != step.kind {
        return false;
    }
    if let Some(patterns) = &step.args {
        if patterns.len() != group.args.len()
            || !patterns.iter().zip(&group.args).all(|(pattern, arg)| glob(pattern, arg.text()))
        {
            return false;
        }
    }
    let filters_hold = step.filters.iter().all(|(name, pattern)| {
        group.simple(name).is_some_and(|value| glob(pattern, value.text()))
    });
    filters_hold && step.ordinal.map_or(true, |wanted| wanted == ordinal)
}

/// Indices into `parent.items` of the child groups that a step selects.
/// The ordinal counts groups with the same base label, as `child_labels`.
fn select(parent: &Group, step: &Step) -> Vec<usize> {
    let mut ordinals: HashMap<String, usize> = HashMap::new();
    let mut chosen = Vec::new();
    for (position, item) in parent.items.iter().enumerate() {
        if let Item::Group(group) = item {
            let ordinal = ordinals.entry(base_label(group)).or_default();
            *ordinal += 1;
            if step_matches(step, group, *ordinal) {
                chosen.push(position);
            }
        }
    }
    chosen
}

/// Apply `action` to every group that the steps reach from `group`.
fn visit(group: &mut Group, steps: &[Step], action: &mut dyn FnMut(&mut Group) -> Result<(), EditError>) -> Result<usize, EditError> {
    let Some((first, rest)) = steps.split_first() else {
        action(group)?;
        return Ok(1);
    };
    let mut reached = 0;
    for position in select(group, first) {
        if let Item::Group(child) = &mut group.items[position] {
            reached += visit(child, rest, action)?;
        }
    }
    Ok(reached)
}

/// What an edit did: how many attributes it replaced, added or removed.
#[derive(Debug, Clone, Copy, Default, PartialEq, Eq)]
pub struct EditCount {
    pub replaced: usize,
    pub added: usize,
    pub removed: usize,
}

/// A value as Liberty text: `"text"` is a string, anything else a
/// number or a bare word. It is read with the file grammar itself.
pub fn parse_value(text: &str) -> Result<Value, EditError> {
    let library = parse(&format!("library (edit) {{\n    value : {text} ;\n}}\n"), "value")
        .map_err(|failure| EditError(format!("value `{text}` is not a Liberty value: {}", failure.message)))?;
    match library.items.as_slice() {
        [Item::Simple { value, .. }] => Ok(value.clone()),
        _ => error(format!("value `{text}` is not one Liberty value")),
    }
}

/// Set a simple attribute in every group that the path's parent steps
/// reach, replacing the attribute where it stands and appending it where
/// it is missing. A parent path that reaches no group fails.
pub fn set(library: &mut Group, path: &Path, value: &Value) -> Result<EditCount, EditError> {
    let (name, parents) = attribute_step(path)?;
    let mut count = EditCount::default();
    let mut action = |group: &mut Group| {
        let mut replaced = false;
        for item in group.items.iter_mut() {
            match item {
                Item::Simple { name: found, value: slot } if found == name => {
                    *slot = value.clone();
                    replaced = true;
                }
                Item::Complex { name: found, .. } if found == name => {
                    return error(format!("{path}: `{name}` is a complex attribute in {}", base_label(group)));
                }
                _ => {}
            }
        }
        if replaced {
            count.replaced += 1;
        } else {
            group.push(Item::Simple { name: name.to_string(), value: value.clone() });
            count.added += 1;
        }
        Ok(())
    };
    if visit(library, parents, &mut action)? == 0 {
        return error(format!("{path}: no group matches `{}`", parent_text(path)));
    }
    Ok(count)
}

/// Remove what the last step names from every group that the steps before
/// it reach: attributes of that name and groups that match it (a bare
/// name removes both). Removing nothing fails.
pub fn delete(library: &mut Group, path: &Path) -> Result<EditCount, EditError> {
    let (last, parents) = path.steps.split_last().expect("a parsed path has a step");
    let mut count = EditCount::default();
    let mut action = |group: &mut Group| {
        let chosen: BTreeSet<usize> = select(group, last).into_iter().collect();
        let before = group.items.len();
        let mut position = 0;
        group.items.retain(|item| {
            let attribute = last.is_bare()
                && match item {
                    Item::Simple { name, .. } | Item::Complex { name, .. } => *name == last.kind,
                    _ => false,
                };
            let keep = !(attribute || chosen.contains(&position));
            position += 1;
            keep
        });
        count.removed += before - group.items.len();
        Ok(())
    };
    visit(library, parents, &mut action)?;
    if count.removed == 0 {
        return error(format!("{path}: nothing matches"));
    }
    Ok(count)
}

fn attribute_step(path: &Path) -> Result<(&str, &[Step]), EditError> {
    let (last, parents) = path.steps.split_last().expect("a parsed path has a step");
    if !last.is_bare() {
        return error(format!("{path}: the last step must be an attribute name, not a group"));
    }
    Ok((&last.kind, parents))
}

fn parent_text(path: &Path) -> String {
    match path.text.rsplit_once('/') {
        Some((parent, _)) => parent.to_string(),
        None => "the library".to_string(),
    }
}

/// Keep the header and the cells that match any pattern, in file order.
/// A pattern that matches no cell fails, naming every such pattern.
pub fn subset(library: &Group, patterns: &[String]) -> Result<Group, EditError> {
    let names: Vec<&str> = library.groups("cell").map(Group::name).collect();
    let unmatched: Vec<&str> = patterns
        .iter()
        .filter(|pattern| !names.iter().any(|name| glob(pattern, name)))
        .map(String::as_str)
        .collect();
    if !unmatched.is_empty() {
        return error(format!("no cell of library {} matches {}", library.name(), unmatched.join(", ")));
    }
    let mut kept = library.clone();
    kept.remove_groups(|group| group.kind == "cell" && !patterns.iter().any(|pattern| glob(pattern, group.name())));
    Ok(kept)
}

/// Put the cells of each source under the header. A cell name that comes
/// twice, or a table whose template the header does not declare, fails
/// and is named. Only cell groups are taken from the sources.
pub fn merge(header: &Group, sources: &[(String, Group)]) -> Result<Group, EditError> {
    let templates: BTreeSet<&str> = header
        .items
        .iter()
        .filter_map(|item| match item {
            Item::Group(group) if group.kind.ends_with("_template") => Some(group.name()),
            _ => None,
        })
        .collect();

    let mut merged = header.clone();
    let mut origin: HashMap<String, String> = header.groups("cell").map(|cell| (cell.name().to_string(), "the header".to_string())).collect();
    for (source, library) in sources {
        for cell in library.groups("cell") {
            if let Some(first) = origin.insert(cell.name().to_string(), source.clone()) {
                return error(format!("cell {} comes twice, in {first} and in {source}", cell.name()));
            }
            if let Some(missing) = missing_template(cell, &templates) {
                return error(format!("cell {} in {source}: table {missing}, which the header does not declare", cell.name()));
            }
            merged.push(Item::Group(cell.clone()));
        }
    }
    Ok(merged)
}

/// The first table under `group` whose template is not declared, as
/// `path uses template`.
fn missing_template(group: &Group, templates: &BTreeSet<&str>) -> Option<String> {
    for (label, child) in child_labels(group) {
        if child.complex("values").is_some() {
            let template = child.name();
            if !template.is_empty() && template != "scalar" && !templates.contains(template) {
                return Some(format!("{label} uses template {template}"));
            }
        }
        if let Some(found) = missing_template(child, templates) {
            return Some(format!("{label}/{found}"));
        }
    }
    None
}
