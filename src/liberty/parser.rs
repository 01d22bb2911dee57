use std::fmt;

use nom::branch::alt;
use nom::bytes::complete::{tag, take_until, take_while, take_while1};
use nom::character::complete::{char, multispace1, not_line_ending, satisfy};
use nom::combinator::{recognize, value};
use nom::multi::{many0_count, separated_list1};
use nom::sequence::{pair, preceded};
use nom::{Err, IResult};

use super::ast::{parse_number, AttrValue, Attribute, Group, Library, Value};

/// Groups nested deeper than this are refused rather than risk the stack.
pub const MAX_DEPTH: usize = 64;

#[derive(Debug, Clone, PartialEq, Eq)]
pub struct ParseError {
    /// 1-based line of the fault. A fault at the end of the input is on the last line.
    pub line: usize,
    pub message: String,
}

impl fmt::Display for ParseError {
    fn fmt(&self, formatter: &mut fmt::Formatter<'_>) -> fmt::Result {
        write!(formatter, "line {}: {}", self.line, self.message)
    }
}

impl std::error::Error for ParseError {}

/// Parses one Liberty library into its group tree.
///
/// Simple attributes may leave out the semicolon when the line ends after the
/// value or the group closes. Every other fault ends the parse with the line
/// where it was found.
pub fn parse_liberty(text: &str) -> Result<Library, ParseError> {
    let source = Source::new(text);
    match library(&source, text) {
        Ok((_, library)) => Ok(library),
        Err(Err::Error(fault) | Err::Failure(fault)) => Err(ParseError {
            line: source.line_of(fault.at),
            message: fault
                .message
                .unwrap_or_else(|| format!("unexpected {}", describe(fault.at))),
        }),
        Err(Err::Incomplete(_)) => Err(ParseError {
            line: source.line_of(""),
            message: "unexpected end of input".into(),
        }),
    }
}

/// A message is only written for faults that end the parse, because the
/// alternatives that fail along the way would otherwise cost an allocation each.
#[derive(Debug)]
struct Fault<'a> {
    at: &'a str,
    message: Option<String>,
}

impl<'a> nom::error::ParseError<&'a str> for Fault<'a> {
    fn from_error_kind(input: &'a str, _kind: nom::error::ErrorKind) -> Self {
        Fault {
            at: input,
            message: None,
        }
    }

    fn append(_input: &'a str, _kind: nom::error::ErrorKind, other: Self) -> Self {
        other
    }
}

type Parsed<'a, T> = IResult<&'a str, T, Fault<'a>>;

fn fail<'a, T>(at: &'a str, message: String) -> Parsed<'a, T> {
    Err(Err::Failure(Fault {
        at,
        message: Some(message),
    }))
}

/// The next token of the input, for messages.
fn describe(input: &str) -> String {
    let token: String = input
        .split(|c: char| c.is_whitespace())
        .next()
        .unwrap_or("")
        .chars()
        .take(24)
        .collect();
    if token.is_empty() {
        "end of input".into()
    } else {
        format!("'{token}'")
    }
}

struct Source<'a> {
    text: &'a str,
    line_starts: Vec<usize>,
}

impl<'a> Source<'a> {
    fn new(text: &'a str) -> Self {
        let mut line_starts = vec![0];
        line_starts.extend(
            text.match_indices('\n')
                .map(|(offset, _)| offset + 1)
                .filter(|&start| start < text.len()),
        );
        Source { text, line_starts }
    }

    /// Line of a rest of the text, given as the suffix the parser stopped at.
    fn line_of(&self, rest: &str) -> usize {
        let offset = self.text.len() - rest.len();
        self.line_starts.partition_point(|&start| start <= offset)
    }
}

// whitespace, comments and continuations

fn block_comment(input: &str) -> Parsed<'_, ()> {
    let (rest, _) = tag("/*")(input)?;
    match take_until::<_, _, Fault>("*/")(rest) {
        Ok((rest, _)) => Ok((&rest[2..], ())),
        Err(_) => fail(input, "unterminated comment".into()),
    }
}

