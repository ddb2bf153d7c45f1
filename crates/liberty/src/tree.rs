// Liberty syntax tree

/// An attribute or group argument, kept as its source text so that a
/// written file reads back to the same tree. `Quoted` holds the text
/// between the quotes with escapes as written (`\"` stays two characters).
#[derive(Debug, Clone, PartialEq, Eq)]
pub enum Value {
    Number(String),
    Quoted(String),
    Bare(String),
}

impl Value {
    /// A number in the layout of the kit's tables.
    pub fn number(value: f64) -> Value {
        Value::Number(format_number(value))
    }

    pub fn quoted(text: impl Into<String>) -> Value {
        Value::Quoted(text.into())
    }

    pub fn text(&self) -> &str {
        match self {
            Value::Number(text) | Value::Quoted(text) | Value::Bare(text) => text,
        }
    }

    /// The value as a number, whether written bare or in quotes.
    pub fn as_f64(&self) -> Option<f64> {
        let text = self.text().trim();
        if looks_numeric(text) {
            text.parse().ok()
        } else {
            None
        }
    }

    /// Sort unquoted source text into numbers and bare words.
    pub(crate) fn unquoted(text: &str) -> Value {
        if plain_decimal(text.as_bytes()) || (looks_numeric(text) && text.parse::<f64>().is_ok()) {
            Value::Number(text.to_string())
        } else {
            Value::Bare(text.to_string())
        }
    }
}

/// Rust also parses `inf` and `nan`, which Liberty treats as words.
fn looks_numeric(text: &str) -> bool {
    text.starts_with(|c: char| c.is_ascii_digit() || matches!(c, '-' | '+' | '.'))
}

/// A short decimal such as `-1.5e-3`, which Rust's `f64` parsing always
/// accepts. It is a quick yes for `unquoted`; anything else, `inf` and
/// `nan` included, goes through the full parse.
fn plain_decimal(text: &[u8]) -> bool {
    if text.len() > 64 {
        return false;
    }
    let digits = |from: usize| from + text[from..].iter().take_while(|byte| byte.is_ascii_digit()).count();
    let mut end = usize::from(matches!(text.first(), Some(b'+' | b'-')));
    let whole = digits(end);
    let mut mantissa = whole - end;
    end = whole;
    if text.get(end) == Some(&b'.') {
        let fraction = digits(end + 1);
        mantissa += fraction - end - 1;
        end = fraction;
    }
    if mantissa == 0 {
        return false;
    }
    if matches!(text.get(end), Some(b'e' | b'E')) {
        let sign = usize::from(matches!(text.get(end + 1), Some(b'+' | b'-')));
        let exponent = digits(end + 1 + sign);
        if exponent == end + 1 + sign || exponent - (end + 1 + sign) > 4 {
            return false;
        }
        end = exponent;
    }
    end == text.len()
}

#[derive(Debug, Clone, PartialEq, Eq)]
pub enum Item {
    Simple { name: String, value: Value },
    Complex { name: String, args: Vec<Value> },
    Define(Vec<Value>),
    Group(Group),
}

/// A group such as `cell ("name") { ... }`. `line` is where its name
/// stands in the source (0 for groups built in code) and takes no part
/// in equality.
#[derive(Debug, Clone, Eq)]
pub struct Group {
    pub kind: String,
    pub args: Vec<Value>,
    pub items: Vec<Item>,
    pub line: usize,
}

impl PartialEq for Group {
    fn eq(&self, other: &Group) -> bool {
        self.kind == other.kind && self.args == other.args && self.items == other.items
    }
}

impl Group {
    pub fn new(kind: impl Into<String>, args: Vec<Value>) -> Group {
        Group {
            kind: kind.into(),
            args,
            items: Vec::new(),
            line: 0,
        }
    }

    /// The first argument's text, or "" for a group such as `timing ()`.
    pub fn name(&self) -> &str {
        self.args.first().map(Value::text).unwrap_or("")
    }

    pub fn groups<'a>(&'a self, kind: &'a str) -> impl Iterator<Item = &'a Group> + 'a {
        self.items.iter().filter_map(move |item| match item {
            Item::Group(group) if group.kind == kind => Some(group),
            _ => None,
        })
    }

    pub fn groups_mut<'a>(&'a mut self, kind: &'a str) -> impl Iterator<Item = &'a mut Group> + 'a {
        self.items.iter_mut().filter_map(move |item| match item {
            Item::Group(group) if group.kind == kind => Some(group),
            _ => None,
        })
    }

    pub fn group(&self, kind: &str, name: &str) -> Option<&Group> {
        self.items.iter().find_map(|item| match item {
            Item::Group(group) if group.kind == kind && group.name() == name => Some(group),
            _ => None,
        })
    }

    pub fn group_mut(&mut self, kind: &str, name: &str) -> Option<&mut Group> {
        self.items.iter_mut().find_map(|item| match item {
            Item::Group(group) if group.kind == kind && group.name() == name => Some(group),
            _ => None,
        })
    }

    /// The first simple attribute of that name.
    pub fn simple(&self, name: &str) -> Option<&Value> {
        self.items.iter().find_map(|item| match item {
            Item::Simple { name: found, value } if found == name => Some(value),
            _ => None,
        })
    }

    /// The arguments of the first complex attribute of that name.
    pub fn complex(&self, name: &str) -> Option<&[Value]> {
        self.items.iter().find_map(|item| match item {
            Item::Complex { name: found, args } if found == name => Some(args.as_slice()),
            _ => None,
        })
    }

    /// Replace the first simple attribute of that name, or append one.
    pub fn set_simple(&mut self, name: &str, value: Value) {
        let existing = self.items.iter_mut().find_map(|item| match item {
            Item::Simple { name: found, value } if found == name => Some(value),
            _ => None,
        });
        match existing {
            Some(slot) => *slot = value,
            None => self.items.push(Item::Simple {
                name: name.to_string(),
                value,
            }),
        }
    }

    pub fn push(&mut self, item: Item) {
        self.items.push(item);
    }

    /// Drop the child groups that match and return how many went.
    pub fn remove_groups(&mut self, mut matches: impl FnMut(&Group) -> bool) -> usize {
        let before = self.items.len();
        self.items
            .retain(|item| !matches!(item, Item::Group(group) if matches(group)));
        before - self.items.len()
    }
}

/// Table numbers with 10 decimals, as the kit writes them ("0.0143656000").
/// Magnitudes below 1e-4 or from 1e6 up switch to 10 significant digits
/// in exponent form, which fixed decimals would lose or bloat.
pub fn format_number(value: f64) -> String {
    let magnitude = value.abs();
    if value == 0.0 {
        "0.0000000000".to_string()
    } else if (1e-4..1e6).contains(&magnitude) {
        format!("{value:.10}")
    } else {
        format!("{value:.9e}")
    }
}
