use std::collections::BTreeMap;
use std::fmt::Write;

use anyhow::{anyhow, bail, Context, Result};

use super::ast::{AttrValue, Group};
use crate::logic::Sense;
use crate::measure::table::Table2;

/// Header attributes taken from the shipped Liberty of the same corner, in this order.
pub const HEADER_SIMPLE: &[&str] = &[
    "delay_model",
    "time_unit",
    "voltage_unit",
    "current_unit",
    "pulling_resistance_unit",
    "leakage_power_unit",
    "input_threshold_pct_fall",
    "input_threshold_pct_rise",
    "output_threshold_pct_fall",
    "output_threshold_pct_rise",
    "slew_derate_from_library",
    "slew_lower_threshold_pct_fall",
    "slew_lower_threshold_pct_rise",
    "slew_upper_threshold_pct_fall",
    "slew_upper_threshold_pct_rise",
    "nom_process",
    "nom_temperature",
    "nom_voltage",
    "default_max_transition",
];
pub const HEADER_COMPLEX: &[&str] = &["capacitive_load_unit"];

#[derive(Debug, Clone)]
pub struct LibraryModel {
    pub name: String,
    pub vdd: f64,
    pub cells: Vec<CellModel>,
}

#[derive(Debug, Clone)]
pub struct CellModel {
    pub name: String,
    pub area: f64,
    pub power: String,
    pub ground: String,
    pub inputs: Vec<InputPin>,
    pub output: OutputPin,
}

/// Capacitances in farads.
#[derive(Debug, Clone)]
pub struct InputPin {
    pub name: String,
    pub rise_capacitance: f64,
    pub fall_capacitance: f64,
    pub max_transition: f64,
}

#[derive(Debug, Clone)]
pub struct OutputPin {
    pub name: String,
    pub function: String,
    pub max_capacitance: f64,
    /// The `three_state` expression and the pin's rise and fall capacitance with the driver
    /// off, in farads, of a three-state output.
    pub three_state: Option<ThreeStatePin>,
    pub timing: Vec<TimingGroup>,
}

#[derive(Debug, Clone)]
pub struct ThreeStatePin {
    pub expression: String,
    pub rise_capacitance: f64,
    pub fall_capacitance: f64,
}

/// Tables in seconds over input slew (s) and load (F).
#[derive(Debug, Clone)]
pub struct TimingGroup {
    pub related_pin: String,
    pub timing_sense: Sense,
    pub timing_type: String,
    pub when: Option<String>,
    pub cell_rise: Option<Table2>,
    pub rise_transition: Option<Table2>,
    pub cell_fall: Option<Table2>,
    pub fall_transition: Option<Table2>,
}

/// Units of the written library, from the shipped header.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Units {
    pub time: f64,
    pub capacitance: f64,
}

impl Units {
    pub fn from_header(library: &Group) -> Result<Units> {
        let time_text = library
            .simple("time_unit")
            .map(|value| value.as_str().to_string())
            .ok_or_else(|| anyhow!("the shipped header has no time_unit"))?;
        let time = scaled_unit(&time_text, "s")?;
        let load = library
            .complex("capacitive_load_unit")
            .ok_or_else(|| anyhow!("the shipped header has no capacitive_load_unit"))?;
        let [amount, unit] = load else { bail!("capacitive_load_unit does not have two values") };
        let amount = amount.as_f64().ok_or_else(|| anyhow!("capacitive_load_unit amount is not a number"))?;
        let unit = unit.as_str().to_ascii_lowercase();
        let scale = unit.strip_suffix('f').ok_or_else(|| anyhow!("capacitive_load_unit {unit:?} is not in farads"))?;
        let capacitance = amount * prefix(scale)?;
        Ok(Units { time, capacitance })
    }
}

/// "1ns" in seconds, "10ps" and so on.
fn scaled_unit(text: &str, base: &str) -> Result<f64> {
    let text = text.trim();
    let split = text.find(|c: char| !(c.is_ascii_digit() || c == '.')).unwrap_or(text.len());
    let amount: f64 = text[..split].parse().map_err(|_| anyhow!("unit {text:?} has no amount"))?;
    let rest = text[split..].trim();
    let Some(scale) = rest.strip_suffix(base) else { bail!("unit {text:?} is not in {base}") };
    Ok(amount * prefix(scale)?)
}

