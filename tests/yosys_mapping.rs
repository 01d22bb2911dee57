use std::collections::{BTreeMap, BTreeSet};
use std::fs::{self, File};
use std::path::Path;
use std::process::{Command, ExitStatus};
use std::thread;
use std::time::{Duration, Instant};

use pincap::liberty::parse_liberty;

const LIBRARY: &str = "liberty/zante_pincap_typ_1p20V_25C.lib";
const DESIGN: &str = "tests/cases/yosys/small_alu.v";
const TOP: &str = "small_alu";
const TIME_LIMIT: Duration = Duration::from_secs(120);

#[derive(Debug)]
enum Json {
    Null,
    Bool(bool),
    Number(f64),
    Text(String),
    List(Vec<Json>),
    Object(Vec<(String, Json)>),
}

impl Json {
    fn field(&self, key: &str) -> Option<&Json> {
        match self {
            Json::Object(members) => members.iter().find(|(name, _)| name == key).map(|(_, value)| value),
            _ => None,
        }
    }

    fn members(&self) -> Option<&[(String, Json)]> {
        match self {
            Json::Object(members) => Some(members),
            _ => None,
        }
    }

    fn text(&self) -> Option<&str> {
        match self {
            Json::Text(text) => Some(text),
            _ => None,
        }
    }
}

struct Reader<'a> {
    bytes: &'a [u8],
    at: usize,
}

impl<'a> Reader<'a> {
    fn parse(text: &'a str) -> Result<Json, String> {
        let mut reader = Reader { bytes: text.as_bytes(), at: 0 };
        let value = reader.value()?;
        reader.skip_space();
        if reader.at != reader.bytes.len() {
            return Err(reader.fault("text after the JSON value"));
        }
        Ok(value)
    }

    fn fault(&self, what: &str) -> String {
        format!("bad JSON at byte {}: {what}", self.at)
    }

    fn skip_space(&mut self) {
        while matches!(self.bytes.get(self.at), Some(b' ' | b'\t' | b'\n' | b'\r')) {
            self.at += 1;
        }
    }

    fn next(&mut self) -> Result<u8, String> {
        let byte = *self.bytes.get(self.at).ok_or_else(|| self.fault("unexpected end"))?;
        self.at += 1;
        Ok(byte)
    }

    fn expect(&mut self, wanted: u8) -> Result<(), String> {
        self.skip_space();
        if self.next()? != wanted {
            self.at -= 1;
            return Err(self.fault(&format!("expected {:?}", wanted as char)));
        }
        Ok(())
    }

    fn value(&mut self) -> Result<Json, String> {
        self.skip_space();
        match self.bytes.get(self.at) {
            Some(b'{') => self.object(),
            Some(b'[') => self.list(),
            Some(b'"') => Ok(Json::Text(self.text()?)),
            Some(b't') => self.word("true").map(|_| Json::Bool(true)),
            Some(b'f') => self.word("false").map(|_| Json::Bool(false)),
            Some(b'n') => self.word("null").map(|_| Json::Null),
            Some(b'-' | b'0'..=b'9') => self.number(),
            Some(_) => Err(self.fault("expected a value")),
            None => Err(self.fault("unexpected end")),
        }
    }

    fn word(&mut self, word: &str) -> Result<(), String> {
        if !self.bytes[self.at..].starts_with(word.as_bytes()) {
            return Err(self.fault(&format!("expected {word}")));
        }
        self.at += word.len();
        Ok(())
    }

    fn number(&mut self) -> Result<Json, String> {
        let start = self.at;
        while matches!(self.bytes.get(self.at), Some(b'-' | b'+' | b'.' | b'e' | b'E' | b'0'..=b'9')) {
            self.at += 1;
        }
        let text = std::str::from_utf8(&self.bytes[start..self.at]).unwrap();
        text.parse().map(Json::Number).map_err(|_| self.fault(&format!("bad number {text:?}")))
    }

