// Liberty parser
//
// The nom grammar in `grammar.rs` reads one statement at a time, and the
// reader here builds the tree from them. Groups are kept on an explicit
// stack rather than in nested parser calls, so that nesting costs no native
// stack and a file read in pieces can stop after any statement.

use crate::grammar::{fail, next, statement, trivia, Fault, Next, Parsed, Statement};
use crate::span::Span;
use crate::{Group, Item, LibertyError, Value};
use nom::{Complete, Err, IsStreaming, Streaming};

/// Deeper nesting is refused because the writer, equality and drop all
/// recurse over the tree. The kit nests 6 levels.
const DEPTH_LIMIT: usize = 100;

/// Parse the text of one Liberty file into its `library` group.
pub fn parse(text: &str, file: &str) -> Result<Group, LibertyError> {
    match Reader::new().read::<Complete>(text, byte_order_mark(text)) {
        Ok(Read::Done(library)) => Ok(library),
        Ok(Read::Starved(_)) => unreachable!("a complete read never waits for more text"),
        Err(fault) => {
            let (line, column) = position(text, text.len() - fault.rest.len());
            Err(LibertyError {
                file: file.to_string(),
                line,
                column,
                message: fault.message,
            })
        }
    }
}

fn byte_order_mark(text: &str) -> usize {
    text.len() - text.strip_prefix('\u{feff}').unwrap_or(text).len()
}

/// Parse a file read a piece at a time, so that its whole text is never
/// held at once. `None` when reading fails, the bytes are not UTF-8 or the
/// text does not parse: the caller then reads the file whole with `parse`,
/// which gives the error.
pub(crate) fn parse_pieces(source: &mut impl std::io::Read, capacity: usize) -> Option<Group> {
    let mut buffer = vec![0u8; capacity.max(16)];
    let mut filled = 0;
    let mut start = None;
    let mut reader = Reader::new();
    loop {
        let mut last = false;
        while filled < buffer.len() {
            match source.read(&mut buffer[filled..]) {
                Ok(0) => {
                    last = true;
                    break;
                }
                Ok(count) => filled += count,
                Err(error) if error.kind() == std::io::ErrorKind::Interrupted => {}
                Err(_) => return None,
            }
        }

        // Hold a character cut at the end of the buffer over to the next piece
        let text = match std::str::from_utf8(&buffer[..filled]) {
            Ok(text) => text,
            Err(error) if error.error_len().is_none() && !last => {
                std::str::from_utf8(&buffer[..error.valid_up_to()]).ok()?
            }
            Err(_) => return None,
        };
        let from = *start.get_or_insert_with(|| byte_order_mark(text));

        let read = if last {
            reader.read::<Complete>(text, from)
        } else {
            reader.read::<Streaming>(text, from)
        };
        match read {
            Ok(Read::Done(library)) => return Some(library),
            Ok(Read::Starved(cut)) => {
                // Keep what is not read yet, and make room when a statement fills the buffer
                reader.lines.rebase(text.as_bytes(), cut);
                buffer.copy_within(cut..filled, 0);
                filled -= cut;
                if filled == buffer.len() {
                    buffer.resize(2 * buffer.len(), 0);
                }
                start = Some(0);
            }
            Err(_) => return None,
        }
    }
}

enum Read {
    Done(Group),
    /// The text ends before the statement at this offset does.
    Starved(usize),
}

/// What has been read so far, kept while the text is read in pieces.
struct Reader {
    /// The open groups, each with where its items start in `items`. The
    /// items of all open groups share one stack, so that each group's list
    /// is allocated once, at its exact size, when the group closes.
    open: Vec<(Group, usize)>,
    items: Vec<Item>,
    /// The library once its group has closed, with the line of its `}`.
    library: Option<(Group, usize)>,
    lines: LineCounter,
    /// Arguments being read, before they go to a list of their exact size.
    args: Vec<Value>,
}