fn prefix(text: &str) -> Result<f64> {
    Ok(match text {
        "" => 1.0,
        "m" => 1e-3,
        "u" => 1e-6,
        "n" => 1e-9,
        "p" => 1e-12,
        "f" => 1e-15,
        other => bail!("unknown unit prefix {other:?}"),
    })
}

/// Writes the library. Values are converted to the shipped units; no table is copied.
pub fn write(model: &LibraryModel, shipped: &Group) -> Result<String> {
    let units = Units::from_header(shipped)?;
    let mut out = String::new();
    writeln!(out, "library ({}) {{", model.name)?;
    writeln!(out, "  comment : \"characterised by zante-pincap with ngspice from the kit's transistor netlists\";")?;
    let edge = crate::measure::timing::edge::input_edge()?;
    writeln!(out, "  /* The delay and transition tables were made with the input edge of decks/input_edge.toml:")?;
    writeln!(out, "     the rising part of the output edge of sg13g2_inv_1 driving four copies of itself at")?;
    writeln!(out, "     typ_1p20V_25C, {} points, scaled so that the time between the slew thresholds is the", edge.points.len())?;
    writeln!(out, "     table slew and mirrored for a falling input. The capacitances were taken with an ideal")?;
    writeln!(out, "     ramp over the ramp's own time. */")?;

    // header from the shipped library
    for name in HEADER_SIMPLE {
        let value = shipped.simple(name).ok_or_else(|| anyhow!("the shipped header has no {name}"))?;
        writeln!(out, "  {name} : {} ;", value.raw())?;
    }
    for name in HEADER_COMPLEX {
        let values = shipped.complex(name).ok_or_else(|| anyhow!("the shipped header has no {name}"))?;
        let joined: Vec<String> = values.iter().map(|value| value.raw().to_string()).collect();
        writeln!(out, "  {name} ({}) ;", joined.join(", "))?;
    }
    let conditions = shipped
        .groups_of("operating_conditions")
        .next()
        .ok_or_else(|| anyhow!("the shipped header has no operating_conditions"))?;
    let conditions_name = conditions.name().ok_or_else(|| anyhow!("operating_conditions has no name"))?;
    writeln!(out, "  operating_conditions ({conditions_name}) {{")?;
    for attribute in &conditions.attributes {
        if let AttrValue::Simple(value) = &attribute.value {
            writeln!(out, "    {} : {} ;", attribute.name, value.raw())?;
        }
    }
    writeln!(out, "  }}")?;
    writeln!(out, "  default_operating_conditions : {conditions_name} ;")?;

    // supplies
    writeln!(out, "  voltage_map (VDD, {}) ;", number(model.vdd))?;
    writeln!(out, "  voltage_map (VSS, 0) ;")?;

    // templates, one per distinct pair of axes
    let mut templates: BTreeMap<String, String> = BTreeMap::new();
    let mut template_of = |table: &Table2| -> String {
        let index_1 = list(&table.index_1, units.time);
        let index_2 = list(&table.index_2, units.capacitance);
        let key = format!("{index_1}|{index_2}");
        let count = templates.len();
        let entry = templates
            .entry(key)
            .or_insert_with(|| format!("delay_{}x{}_{}", table.index_1.len(), table.index_2.len(), count + 1));
        entry.clone()
    };
    let mut cells_text = String::new();
    for cell in &model.cells {
        write_cell(&mut cells_text, cell, units, &mut template_of)?;
    }
    let mut ordered: Vec<(String, String)> = templates.into_iter().map(|(key, name)| (name, key)).collect();
    ordered.sort();
    for (name, key) in ordered {
        let (index_1, index_2) = key.split_once('|').unwrap_or_default();
        writeln!(out, "  lu_table_template ({name}) {{")?;
        writeln!(out, "    variable_1 : input_net_transition ;")?;
        writeln!(out, "    variable_2 : total_output_net_capacitance ;")?;
        writeln!(out, "    index_1 (\"{index_1}\") ;")?;
        writeln!(out, "    index_2 (\"{index_2}\") ;")?;
        writeln!(out, "  }}")?;
    }
    out.push_str(&cells_text);
    writeln!(out, "}}")?;
    Ok(out)
}

