// Liberty grammar
//
// Every rule is generic over nom's streaming mode `S`. A file read in
// pieces runs the rules as `Streaming`, so that a statement cut by the end
// of a piece asks for more text with `Incomplete`. The whole text, and the
// last piece of a file, run them as `Complete`.

use crate::span::Span;
use crate::{Item, Value};
use nom::branch::alt;
use nom::bytes::{tag, take_till, take_till1, take_until, take_while};
use nom::character::{char, satisfy};
use nom::combinator::{eof, map, not, opt, peek, recognize, success};
use nom::error::{ErrorKind, ParseError};
use nom::multi::{fold_many0, many0_count};
use nom::sequence::{preceded, terminated};
use nom::{Complete, Emit, Err, IResult, Input, IsStreaming, OutputM, Parser};

pub(crate) type Parsed<'a, T> = IResult<Span<'a>, T, Fault<'a>>;

/// What went wrong, and the input left where it did. The errors nom's own
/// parsers make while the grammar tries alternatives carry no message and
/// never reach the reader.
#[derive(Debug)]
pub(crate) struct Fault<'a> {
    pub rest: Span<'a>,
    pub message: String,
}

impl<'a> ParseError<Span<'a>> for Fault<'a> {
    fn from_error_kind(input: Span<'a>, _kind: ErrorKind) -> Self {
        Fault {
            rest: input,
            message: String::new(),
        }
    }

    fn append(_input: Span<'a>, _kind: ErrorKind, other: Self) -> Self {
        other
    }
}

pub(crate) fn fail<'a, T>(rest: Span<'a>, message: impl Into<String>) -> Parsed<'a, T> {
    Err(Err::Failure(Fault {
        rest,
        message: message.into(),
    }))
}

/// Turn a plain error into a failure at `at`, which ends the parse.
fn or_fail<'a, T>(parsed: Parsed<'a, T>, at: Span<'a>, message: &str) -> Parsed<'a, T> {
    match parsed {
        Err(Err::Error(_)) => fail(at, message),
        other => other,
    }
}

trait Run<'a, O>: Parser<Span<'a>, Output = O, Error = Fault<'a>> + Sized {
    /// Apply the parser in the streaming or complete mode `S`.
    #[inline(always)]
    fn run<S: IsStreaming>(mut self, input: Span<'a>) -> Parsed<'a, O> {
        self.process::<OutputM<Emit, Emit, S>>(input)
    }
}

impl<'a, O, P: Parser<Span<'a>, Output = O, Error = Fault<'a>>> Run<'a, O> for P {}

// Byte classes

/// Space, tab, carriage return, newline and form feed.
const BLANK: u8 = 1;
/// Space and tab.
const SPACE: u8 = 2;
const NAME: u8 = 4;
/// Ends an unquoted simple attribute value.
const VALUE_END: u8 = 8;
/// Ends an unquoted group or complex attribute argument.
const ARGUMENT_END: u8 = 16;
/// Any of `"`, `\` and newline, which a quoted string must look at.
const QUOTED_STOP: u8 = 32;

static CLASS: [u8; 256] = classes();