impl Reader {
    fn new() -> Self {
        Reader {
            open: Vec::new(),
            items: Vec::new(),
            library: None,
            lines: LineCounter { offset: 0, line: 1 },
            args: Vec::new(),
        }
    }

    /// Read the statements of `text` from `from`. In the streaming mode,
    /// stop before a statement that may go on past the end of the piece.
    fn read<'a, S: IsStreaming>(&mut self, text: &'a str, from: usize) -> Result<Read, Fault<'a>> {
        let mut input = Span(&text[from..]);
        loop {
            match self.step::<S>(text.as_bytes(), input) {
                Ok((_, Some(library))) => return Ok(Read::Done(library)),
                Ok((rest, None)) => input = rest,
                Err(Err::Incomplete(_)) => return Ok(Read::Starved(text.len() - input.len())),
                Err(Err::Error(fault) | Err::Failure(fault)) => {
                    debug_assert!(!fault.message.is_empty(), "a grammar error went unnamed");
                    return Err(fault);
                }
            }
        }
    }

    /// Read one statement, and give the library when the file ends after it.
    fn step<'a, S: IsStreaming>(&mut self, bytes: &'a [u8], input: Span<'a>) -> Parsed<'a, Option<Group>> {
        let (at, _) = trivia::<S>(input)?;
        let (rest, found) = next::<S>(at)?;
        let offset = bytes.len() - at.len();
        match found {
            // Finish at the end of the file
            Next::End => {
                if let Some((group, _)) = self.open.last() {
                    let message = format!(
                        "file ends inside the `{}` group opened on line {}",
                        group.kind, group.line
                    );
                    return fail(at, message);
                }
                match self.library.take() {
                    Some((group, _)) => Ok((rest, Some(group))),
                    None => fail(at, "no library group"),
                }
            }

            // Close the innermost group
            Next::Close => {
                let Some((mut group, start)) = self.open.pop() else {
                    return fail(at, "`}` closes no group");
                };
                group.items = self.items.drain(start..).collect();
                if self.open.is_empty() {
                    self.library = Some((group, self.lines.line_at(bytes, offset)));
                } else {
                    self.items.push(Item::Group(group));
                }
                Ok((rest, None))
            }

            Next::Empty => Ok((rest, None)),

            Next::Statement => {
                if let Some((_, closed)) = &self.library {
                    let message =
                        format!("text follows the end of the library group on line {closed} (is a `}}` before it stray?)");
                    return fail(at, message);
                }
                let (rest, found) = statement::<S>(at, &mut self.args)?;
                match found {
                    Statement::Open { kind, args } => {
                        if self.open.is_empty() && kind != "library" {
                            return fail(at, format!("expected a `library` group, found `{kind}`"));
                        }
                        if self.open.len() == DEPTH_LIMIT {
                            return fail(at, format!("groups nest deeper than {DEPTH_LIMIT} levels"));
                        }
                        let group = Group {
                            kind: kind.to_string(),
                            args,
                            items: Vec::new(),
                            line: self.lines.line_at(bytes, offset),
                        };
                        self.open.push((group, self.items.len()));
                    }
                    Statement::Attribute(item) => {
                        if self.open.is_empty() {
                            return fail(at, "attribute outside the library group");
                        }
                        self.items.push(item);
                    }
                }
                Ok((rest, None))
            }
        }
    }
}

/// Newlines in a stretch of bytes. Runs of 255 bytes are counted in a byte
/// counter, which the compiler turns into wide vector adds; a plain count
/// widens every byte to a word first and is several times slower.
fn count_newlines(bytes: &[u8]) -> usize {
    bytes
        .chunks(255)
        .map(|run| usize::from(run.iter().fold(0u8, |count, &byte| count + u8::from(byte == b'\n'))))
        .sum()
}

/// 1-based line and column of a byte offset, the column counted in characters.
fn position(text: &str, offset: usize) -> (usize, usize) {
    let before = &text[..offset];
    let line = 1 + before.bytes().filter(|&byte| byte == b'\n').count();
    let line_start = before.rfind('\n').map_or(0, |newline| newline + 1);
    (line, 1 + before[line_start..].chars().count())
}