fn line_comment(input: &str) -> Parsed<'_, ()> {
    value((), pair(tag("//"), not_line_ending))(input)
}

fn continuation(input: &str) -> Parsed<'_, ()> {
    value(
        (),
        recognize(pair(
            char('\\'),
            pair(
                take_while(|c| c == ' ' || c == '\t' || c == '\r'),
                char('\n'),
            ),
        )),
    )(input)
}

fn blank(input: &str) -> Parsed<'_, ()> {
    value(
        (),
        many0_count(alt((
            value((), multispace1),
            block_comment,
            line_comment,
            continuation,
        ))),
    )(input)
}

// tokens

fn identifier(input: &str) -> Parsed<'_, &str> {
    recognize(pair(
        satisfy(|c| c.is_ascii_alphabetic() || c == '_'),
        take_while(|c: char| c.is_ascii_alphanumeric() || c == '_'),
    ))(input)
}

fn is_word_char(c: char) -> bool {
    c.is_ascii_alphanumeric() || "_.-+!'[]*&|^=".contains(c)
}

fn quoted(input: &str) -> Parsed<'_, Value> {
    let (body, _) = char('"')(input)?;
    let mut escaped = false;

    // a backslash before CR LF continues the string over both characters
    for (offset, c) in body.char_indices() {
        match c {
            _ if escaped => escaped = c == '\r',
            '\\' => escaped = true,
            '"' => return Ok((&body[offset + 1..], Value::Str(body[..offset].to_string()))),
            '\n' => break,
            _ => {}
        }
    }
    fail(input, "unterminated string".into())
}

fn bare(input: &str) -> Parsed<'_, Value> {
    let (rest, text) = take_while1(is_word_char)(input)?;
    let value = match parse_number(text) {
        Some(number) => Value::Number(number, text.to_string()),
        None => Value::Word(text.to_string()),
    };
    Ok((rest, value))
}

fn value_token(input: &str) -> Parsed<'_, Value> {
    match alt((quoted, bare))(input) {
        Err(Err::Error(_)) => fail(
            input,
            format!("expected a value, found {}", describe(input)),
        ),
        other => other,
    }
}

/// `( v1, v2, ... )` with the opening parenthesis already taken.
fn value_list(input: &str) -> Parsed<'_, Vec<Value>> {
    let (rest, _) = blank(input)?;
    if let Ok((rest, _)) = char::<_, Fault>(')')(rest) {
        return Ok((rest, Vec::new()));
    }

    let separator = recognize(pair(pair(blank, char(',')), blank));
    let (rest, values) = separated_list1(separator, value_token)(rest)?;
    let (rest, _) = blank(rest)?;
    match char::<_, Fault>(')')(rest) {
        Ok((rest, _)) => Ok((rest, values)),
        Err(_) => fail(
            rest,
            format!("expected ',' or ')', found {}", describe(rest)),
        ),
    }
}

// statements

enum Statement {
    Attribute(Attribute),
    Group(Group),
}

