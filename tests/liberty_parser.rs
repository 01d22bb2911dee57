use std::path::PathBuf;
use std::sync::OnceLock;
use std::time::{Duration, Instant};

use pincap::liberty::{parse_liberty, AttrValue, Group, Library, ParseError, Value};

const KIT_LIBERTY: &str = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib";

fn kit_path() -> PathBuf {
    let root = std::env::var_os("PDK_ROOT")
        .expect("PDK_ROOT is not set, so the IHP SG13G2 typical Liberty cannot be found");
    PathBuf::from(root).join(KIT_LIBERTY)
}

fn kit_text() -> &'static str {
    static TEXT: OnceLock<String> = OnceLock::new();
    TEXT.get_or_init(|| {
        let path = kit_path();
        std::fs::read_to_string(&path)
            .unwrap_or_else(|error| panic!("cannot read {}: {error}", path.display()))
    })
}

fn kit() -> &'static Library {
    static LIBRARY: OnceLock<Library> = OnceLock::new();
    LIBRARY.get_or_init(|| parse_liberty(kit_text()).unwrap_or_else(|error| panic!("{error}")))
}

fn number(group: &Group, attr: &str) -> f64 {
    group
        .simple(attr)
        .and_then(Value::as_f64)
        .unwrap_or_else(|| panic!("{} {:?} has no number {attr}", group.kind, group.name()))
}

fn parse_error(text: &str) -> ParseError {
    match parse_liberty(text) {
        Ok(_) => panic!("parsed a garbled text:\n{text}"),
        Err(error) => error,
    }
}

// shipped library

#[test]
fn kit_header_reads_as_written() {
    let library = kit();
    assert_eq!(library.kind, "library");
    assert_eq!(library.name(), Some("sg13g2_stdcell_typ_1p20V_25C"));

    let load_unit = library.complex("capacitive_load_unit").unwrap();
    assert_eq!(load_unit[0].as_f64(), Some(1.0));
    assert_eq!(load_unit[1], Value::Word("pf".into()));
    assert!(library.simple("capacitive_load_unit").is_none());

    let time_unit = library.simple("time_unit").unwrap();
    assert_eq!(time_unit.as_str(), "1ns");
    assert_eq!(time_unit.raw(), "\"1ns\"");

    assert_eq!(number(library, "input_threshold_pct_rise"), 50.0);
    assert_eq!(number(library, "slew_lower_threshold_pct_rise"), 20.0);
    assert_eq!(number(library, "slew_upper_threshold_pct_fall"), 80.0);
    assert_eq!(number(library, "slew_derate_from_library"), 1.0);
    assert_eq!(number(library, "nom_voltage"), 1.2);
    assert_eq!(number(library, "nom_temperature"), 25.0);
    assert_eq!(number(library, "default_max_transition"), 2.5074);
    assert_eq!(
        library.simple("default_max_transition").unwrap().raw(),
        "2.5074"
    );
    assert_eq!(
        library.simple("delay_model"),
        Some(&Value::Word("table_lookup".into()))
    );

    let conditions = library
        .group("operating_conditions", "sg13g2_stdcell_typ_1p20V_25C")
        .unwrap();
    assert_eq!(number(conditions, "process"), 1.0);
    assert_eq!(number(conditions, "temperature"), 25.0);
    assert_eq!(number(conditions, "voltage"), 1.2);

    let selection = library
        .group("wire_load_selection", "4_metls_routing")
        .unwrap();
    let last = selection.complexes("wire_load_from_area").last().unwrap();
    assert_eq!(last[1].raw(), "3.1752e+06");
    assert_eq!(last[2], Value::Word("500k".into()));
}

