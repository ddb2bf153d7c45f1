// Path delay under supply noise

pub mod paths;

pub use characterise::{Error, Result};