/// Line numbers for offsets that only move forward, counted incrementally.
struct LineCounter {
    offset: usize,
    line: usize,
}

impl LineCounter {
    fn line_at(&mut self, bytes: &[u8], offset: usize) -> usize {
        self.line += count_newlines(&bytes[self.offset..offset]);
        self.offset = offset;
        self.line
    }

    /// Count up to `cut`, from which offsets start again at 0.
    fn rebase(&mut self, bytes: &[u8], cut: usize) {
        self.line_at(bytes, cut);
        self.offset = 0;
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    /// Read `text` in pieces of `capacity` bytes and compare with `parse`,
    /// group lines included.
    fn same_in_pieces(text: &str, capacity: usize) {
        let whole = parse(text, "whole");
        let pieces = parse_pieces(&mut text.as_bytes(), capacity);
        match (&whole, &pieces) {
            (Ok(whole), Some(pieces)) => assert_eq!(format!("{whole:?}"), format!("{pieces:?}"), "{text:?}"),
            (Err(_), None) => {}
            _ => panic!("in pieces of {capacity}: {pieces:?} but whole: {whole:?}\n{text:?}"),
        }
    }

    fn case(name: &str) -> String {
        let path = std::path::Path::new(env!("CARGO_MANIFEST_DIR")).join("../../tests/cases/liberty").join(name);
        std::fs::read_to_string(path).unwrap()
    }

    #[test]
    fn pieces_read_like_the_whole() {
        let syntax = case("syntax.lib");
        let mut texts = vec![
            syntax.clone(),
            case("garbled.lib"),
            case("cut.lib"),
            case("stray.lib"),
            case("unterminated.lib"),
            format!("\u{feff}{syntax}"),
            syntax.replace('\n', "\r\n"),
            syntax.replace("demo", "dé\u{1f600}mo"),
            syntax.replace("  ", "\t"),
        ];
        // Every cut, and every byte left out, of the made-up library
        for end in (0..syntax.len()).filter(|&end| syntax.is_char_boundary(end)) {
            texts.push(syntax[..end].to_string());
            if let Some(next) = syntax[end..].chars().next() {
                texts.push(format!("{}{}", &syntax[..end], &syntax[end + next.len_utf8()..]));
            }
        }
        for text in &texts {
            for capacity in [16, 17, 31, 64, 257, 4096] {
                same_in_pieces(text, capacity);
            }
        }
    }

    #[test]
    fn piece_ends_inside_comments_continuations_and_strings() {
        let text = "library (x) {\n  /* block */ a : 1 ; // line\n  b : \"one \\\n two\" ;\n  \
                    values (\"1, 2\", \\\r\n    \"3, 4\") ;\n  c : \"say \\\"hi\\\"\" /* end */\n  d : e/f\n}\n";
        let library = parse(text, "inline").unwrap();
        assert_eq!(library.simple("b"), Some(&Value::Quoted("one  two".into())));
        assert_eq!(library.complex("values").map(<[Value]>::len), Some(2));
        assert_eq!(library.simple("c").unwrap().text(), r#"say \"hi\""#);

        // Put a piece's end at every byte of the text
        for capacity in 16..=text.len() {
            same_in_pieces(text, capacity);
        }
    }

    #[test]
    fn bytes_that_are_not_utf8_are_left_to_the_whole_read() {
        let mut bytes = case("syntax.lib").into_bytes();
        bytes.insert(300, 0xff);
        assert!(parse_pieces(&mut bytes.as_slice(), 16).is_none());
    }

    #[test]
    fn long_statements_grow_the_buffer() {
        let row = vec!["0.5"; 5000].join(", ");
        let text = format!("library (x) {{\n  values (\"{row}\", \\\n \"{row}\");\n  /* {row} */ a : b;\n}}\n");
        same_in_pieces(&text, 16);
        assert!(parse_pieces(&mut text.as_bytes(), 16).is_some());
    }
}
