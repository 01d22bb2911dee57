use std::fs;
use std::path::{Path, PathBuf};

use pincap::findings::{findings, sta_loads, Findings, Inputs};
use pincap::liberty::{parse_liberty, Library};
use pincap::comparison::Comparison;
use pincap::measure::capacitance::states::rows_from_csv;

const CASES: &str = "tests/cases/findings";

fn shipped_path() -> PathBuf {
    let root = PathBuf::from(std::env::var_os("PDK_ROOT").expect("PDK_ROOT must name the folder that holds ihp-sg13g2"));
    root.join("ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib")
}

fn read(name: &str) -> String {
    fs::read_to_string(Path::new(CASES).join(name)).unwrap()
}

fn library(text: &str) -> Library {
    parse_liberty(text).unwrap()
}

/// Findings of the sg13g2_inv_1 case with another written library.
fn run_with(written_path: &Path, states: &str, capacitance: &str) -> anyhow::Result<Findings> {
    run_on(written_path, states, capacitance, None, None)
}

/// Findings of the sg13g2_inv_1 case with any input replaced.
fn run(states: &str, capacitance: &str, shipped: Option<&str>, verify: Option<&[Comparison]>) -> anyhow::Result<Findings> {
    run_on(&Path::new(CASES).join("one_inv.lib"), states, capacitance, shipped, verify)
}

fn run_on(written_path: &Path, states: &str, capacitance: &str, shipped: Option<&str>, verify: Option<&[Comparison]>) -> anyhow::Result<Findings> {
    let written_path = written_path.to_path_buf();
    let written = library(&fs::read_to_string(&written_path).unwrap());
    let shipped_text = match shipped {
        Some(text) => text.to_string(),
        None => fs::read_to_string(shipped_path()).unwrap(),
    };
    let shipped = library(&shipped_text);
    let rows = rows_from_csv(states)?;
    let work = tempfile::tempdir().unwrap();
    let inputs = Inputs {
        corner: "typ_1p20V_25C",
        written: &written,
        written_path: &written_path,
        shipped: &shipped,
        shipped_path: &shipped_path(),
        states: &rows,
        capacitance_csv: capacitance,
        cv_csv: &read("cv.csv"),
        outputs: &[],
        plots: &Path::new(CASES).join("cv"),
        verify,
        script: Path::new("sta/pin_load.tcl"),
        work: work.path(),
        made_by: "made by tests/findings.rs",
    };
    findings(&inputs)
}

#[test]
fn the_inverter_finding_from_its_measurements() {
    let found = run(&read("states.csv"), &read("capacitance.csv"), None, None).unwrap();
    let line = found.report.lines().find(|line| line.starts_with("sg13g2_inv_1")).unwrap();
    // shipped 2.919 and 2.816 fF against the written C_ramp of 3.119 and 2.943 fF and C_ramp over
    // the whole ramp of 3.421 and 3.194 fF (the case's whole-ramp values are its written ones
    // times 1.0970 and 1.0852, the ratios of sg13g2_inv_1 A in the CI sample at commit b82d4f7)
    assert!(line.contains("2.919/2.816") && line.contains("3.119/2.943") && line.contains("3.421/3.194"), "{line}");
    assert!(line.contains("-6.4/-4.3") && line.contains("-14.7/-11.8") && line.contains("whole ramp"), "{line}");
    // over the whole ramp rise and fall differ by 0.227 fF, past the bound of their mean (0.165
    // fF), and the shipped pair by 0.103 fF, less than half as much
    assert!(line.contains("rise/fall asymmetry") && line.contains("use the measured rise and fall, one value per edge"), "{line}");
    assert!((found.shipped_errors[0] + 14.68).abs() < 0.01 && (found.written_errors[0] + 6.40).abs() < 0.01, "{:?} {:?}", found.shipped_errors, found.written_errors);
    assert!(found.report.contains("median shipped error: 13.3 percent against C_ramp over the whole ramp (compared), 5.4 percent against the written C_ramp to the threshold"), "{}", found.report);
    assert!(found.report.contains("difference of definition: no pin"), "{}", found.report);
    assert!(found.report.contains("direct runs: none read"));
    assert!(found.report.contains("MISS sg13g2_inv_1/A: C-V plot sg13g2_inv_1_A_x.svg is missing"), "{}", found.report);
    assert_eq!(found.shipped_errors.len(), 2);
    assert!(found.left_out.is_empty() && found.model_errors.is_empty());
}

