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
    /// place, so an interrupted write leaves no entry. Each write has its
    /// own partial file, because two workers of one process may store the
    /// same deck at once (a batch can hold one deck twice, as the step study's
    /// rule and reference points share their coarse decks).
    pub fn put(&self, key: &str, measurements: &Measurements) -> Result<()> {
        static WRITES: std::sync::atomic::AtomicU64 = std::sync::atomic::AtomicU64::new(0);
        let write = WRITES.fetch_add(1, std::sync::atomic::Ordering::Relaxed);
        let path = self.path(key);
        let partial = self.folder.join(format!(".{key}.{}.{write}", std::process::id()));
        std::fs::write(&partial, measurements.to_text()).map_err(|error| io_error(&partial, error))?;
        std::fs::rename(&partial, &path).map_err(|error| io_error(&path, error))
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn one_deck_stored_by_many_workers_at_once_stays_whole() {
        let folder = std::env::temp_dir().join(format!("imdel-cache-race-{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&folder);
        let cache = Cache::new(&folder).unwrap();
        let mut measurements = Measurements::default();
        measurements.values.insert("e0_delay".into(), 1.5e-11);
        // eight threads store the same key a hundred times each
        std::thread::scope(|scope| {
            for _ in 0..8 {
                scope.spawn(|| {
                    for _ in 0..100 {
                        cache.put("samekey", &measurements).unwrap();
                    }
                });
            }
        });
        assert_eq!(cache.get("samekey").unwrap(), measurements.to_text());
        // no partial file is left behind
        let names: Vec<String> = std::fs::read_dir(&folder).unwrap().map(|entry| entry.unwrap().file_name().to_string_lossy().into_owned()).collect();
        assert_eq!(names, ["samekey"]);
        let _ = std::fs::remove_dir_all(&folder);
    }
}