#[test]
fn kit_nor3_2() {
    let cell = kit().group("cell", "sg13g2_nor3_2").unwrap();
    assert_eq!(number(cell, "area"), 16.3296);

    let output = cell.group("pin", "Y").unwrap();
    assert_eq!(output.simple("function").unwrap().as_str(), "!(A+B+C)");
    assert_eq!(number(output, "max_capacitance"), 0.6);

    let timings: Vec<&Group> = output.groups_of("timing").collect();
    let related: Vec<&str> = timings
        .iter()
        .map(|timing| timing.simple("related_pin").unwrap().as_str())
        .collect();
    assert_eq!(related, ["A", "B", "C"]);
    for timing in &timings {
        assert!(timing.names.is_empty());
        assert_eq!(
            timing.simple("timing_sense").unwrap().as_str(),
            "negative_unate"
        );
    }

    let input = cell.group("pin", "C").unwrap();
    assert_eq!(number(input, "rise_capacitance"), 0.00574315);
    let range: Vec<f64> = input
        .complex("fall_capacitance_range")
        .unwrap()
        .iter()
        .map(|value| value.as_f64().unwrap())
        .collect();
    assert_eq!(range, [0.00485698, 0.00583383]);

    let rise = timings[0].groups_of("cell_rise").next().unwrap();
    assert_eq!(rise.name(), Some("TIMING_DELAY_7x7ds1"));
    let table = rise.table().unwrap();
    assert_eq!(table.index_1.len(), 7);
    assert_eq!(table.index_1[0], 0.0186);
    assert_eq!(table.index_2.len(), 7);
    assert_eq!(table.values.len(), 7);
    assert!(table.values.iter().all(|row| row.len() == 7));
    assert_eq!(table.values[0][0], 0.0698204);
    assert_eq!(table.values[6][6], 3.39595);
}

#[test]
fn kit_ebufn_2_three_state() {
    let cell = kit().group("cell", "sg13g2_ebufn_2").unwrap();
    let output = cell.group("pin", "Z").unwrap();
    let three_state = output.simple("three_state").unwrap();
    assert!(three_state.is_quoted());
    assert_eq!(three_state.as_str(), "TE_B");
}

#[test]
fn kit_every_cell_found_on_its_line() {
    let scanned: Vec<(usize, &str)> = kit_text()
        .lines()
        .enumerate()
        .filter_map(|(index, line)| {
            let name = line.trim_start().strip_prefix("cell (")?;
            Some((index + 1, name.split(')').next()?))
        })
        .collect();
    let parsed: Vec<(usize, &str)> = kit()
        .groups_of("cell")
        .map(|cell| (cell.line, cell.name().unwrap()))
        .collect();
    assert!(
        scanned.len() > 80,
        "only {} cells in the line scan",
        scanned.len()
    );
    assert_eq!(parsed, scanned);
}

#[test]
fn kit_every_table_reads() {
    fn walk(group: &Group, count: &mut usize) {
        if group.complex("values").is_some() {
            assert!(
                group.table().is_some(),
                "{} table on line {}",
                group.kind,
                group.line
            );
            *count += 1;
        }
        for child in &group.groups {
            walk(child, count);
        }
    }
    let mut count = 0;
    walk(kit(), &mut count);
    let scanned = kit_text().matches("values (").count();
    assert_eq!(count, scanned);
}

#[test]
fn kit_parses_in_time() {
    let text = kit_text();
    let limit = if cfg!(debug_assertions) {
        Duration::from_secs(5)
    } else {
        Duration::from_secs(1)
    };
    let start = Instant::now();
    parse_liberty(text).unwrap();
    let elapsed = start.elapsed();
    assert!(elapsed < limit, "parse took {elapsed:?}, limit {limit:?}");
}

// grammar

const FORMS: &str = r#"/* header
   comment */
library (forms) {
  // line comment
  define (slew_cap, cell, float);
  delay_model : table_lookup;
  nom_voltage : 1.20;
  big : 1.27008e+06;
  cold : -40;
  fanout_length (1, 0.01);
  wire_load ("0_1k") { slope : 7.387; }
  cell (inv) {
    pin (Y) {
      function : "!A";
      timing () {
        related_pin : "A";
        cell_rise (scalar) {
          values ( \
            "0.1, 0.2", \
            "0.3, 0.4" \
          );
        }
      }
    }
  }
}
"#;