fn write_cell(out: &mut String, cell: &CellModel, units: Units, template_of: &mut dyn FnMut(&Table2) -> String) -> Result<()> {
    writeln!(out, "  cell ({}) {{", cell.name)?;
    writeln!(out, "    area : {} ;", number(cell.area))?;
    for (name, kind) in [(&cell.power, "primary_power"), (&cell.ground, "primary_ground")] {
        writeln!(out, "    pg_pin ({name}) {{")?;
        writeln!(out, "      voltage_name : {name} ;")?;
        writeln!(out, "      pg_type : {kind} ;")?;
        writeln!(out, "    }}")?;
    }

    let output = &cell.output;
    writeln!(out, "    pin ({}) {{", output.name)?;
    writeln!(out, "      direction : output ;")?;
    writeln!(out, "      function : \"{}\" ;", output.function)?;
    writeln!(out, "      related_power_pin : {} ;", cell.power)?;
    writeln!(out, "      related_ground_pin : {} ;", cell.ground)?;
    if let Some(three_state) = &output.three_state {
        let rise = three_state.rise_capacitance / units.capacitance;
        let fall = three_state.fall_capacitance / units.capacitance;
        writeln!(out, "      three_state : \"{}\" ;", three_state.expression)?;
        writeln!(out, "      capacitance : {} ;", number(0.5 * (rise + fall)))?;
        writeln!(out, "      rise_capacitance : {} ;", number(rise))?;
        writeln!(out, "      fall_capacitance : {} ;", number(fall))?;
    }
    writeln!(out, "      max_capacitance : {} ;", number(output.max_capacitance / units.capacitance))?;
    for timing in &output.timing {
        writeln!(out, "      timing () {{")?;
        writeln!(out, "        related_pin : \"{}\" ;", timing.related_pin)?;
        writeln!(out, "        timing_sense : {} ;", timing.timing_sense.liberty())?;
        writeln!(out, "        timing_type : {} ;", timing.timing_type)?;
        if let Some(when) = &timing.when {
            writeln!(out, "        when : \"{when}\" ;")?;
        }
        for (name, table) in [
            ("cell_rise", &timing.cell_rise),
            ("rise_transition", &timing.rise_transition),
            ("cell_fall", &timing.cell_fall),
            ("fall_transition", &timing.fall_transition),
        ] {
            let Some(table) = table else { continue };
            let template = template_of(table);
            writeln!(out, "        {name} ({template}) {{")?;
            writeln!(out, "          index_1 (\"{}\") ;", list(&table.index_1, units.time))?;
            writeln!(out, "          index_2 (\"{}\") ;", list(&table.index_2, units.capacitance))?;
            let rows: Vec<String> = table.values.iter().map(|row| format!("\"{}\"", list(row, units.time))).collect();
            writeln!(out, "          values ( \\\n            {} ) ;", rows.join(", \\\n            "))?;
            writeln!(out, "        }}")?;
        }
        writeln!(out, "      }}")?;
    }
    writeln!(out, "    }}")?;

    for input in &cell.inputs {
        let rise = input.rise_capacitance / units.capacitance;
        let fall = input.fall_capacitance / units.capacitance;
        writeln!(out, "    pin ({}) {{", input.name)?;
        writeln!(out, "      direction : input ;")?;
        writeln!(out, "      related_power_pin : {} ;", cell.power)?;
        writeln!(out, "      related_ground_pin : {} ;", cell.ground)?;
        writeln!(out, "      capacitance : {} ;", number(0.5 * (rise + fall)))?;
        writeln!(out, "      rise_capacitance : {} ;", number(rise))?;
        writeln!(out, "      fall_capacitance : {} ;", number(fall))?;
        writeln!(out, "      max_transition : {} ;", number(input.max_transition / units.time))?;
        writeln!(out, "    }}")?;
    }
    writeln!(out, "  }}")?;
    Ok(())
}