fn statement<'a>(source: &Source<'a>, input: &'a str, depth: usize) -> Parsed<'a, Statement> {
    let line = source.line_of(input);
    let (rest, name) = match identifier(input) {
        Ok(parsed) => parsed,
        Err(_) => return fail(input, format!("unexpected {}", describe(input))),
    };
    let after_name = rest;
    let (rest, _) = blank(rest)?;

    if let Ok((rest, _)) = char::<_, Fault>(':')(rest) {
        let (rest, value) = preceded(blank, value_token)(rest)?;
        let rest = end_of_simple(rest, name)?;
        let attribute = Attribute {
            name: name.to_string(),
            value: AttrValue::Simple(value),
            line,
        };
        return Ok((rest, Statement::Attribute(attribute)));
    }

    if let Ok((rest, _)) = char::<_, Fault>('(')(rest) {
        let (rest, values) = value_list(rest)?;
        let after_list = rest;
        let (rest, _) = blank(rest)?;
        if let Ok((rest, _)) = char::<_, Fault>(';')(rest) {
            let attribute = Attribute {
                name: name.to_string(),
                value: AttrValue::Complex(values),
                line,
            };
            return Ok((rest, Statement::Attribute(attribute)));
        }
        if let Ok((rest, _)) = char::<_, Fault>('{')(rest) {
            if depth >= MAX_DEPTH {
                return fail(input, format!("groups nested deeper than {MAX_DEPTH}"));
            }
            let (rest, (attributes, groups)) = body(source, rest, name, line, depth + 1)?;
            let group = Group {
                kind: name.to_string(),
                names: values,
                attributes,
                groups,
                line,
            };
            return Ok((rest, Statement::Group(group)));
        }
        let message = format!(
            "expected ';' or '{{' after {name} (...), found {}",
            describe(rest)
        );
        return fail(after_list, message);
    }

    fail(
        after_name,
        format!("expected ':' or '(' after {name}, found {}", describe(rest)),
    )
}

/// A semicolon, or a line break, a closing brace or the end of input after the
/// value. Liberty readers take a simple attribute without its semicolon when the
/// line ends there, so this parser does too.
fn end_of_simple<'a>(input: &'a str, name: &str) -> Result<&'a str, Err<Fault<'a>>> {
    let (rest, _) = blank(input)?;
    if let Ok((rest, _)) = char::<_, Fault>(';')(rest) {
        return Ok(rest);
    }
    let gap = &input[..input.len() - rest.len()];
    if gap.contains('\n') || rest.is_empty() || rest.starts_with('}') {
        return Ok(rest);
    }
    Err(Err::Failure(Fault {
        at: rest,
        message: Some(format!(
            "expected ';' after the value of {name}, found {}",
            describe(rest)
        )),
    }))
}

/// Statements up to the closing brace of a group, with its opening brace taken.
fn body<'a>(
    source: &Source<'a>,
    mut input: &'a str,
    kind: &str,
    opened: usize,
    depth: usize,
) -> Parsed<'a, (Vec<Attribute>, Vec<Group>)> {
    let mut attributes = Vec::new();
    let mut groups = Vec::new();
    loop {
        let (rest, _) = blank(input)?;
        if let Ok((rest, _)) = char::<_, Fault>('}')(rest) {
            return Ok((rest, (attributes, groups)));
        }
        if rest.is_empty() {
            return fail(
                rest,
                format!("missing '}}' of the {kind} group opened on line {opened}"),
            );
        }
        let (rest, statement) = statement(source, rest, depth)?;
        match statement {
            Statement::Attribute(attribute) => attributes.push(attribute),
            Statement::Group(group) => groups.push(group),
        }
        input = rest;
    }
}

fn library<'a>(source: &Source<'a>, input: &'a str) -> Parsed<'a, Library> {
    let input = input.strip_prefix('\u{feff}').unwrap_or(input);
    let (rest, _) = blank(input)?;
    if rest.is_empty() {
        return fail(rest, "no library group in the input".into());
    }
    let (rest, statement) = statement(source, rest, 0)?;
    let library = match statement {
        Statement::Group(group) if group.kind == "library" => group,
        Statement::Group(group) => {
            let message = format!("expected a library group, found {}", group.kind);
            return fail(input_at(source, group.line), message);
        }
        Statement::Attribute(attribute) => {
            let message = format!(
                "expected a library group, found attribute {}",
                attribute.name
            );
            return fail(input_at(source, attribute.line), message);
        }
    };

    let (rest, _) = blank(rest)?;
    if !rest.is_empty() {
        let message = format!(
            "{} after the closing brace of library {}",
            describe(rest),
            library.name().unwrap_or("")
        );
        return fail(rest, message);
    }
    Ok((rest, library))
}

/// The text from the start of a line, to place a fault on that line.
fn input_at<'a>(source: &Source<'a>, line: usize) -> &'a str {
    &source.text[source.line_starts[line - 1]..]
}
