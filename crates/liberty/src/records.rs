// Table records

use crate::label::child_labels;
use crate::table::{numbers, TableError};
use crate::{Group, Item};
use std::fmt;

const INDEX_NAMES: [&str; 4] = ["index_1", "index_2", "index_3", "index_4"];
const PIN_KINDS: [&str; 3] = ["pin", "bus", "bundle"];

/// One table of a library: where it stands and its numbers. `cell` and
/// `pin` are empty for a table outside any cell or pin, and `group` holds
/// the labels between the cell and the table without the pin's own.
#[derive(Debug, Clone, PartialEq)]
pub struct TableRecord {
    pub cell: String,
    pub pin: String,
    pub group: String,
    pub table: String,
    pub indices: [Vec<f64>; 4],
    pub values: Vec<Vec<f64>>,
}

#[derive(Debug, Clone, PartialEq, thiserror::Error)]
#[error("{place}: {error}")]
pub struct RecordError {
    pub place: String,
    pub error: TableError,
}

/// Every group that holds a `values` attribute, in file order.
pub fn table_records(library: &Group) -> Result<Vec<TableRecord>, RecordError> {
    let mut records = Vec::new();
    for (label, child) in child_labels(library) {
        if child.kind == "cell" {
            let mut walk = Walk { cell: child.name(), pin: None, path: Vec::new(), records: &mut records };
            walk.group(child, &label, true)?;
        } else {
            let mut walk = Walk { cell: "", pin: None, path: Vec::new(), records: &mut records };
            walk.group(child, &label, false)?;
        }
    }
    Ok(records)
}

struct Walk<'a> {
    cell: &'a str,
    pin: Option<&'a str>,
    path: Vec<String>,
    records: &'a mut Vec<TableRecord>,
}

impl<'a> Walk<'a> {
    fn group(&mut self, group: &'a Group, label: &str, is_cell: bool) -> Result<(), RecordError> {
        if !is_cell && group.complex("values").is_some() {
            self.table(group, label)?;
        }

        // Descend, keeping the first pin-like group apart from the path
        let pin_level = !is_cell && self.pin.is_none() && self.cell_scope() && PIN_KINDS.contains(&group.kind.as_str());
        if pin_level {
            self.pin = Some(group.name());
        } else if !is_cell {
            self.path.push(label.to_string());
        }
        for (child_label, child) in child_labels(group) {
            self.group(child, &child_label, false)?;
        }
        if pin_level {
            self.pin = None;
        } else if !is_cell {
            self.path.pop();
        }
        Ok(())
    }

    fn cell_scope(&self) -> bool {
        !self.cell.is_empty()
    }

    fn table(&mut self, group: &Group, label: &str) -> Result<(), RecordError> {
        let place = || {
            let mut parts = vec![self.cell.to_string()];
            parts.extend(self.pin.map(str::to_string));
            parts.extend(self.path.iter().cloned());
            parts.push(label.to_string());
            parts.retain(|part| !part.is_empty());
            parts.join("/")
        };
        let wrap = |error| RecordError { place: place(), error };

        // Refuse a second values or index attribute, which no reader agrees on
        for name in INDEX_NAMES.iter().chain(&["values"]) {
            let count = group.items.iter().filter(|item| matches!(item, Item::Complex { name: found, .. } if found == name)).count();
            if count > 1 {
                return Err(wrap(TableError::Repeated(name)));
            }
        }

        let mut indices: [Vec<f64>; 4] = Default::default();
        for (slot, name) in indices.iter_mut().zip(INDEX_NAMES) {
            if let Some(rows) = numbers(group, name).map_err(wrap)? {
                *slot = rows.concat();
            }
        }
        let values = numbers(group, "values").map_err(wrap)?.unwrap_or_default();
        if let Some(value) = indices.iter().flatten().chain(values.iter().flatten()).find(|value| !value.is_finite()) {
            return Err(wrap(TableError::NotFinite { attribute: "values", value: *value }));
        }

        // Check the shape: the last index runs along a row, the others multiply into rows
        let used: Vec<usize> = indices.iter().map(Vec::len).take_while(|&length| length > 0).collect();
        let (rows, columns) = match used.split_last() {
            Some((&last, others)) => (others.iter().product::<usize>(), last),
            None => (1, 1),
        };
        if values.len() != rows || values.iter().any(|row| row.len() != columns) {
            let lengths: Vec<String> = values.iter().map(|row| row.len().to_string()).collect();
            return Err(wrap(TableError::Shape {
                expected: format!("{rows} rows of {columns}"),
                found: format!("{} rows of [{}]", values.len(), lengths.join(", ")),
            }));
        }
        self.records.push(TableRecord {
            cell: self.cell.to_string(),
            pin: self.pin.unwrap_or("").to_string(),
            group: self.path.join("/"),
            table: label.to_string(),
            indices,
            values,
        });
        Ok(())
    }
}

/// The record as one line of nine tab-separated fields: cell, pin, group,
/// table, index_1 to index_4 and the value rows joined by `;`. Numbers
/// are the shortest decimals that read back to the same doubles.
impl fmt::Display for TableRecord {
    fn fmt(&self, out: &mut fmt::Formatter<'_>) -> fmt::Result {
        write!(out, "{}\t{}\t{}\t{}", self.cell, self.pin, self.group, self.table)?;
        for index in &self.indices {
            out.write_str("\t")?;
            write_list(out, index)?;
        }
        out.write_str("\t")?;
        for (position, row) in self.values.iter().enumerate() {
            if position > 0 {
                out.write_str(";")?;
            }
            write_list(out, row)?;
        }
        Ok(())
    }
}

fn write_list(out: &mut fmt::Formatter<'_>, numbers: &[f64]) -> fmt::Result {
    for (position, number) in numbers.iter().enumerate() {
        if position > 0 {
            out.write_str(",")?;
        }
        write!(out, "{number}")?;
    }
    Ok(())
}