    fn hex(&mut self) -> Result<u32, String> {
        let mut code = 0;
        for _ in 0..4 {
            let digit = (self.next()? as char).to_digit(16).ok_or_else(|| self.fault("bad \\u escape"))?;
            code = code * 16 + digit;
        }
        Ok(code)
    }

    fn text(&mut self) -> Result<String, String> {
        self.expect(b'"')?;
        let mut bytes = Vec::new();
        loop {
            match self.next()? {
                b'"' => break,
                b'\\' => {
                    let escaped = match self.next()? {
                        b'"' => '"',
                        b'\\' => '\\',
                        b'/' => '/',
                        b'b' => '\u{8}',
                        b'f' => '\u{c}',
                        b'n' => '\n',
                        b'r' => '\r',
                        b't' => '\t',
                        b'u' => {
                            let mut code = self.hex()?;
                            if (0xd800..0xdc00).contains(&code) {
                                self.word("\\u")?;
                                let low = self.hex()?;
                                if !(0xdc00..0xe000).contains(&low) {
                                    return Err(self.fault("unpaired surrogate"));
                                }
                                code = 0x10000 + ((code - 0xd800) << 10) + (low - 0xdc00);
                            }
                            char::from_u32(code).ok_or_else(|| self.fault("bad \\u escape"))?
                        }
                        _ => return Err(self.fault("bad escape")),
                    };
                    bytes.extend_from_slice(escaped.encode_utf8(&mut [0; 4]).as_bytes());
                }
                byte if byte < 0x20 => return Err(self.fault("control character in a string")),
                byte => bytes.push(byte),
            }
        }
        String::from_utf8(bytes).map_err(|_| self.fault("string is not UTF-8"))
    }

    fn list(&mut self) -> Result<Json, String> {
        self.expect(b'[')?;
        let mut items = Vec::new();
        self.skip_space();
        if self.bytes.get(self.at) == Some(&b']') {
            self.at += 1;
            return Ok(Json::List(items));
        }
        loop {
            items.push(self.value()?);
            self.skip_space();
            match self.next()? {
                b',' => continue,
                b']' => return Ok(Json::List(items)),
                _ => {
                    self.at -= 1;
                    return Err(self.fault("expected ',' or ']'"));
                }
            }
        }
    }

    fn object(&mut self) -> Result<Json, String> {
        self.expect(b'{')?;
        let mut members = Vec::new();
        self.skip_space();
        if self.bytes.get(self.at) == Some(&b'}') {
            self.at += 1;
            return Ok(Json::Object(members));
        }
        loop {
            self.skip_space();
            let key = self.text()?;
            self.expect(b':')?;
            members.push((key, self.value()?));
            self.skip_space();
            match self.next()? {
                b',' => continue,
                b'}' => return Ok(Json::Object(members)),
                _ => {
                    self.at -= 1;
                    return Err(self.fault("expected ',' or '}'"));
                }
            }
        }
    }
}

/// Instance count per cell type of a yosys JSON netlist, or why it is not mapped onto `library`.
fn mapped_cells(netlist: &str, library: &BTreeSet<String>) -> Result<BTreeMap<String, usize>, String> {
    let root = Reader::parse(netlist)?;
    let modules = root
        .field("modules")
        .and_then(Json::members)
        .ok_or("the netlist has no modules object")?;
    if modules.is_empty() {
        return Err("the netlist has no modules".into());
    }

    let mut counts = BTreeMap::new();
    for (module, body) in modules {
        let cells = body
            .field("cells")
            .and_then(Json::members)
            .ok_or_else(|| format!("module {module} has no cells object"))?;
        for (instance, cell) in cells {
            let kind = cell
                .field("type")
                .and_then(Json::text)
                .ok_or_else(|| format!("cell {instance} of module {module} has no type"))?;
            *counts.entry(kind.to_string()).or_insert(0) += 1;
        }
    }
    if counts.is_empty() {
        return Err("the mapped design has no cells".into());
    }

    let foreign: Vec<String> = counts
        .iter()
        .filter(|(kind, _)| !library.contains(*kind))
        .map(|(kind, count)| format!("{kind} ({count})"))
        .collect();
    if !foreign.is_empty() {
        return Err(format!("cells outside the library: {}", foreign.join(", ")));
    }
    Ok(counts)
}