/// A written library with some of its cells taken out and every other line kept as it was.
/// Only the layout this writer produces is read: a cell opens with `  cell (NAME) {` and closes
/// with the next line that is `  }`.
pub fn without_cells(text: &str, cells: &[&str]) -> Result<String> {
    let lines: Vec<&str> = text.split_inclusive('\n').collect();
    let mut drop = vec![false; lines.len()];
    for cell in cells {
        let opening = format!("  cell ({cell}) {{");
        let starts: Vec<usize> = (0..lines.len()).filter(|index| lines[*index].trim_end_matches('\n') == opening).collect();
        let [start] = starts.as_slice() else {
            bail!("the written library holds {} groups cell ({cell}), not one", starts.len());
        };
        let end = (*start..lines.len()).find(|index| lines[*index].trim_end_matches('\n') == "  }").ok_or_else(|| anyhow!("cell ({cell}) of the written library is not closed"))?;
        drop[*start..=end].iter_mut().for_each(|line| *line = true);
    }
    let kept: String = lines.iter().zip(&drop).filter(|(_, dropped)| !**dropped).map(|(line, _)| *line).collect();

    // the rest must still parse and hold every other cell
    let names = |text: &str| -> Result<Vec<String>> {
        let library = crate::liberty::parse_liberty(text).map_err(|error| anyhow!("{error}"))?;
        Ok(library.groups_of("cell").filter_map(|cell| cell.name().map(str::to_string)).collect())
    };
    let before = names(text).context("the written library does not parse")?;
    let after = names(&kept).context("the written library does not parse once cells are taken out")?;
    let expected: Vec<String> = before.into_iter().filter(|name| !cells.contains(&name.as_str())).collect();
    if after != expected {
        bail!("taking out {} left the cells {after:?}, not {expected:?}", cells.join(", "));
    }
    Ok(kept)
}

/// The written library without the `timing` groups of `cell` whose related pin is `pin`.
pub fn without_arcs(text: &str, cell: &str, pin: &str) -> Result<String> {
    let lines: Vec<&str> = text.split_inclusive('\n').collect();
    let line = |index: usize| lines[index].trim_end_matches('\n');
    let opening = format!("  cell ({cell}) {{");
    let starts: Vec<usize> = (0..lines.len()).filter(|index| line(*index) == opening).collect();
    let [start] = starts.as_slice() else {
        bail!("the written library holds {} groups cell ({cell}), not one", starts.len());
    };
    let end = (*start..lines.len()).find(|index| line(*index) == "  }").ok_or_else(|| anyhow!("cell ({cell}) of the written library is not closed"))?;
    let related = format!("        related_pin : \"{pin}\" ;");
    let mut drop = vec![false; lines.len()];
    let mut index = *start;
    while index < end {
        if line(index) == "      timing () {" {
            let close = (index..end).find(|inner| line(*inner) == "      }").ok_or_else(|| anyhow!("a timing group of cell ({cell}) is not closed"))?;
            if (index..close).any(|inner| line(inner) == related) {
                drop[index..=close].iter_mut().for_each(|dropped| *dropped = true);
            }
            index = close;
        }
        index += 1;
    }
    let kept: String = lines.iter().zip(&drop).filter(|(_, dropped)| !**dropped).map(|(line, _)| *line).collect();

    // the rest must parse, with no arc from the pin and every other arc kept
    let arcs = |text: &str| -> Result<Vec<String>> {
        let library = crate::liberty::parse_liberty(text).map_err(|error| anyhow!("{error}"))?;
        let group = library.group("cell", cell).ok_or_else(|| anyhow!("no cell ({cell})"))?;
        Ok(group
            .groups_of("pin")
            .flat_map(|output| output.groups_of("timing"))
            .map(|timing| timing.simple("related_pin").map(|value| value.as_str().to_string()).unwrap_or_default())
            .collect())
    };
    let before = arcs(text).context("the written library does not parse")?;
    let after = arcs(&kept).context("the written library does not parse once arcs are taken out")?;
    let expected: Vec<String> = before.iter().filter(|related| *related != pin).cloned().collect();
    if before.len() == expected.len() {
        bail!("cell ({cell}) of the written library has no arc from {pin}");
    }
    if after != expected {
        bail!("taking out the arcs of {cell} from {pin} left arcs from {after:?}, not {expected:?}");
    }
    Ok(kept)
}

fn list(values: &[f64], unit: f64) -> String {
    values.iter().map(|value| number(value / unit)).collect::<Vec<_>>().join(", ")
}

