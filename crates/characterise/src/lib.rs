// Cell characterisation

pub mod config;
pub mod deck;
pub mod flavour;
pub mod flavour_check;
pub mod grid;
pub mod kit;
pub mod library;
pub mod logic;
pub mod refine;
pub mod run;
pub mod step_rule;
pub mod stimulus;
pub mod waveform;

use std::path::{Path, PathBuf};

#[derive(Debug, thiserror::Error)]
pub enum Error {
    #[error("{path}: {message}")]
    File { path: PathBuf, message: String },

    #[error("{0}")]
    Input(String),

    #[error("{0}")]
    Measure(String),

    /// A value that a run did not print, which a rerun of the point may give.
    #[error("{0}")]
    Missing(String),

    #[error(transparent)]
    Spice(#[from] spice::SpiceError),
}

impl Error {
    pub fn file(path: &Path, message: impl std::fmt::Display) -> Error {
        Error::File { path: path.to_path_buf(), message: message.to_string() }
    }
}

pub type Result<T> = std::result::Result<T, Error>;
