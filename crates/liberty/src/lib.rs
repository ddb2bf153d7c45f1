// Liberty reader, writer and tables

mod diff;
mod edit;
mod file;
mod grammar;
mod label;
mod parser;
mod records;
mod span;
mod table;
mod tree;
mod writer;

pub use diff::{diff, Difference};
pub use edit::{delete, glob, merge, parse_value, set, subset, EditCount, EditError, Path as AttributePath};
pub use file::{preamble, read_source, write_file, Source};
pub use label::{base_label, child_labels, KEY_ATTRIBUTES};
pub use parser::parse;
pub use records::{table_records, RecordError, TableRecord};
pub use table::{LookupError, Table, TableError};
pub use tree::{format_number, Group, Item, Value};
pub use writer::write;

use std::path::Path;

/// Bytes of a file read at a time by `parse_file`.
const PIECE: usize = 1 << 20;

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
    // Read a piece at a time, so that the whole text is never held at once.
    // Anything that goes wrong is read again whole, which gives the error.
    if let Ok(mut source) = std::fs::File::open(path) {
        if let Some(library) = parser::parse_pieces(&mut source, PIECE) {
            return Ok(library);
        }
    }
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
