// SPICE decks, job pool and cache

mod cache;
mod measure;
mod models;
mod pool;
mod template;

pub use cache::{cache_key, Cache};
pub use measure::{read_measurements, read_partial, Measurements};
pub use models::{include_digest, ngspice_version, with_include_digest, Models};
pub use pool::{Job, Pool, PoolConfig};
pub use template::Template;

use std::path::PathBuf;

#[derive(Debug, thiserror::Error)]
pub enum SpiceError {
    #[error("{path}: {message}")]
    Io { path: PathBuf, message: String },

    #[error("template {template}: {message}")]
    Template { template: String, message: String },

    #[error("deck {deck} (log {log}): {message}")]
    Run { deck: PathBuf, log: PathBuf, message: String },

    #[error("deck {deck} (log {log}): measurement {name}: {message}")]
    Measurement { deck: PathBuf, log: PathBuf, name: String, message: String },

    #[error("models {path}: {message}")]
    Models { path: PathBuf, message: String },

    #[error("job pool: {0}")]
    Pool(String),

    /// The pool was stopped, and the counts cover every deck it was given.
    #[error("interrupted: {finished} of {queued} decks finished, {killed} killed")]
    Interrupted { finished: usize, queued: usize, killed: usize },
}

pub type Result<T> = std::result::Result<T, SpiceError>;

pub(crate) fn io_error(path: impl Into<PathBuf>, error: impl std::fmt::Display) -> SpiceError {
    SpiceError::Io { path: path.into(), message: error.to_string() }
}