fn read_netlist(path: &Path, library: &BTreeSet<String>) -> Result<BTreeMap<String, usize>, String> {
    let text = fs::read_to_string(path).map_err(|error| format!("cannot read {}: {error}", path.display()))?;
    mapped_cells(&text, library).map_err(|error| format!("{}: {error}", path.display()))
}

fn library_cells() -> BTreeSet<String> {
    let text = fs::read_to_string(LIBRARY).unwrap_or_else(|error| panic!("cannot read {LIBRARY}: {error}"));
    let library = parse_liberty(&text).unwrap_or_else(|error| panic!("{LIBRARY}: {error}"));
    let cells: BTreeSet<String> = library
        .groups_of("cell")
        .map(|cell| cell.name().unwrap_or_else(|| panic!("{LIBRARY} line {}: cell without a name", cell.line)).to_string())
        .collect();
    assert!(!cells.is_empty(), "{LIBRARY} holds no cells");
    cells
}

/// Runs yosys with its output in `log`, killing it at the time limit.
fn run_yosys(script: &str, log: &Path) -> ExitStatus {
    let output = File::create(log).unwrap();
    let mut child = Command::new("yosys")
        .args(["-p", script])
        .stdout(output.try_clone().unwrap())
        .stderr(output)
        .spawn()
        .expect("yosys must be on PATH");
    let deadline = Instant::now() + TIME_LIMIT;
    loop {
        if let Some(status) = child.try_wait().unwrap() {
            return status;
        }
        if Instant::now() > deadline {
            child.kill().ok();
            child.wait().ok();
            panic!("yosys ran past {} s:\n{}", TIME_LIMIT.as_secs(), fs::read_to_string(log).unwrap_or_default());
        }
        thread::sleep(Duration::from_millis(50));
    }
}

#[test]
fn the_design_maps_onto_library_cells_only() {
    let library = library_cells();
    let folder = tempfile::tempdir().unwrap();
    let netlist = folder.path().join("mapped.json");
    let log = folder.path().join("yosys.log");

    let script = [
        format!("read_verilog {DESIGN}"),
        format!("synth -top {TOP} -flatten"),
        format!("abc -liberty {LIBRARY}"),
        "opt_clean".to_string(),
        format!("stat -liberty {LIBRARY}"),
        format!("write_json \"{}\"", netlist.display()),
    ]
    .join("; ");
    let status = run_yosys(&script, &log);
    let text = fs::read_to_string(&log).unwrap();
    let errors: Vec<&str> = text.lines().filter(|line| line.starts_with("ERROR")).collect();
    assert!(status.success(), "yosys failed ({status}) on: {script}\n{}\n\n{text}", errors.join("\n"));
    assert!(errors.is_empty(), "yosys reported errors:\n{}", errors.join("\n"));

    let counts = read_netlist(&netlist, &library).unwrap_or_else(|error| panic!("{error}"));
    for (kind, count) in &counts {
        println!("{count:>4} {kind}");
    }
}

// checks of the netlist check