/// The case's states.csv with the whole-ramp values of both rows replaced, in fF.
fn with_whole(rise: f64, fall: f64) -> String {
    read("states.csv")
        .replace("3.421161", &format!("{rise:.6}"))
        .replace("3.193918", &format!("{fall:.6}"))
}

// the whole-ramp value below the written one instead of above it: the error column, the chosen
// error and the action still follow the whole ramp, not the larger or the smaller value
#[test]
fn the_line_follows_the_whole_ramp_below_the_written_value_too() {
    let found = run(&with_whole(2.700, 2.600), &read("capacitance.csv"), None, None).unwrap();
    let line = found.report.lines().find(|line| line.starts_with("sg13g2_inv_1")).unwrap();
    // (2.919 - 2.700) / 2.700 and (2.816 - 2.600) / 2.600
    assert!(line.contains("2.700/2.600") && line.contains("+8.1/+8.3") && line.contains("-6.4/-4.3"), "{line}");
    assert!(line.contains("prefer the measured value"), "{line}");
    assert!(found.shipped_errors[0] > 0.0 && found.written_errors[0] < 0.0);
}

// the shipped value within the bound of the whole ramp and not of the written value: the line
// names the definition, not a fault, and the summary lists the pin
#[test]
fn a_difference_of_definition_is_named_so() {
    let found = run(&with_whole(2.950, 2.800), &read("capacitance.csv"), None, None).unwrap();
    let line = found.report.lines().find(|line| line.starts_with("sg13g2_inv_1")).unwrap();
    assert!(line.contains("difference of definition") && line.contains("keep the shipped value; the written one runs to the threshold"), "{line}");
    assert!(!line.contains("none known"), "{line}");
    assert!(found.report.contains("difference of definition: sg13g2_inv_1/A"), "{}", found.report);
}

#[test]
fn a_missing_or_garbled_whole_ramp_value_fails() {
    let short = read("states.csv").replace(",3.421161,", ",");
    let message = format!("{:#}", run(&short, &read("capacitance.csv"), None, None).err().unwrap());
    assert!(message.contains("10 fields"), "{message}");
    let garbled = read("states.csv").replace(",3.421161,", ",3.42x,");
    let message = format!("{:#}", run(&garbled, &read("capacitance.csv"), None, None).err().unwrap());
    assert!(message.contains("is not a number"), "{message}");
}

#[test]
fn a_pin_whose_tables_were_left_out_has_no_opensta_load_of_ours() {
    let text = read("one_inv.lib");
    let start = text.find("        cell_rise (").unwrap();
    let end = start + text[start..].find("        rise_transition (").unwrap();
    let untimed = format!("{}{}", &text[..start], &text[end..]);
    let folder = tempfile::tempdir().unwrap();
    let path = folder.path().join("one_inv.lib");
    fs::write(&path, &untimed).unwrap();
    let found = run_with(&path, &read("states.csv"), &read("capacitance.csv")).unwrap();
    let line = found.report.lines().find(|line| line.starts_with("sg13g2_inv_1")).unwrap();
    assert!(line.contains("no arc"), "{line}");
    assert!(found.report.contains("sg13g2_inv_1/A: no OpenSTA load with the written library"), "{}", found.report);
}