const fn classes() -> [u8; 256] {
    let mut table = [0u8; 256];
    let mut byte = 0;
    while byte < 256 {
        let c = byte as u8;
        let mut class = 0;
        if matches!(c, b' ' | b'\t' | b'\r' | b'\n' | b'\x0c') {
            class |= BLANK;
        }
        if matches!(c, b' ' | b'\t') {
            class |= SPACE;
        }
        if c.is_ascii_alphanumeric() || c == b'_' || c == b'.' {
            class |= NAME;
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

#[inline(always)]
fn is(byte: u8, class: u8) -> bool {
    CLASS[byte as usize] & class != 0
}

// Comments and continuations

/// `// ...`, up to the newline.
fn line_comment<S: IsStreaming>(input: Span) -> Parsed<()> {
    map((tag("//"), take_till(|byte| byte == b'\n')), |_| ()).run::<S>(input)
}

/// `/* ... */`, which fails where it opens when the text ends first.
fn block_comment<S: IsStreaming>(input: Span) -> Parsed<()> {
    let (body, _) = tag("/*").run::<S>(input)?;
    let (rest, _) = or_fail((take_until("*/"), tag("*/")).run::<S>(body), input, "unterminated comment")?;
    Ok((rest, ()))
}

/// A backslash, spaces or tabs and a line end, which join two lines.
fn continuation<S: IsStreaming>(input: Span) -> Parsed<()> {
    let spaces = take_while(|byte| is(byte, SPACE));
    map((char('\\'), spaces, opt(char('\r')), char('\n')), |_| ()).run::<S>(input)
}

/// Anything that carries no meaning, newlines included.
pub(crate) fn trivia<S: IsStreaming>(input: Span) -> Parsed<()> {
    let blanks = || take_while(|byte| is(byte, BLANK));
    let (rest, _) = blanks().run::<S>(input)?;

    // Comments and continuations are rare, so try them only at `/` and `\`
    if !matches!(rest.bytes().first(), Some(b'/' | b'\\')) {
        return Ok((rest, ()));
    }
    let skip = alt((line_comment::<S>, block_comment::<S>, continuation::<S>));
    map(many0_count((skip, blanks())), |_| ()).run::<S>(rest)
}

/// Spaces, block comments and continuations, stopping at a newline.
fn inline_trivia<S: IsStreaming>(input: Span) -> Parsed<()> {
    let spaces = || take_while(|byte| is(byte, SPACE));
    let (rest, _) = spaces().run::<S>(input)?;
    if !matches!(rest.bytes().first(), Some(b'/' | b'\\')) {
        return Ok((rest, ()));
    }
    let skip = alt((block_comment::<S>, continuation::<S>));
    map(many0_count((skip, spaces())), |_| ()).run::<S>(rest)
}

// Tokens

fn name<'a, S: IsStreaming>(input: Span<'a>) -> Parsed<'a, &'a str> {
    let start = satisfy(|c| c.is_ascii_alphabetic() || c == '_');
    let found = recognize((start, take_while(|byte| is(byte, NAME)))).run::<S>(input);
    let (rest, found) = or_fail(found, input, "expected an attribute or group name")?;
    Ok((rest, found.0))
}

/// A quoted string without its quotes and continuations. Escapes stay as
/// written, and `\"` never closes the string. A newline before the
/// closing quote fails at the opening one, so that a missing quote is
/// reported where its string starts.
fn quoted<S: IsStreaming>(input: Span) -> Parsed<String> {
    let (body, _) = char('"').run::<S>(input)?;

    // Find the closing quote with nom's memchr search, and take what lies
    // before it whole when that holds no backslash or newline, as table rows
    // never do
    if let (rest, Some(run)) = opt(take_until("\"")).run::<S>(body)? {
        let clean = |stop| take_until::<_, _, Fault>(stop).run::<Complete>(run).is_err();
        if clean("\\") && clean("\n") {
            return Ok((rest.take_from(1), run.0.to_string()));
        }
    }

    // Read piece by piece
    let run = map(take_till1(|byte| is(byte, QUOTED_STOP)), Some);
    let joint = map(continuation::<S>, |_| None);
    let escape = map(recognize((char('\\'), opt(satisfy(|c| c.is_ascii())))), Some);
    let pieces = fold_many0(alt((run, joint, escape)), String::new, |mut string, piece| {
        if let Some(piece) = piece {
            string.push_str(piece.0);
        }
        string
    });
    let (rest, string) = pieces.run::<S>(body)?;
    let (rest, _) = or_fail(char('"').run::<S>(rest), input, "unterminated string")?;
    Ok((rest, string))
}

/// An unquoted word up to one of `delimiters`, a blank or a comment. A
/// `/` that opens no comment belongs to the word (`a/b`).
fn word<'a, S: IsStreaming>(delimiters: u8, what: &'static str) -> impl FnMut(Span<'a>) -> Parsed<'a, Value> {
    move |input| {
        let run = || take_while(move |byte| !is(byte, delimiters) && byte != b'/');
        let slash = terminated(char('/'), not(alt((char('*'), char('/')))));
        let (rest, found) = recognize((run(), many0_count((slash, run())))).run::<S>(input)?;
        if found.0.is_empty() {
            return fail(input, format!("missing {what}"));
        }
        Ok((rest, Value::unquoted(found.0)))
    }
}

/// A quoted string, or an unquoted word up to one of `delimiters`.
fn term<'a, S: IsStreaming>(delimiters: u8, what: &'static str) -> impl Parser<Span<'a>, Output = Value, Error = Fault<'a>> {
    alt((map(quoted::<S>, Value::Quoted), word::<S>(delimiters, what)))
}

/// The arguments after `(`, through the closing `)`. They gather in
/// `scratch` and leave it in a list of their exact size.
#[allow(clippy::drain_collect)]
fn arguments<'a, S: IsStreaming>(input: Span<'a>, scratch: &mut Vec<Value>) -> Parsed<'a, Vec<Value>> {
    let (rest, _) = trivia::<S>(input)?;
    if let (rest, Some(_)) = opt(char(')')).run::<S>(rest)? {
        return Ok((rest, Vec::new()));
    }

    // Read the first argument, then each one after a comma
    scratch.clear();
    let argument = || terminated(term::<S>(ARGUMENT_END, "argument"), trivia::<S>);
    let (rest, first) = argument().run::<S>(rest)?;
    scratch.push(first);
    let more = preceded((char(','), trivia::<S>), argument());
    let (rest, _) = fold_many0(more, || (), |(), found| scratch.push(found)).run::<S>(rest)?;

    let (rest, _) = or_fail(char(')').run::<S>(rest), rest, "expected `,` or `)`")?;
    Ok((rest, scratch.drain(..).collect()))
}