#[test]
fn the_reader_takes_every_json_form() {
    let value = Reader::parse(r#" { "list": [1, -2.5e-3, true, false, null, []], "text": "a\u005fb\"\\\ud83d\ude00" } "#).unwrap();
    let Some(Json::List(items)) = value.field("list") else { panic!("{value:?}") };
    assert_eq!(items.len(), 6);
    assert!(matches!(items[0], Json::Number(number) if number == 1.0));
    assert!(matches!(items[1], Json::Number(number) if number == -2.5e-3));
    assert!(matches!(items[2..5], [Json::Bool(true), Json::Bool(false), Json::Null]));
    assert!(matches!(&items[5], Json::List(empty) if empty.is_empty()));
    assert_eq!(value.field("text").and_then(Json::text), Some("a_b\"\\\u{1f600}"));

    for garbled in ["", "{", "[1,]", "{\"a\" 1}", "\"open", "\"\\ud83d\"", "tru", "1.2.3", "{} {}", "\"\t\""] {
        assert!(Reader::parse(garbled).is_err(), "{garbled:?} was taken");
    }
}

fn two_cell_library() -> BTreeSet<String> {
    ["sg13g2_inv_1", "sg13g2_nand2_1"].map(String::from).into()
}

const MAPPED: &str = r#"{
  "creator": "test",
  "modules": {
    "top": {
      "attributes": { "top": "00000000000000000000000000000001" },
      "ports": { "a": { "direction": "input", "bits": [ 2 ] } },
      "cells": {
        "$abc$1": { "hide_name": 1, "type": "sg13g2_nand2_1", "parameters": {}, "connections": { "A": [ 2 ], "B": [ 3 ], "Y": [ 4 ] } },
        "$abc$2": { "hide_name": 1, "type": "sg13g2_inv_1", "parameters": {}, "connections": { "A": [ 4 ], "Y": [ 5 ] } },
        "$abc$3": { "hide_name": 1, "type": "sg13g2_inv_1", "parameters": {}, "connections": { "A": [ 5 ], "Y": [ 6 ] } }
      },
      "netnames": { "a\u005fn": { "hide_name": 0, "bits": [ 2 ], "attributes": { "src": "x.v:1.2-3.4" } } }
    }
  }
}"#;

#[test]
fn a_netlist_of_library_cells_passes() {
    let counts = mapped_cells(MAPPED, &two_cell_library()).unwrap();
    assert_eq!(counts.get("sg13g2_inv_1"), Some(&2));
    assert_eq!(counts.get("sg13g2_nand2_1"), Some(&1));
}

#[test]
fn a_generic_gate_fails_by_name() {
    let netlist = MAPPED.replacen("\"type\": \"sg13g2_nand2_1\"", "\"type\": \"$_AND_\"", 1);
    let error = mapped_cells(&netlist, &two_cell_library()).unwrap_err();
    assert!(error.contains("$_AND_ (1)"), "{error}");
    assert!(!error.contains("sg13g2_inv_1"), "{error}");
}

#[test]
fn a_netlist_without_cells_fails() {
    let empty = r#"{ "modules": { "top": { "cells": {} } } }"#;
    assert!(mapped_cells(empty, &two_cell_library()).unwrap_err().contains("no cells"));
    assert!(mapped_cells(r#"{ "modules": {} }"#, &two_cell_library()).is_err());
    assert!(mapped_cells(r#"{ "creator": "test" }"#, &two_cell_library()).is_err());
}

#[test]
fn garbled_json_fails() {
    let library = two_cell_library();
    let cut = &MAPPED[..MAPPED.len() / 2];
    assert!(mapped_cells(cut, &library).unwrap_err().starts_with("bad JSON"));
    assert!(mapped_cells(&MAPPED.replacen(',', "", 1), &library).is_err());
    assert!(mapped_cells(&format!("{MAPPED} {{}}"), &library).is_err());
    assert!(mapped_cells("", &library).is_err());
    let typeless = MAPPED.replacen("\"type\": \"sg13g2_inv_1\"", "\"type\": 7", 1);
    assert!(mapped_cells(&typeless, &library).unwrap_err().contains("has no type"));
}

#[test]
fn a_missing_netlist_file_fails() {
    let folder = tempfile::tempdir().unwrap();
    let missing = folder.path().join("mapped.json");
    let error = read_netlist(&missing, &two_cell_library()).unwrap_err();
    assert!(error.contains("cannot read"), "{error}");

    let garbled = folder.path().join("garbled.json");
    fs::write(&garbled, "{\"modules\": {\"top\": ").unwrap();
    assert!(read_netlist(&garbled, &two_cell_library()).is_err());
}
