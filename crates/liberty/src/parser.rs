// Liberty parser

use crate::{Group, Item, LibertyError, Value};
use nom::bytes::complete::{tag, take_until, take_while, take_while1};
use nom::character::complete::{char, space0, space1};
use nom::combinator::{opt, recognize, value};
use nom::error::{ErrorKind, ParseError};
use nom::sequence::{pair, tuple};
use nom::IResult;

/// Deeper nesting is refused because the writer, equality and drop all
/// recurse over the tree. The kit nests 6 levels.
const DEPTH_LIMIT: usize = 100;

/// The unparsed input where the problem sits, and what went wrong.
#[derive(Debug)]
struct Fault<'a> {
    at: &'a str,
    message: String,
}

impl<'a> ParseError<&'a str> for Fault<'a> {
    fn from_error_kind(at: &'a str, kind: ErrorKind) -> Self {
        Fault {
            at,
            message: format!("syntax error ({kind:?})"),
        }
    }

    fn append(_: &'a str, _: ErrorKind, other: Self) -> Self {
        other
    }
}

type Parsed<'a, T> = IResult<&'a str, T, Fault<'a>>;

fn fail<'a, T>(at: &'a str, message: impl Into<String>) -> Parsed<'a, T> {
    Err(nom::Err::Failure(Fault {
        at,
        message: message.into(),
    }))
}

enum Statement<'a> {
    Open { kind: &'a str, args: Vec<Value> },
    Attribute(Item),
}

/// Parse the text of one Liberty file into its `library` group. Groups are
/// kept on an explicit stack, so nesting costs no native stack.
pub fn parse(text: &str, file: &str) -> Result<Group, LibertyError> {
    let error = |at: &str, message: String| {
        let (line, column) = position(text, text.len() - at.len());
        LibertyError {
            file: file.to_string(),
            line,
            column,
            message,
        }
    };
    let fault = |failure: nom::Err<Fault>| match failure {
        nom::Err::Error(fault) | nom::Err::Failure(fault) => error(fault.at, fault.message),
        nom::Err::Incomplete(_) => error("", "unexpected end of file".to_string()),
    };

    let mut lines = LineCounter::new(text);
    let mut open: Vec<Group> = Vec::new();
    let mut library: Option<(Group, usize)> = None;
    let mut rest = text.strip_prefix('\u{feff}').unwrap_or(text);
    loop {
        rest = trivia(rest).map_err(fault)?.0;

        // Finish at the end of the file
        if rest.is_empty() {
            if let Some(group) = open.last() {
                let message = format!(
                    "file ends inside the `{}` group opened on line {}",
                    group.kind, group.line
                );
                return Err(error(rest, message));
            }
            return match library {
                Some((group, _)) => Ok(group),
                None => Err(error(rest, "no library group".to_string())),
            };
        }

        // Close the innermost group
        if let Some(after) = rest.strip_prefix('}') {
            let Some(group) = open.pop() else {
                return Err(error(rest, "`}` closes no group".to_string()));
            };
            match open.last_mut() {
                Some(parent) => parent.items.push(Item::Group(group)),
                None => library = Some((group, lines.line_at(text.len() - rest.len()))),
            }
            rest = after;
            continue;
        }

        // Skip an empty statement, as in `};`
        if let Some(after) = rest.strip_prefix(';') {
            rest = after;
            continue;
        }

        if let Some((_, closed)) = &library {
            let message =
                format!("text follows the end of the library group on line {closed} (is a `}}` before it stray?)");
            return Err(error(rest, message));
        }
        let (after, found) = statement(rest).map_err(fault)?;
        match found {
            Statement::Open { kind, args } => {
                if open.is_empty() && kind != "library" {
                    return Err(error(rest, format!("expected a `library` group, found `{kind}`")));
                }
                if open.len() == DEPTH_LIMIT {
                    return Err(error(rest, format!("groups nest deeper than {DEPTH_LIMIT} levels")));
                }
                let line = lines.line_at(text.len() - rest.len());
                open.push(Group {
                    kind: kind.to_string(),
                    args,
                    items: Vec::new(),
                    line,
                });
            }
            Statement::Attribute(item) => match open.last_mut() {
                Some(group) => group.items.push(item),
                None => return Err(error(rest, "attribute outside the library group".to_string())),
            },
        }
        rest = after;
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
struct LineCounter<'a> {
    text: &'a str,
    offset: usize,
    line: usize,
}

impl<'a> LineCounter<'a> {
    fn new(text: &'a str) -> Self {
        LineCounter {
            text,
            offset: 0,
            line: 1,
        }
    }

    fn line_at(&mut self, offset: usize) -> usize {
        let newlines = self.text.as_bytes()[self.offset..offset]
            .iter()
            .filter(|&&byte| byte == b'\n')
            .count();
        self.line += newlines;
        self.offset = offset;
        self.line
    }
}

// Whitespace, comments and continuations

fn blank(input: &str) -> Parsed<'_, ()> {
    value((), take_while1(|c: char| c.is_ascii_whitespace()))(input)
}