#[test]
fn a_pin_that_missed_its_direct_runs_is_left_out_by_name() {
    let missed = [Comparison { quantity: "c_ramp_state".to_string(), item: "sg13g2_inv_1/A/rise/no side inputs".to_string(), model: 3.3e-15, direct: 3.1e-15 }];
    let found = run(&read("states.csv"), &read("capacitance.csv"), None, Some(&missed)).unwrap();
    assert_eq!(found.left_out.len(), 1);
    assert!(found.left_out[0].starts_with("findings:sg13g2_inv_1/A ") && found.left_out[0].contains("+6.45 percent"), "{:?}", found.left_out);
    assert!(!found.report.lines().any(|line| line.starts_with("sg13g2_inv_1")));
    assert_eq!(found.model_errors.len(), 1);
}

#[test]
fn a_missing_measurement_fails() {
    let states: String = read("states.csv").lines().filter(|line| !line.contains(",rise,")).map(|line| format!("{line}\n")).collect();
    let message = format!("{:#}", run(&states, &read("capacitance.csv"), None, None).err().unwrap());
    assert!(message.contains("states.csv has no rise row for \"sg13g2_inv_1\" A"), "{message}");
}

#[test]
fn a_pin_absent_from_the_shipped_liberty_fails() {
    let shipped = read("one_inv.lib").replace("pin (A)", "pin (B)");
    assert_ne!(shipped, read("one_inv.lib"));
    let message = format!("{:#}", run(&read("states.csv"), &read("capacitance.csv"), Some(&shipped), None).err().unwrap());
    assert!(message.contains("the shipped Liberty has no pin A on cell \"sg13g2_inv_1\""), "{message}");
}

#[test]
fn a_garbled_csv_row_fails() {
    let text = read("capacitance.csv");
    let last = text.lines().last().unwrap().to_string();
    let garbled = text.replace(&last, &last.replace(',', ";"));
    let message = format!("{:#}", run(&read("states.csv"), &garbled, None, None).err().unwrap());
    assert!(message.contains("capacitance.csv line"), "{message}");
    let number = text.replace(&last, &format!("{}x", &last[..last.len() - 1]));
    let message = format!("{:#}", run(&read("states.csv"), &number, None, None).err().unwrap());
    assert!(message.contains("is not a number"), "{message}");
}

// the values OpenSTA must report from the Liberty attributes alone: the written library's rise
// and fall values (3.8369 and 4.3944 fF on sg13g2_nor3_2 C, copied from the committed file), and
// the shipped inverter's range ends, read by the test; OpenSTA prints six decimals of a pF
#[test]
fn the_sta_column_against_the_liberty_values() {
    let work = tempfile::tempdir().unwrap();
    let script = Path::new("sta/pin_load.tcl");
    let written = sta_loads(script, Path::new("liberty/zante_pincap_typ_1p20V_25C.lib"), "sg13g2_nor3_2", "C", work.path()).unwrap();
    for (load, expected) in written.0.iter().zip([0.00383693, 0.00383693, 0.00439435, 0.00439435]) {
        assert!((load - expected).abs() < 1e-6, "{:?}", written.0);
    }

    let shipped_text = fs::read_to_string(shipped_path()).unwrap();
    let shipped = library(&shipped_text);
    let pin = shipped.group("cell", "sg13g2_inv_1").and_then(|cell| cell.group("pin", "A")).unwrap();
    let range = |name: &str| -> (f64, f64) {
        let values = pin.complex(name).unwrap();
        (values[0].as_f64().unwrap(), values[1].as_f64().unwrap())
    };
    let (rise, fall) = (range("rise_capacitance_range"), range("fall_capacitance_range"));
    let loads = sta_loads(script, &shipped_path(), "sg13g2_inv_1", "A", work.path()).unwrap();
    for (load, expected) in loads.0.iter().zip([rise.0, rise.1, fall.0, fall.1]) {
        assert!((load - expected).abs() < 1e-6, "{:?} against {rise:?} and {fall:?}", loads.0);
    }
}