/// Six significant figures in plain decimal form.
pub fn number(value: f64) -> String {
    if value == 0.0 {
        return "0".to_string();
    }
    let magnitude = value.abs().log10().floor() as i32;
    let decimals = (5 - magnitude).max(0) as usize;
    let text = format!("{value:.decimals$}");
    if text.contains('.') {
        text.trim_end_matches('0').trim_end_matches('.').to_string()
    } else {
        text
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn numbers_keep_six_figures() {
        assert_eq!(number(0.00526367412), "0.00526367");
        assert_eq!(number(2.5074), "2.5074");
        assert_eq!(number(16.329600000000003), "16.3296");
        assert_eq!(number(-0.0123456789), "-0.0123457");
        assert_eq!(number(1.0), "1");
    }

    #[test]
    fn a_cell_taken_out_leaves_every_other_line_as_it_was() {
        let text = include_str!("../../liberty/zante_pincap_typ_1p20V_25C.lib");
        let kept = without_cells(text, &["sg13g2_nand2_1"]).unwrap();
        assert!(!kept.contains("cell (sg13g2_nand2_1)") && kept.contains("cell (sg13g2_inv_1)") && kept.contains("cell (sg13g2_buf_8)"));
        let start = text.find("  cell (sg13g2_nand2_1) {").unwrap();
        let end = text.find("  cell (sg13g2_nor3_2) {").unwrap();
        assert_eq!(kept, format!("{}{}", &text[..start], &text[end..]));

        // the last cell, and two at once
        let cells = crate::liberty::parse_liberty(text).unwrap().groups_of("cell").count();
        let last_name = &text[text.rfind("  cell (").unwrap() + 8..];
        let last_name = &last_name[..last_name.find(')').unwrap()];
        let last = without_cells(text, &[last_name]).unwrap();
        assert!(last.ends_with("    }\n  }\n}\n") && !last.contains(&format!("cell ({last_name})")));
        let two = without_cells(text, &[last_name, "sg13g2_inv_1"]).unwrap();
        assert_eq!(crate::liberty::parse_liberty(&two).unwrap().groups_of("cell").count(), cells - 2);
    }

    #[test]
    fn an_absent_twice_written_or_unclosed_cell_fails() {
        let text = include_str!("../../liberty/zante_pincap_typ_1p20V_25C.lib");
        let message = without_cells(text, &["sg13g2_nothere_1"]).unwrap_err().to_string();
        assert!(message.contains("0 groups cell (sg13g2_nothere_1)"), "{message}");
        let start = text.find("  cell (sg13g2_inv_1) {").unwrap();
        let end = text.find("  cell (sg13g2_nand2_1) {").unwrap();
        let twice = format!("{}{}", &text[..end], &text[start..]);
        assert!(without_cells(&twice, &["sg13g2_inv_1"]).is_err());
        let unclosed = text.replace("  }\n}\n", "");
        let last_name = &text[text.rfind("  cell (").unwrap() + 8..];
        assert!(without_cells(&unclosed, &[&last_name[..last_name.find(')').unwrap()]]).is_err());
    }

    #[test]
    fn the_arcs_of_one_pin_are_taken_out_and_no_other() {
        let text = include_str!("../../liberty/zante_pincap_typ_1p20V_25C.lib");
        let kept = without_arcs(text, "sg13g2_a22oi_1", "B1").unwrap();
        let library = crate::liberty::parse_liberty(&kept).unwrap();
        let related = |name: &str| -> Vec<String> {
            let cell = library.group("cell", name).unwrap();
            cell.groups_of("pin").flat_map(|pin| pin.groups_of("timing")).map(|timing| timing.simple("related_pin").unwrap().as_str().to_string()).collect()
        };
        let arcs = related("sg13g2_a22oi_1");
        assert!(!arcs.iter().any(|pin| pin == "B1") && ["A1", "A2", "B2"].iter().all(|pin| arcs.iter().any(|arc| arc == pin)), "{arcs:?}");
        assert_eq!(related("sg13g2_nor3_2"), ["A", "B", "C"]);
        // the input pin itself and its capacitance stay
        assert!(kept.contains("    pin (B1) {"));
        assert!(!kept.contains("related_pin : \"B1\"") && text.matches("related_pin : \"B1\"").count() == 4);
    }

    #[test]
    fn an_absent_cell_or_pin_fails() {
        let text = include_str!("../../liberty/zante_pincap_typ_1p20V_25C.lib");
        assert!(without_arcs(text, "sg13g2_nothere_1", "A").is_err());
        let message = without_arcs(text, "sg13g2_inv_1", "B").unwrap_err().to_string();
        assert!(message.contains("no arc from B"), "{message}");
        let unclosed = text.replace("  }\n}\n", "");
        assert!(without_arcs(&unclosed, "sg13g2_buf_8", "A").is_err());
    }

    #[test]
    fn units_read_from_text() {
        assert_eq!(scaled_unit("1ns", "s").unwrap(), 1e-9);
        assert_eq!(scaled_unit("10ps", "s").unwrap(), 10e-12);
        assert!(scaled_unit("1nF", "s").is_err());
        assert!(scaled_unit("ns", "s").is_err());
        assert!(prefix("k").is_err());
    }
}