// Statements

/// The end of an attribute after `skipped`, the trivia that follows it.
/// The `;` may be left out before a newline, a `}` or the end of the file.
fn attribute_end<'a, S: IsStreaming>(rest: Span<'a>, skipped: Span<'a>) -> Parsed<'a, ()> {
    let end = alt((map(char(';'), |_| ()), map(peek(char('}')), |_| ()), map(eof, |_| ())));
    match end.run::<S>(rest) {
        Err(Err::Error(_)) if skipped.bytes().contains(&b'\n') => Ok((rest, ())),
        Err(Err::Error(_)) => fail(rest, "expected `;`"),
        other => other,
    }
}

fn terminator<S: IsStreaming>(input: Span) -> Parsed<()> {
    let (rest, skipped) = recognize(trivia::<S>).run::<S>(input)?;
    attribute_end::<S>(rest, skipped)
}

pub(crate) enum Statement<'a> {
    /// The head of a group, `kind (args) {`.
    Open { kind: &'a str, args: Vec<Value> },
    Attribute(Item),
}

/// A simple or complex attribute, a `define`, or the head of a group.
pub(crate) fn statement<'a, S: IsStreaming>(input: Span<'a>, scratch: &mut Vec<Value>) -> Parsed<'a, Statement<'a>> {
    let (rest, found) = name::<S>(input)?;
    let (rest, _) = trivia::<S>(rest)?;
    let (after, opener) = match alt((char(':'), char('('))).run::<S>(rest) {
        Err(Err::Error(_)) => return fail(rest, format!("expected `:` or `(` after `{found}`")),
        other => other?,
    };

    // Read a simple attribute
    if opener == ':' {
        let (after, value) = preceded(inline_trivia::<S>, term::<S>(VALUE_END, "value")).run::<S>(after)?;
        let (after, _) = terminator::<S>(after)?;
        let item = Item::Simple {
            name: found.to_string(),
            value,
        };
        return Ok((after, Statement::Attribute(item)));
    }

    // Read a group head, a complex attribute or a define
    let (after, args) = arguments::<S>(after, scratch)?;
    let (rest, skipped) = recognize(trivia::<S>).run::<S>(after)?;
    if let (body, Some(_)) = opt(char('{')).run::<S>(rest)? {
        return Ok((body, Statement::Open { kind: found, args }));
    }
    let (rest, _) = attribute_end::<S>(rest, skipped)?;
    let item = if found == "define" {
        Item::Define(args)
    } else {
        Item::Complex {
            name: found.to_string(),
            args,
        }
    };
    Ok((rest, Statement::Attribute(item)))
}

/// What stands next in a group body, after the trivia.
#[derive(Clone, Copy)]
pub(crate) enum Next {
    /// `}`, which closes the innermost group.
    Close,
    /// A lone `;`, as in `};`.
    Empty,
    End,
    Statement,
}

pub(crate) fn next<S: IsStreaming>(input: Span) -> Parsed<Next> {
    let close = map(char('}'), |_| Next::Close);
    let empty = map(char(';'), |_| Next::Empty);
    let end = map(eof, |_| Next::End);
    alt((close, empty, end, success(Next::Statement))).run::<S>(input)
}