fn block_comment(input: &str) -> Parsed<'_, ()> {
    let (body, _) = tag("/*")(input)?;
    match take_until::<_, _, Fault>("*/")(body) {
        Ok((end, _)) => Ok((&end[2..], ())),
        Err(_) => fail(input, "unterminated comment"),
    }
}

fn line_comment(input: &str) -> Parsed<'_, ()> {
    value((), pair(tag("//"), take_while(|c| c != '\n')))(input)
}

fn continuation(input: &str) -> Parsed<'_, ()> {
    value((), tuple((char('\\'), space0, opt(char('\r')), char('\n'))))(input)
}

/// Skip anything that carries no meaning, newlines included.
fn trivia(input: &str) -> Parsed<'_, ()> {
    let mut rest = input;
    loop {
        let found = match rest.as_bytes().first() {
            Some(b'/') if rest.starts_with("//") => line_comment(rest),
            Some(b'/') => block_comment(rest),
            Some(b'\\') => continuation(rest),
            _ => blank(rest),
        };
        match found {
            Ok((after, ())) => rest = after,
            Err(nom::Err::Error(_)) => return Ok((rest, ())),
            Err(failure) => return Err(failure),
        }
    }
}

/// Skip spaces, block comments and continuations, but stop at a newline.
fn inline_trivia(input: &str) -> Parsed<'_, ()> {
    let mut rest = input;
    loop {
        let found = match rest.as_bytes().first() {
            Some(b'/') => block_comment(rest),
            Some(b'\\') => continuation(rest),
            _ => value((), space1)(rest),
        };
        match found {
            Ok((after, ())) => rest = after,
            Err(nom::Err::Error(_)) => return Ok((rest, ())),
            Err(failure) => return Err(failure),
        }
    }
}

// Tokens

fn name(input: &str) -> Parsed<'_, &str> {
    recognize(pair(
        take_while1(|c: char| c.is_ascii_alphabetic() || c == '_'),
        take_while(|c: char| c.is_ascii_alphanumeric() || c == '_' || c == '.'),
    ))(input)
}

/// A quoted string, returned without its quotes and continuations. A
/// newline before the closing quote ends the string with an error, so
/// that a missing quote is reported where the string opens.
fn quoted(input: &str) -> Parsed<'_, String> {
    let (body, _) = char('"')(input)?;
    let bytes = body.as_bytes();
    let mut text = String::new();
    let mut start = 0;
    let mut index = 0;
    while index < bytes.len() {
        match bytes[index] {
            b'"' => {
                text.push_str(&body[start..index]);
                return Ok((&body[index + 1..], text));
            }
            b'\n' => break,
            b'\\' => {
                if let Ok((after, ())) = continuation(&body[index..]) {
                    text.push_str(&body[start..index]);
                    index = body.len() - after.len();
                    start = index;
                } else {
                    // Keep the escape as written, and never stop on `\"`
                    index += 1;
                    if bytes.get(index).is_some_and(|byte| byte.is_ascii()) {
                        index += 1;
                    }
                }
            }
            _ => index += 1,
        }
    }
    fail(input, "unterminated string")
}

