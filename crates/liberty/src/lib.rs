// Liberty reader, writer and tables

mod diff;
mod edit;
mod file;
mod label;
mod parser;
mod records;
mod table;
mod tree;
mod writer;

pub use diff::{diff, Difference};
pub use edit::{delete, glob, merge, parse_value, set, subset, EditCount, EditError, Path as AttributePath};
pub use file::{preamble, read_source, write_file, Source};
pub use label::{base_label, child_labels, KEY_ATTRIBUTES};
pub use parser::parse;
pub use records::{table_records, RecordError, TableRecord};
pub use table::{format_number, LookupError, Table, TableError};
pub use tree::{Group, Item, Value};
pub use writer::write;

use std::path::Path;

/// A Liberty file that could not be read or parsed. Line and column are
/// 1-based; both are 0 when the file itself could not be read.
#[derive(Debug, Clone, PartialEq, Eq, thiserror::Error)]
#[error("{file}:{line}:{column}: {message}")]
pub struct LibertyError {
    pub file: String,
    pub line: usize,
    pub column: usize,
    pub message: String,
}

pub fn parse_file(path: &Path) -> Result<Group, LibertyError> {
    let file = path.display().to_string();
    match std::fs::read_to_string(path) {
        Ok(text) => parse(&text, &file),
        Err(error) => Err(LibertyError {
            file,
            line: 0,
            column: 0,
            message: format!("cannot read: {error}"),
        }),
    }
}
