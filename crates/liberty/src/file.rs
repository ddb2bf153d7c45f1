// Liberty files on disk

use crate::{parse, write, Group, LibertyError};
use std::io::Write;
use std::path::Path;

/// A parsed file with the comments that stand before its library group,
/// which the tree does not hold and a rewrite should keep (a licence, say).
#[derive(Debug, Clone)]
pub struct Source {
    pub library: Group,
    pub preamble: String,
}

pub fn read_source(path: &Path) -> Result<Source, LibertyError> {
    let file = path.display().to_string();
    let text = std::fs::read_to_string(path).map_err(|error| LibertyError {
        file: file.clone(),
        line: 0,
        column: 0,
        message: format!("cannot read: {error}"),
    })?;
    let library = parse(&text, &file)?;
    Ok(Source { library, preamble: preamble(&text).to_string() })
}

/// The comments before the first statement, each ending in a newline,
/// without the blank space around them.
pub fn preamble(text: &str) -> &str {
    let text = text.strip_prefix('\u{feff}').unwrap_or(text);
    let mut end = 0;
    let mut rest = text;
    loop {
        let trimmed = rest.trim_start();
        let found = if let Some(body) = trimmed.strip_prefix("/*") {
            body.find("*/").map(|close| &body[close + 2..])
        } else if let Some(body) = trimmed.strip_prefix("//") {
            Some(body.find('\n').map_or("", |newline| &body[newline..]))
        } else {
            None
        };
        match found {
            Some(after) => {
                end = text.len() - after.len();
                rest = after;
            }
            None => break,
        }
    }
    text[..end].trim_start()
}

/// Write a library through a temporary file in the same folder and rename
/// it into place, so that a failed run leaves no partial file. The folder
/// must exist already.
pub fn write_file(path: &Path, preamble: &str, library: &Group) -> std::io::Result<()> {
    let folder = match path.parent() {
        Some(folder) if !folder.as_os_str().is_empty() => folder,
        _ => Path::new("."),
    };
    if !folder.is_dir() {
        return Err(std::io::Error::new(
            std::io::ErrorKind::NotFound,
            format!("{}: folder {} does not exist", path.display(), folder.display()),
        ));
    }
    let name = path.file_name().map(|name| name.to_string_lossy().into_owned()).unwrap_or_default();
    let temporary = folder.join(format!(".{name}.{}.partial", std::process::id()));

    let written = (|| {
        let mut out = std::io::BufWriter::new(std::fs::File::create(&temporary)?);
        if !preamble.is_empty() {
            out.write_all(preamble.as_bytes())?;
            if !preamble.ends_with('\n') {
                out.write_all(b"\n")?;
            }
        }
        out.write_all(write(library).as_bytes())?;
        out.into_inner().map_err(|error| error.into_error())?.sync_all()?;
        std::fs::rename(&temporary, path)
    })();
    if let Err(error) = written {
        let _ = std::fs::remove_file(&temporary);
        return Err(std::io::Error::new(error.kind(), format!("{}: {error}", path.display())));
    }
    Ok(())
}
