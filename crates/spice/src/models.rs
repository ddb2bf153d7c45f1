// Model files and simulator version

use crate::{io_error, Result, SpiceError};
use sha2::{Digest, Sha256};
use std::collections::BTreeSet;
use std::path::{Component, Path, PathBuf};
use std::process::Command;

/// The device models a deck loads: the `.param` lines and continuous
/// includes of one section of a model library, with a digest of every file
/// they reach.
#[derive(Debug, Clone)]
pub struct Models {
    pub lib: PathBuf,
    pub section: String,
    pub lines: Vec<String>,
    pub files: Vec<PathBuf>,
    pub digest: String,
}

impl Models {
    /// Read `.lib SECTION` ... `.endl SECTION` from `lib`, keep its `.param`
    /// lines and its includes from the `continuous` folder beside `lib`, and
    /// hash the library file and every file those includes reach, so that an
    /// edited model misses the cache.
    pub fn load(lib: &Path, section: &str) -> Result<Models> {
        let path = lib.canonicalize().map_err(|error| models_error(lib, error))?;
        let text = std::fs::read_to_string(&path).map_err(|error| io_error(&path, error))?;
        let part = read_part(&path, &text, section)?;

        // follow the kept includes
        let mut seen = BTreeSet::from([path.clone()]);
        for include in &part.includes {
            collect(include, &mut seen)?;
        }

        // hash every file reached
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
            lines: part.lines,
            files: seen.into_iter().collect(),
            digest: hex(&hasher.finalize()),
        })
    }

    /// The lines a deck uses to load the models.
    pub fn deck_lines(&self) -> String {
        let header = format!("* models: section {} of {} without its legacy includes", self.section, self.lib.display());
        std::iter::once(&header).chain(&self.lines).cloned().collect::<Vec<_>>().join("\n")
    }

    /// The line that loads the whole section, legacy includes and all. It is
    /// kept for comparison with the part only, because `files` and `digest`
    /// do not cover the legacy files it reaches.
    pub fn whole_line(&self) -> String {
        format!(".lib \"{}\" {}", self.lib.display(), self.section)
    }
}

/// The kept lines of one section and the files its includes name.
struct Part {
    lines: Vec<String>,
    includes: Vec<PathBuf>,
}

fn read_part(lib: &Path, text: &str, section: &str) -> Result<Part> {
    let fail = |message: String| SpiceError::Models { path: lib.to_path_buf(), message: format!("section {section}: {message}") };
    let folder = lib.parent().unwrap_or(Path::new("/"));
    let continuous = folder.join("continuous");

    // find the opening line
    let mut numbered = text.lines().enumerate().map(|(index, line)| (index + 1, line.trim_end()));
    let opened = numbered
        .by_ref()
        .find(|(_, line)| opens(line, section))
        .map(|(number, _)| number)
        .ok_or_else(|| fail("not in the file (no .lib line opens it)".to_string()))?;

    // keep .param lines and continuous includes up to .endl
    let mut lines = Vec::new();
    let mut includes = Vec::new();
    let mut params = 0;
    let mut closed = false;
    for (number, line) in numbered {
        let found = words(line);
        let Some(keyword) = found.first() else { continue };
        if keyword.starts_with('*') {
            continue;
        }
        let keyword = keyword.to_ascii_lowercase();
        match keyword.as_str() {
            ".endl" => {
                if let Some(name) = found.get(1).filter(|name| !name.eq_ignore_ascii_case(section)) {
                    return Err(fail(format!("line {number}: .endl {name} closes the section opened at line {opened}")));
                }
                closed = true;
                break;
            }
            ".lib" if found.len() == 2 => {
                return Err(fail(format!("no .endl before .lib {} at line {number} (opened at line {opened})", found[1])));
            }
            ".param" => {
                lines.push(line.to_string());
                params += 1;
            }
            ".include" | ".inc" => {
                let target = include_target(line.trim_start()[keyword.len()..].trim())
                    .ok_or_else(|| fail(format!("line {number}: include names no file")))?;
                let target = normalise(&folder.join(target));
                if !target.starts_with(&continuous) {
                    continue;
                }
                if !target.is_file() {
                    return Err(fail(format!("line {number}: include {} does not exist", target.display())));
                }
                lines.push(format!(".include \"{}\"", target.display()));
                includes.push(target);
            }
            _ => return Err(fail(format!("line {number}: only .param and .include lines are read, found {line:?}"))),
        }
    }

    if !closed {
        return Err(fail(format!("no .endl (opened at line {opened})")));
    }
    if params == 0 {
        return Err(fail("has no .param line".to_string()));
    }
    if includes.is_empty() {
        return Err(fail(format!("has no include from {}", continuous.display())));
    }
    Ok(Part { lines, includes })
}