/// An unquoted word, up to a blank, a delimiter or a comment.
fn bare<'a>(input: &'a str, delimiters: &[u8], what: &str) -> Parsed<'a, &'a str> {
    let bytes = input.as_bytes();
    let mut end = 0;
    while end < bytes.len() {
        let byte = bytes[end];
        let comment = byte == b'/' && matches!(bytes.get(end + 1), Some(b'*' | b'/'));
        if comment || delimiters.contains(&byte) {
            break;
        }
        end += 1;
    }
    let text = &input[..end];
    if text.is_empty() {
        return fail(input, format!("missing {what}"));
    }
    Ok((&input[end..], text))
}

fn simple_value(input: &str) -> Parsed<'_, Value> {
    if input.starts_with('"') {
        let (rest, text) = quoted(input)?;
        return Ok((rest, Value::Quoted(text)));
    }
    let (rest, text) = bare(input, b" \t;\r\n{}\"\\", "value")?;
    Ok((rest, Value::unquoted(text)))
}

fn argument(input: &str) -> Parsed<'_, Value> {
    if input.starts_with('"') {
        let (rest, text) = quoted(input)?;
        return Ok((rest, Value::Quoted(text)));
    }
    let (rest, text) = bare(input, b" \t,();\r\n{}\"\\", "argument")?;
    Ok((rest, Value::unquoted(text)))
}

/// The arguments after an opening parenthesis, through the closing one.
fn arguments(input: &str) -> Parsed<'_, Vec<Value>> {
    let mut args = Vec::new();
    let (mut rest, ()) = trivia(input)?;
    if let Some(after) = rest.strip_prefix(')') {
        return Ok((after, args));
    }
    loop {
        let (after, found) = argument(rest)?;
        args.push(found);
        let (after, ()) = trivia(after)?;
        if let Some(next) = after.strip_prefix(',') {
            rest = trivia(next)?.0;
        } else if let Some(next) = after.strip_prefix(')') {
            return Ok((next, args));
        } else {
            return fail(after, "expected `,` or `)`");
        }
    }
}

// Statements

/// The semicolon after an attribute, which may be left out before a
/// newline, a `}` or the end of the file.
fn terminator(input: &str) -> Parsed<'_, ()> {
    let (rest, ()) = trivia(input)?;
    if let Some(after) = rest.strip_prefix(';') {
        return Ok((after, ()));
    }
    let skipped = &input[..input.len() - rest.len()];
    if skipped.contains('\n') || rest.is_empty() || rest.starts_with('}') {
        return Ok((rest, ()));
    }
    fail(rest, "expected `;`")
}

fn statement(input: &str) -> Parsed<'_, Statement<'_>> {
    let Ok((rest, found)) = name(input) else {
        return fail(input, "expected an attribute or group name");
    };
    let (rest, ()) = trivia(rest)?;

    // Read a simple attribute
    if let Some(after) = rest.strip_prefix(':') {
        let (after, ()) = inline_trivia(after)?;
        let (after, value) = simple_value(after)?;
        let (after, ()) = terminator(after)?;
        return Ok((
            after,
            Statement::Attribute(Item::Simple {
                name: found.to_string(),
                value,
            }),
        ));
    }

    // Read a group, complex attribute or define
    if let Some(after) = rest.strip_prefix('(') {
        let (after, args) = arguments(after)?;
        let (body, ()) = trivia(after)?;
        if let Some(body) = body.strip_prefix('{') {
            return Ok((body, Statement::Open { kind: found, args }));
        }
        let (after, ()) = terminator(after)?;
        let item = if found == "define" {
            Item::Define(args)
        } else {
            Item::Complex {
                name: found.to_string(),
                args,
            }
        };
        return Ok((after, Statement::Attribute(item)));
    }

    fail(rest, format!("expected `:` or `(` after `{found}`"))
}
