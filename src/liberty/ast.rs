use std::borrow::Cow;

/// One value of an attribute or a group name.
///
/// A number keeps the text it was written with next to its value, so a
/// header value can be copied into another Liberty unchanged
/// (`1.27008e+06` stays `1.27008e+06`).
#[derive(Debug, Clone, PartialEq)]
pub enum Value {
    Number(f64, String),
    /// Text that was quoted, without the quotes and with escapes as written.
    Str(String),
    /// Bare text that is not a number (`table_lookup`, `negative_unate`, `0_1k`).
    Word(String),
}

impl Value {
    /// The number of a `Number`, or of a `Str` or `Word` whose whole text is one number.
    pub fn as_f64(&self) -> Option<f64> {
        match self {
            Value::Number(number, _) => Some(*number),
            Value::Str(text) => parse_number(text.trim()),
            Value::Word(text) => parse_number(text),
        }
    }

    /// The text without quotes. Numbers come back as written.
    pub fn as_str(&self) -> &str {
        match self {
            Value::Number(_, text) | Value::Str(text) | Value::Word(text) => text,
        }
    }

    /// The text as written, with the quotes of a `Str`.
    pub fn raw(&self) -> Cow<'_, str> {
        match self {
            Value::Str(text) => Cow::Owned(format!("\"{text}\"")),
            other => Cow::Borrowed(other.as_str()),
        }
    }

    pub fn is_quoted(&self) -> bool {
        matches!(self, Value::Str(_))
    }
}

/// A Liberty number: optional sign, digits with an optional point, optional exponent.
/// Words such as `inf`, `nan` or `1k` are not numbers.
pub fn parse_number(text: &str) -> Option<f64> {
    let bytes = text.as_bytes();
    let mut position = 0;
    if matches!(bytes.first(), Some(b'+' | b'-')) {
        position += 1;
    }

    let integer_start = position;
    while position < bytes.len() && bytes[position].is_ascii_digit() {
        position += 1;
    }
    let mut digits = position - integer_start;
    if position < bytes.len() && bytes[position] == b'.' {
        position += 1;
        let fraction_start = position;
        while position < bytes.len() && bytes[position].is_ascii_digit() {
            position += 1;
        }
        digits += position - fraction_start;
    }
    if digits == 0 {
        return None;
    }

    if position < bytes.len() && matches!(bytes[position], b'e' | b'E') {
        position += 1;
        if position < bytes.len() && matches!(bytes[position], b'+' | b'-') {
            position += 1;
        }
        let exponent_start = position;
        while position < bytes.len() && bytes[position].is_ascii_digit() {
            position += 1;
        }
        if position == exponent_start {
            return None;
        }
    }

    if position != bytes.len() {
        return None;
    }
    text.parse().ok()
}

#[derive(Debug, Clone, PartialEq)]
pub enum AttrValue {
    /// `name : value ;`
    Simple(Value),
    /// `name (v1, v2, ...) ;`
    Complex(Vec<Value>),
}

#[derive(Debug, Clone, PartialEq)]
pub struct Attribute {
    pub name: String,
    pub value: AttrValue,
    /// 1-based line of the attribute name.
    pub line: usize,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Group {
    pub kind: String,
    pub names: Vec<Value>,
    pub attributes: Vec<Attribute>,
    pub groups: Vec<Group>,
    /// 1-based line of the group keyword.
    pub line: usize,
}

/// The root group, of kind `library`.
pub type Library = Group;

impl Group {
    /// The first name (`sg13g2_inv_1` in `cell (sg13g2_inv_1)`).
    pub fn name(&self) -> Option<&str> {
        self.names.first().map(Value::as_str)
    }

    /// The first simple attribute of that name.
    pub fn simple(&self, attr: &str) -> Option<&Value> {
        self.attributes
            .iter()
            .filter(|attribute| attribute.name == attr)
            .find_map(|attribute| match &attribute.value {
                AttrValue::Simple(value) => Some(value),
                AttrValue::Complex(_) => None,
            })
    }

    /// The values of the first complex attribute of that name.
    pub fn complex(&self, attr: &str) -> Option<&[Value]> {
        self.attributes
            .iter()
            .filter(|attribute| attribute.name == attr)
            .find_map(|attribute| match &attribute.value {
                AttrValue::Complex(values) => Some(values.as_slice()),
                AttrValue::Simple(_) => None,
            })
    }

    /// Every complex attribute of that name, in file order (`fanout_length`, `define`).
    pub fn complexes<'a>(&'a self, attr: &'a str) -> impl Iterator<Item = &'a [Value]> {
        self.attributes
            .iter()
            .filter(move |attribute| attribute.name == attr)
            .filter_map(|attribute| match &attribute.value {
                AttrValue::Complex(values) => Some(values.as_slice()),
                AttrValue::Simple(_) => None,
            })
    }

    pub fn groups_of<'a>(&'a self, kind: &'a str) -> impl Iterator<Item = &'a Group> {
        self.groups.iter().filter(move |group| group.kind == kind)
    }

    /// The first child group of that kind whose first name matches.
    pub fn group(&self, kind: &str, name: &str) -> Option<&Group> {
        self.groups
            .iter()
            .find(|group| group.kind == kind && group.name() == Some(name))
    }

    /// The `index_1`, `index_2` and `values` of a table group, as numbers.
    ///
    /// Every value may be a quoted list (`"0.0186, 0.0966"`) or a bare number, and
    /// each value of `values` is one row. Returns `None` when `values` is missing,
    /// when any entry is not a number, when the rows differ in length, or when the
    /// table does not match its own indices: `index_1.len()` rows of
    /// `index_2.len()` when both are given, one row of `index_1.len()` when only
    /// `index_1` is given. Indices that come only from the template are not
    /// looked up, so a table without indices needs only rows of equal length.
    pub fn table(&self) -> Option<Table> {
        let index_1 = match self.complex("index_1") {
            Some(values) => numbers_of(values)?,
            None => Vec::new(),
        };
        let index_2 = match self.complex("index_2") {
            Some(values) => numbers_of(values)?,
            None => Vec::new(),
        };
        let values = self
            .complex("values")?
            .iter()
            .map(|row| numbers_of(std::slice::from_ref(row)))
            .collect::<Option<Vec<_>>>()?;

        let width = values.first()?.len();
        if values.iter().any(|row| row.len() != width) {
            return None;
        }
        if !index_2.is_empty() && (values.len() != index_1.len() || width != index_2.len()) {
            return None;
        }
        if index_2.is_empty()
            && !index_1.is_empty()
            && (values.len() != 1 || width != index_1.len())
        {
            return None;
        }

        Some(Table {
            index_1,
            index_2,
            values,
        })
    }
}

/// Numbers of a list of values, splitting quoted lists at commas. A quoted list
/// may run over several lines with backslash continuations.
fn numbers_of(values: &[Value]) -> Option<Vec<f64>> {
    let mut numbers = Vec::new();
    for value in values {
        match value {
            Value::Number(number, _) => numbers.push(*number),
            Value::Str(text) => {
                for item in text.split(',') {
                    let item = item.trim_matches(|c: char| c.is_whitespace() || c == '\\');
                    numbers.push(parse_number(item)?);
                }
            }
            Value::Word(_) => return None,
        }
    }
    Some(numbers)
}

#[derive(Debug, Clone, PartialEq)]
pub struct Table {
    pub index_1: Vec<f64>,
    pub index_2: Vec<f64>,
    /// One row per `index_1` entry.
    pub values: Vec<Vec<f64>>,
}
