// Model files and simulator version

use crate::{io_error, Result, SpiceError};
use sha2::{Digest, Sha256};
use std::collections::BTreeSet;
use std::path::{Path, PathBuf};
use std::process::Command;

/// The device models a deck loads, with a digest of every file they reach.
#[derive(Debug, Clone)]
pub struct Models {
    pub lib: PathBuf,
    pub section: String,
    pub files: Vec<PathBuf>,
    pub digest: String,
}

impl Models {
    /// Follow `.include` and `.lib FILE SECTION` lines from `lib` and hash
    /// the contents of every file reached, so that an edited model misses the cache.
    pub fn load(lib: &Path, section: &str) -> Result<Models> {
        let mut seen = BTreeSet::new();
        collect(lib, &mut seen)?;

        let mut hasher = Sha256::new();
        for file in &seen {
            let bytes = std::fs::read(file).map_err(|error| io_error(file, error))?;
            hasher.update(file.display().to_string().as_bytes());
            hasher.update([0]);
            hasher.update(Sha256::digest(&bytes));
        }
        Ok(Models {
            lib: lib.to_path_buf(),
            section: section.to_string(),
            files: seen.into_iter().collect(),
            digest: hex(&hasher.finalize()),
        })
    }

    /// The line a deck uses to load the models.
    pub fn lib_line(&self) -> String {
        format!(".lib \"{}\" {}", self.lib.display(), self.section)
    }
}

fn collect(file: &Path, seen: &mut BTreeSet<PathBuf>) -> Result<()> {
    let file = file.canonicalize().map_err(|error| SpiceError::Models {
        path: file.to_path_buf(),
        message: error.to_string(),
    })?;
    if !seen.insert(file.clone()) {
        return Ok(());
    }
    let text = std::fs::read_to_string(&file).map_err(|error| io_error(&file, error))?;
    let folder = file.parent().unwrap_or(Path::new("/")).to_path_buf();
    for line in text.lines() {
        let words: Vec<&str> = line.split_whitespace().collect();
        let target = match words.as_slice() {
            [first, path, ..] if first.eq_ignore_ascii_case(".include") || first.eq_ignore_ascii_case(".inc") => path,
            [first, path, _section, ..] if first.eq_ignore_ascii_case(".lib") => path,
            _ => continue,
        };
        let target = target.trim_matches(|c| c == '"' || c == '\'');
        collect(&folder.join(target), seen)?;
    }
    Ok(())
}

/// The version line of the ngspice on PATH, for the cache key.
pub fn ngspice_version(ngspice: &Path) -> Result<String> {
    let output = Command::new(ngspice)
        .arg("-v")
        .output()
        .map_err(|error| io_error(ngspice, format!("cannot run: {error}")))?;
    let text = String::from_utf8_lossy(&output.stdout);
    text.lines()
        .find(|line| line.contains("ngspice-"))
        .map(|line| line.trim_matches(|c: char| c == '*' || c.is_whitespace()).to_string())
        .ok_or_else(|| io_error(ngspice, "no version line from ngspice -v"))
}

pub(crate) fn hex(bytes: &[u8]) -> String {
    bytes.iter().map(|b| format!("{b:02x}")).collect()
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn digest_follows_includes_and_contents() {
        let folder = std::env::temp_dir().join(format!("imdel-models-{}", std::process::id()));
        std::fs::create_dir_all(folder.join("sub")).unwrap();
        std::fs::write(folder.join("top.lib"), ".lib tt\n.include sub/fet.spice\n.endl tt\n").unwrap();
        std::fs::write(folder.join("sub/fet.spice"), ".model n nmos level=1 vto=0.4\n").unwrap();
        let first = Models::load(&folder.join("top.lib"), "tt").unwrap();
        assert_eq!(first.files.len(), 2);

        std::fs::write(folder.join("sub/fet.spice"), ".model n nmos level=1 vto=0.5\n").unwrap();
        let second = Models::load(&folder.join("top.lib"), "tt").unwrap();
        assert_ne!(first.digest, second.digest);
        std::fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn missing_include_fails() {
        let folder = std::env::temp_dir().join(format!("imdel-models-missing-{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        std::fs::write(folder.join("top.lib"), ".include nowhere.spice\n").unwrap();
        assert!(Models::load(&folder.join("top.lib"), "tt").is_err());
        std::fs::remove_dir_all(&folder).unwrap();
    }
}
