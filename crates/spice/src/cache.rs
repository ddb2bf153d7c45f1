// Measurement cache

use crate::models::hex;
use crate::{io_error, Measurements, Models, Result};
use sha2::{Digest, Sha256};
use std::path::{Path, PathBuf};

/// The key of one run: the full deck text, the model files and their
/// digest, and the simulator's version line.
pub fn cache_key(deck: &str, models: &Models, version: &str) -> String {
    let mut hasher = Sha256::new();
    hasher.update(deck.as_bytes());
    hasher.update([0]);
    for file in &models.files {
        hasher.update(file.display().to_string().as_bytes());
        hasher.update([0]);
    }
    hasher.update(models.digest.as_bytes());
    hasher.update([0]);
    hasher.update(version.as_bytes());
    hex(&hasher.finalize())
}

/// Stored measurement text under `build/cache/KEY`.
#[derive(Debug, Clone)]
pub struct Cache {
    pub folder: PathBuf,
}

impl Cache {
    pub fn new(folder: &Path) -> Result<Cache> {
        std::fs::create_dir_all(folder).map_err(|error| io_error(folder, error))?;
        Ok(Cache { folder: folder.to_path_buf() })
    }

    pub fn path(&self, key: &str) -> PathBuf {
        self.folder.join(key)
    }

    pub fn get(&self, key: &str) -> Option<String> {
        std::fs::read_to_string(self.path(key)).ok()
    }

    /// Store a good run only. The file is written whole and renamed into
    /// place, so an interrupted write leaves no entry.
    pub fn put(&self, key: &str, measurements: &Measurements) -> Result<()> {
        let path = self.path(key);
        let partial = self.folder.join(format!(".{key}.{}", std::process::id()));
        std::fs::write(&partial, measurements.to_text()).map_err(|error| io_error(&partial, error))?;
        std::fs::rename(&partial, &path).map_err(|error| io_error(&path, error))
    }
}