#[test]
fn grammar_forms() {
    let library = parse_liberty(FORMS).unwrap();
    assert_eq!(library.line, 3);

    let define = library.complex("define").unwrap();
    assert_eq!(
        define.iter().map(Value::as_str).collect::<Vec<_>>(),
        ["slew_cap", "cell", "float"]
    );
    assert_eq!(library.attributes[0].line, 5);

    let voltage = library.simple("nom_voltage").unwrap();
    assert_eq!(voltage, &Value::Number(1.2, "1.20".into()));
    assert_eq!(voltage.raw(), "1.20");
    assert_eq!(library.simple("big").unwrap().as_f64(), Some(1_270_080.0));
    assert_eq!(library.simple("cold").unwrap().as_f64(), Some(-40.0));
    assert_eq!(
        library.complex("fanout_length").unwrap()[1].as_f64(),
        Some(0.01)
    );

    let wire_load = library.group("wire_load", "0_1k").unwrap();
    assert!(wire_load.names[0].is_quoted());
    assert_eq!(number(wire_load, "slope"), 7.387);

    let pin = library
        .group("cell", "inv")
        .unwrap()
        .group("pin", "Y")
        .unwrap();
    assert_eq!(pin.simple("function").unwrap().raw(), "\"!A\"");
    let timing = pin.groups_of("timing").next().unwrap();
    assert_eq!(timing.line, 15);
    let table = timing.groups[0].table().unwrap();
    assert!(table.index_1.is_empty());
    assert_eq!(table.values, [[0.1, 0.2], [0.3, 0.4]]);
}

#[test]
fn words_are_not_numbers() {
    let text = "library (words) {\n  a : 0_1k;\n  b : 1k;\n  c : inf;\n  d : !A;\n  e : 1e5;\n  f : 1e;\n  g : .5;\n}\n";
    let library = parse_liberty(text).unwrap();
    let kinds: Vec<bool> = ["a", "b", "c", "d", "e", "f", "g"]
        .iter()
        .map(|name| matches!(library.simple(name).unwrap(), Value::Number(..)))
        .collect();
    assert_eq!(kinds, [false, false, false, false, true, false, true]);
    assert_eq!(library.simple("c").unwrap().as_f64(), None);
    assert_eq!(library.simple("d").unwrap().as_str(), "!A");
}

#[test]
fn missing_semicolon_at_line_end() {
    let text = "library (loose) {\n  time_unit : \"1ns\"\n  nom_voltage : 1.2   // volts\n  cell (a) { area : 2 }\n  slope : 3;  \n}  \n";
    let library = parse_liberty(text).unwrap();
    assert_eq!(library.simple("time_unit").unwrap().as_str(), "1ns");
    assert_eq!(number(&library, "nom_voltage"), 1.2);
    assert_eq!(number(library.group("cell", "a").unwrap(), "area"), 2.0);
    assert_eq!(number(&library, "slope"), 3.0);
    let names: Vec<&str> = library
        .attributes
        .iter()
        .map(|attribute| attribute.name.as_str())
        .collect();
    assert_eq!(names, ["time_unit", "nom_voltage", "slope"]);
    assert!(matches!(
        library.attributes[1].value,
        AttrValue::Simple(Value::Number(..))
    ));
}

#[test]
fn crlf_lines_count() {
    let text = "library (dos) {\r\n  a : 1;\r\n  b : \"x\";\r\n}\r\n";
    let library = parse_liberty(text).unwrap();
    assert_eq!(library.attributes[1].line, 3);
    let error = parse_error("library (dos) {\r\n  a : 1;\r\n  b \"x\";\r\n}\r\n");
    assert_eq!(error.line, 3);
}

// tables

fn table_group(body: &str) -> Group {
    let text = format!("library (t) {{\n  cell_rise (t) {{\n{body}\n  }}\n}}\n");
    parse_liberty(&text).unwrap().groups.remove(0)
}

#[test]
fn table_shapes() {
    let square = table_group(
        "index_1 (\"1, 2\");\nindex_2 (\"3, 4, 5\");\nvalues (\"1, 2, 3\", \"4, 5, 6\");",
    );
    assert_eq!(square.table().unwrap().index_2, [3.0, 4.0, 5.0]);

    let one_row = table_group("index_1 (\"1, 2\");\nvalues (\"7, 8\");");
    assert_eq!(one_row.table().unwrap().values, [[7.0, 8.0]]);

    let short_row =
        table_group("index_1 (\"1, 2\");\nindex_2 (\"3, 4\");\nvalues (\"1, 2\", \"4\");");
    assert!(short_row.table().is_none());
    let extra_row = table_group(
        "index_1 (\"1, 2\");\nindex_2 (\"3, 4\");\nvalues (\"1, 2\", \"3, 4\", \"5, 6\");",
    );
    assert!(extra_row.table().is_none());
    let wide_row = table_group("index_1 (\"1, 2\");\nvalues (\"7, 8, 9\");");
    assert!(wide_row.table().is_none());
}

