// Helpers of the ngspice tests

use characterise::run::Project;
use spice::{Pool, PoolConfig};
use std::path::{Path, PathBuf};

/// The project's root, where imdel.toml and decks/ lie.
pub fn root() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("../..")
}

/// A pool with its own empty cache, so that every deck runs in ngspice.
pub fn fresh_pool(project: &Project, name: &str) -> (Pool, PathBuf) {
    let folder = std::env::temp_dir().join(format!("imdel-{name}-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&folder);
    let config = PoolConfig { workers: 2, runs: folder.join("runs"), cache: folder.join("cache"), ngspice: "ngspice".into() };
    (Pool::new(config, project.models.clone()).unwrap(), folder)
}