/// Whether a line is `.lib SECTION`, as against `.lib FILE SECTION`.
fn opens(line: &str, section: &str) -> bool {
    matches!(words(line).as_slice(), [keyword, name] if keyword.eq_ignore_ascii_case(".lib") && name.eq_ignore_ascii_case(section))
}

fn words(line: &str) -> Vec<&str> {
    line.split_whitespace().collect()
}

/// The file an include names, quoted or bare.
fn include_target(rest: &str) -> Option<&str> {
    let target = match rest.chars().next()? {
        quote @ ('"' | '\'') => rest[1..].split(quote).next()?,
        _ => rest.split_whitespace().next()?,
    };
    (!target.is_empty()).then_some(target)
}

/// Drop `.` and `..` from a path without touching the file system.
fn normalise(path: &Path) -> PathBuf {
    let mut out = PathBuf::new();
    for component in path.components() {
        match component {
            Component::CurDir => {}
            Component::ParentDir => {
                out.pop();
            }
            other => out.push(other.as_os_str()),
        }
    }
    out
}

fn models_error(path: &Path, error: impl std::fmt::Display) -> SpiceError {
    SpiceError::Models { path: path.to_path_buf(), message: error.to_string() }
}

fn collect(file: &Path, seen: &mut BTreeSet<PathBuf>) -> Result<()> {
    let file = file.canonicalize().map_err(|error| models_error(file, error))?;
    if !seen.insert(file.clone()) {
        return Ok(());
    }
    let text = std::fs::read_to_string(&file).map_err(|error| io_error(&file, error))?;
    let folder = file.parent().unwrap_or(Path::new("/")).to_path_buf();
    for target in text.lines().filter_map(included_file) {
        collect(&folder.join(target), seen)?;
    }
    Ok(())
}

/// The file that an `.include`, `.inc` or `.lib FILE SECTION` line names.
fn included_file(line: &str) -> Option<&str> {
    let words: Vec<&str> = line.split_whitespace().collect();
    let target = match words.as_slice() {
        [first, path, ..] if first.eq_ignore_ascii_case(".include") || first.eq_ignore_ascii_case(".inc") => path,
        [first, path, _section, ..] if first.eq_ignore_ascii_case(".lib") => path,
        _ => return None,
    };
    Some(target.trim_matches(|c| c == '"' || c == '\''))
}

/// A digest of every file that a deck's `.include` and `.lib FILE SECTION`
/// lines reach, through their own includes. A deck written outside the
/// product carries it in its text, so that an edited include misses the
/// cache. Relative names are taken from the current folder, and a file that
/// cannot be read fails.
pub fn include_digest(deck: &str) -> Result<String> {
    let mut seen = BTreeSet::new();
    for target in deck.lines().filter_map(included_file) {
        collect(Path::new(target), &mut seen)?;
    }
    let mut hasher = Sha256::new();
    for file in &seen {
        let text = std::fs::read(file).map_err(|error| io_error(file, error))?;
        hasher.update(file.display().to_string().as_bytes());
        hasher.update([0]);
        hasher.update(&text);
        hasher.update([0]);
    }
    Ok(hex(&hasher.finalize()))
}

