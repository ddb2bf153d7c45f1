// Liberty parser
//
// A hand-written scanner over the file's bytes. Every token the grammar
// looks for is ASCII, so byte offsets always fall on character boundaries
// and slices of the text stay valid UTF-8.

use crate::{Group, Item, LibertyError, Value};
use std::cell::Cell;

/// Deeper nesting is refused because the writer, equality and drop all
/// recurse over the tree. The kit nests 6 levels.
const DEPTH_LIMIT: usize = 100;

/// The byte offset where the problem sits, and what went wrong.
#[derive(Debug)]
struct Fault {
    at: usize,
    message: String,
}

type Step<T> = Result<T, Fault>;

fn fail<T>(at: usize, message: impl Into<String>) -> Step<T> {
    Err(Fault {
        at,
        message: message.into(),
    })
}

enum Statement<'a> {
    Open { kind: &'a str, args: Vec<Value> },
    Attribute(Item),
}

/// Parse the text of one Liberty file into its `library` group. Groups are
/// kept on an explicit stack, so nesting costs no native stack.
pub fn parse(text: &str, file: &str) -> Result<Group, LibertyError> {
    let start = text.len() - text.strip_prefix('\u{feff}').unwrap_or(text).len();
    match Reader::new().read(text, start, true) {
        Ok(Read::Done(library)) => Ok(library),
        Ok(Read::Starved(_)) => unreachable!("the whole text was given"),
        Err(fault) => {
            let (line, column) = position(text, fault.at);
            Err(LibertyError {
                file: file.to_string(),
                line,
                column,
                message: fault.message,
            })
        }
    }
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
        let from = *start.get_or_insert_with(|| text.len() - text.strip_prefix('\u{feff}').unwrap_or(text).len());

        match reader.read(text, from, last) {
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
    library: Option<(Group, usize)>,
    lines: LineCounter,
}

impl Reader {
    fn new() -> Self {
        Reader {
            open: Vec::new(),
            items: Vec::new(),
            library: None,
            lines: LineCounter { offset: 0, line: 1 },
        }
    }

    /// Read the statements of `text` from `pos`. Unless the text is the
    /// `last` of the file, stop where a statement may go on past its end.
    fn read(&mut self, text: &str, mut pos: usize, last: bool) -> Step<Read> {
        let mut scan = Scanner::new(text, last);
        loop {
            let begin = pos;
            let trivia = scan.trivia(pos);
            if scan.starved.get() {
                return Ok(Read::Starved(begin));
            }
            pos = trivia?;

            // Finish at the end of the file
            let Some(byte) = scan.at(pos) else {
                if scan.starved.get() {
                    return Ok(Read::Starved(begin));
                }
                if let Some((group, _)) = self.open.last() {
                    let message = format!(
                        "file ends inside the `{}` group opened on line {}",
                        group.kind, group.line
                    );
                    return fail(pos, message);
                }
                return match self.library.take() {
                    Some((group, _)) => Ok(Read::Done(group)),
                    None => fail(pos, "no library group"),
                };
            };

            // Close the innermost group
            if byte == b'}' {
                let Some((mut group, start)) = self.open.pop() else {
                    return fail(pos, "`}` closes no group");
                };
                group.items = self.items.drain(start..).collect();
                if self.open.is_empty() {
                    self.library = Some((group, self.lines.line_at(scan.bytes, pos)));
                } else {
                    self.items.push(Item::Group(group));
                }
                pos += 1;
                continue;
            }

            // Skip an empty statement, as in `};`
            if byte == b';' {
                pos += 1;
                continue;
            }

            if let Some((_, closed)) = &self.library {
                let message =
                    format!("text follows the end of the library group on line {closed} (is a `}}` before it stray?)");
                return fail(pos, message);
            }
            let statement = scan.statement(pos);
            if scan.starved.get() {
                return Ok(Read::Starved(begin));
            }
            let (after, found) = statement?;
            match found {
                Statement::Open { kind, args } => {
                    if self.open.is_empty() && kind != "library" {
                        return fail(pos, format!("expected a `library` group, found `{kind}`"));
                    }
                    if self.open.len() == DEPTH_LIMIT {
                        return fail(pos, format!("groups nest deeper than {DEPTH_LIMIT} levels"));
                    }
                    let group = Group {
                        kind: kind.to_string(),
                        args,
                        items: Vec::new(),
                        line: self.lines.line_at(scan.bytes, pos),
                    };
                    self.open.push((group, self.items.len()));
                }
                Statement::Attribute(item) => {
                    if self.open.is_empty() {
                        return fail(pos, "attribute outside the library group");
                    }
                    self.items.push(item);
                }
            }
            pos = after;
        }
    }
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

/// Newlines in a stretch of bytes, counted a word at a time.
fn count_newlines(bytes: &[u8]) -> usize {
    let mut chunks = bytes.chunks_exact(8);
    let mut count = 0;
    for chunk in &mut chunks {
        count += matches(word(chunk), b'\n').count_ones() as usize;
    }
    count + chunks.remainder().iter().filter(|&&byte| byte == b'\n').count()
}

// Eight bytes at a time

const ONES: u64 = 0x0101_0101_0101_0101;
const LOW7: u64 = ONES * 0x7f;

fn word(chunk: &[u8]) -> u64 {
    u64::from_le_bytes(chunk[..8].try_into().unwrap())
}

/// The high bit of each byte of `word` that equals `byte`, and no other bit.
fn matches(word: u64, byte: u8) -> u64 {
    let zero = word ^ (ONES * u64::from(byte));
    // A byte is zero when neither its high bit nor the sum of its low bits
    // and 0x7f sets the high bit; the sum never carries into the next byte
    !(((zero & LOW7) + LOW7) | zero | LOW7)
}

// Byte classes

const NAME_START: u8 = 1;
const NAME_REST: u8 = 2;
/// Ends an unquoted simple attribute value.
const VALUE_END: u8 = 4;
/// Ends an unquoted group or complex attribute argument.
const ARGUMENT_END: u8 = 8;
/// Any of `"`, `\` and newline, which a quoted string must look at.
const QUOTED_STOP: u8 = 16;

static CLASS: [u8; 256] = classes();

const fn classes() -> [u8; 256] {
    let mut table = [0u8; 256];
    let mut byte = 0;
    while byte < 256 {
        let c = byte as u8;
        let mut class = 0;
        if c.is_ascii_alphabetic() || c == b'_' {
            class |= NAME_START | NAME_REST;
        }
        if c.is_ascii_digit() || c == b'.' {
            class |= NAME_REST;
        }
        if matches!(c, b' ' | b'\t' | b';' | b'\r' | b'\n' | b'{' | b'}' | b'"' | b'\\') {
            class |= VALUE_END;
        }
        if matches!(
            c,
            b' ' | b'\t' | b',' | b'(' | b')' | b';' | b'\r' | b'\n' | b'{' | b'}' | b'"' | b'\\'
        ) {
            class |= ARGUMENT_END;
        }
        if matches!(c, b'"' | b'\\' | b'\n') {
            class |= QUOTED_STOP;
        }
        table[byte] = class;
        byte += 1;
    }
    table
}

fn is(byte: u8, class: u8) -> bool {
    CLASS[byte as usize] & class != 0
}

struct Scanner<'a> {
    text: &'a str,
    bytes: &'a [u8],
    /// Whether the text runs to the end of the file.
    last: bool,
    /// Set when a look past the end of a text that is not the last one
    /// may have found something else in the rest of the file.
    starved: Cell<bool>,
    /// Arguments being read, before they go to a list of their exact size.
    args: Vec<Value>,
}

impl<'a> Scanner<'a> {
    fn new(text: &'a str, last: bool) -> Self {
        Scanner {
            text,
            bytes: text.as_bytes(),
            last,
            starved: Cell::new(false),
            args: Vec::new(),
        }
    }

    /// The byte at `pos`. Every look at the text's end goes through here
    /// or through `starve`, so that a piece of a file ends no statement.
    #[inline]
    fn at(&self, pos: usize) -> Option<u8> {
        match self.bytes.get(pos) {
            Some(&byte) => Some(byte),
            None => {
                self.starve();
                None
            }
        }
    }

    fn starve(&self) {
        if !self.last {
            self.starved.set(true);
        }
    }

    // Whitespace, comments and continuations

    /// The end of a `/* ... */` comment that opens at `pos`.
    fn block_comment(&self, pos: usize) -> Step<usize> {
        let body = pos + 2;
        match self.bytes[body..].windows(2).position(|pair| pair == b"*/") {
            Some(end) => Ok(body + end + 2),
            None => {
                self.starve();
                fail(pos, "unterminated comment")
            }
        }
    }

    /// The end of a backslash, spaces or tabs, and a newline at `pos`.
    fn continuation(&self, pos: usize) -> Option<usize> {
        let mut end = pos + 1;
        while matches!(self.at(end), Some(b' ' | b'\t')) {
            end += 1;
        }
        if self.at(end) == Some(b'\r') {
            end += 1;
        }
        (self.at(end) == Some(b'\n')).then_some(end + 1)
    }

    /// Skip anything that carries no meaning, newlines included.
    fn trivia(&self, mut pos: usize) -> Step<usize> {
        loop {
            match self.at(pos) {
                Some(b' ') => {
                    // Indents are long runs of spaces
                    pos += 1;
                    while self.bytes.get(pos..pos + 8).is_some_and(|chunk| word(chunk) == ONES * u64::from(b' ')) {
                        pos += 8;
                    }
                }
                Some(b'\t' | b'\n' | b'\r' | b'\x0c') => pos += 1,
                Some(b'/') => match self.at(pos + 1) {
                    Some(b'/') => {
                        pos += 2;
                        while self.at(pos).is_some_and(|byte| byte != b'\n') {
                            pos += 1;
                        }
                    }
                    Some(b'*') => pos = self.block_comment(pos)?,
                    _ => return Ok(pos),
                },
                Some(b'\\') => match self.continuation(pos) {
                    Some(end) => pos = end,
                    None => return Ok(pos),
                },
                _ => return Ok(pos),
            }
        }
    }

    /// Skip spaces, block comments and continuations, but stop at a newline.
    fn inline_trivia(&self, mut pos: usize) -> Step<usize> {
        loop {
            match self.at(pos) {
                Some(b' ' | b'\t') => pos += 1,
                Some(b'/') if self.at(pos + 1) == Some(b'*') => pos = self.block_comment(pos)?,
                Some(b'\\') => match self.continuation(pos) {
                    Some(end) => pos = end,
                    None => return Ok(pos),
                },
                _ => return Ok(pos),
            }
        }
    }

    // Tokens

    /// The end of a name at `pos`, if one starts there.
    fn name(&self, pos: usize) -> Option<usize> {
        if !is(self.at(pos)?, NAME_START) {
            return None;
        }
        let mut end = pos + 1;
        while self.at(end).is_some_and(|byte| is(byte, NAME_REST)) {
            end += 1;
        }
        Some(end)
    }

    /// A quoted string at `pos`, returned without its quotes and
    /// continuations. A newline before the closing quote ends the string
    /// with an error, so that a missing quote is reported where the
    /// string opens.
    fn quoted(&self, pos: usize) -> Step<(usize, String)> {
        let bytes = self.bytes;
        let mut text = String::new();
        let mut start = pos + 1;
        let mut index = start;
        loop {
            // Skip eight bytes at a time while none of them is `"`, `\\` or a newline
            while let Some(chunk) = bytes.get(index..index + 8) {
                let chunk = word(chunk);
                let stops = matches(chunk, b'"') | matches(chunk, b'\\') | matches(chunk, b'\n');
                if stops != 0 {
                    index += stops.trailing_zeros() as usize / 8;
                    break;
                }
                index += 8;
            }
            let stop = loop {
                match self.at(index) {
                    Some(byte) if !is(byte, QUOTED_STOP) => index += 1,
                    stop => break stop,
                }
            };
            match stop {
                Some(b'"') => {
                    if text.is_empty() {
                        text = self.text[start..index].to_string();
                    } else {
                        text.push_str(&self.text[start..index]);
                    }
                    return Ok((index + 1, text));
                }
                Some(b'\\') => {
                    if let Some(after) = self.continuation(index) {
                        text.push_str(&self.text[start..index]);
                        index = after;
                        start = index;
                    } else {
                        // Keep the escape as written, and never stop on `\"`
                        index += 1;
                        if self.at(index).is_some_and(|byte| byte.is_ascii()) {
                            index += 1;
                        }
                    }
                }
                _ => return fail(pos, "unterminated string"),
            }
        }
    }

    /// An unquoted word at `pos`, up to a blank, a delimiter or a comment.
    fn bare(&self, pos: usize, delimiters: u8, what: &str) -> Step<(usize, &'a str)> {
        let mut end = pos;
        while let Some(byte) = self.at(end) {
            if is(byte, delimiters) || (byte == b'/' && matches!(self.at(end + 1), Some(b'*' | b'/'))) {
                break;
            }
            end += 1;
        }
        if end == pos {
            return fail(pos, format!("missing {what}"));
        }
        Ok((end, &self.text[pos..end]))
    }

    /// A quoted string, or an unquoted word up to one of `delimiters`.
    fn value(&self, pos: usize, delimiters: u8, what: &str) -> Step<(usize, Value)> {
        if self.at(pos) == Some(b'"') {
            let (end, text) = self.quoted(pos)?;
            return Ok((end, Value::Quoted(text)));
        }
        let (end, text) = self.bare(pos, delimiters, what)?;
        Ok((end, Value::unquoted(text)))
    }

    /// The arguments after an opening parenthesis, through the closing one.
    fn arguments(&mut self, pos: usize) -> Step<(usize, Vec<Value>)> {
        let mut pos = self.trivia(pos)?;
        if self.at(pos) == Some(b')') {
            return Ok((pos + 1, Vec::new()));
        }
        self.args.clear();
        loop {
            let (after, found) = self.value(pos, ARGUMENT_END, "argument")?;
            self.args.push(found);
            let after = self.trivia(after)?;
            match self.at(after) {
                Some(b',') => pos = self.trivia(after + 1)?,
                Some(b')') => return Ok((after + 1, self.args.drain(..).collect())),
                _ => return fail(after, "expected `,` or `)`"),
            }
        }
    }

    // Statements

    /// The semicolon after an attribute, which may be left out before a
    /// newline, a `}` or the end of the file.
    fn terminator(&self, pos: usize) -> Step<usize> {
        let rest = self.trivia(pos)?;
        match self.at(rest) {
            Some(b';') => Ok(rest + 1),
            None | Some(b'}') => Ok(rest),
            _ if self.bytes[pos..rest].contains(&b'\n') => Ok(rest),
            _ => fail(rest, "expected `;`"),
        }
    }

    fn statement(&mut self, pos: usize) -> Step<(usize, Statement<'a>)> {
        let Some(end) = self.name(pos) else {
            return fail(pos, "expected an attribute or group name");
        };
        let found = &self.text[pos..end];
        let rest = self.trivia(end)?;

        match self.at(rest) {
            // Read a simple attribute
            Some(b':') => {
                let after = self.inline_trivia(rest + 1)?;
                let (after, value) = self.value(after, VALUE_END, "value")?;
                let after = self.terminator(after)?;
                Ok((
                    after,
                    Statement::Attribute(Item::Simple {
                        name: found.to_string(),
                        value,
                    }),
                ))
            }

            // Read a group, complex attribute or define
            Some(b'(') => {
                let (after, args) = self.arguments(rest + 1)?;
                let body = self.trivia(after)?;
                if self.at(body) == Some(b'{') {
                    return Ok((body + 1, Statement::Open { kind: found, args }));
                }
                let after = self.terminator(after)?;
                let item = if found == "define" {
                    Item::Define(args)
                } else {
                    Item::Complex {
                        name: found.to_string(),
                        args,
                    }
                };
                Ok((after, Statement::Attribute(item)))
            }

            _ => fail(rest, format!("expected `:` or `(` after `{found}`")),
        }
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