#[test]
fn table_with_a_word_fails() {
    assert!(table_group("index_1 (\"1, x\");\nvalues (\"7, 8\");")
        .table()
        .is_none());
    assert!(table_group("index_1 (\"1, 2\");\nvalues (\"7, \");")
        .table()
        .is_none());
    assert!(table_group("values (\"\");").table().is_none());
    assert!(table_group("index_1 (\"1, 2\");").table().is_none());
}

// garbled input

#[test]
fn garbled_missing_colon() {
    let error = parse_error(
        "library (bad) {\n  cell (a) {\n    area : 1;\n    pin (A) { direction input; }\n  }\n}\n",
    );
    assert_eq!(error.line, 4, "{error}");
    assert!(error.to_string().starts_with("line 4: "), "{error}");
    assert!(error.message.contains("direction"), "{error}");
}

#[test]
fn garbled_unterminated_string() {
    let error = parse_error("library (bad) {\n  a : 1;\n  time_unit : \"1ns;\n  b : \"2\";\n}\n");
    assert_eq!(error.line, 3, "{error}");
    assert!(error.message.contains("unterminated string"), "{error}");
}

#[test]
fn garbled_missing_closing_brace() {
    let error = parse_error(
        "library (bad) {\n  cell (a) {\n    area : 1;\n  }\n  cell (b) {\n    area : 2;\n  }\n",
    );
    assert_eq!(error.line, 7, "{error}");
    assert!(error.message.contains("opened on line 1"), "{error}");

    let error = parse_error("library (bad) {\n  cell (a) {\n    area : 1;");
    assert_eq!(error.line, 3, "{error}");
    assert!(
        error.message.contains("cell group opened on line 2"),
        "{error}"
    );
}

#[test]
fn garbled_text_after_library() {
    let error = parse_error("library (bad) {\n  a : 1;\n}\n\ncell (x) { }\n");
    assert_eq!(error.line, 5, "{error}");
    let error = parse_error("library (bad) {\n  a : 1;\n}}\n");
    assert_eq!(error.line, 3, "{error}");
}

#[test]
fn garbled_statements() {
    let cases = [
        ("library (bad) {\n  a : 1;;\n}\n", 2),
        ("library (bad) {\n  a : 1 2;\n}\n", 2),
        ("library (bad) {\n  a : ;\n}\n", 2),
        ("library (bad) {\n  index_1 (\"1\")\n  a : 1;\n}\n", 2),
        ("library (bad) {\n  index_1 (\"1\" \"2\");\n}\n", 2),
        ("library (bad) {\n  /* open\n  a : 1;\n}\n", 2),
        ("library (bad) {\n  a : 1;\n  {\n}\n", 3),
        ("library bad {\n}\n", 1),
        ("/* only a comment */\n\n", 2),
        ("", 1),
        ("cell (x) {\n}\n", 1),
        ("\n\nwire_load_unit : 1;\n", 3),
    ];
    for (text, line) in cases {
        let error = parse_error(text);
        assert_eq!(error.line, line, "{error} for:\n{text}");
    }
}

#[test]
fn nesting_limit() {
    let nested = |depth: usize| {
        let mut text = String::from("library (deep) {\n");
        for _ in 1..depth {
            text.push_str("g () {\n");
        }
        text.push_str(&"}\n".repeat(depth));
        text
    };
    parse_liberty(&nested(pincap::liberty::parser::MAX_DEPTH)).unwrap();
    let error = parse_error(&nested(pincap::liberty::parser::MAX_DEPTH + 1));
    assert_eq!(
        error.line,
        pincap::liberty::parser::MAX_DEPTH + 1,
        "{error}"
    );
}