/// A deck's text with the digest of its includes as a comment line after
/// the title.
pub fn with_include_digest(deck: &str) -> Result<String> {
    let digest = include_digest(deck)?;
    let (title, rest) = deck.split_once('\n').unwrap_or((deck, ""));
    Ok(format!("{title}\n* included files {digest}\n{rest}"))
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

    const LIBRARY: &str = "\
* test library
.lib ss
.param corner_factor=2
.include continuous/fet.spice
.endl ss

.LIB  tt
.param MC_MM_SWITCH=0
.param  corner_factor=1

* model files
.include continuous/fet.spice
.Include \"continuous/diode.spice\"
.include corners/tt.spice
.inc rescap/typical.spice
.ENDL   tt
";

    /// A library folder with continuous and legacy model files.
    fn library(name: &str, text: &str) -> PathBuf {
        let folder = std::env::temp_dir().join(format!("imdel-models-{name}-{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&folder);
        for sub in ["continuous", "corners", "rescap"] {
            std::fs::create_dir_all(folder.join(sub)).unwrap();
        }
        std::fs::write(folder.join("top.lib"), text).unwrap();
        std::fs::write(folder.join("continuous/fet.spice"), ".include fet_tt.spice\n.model n nmos level=1 vto={vto}\n").unwrap();
        std::fs::write(folder.join("continuous/fet_tt.spice"), ".param vto=0.4\n").unwrap();
        std::fs::write(folder.join("continuous/diode.spice"), ".model d d is=1e-14\n").unwrap();
        std::fs::write(folder.join("corners/tt.spice"), ".model rf nmos level=1\n").unwrap();
        std::fs::write(folder.join("rescap/typical.spice"), ".model r r\n").unwrap();
        folder.canonicalize().unwrap()
    }

    fn error(folder: &Path, section: &str) -> String {
        let error = Models::load(&folder.join("top.lib"), section).unwrap_err().to_string();
        std::fs::remove_dir_all(folder).unwrap();
        error
    }

    #[test]
    fn part_keeps_params_and_continuous_includes() {
        let folder = library("part", LIBRARY);
        let models = Models::load(&folder.join("top.lib"), "tt").unwrap();
        let fet = folder.join("continuous/fet.spice");
        let diode = folder.join("continuous/diode.spice");
        let expected = vec![
            ".param MC_MM_SWITCH=0".to_string(),
            ".param  corner_factor=1".to_string(),
            format!(".include \"{}\"", fet.display()),
            format!(".include \"{}\"", diode.display()),
        ];
        assert_eq!(models.lines, expected);
        assert!(models.deck_lines().ends_with(&expected.join("\n")));
        assert!(models.deck_lines().starts_with("* models: section tt"));
        assert_eq!(models.files, vec![diode, fet, folder.join("continuous/fet_tt.spice"), folder.join("top.lib")]);
        assert_eq!(models.whole_line(), format!(".lib \"{}\" tt", folder.join("top.lib").display()));

        let other = Models::load(&folder.join("top.lib"), "ss").unwrap();
        assert_eq!(other.lines[0], ".param corner_factor=2");
        assert_eq!(other.lines.len(), 2);
        std::fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn digest_follows_continuous_files_only() {
        let folder = library("digest", LIBRARY);
        let load = || Models::load(&folder.join("top.lib"), "tt").unwrap().digest;
        let first = load();
        assert_eq!(first.len(), 64);

        std::fs::write(folder.join("corners/tt.spice"), ".model rf nmos level=1 vto=0.7\n").unwrap();
        assert_eq!(load(), first);

        std::fs::write(folder.join("continuous/fet_tt.spice"), ".param vto=0.5\n").unwrap();
        let second = load();
        assert_ne!(second, first);

        std::fs::write(folder.join("top.lib"), LIBRARY.replace("corner_factor=2", "corner_factor=3")).unwrap();
        assert_ne!(load(), second);
        std::fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn missing_include_fails() {
        let folder = library("missing", &LIBRARY.replace("continuous/diode.spice", "continuous/nowhere.spice"));
        let message = error(&folder, "tt");
        assert!(message.contains("section tt") && message.contains("line 13") && message.contains("nowhere.spice"), "{message}");
    }

    #[test]
    fn missing_legacy_include_is_dropped() {
        let folder = library("legacy", &LIBRARY.replace("corners/tt.spice", "corners/nowhere.spice"));
        assert!(Models::load(&folder.join("top.lib"), "tt").is_ok());
        std::fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn unknown_section_fails() {
        let folder = library("nokit", LIBRARY);
        let message = error(&folder, "nokit");
        assert!(message.contains("top.lib") && message.contains("section nokit") && message.contains("not in the file"), "{message}");
    }

    #[test]
    fn unterminated_section_fails() {
        let folder = library("open", LIBRARY.trim_end().trim_end_matches(".ENDL   tt"));
        let message = error(&folder, "tt");
        assert!(message.contains("section tt") && message.contains("no .endl (opened at line 7)"), "{message}");

        let folder = library("next", &LIBRARY.replace(".endl ss", ""));
        let message = error(&folder, "ss");
        assert!(message.contains("section ss: no .endl before .lib tt at line 7"), "{message}");

        let folder = library("crossed", &LIBRARY.replace(".ENDL   tt", ".endl ss"));
        let message = error(&folder, "tt");
        assert!(message.contains("line 16: .endl ss closes"), "{message}");
    }

    #[test]
    fn part_without_params_or_includes_fails() {
        let folder = library("params", &LIBRARY.replace(".param corner_factor=2", "* none"));
        let message = error(&folder, "ss");
        assert!(message.contains("section ss: has no .param line"), "{message}");

        let folder = library("includes", &LIBRARY.replace(".include continuous/fet.spice\n.endl", ".include corners/tt.spice\n.endl"));
        let message = error(&folder, "ss");
        assert!(message.contains("section ss: has no include from") && message.contains("continuous"), "{message}");
    }

    #[test]
    fn other_lines_fail() {
        let folder = library("option", &LIBRARY.replace("* model files", ".option scale=1u"));
        let message = error(&folder, "tt");
        assert!(message.contains("line 11: only .param and .include lines are read"), "{message}");

        let folder = library("reference", &LIBRARY.replace("* model files", ".lib continuous/fet.spice ss"));
        assert!(error(&folder, "tt").contains("line 11"));
    }

    #[test]
    fn include_targets() {
        assert_eq!(include_target("\"a b.spice\" x"), Some("a b.spice"));
        assert_eq!(include_target("'a.spice'"), Some("a.spice"));
        assert_eq!(include_target("a.spice extra"), Some("a.spice"));
        assert_eq!(include_target(""), None);
        assert_eq!(include_target("\"\""), None);
        assert_eq!(normalise(Path::new("/lib/./corners/../continuous/a.spice")), PathBuf::from("/lib/continuous/a.spice"));
    }

    #[test]
    fn include_digest_follows_the_files_a_deck_reaches() {
        let folder = std::env::temp_dir().join(format!("imdel-include-digest-{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&folder);
        std::fs::create_dir_all(&folder).unwrap();
        let inner = folder.join("inner.spice");
        std::fs::write(&inner, ".param vto=0.45\n").unwrap();
        std::fs::write(folder.join("outer.spice"), ".include inner.spice\n").unwrap();
        let deck = format!("* deck\n.include \"{}\"\n.end\n", folder.join("outer.spice").display());
        eprintln!("digest of a deck with a nested include");

        // an edit two levels down changes the digest
        let before = include_digest(&deck).unwrap();
        assert_eq!(include_digest(&deck).unwrap(), before);
        std::fs::write(&inner, ".param vto=0.46\n").unwrap();
        assert_ne!(include_digest(&deck).unwrap(), before);

        // a deck without includes, and a missing include
        assert_eq!(include_digest("* deck\n.end\n").unwrap(), include_digest("* other\n.end\n").unwrap());
        std::fs::remove_file(&inner).unwrap();
        assert!(include_digest(&deck).unwrap_err().to_string().contains("inner.spice"));
        let _ = std::fs::remove_dir_all(folder);
    }

}
