use std::collections::BTreeMap;
use std::fs;
use std::process::Command;

use pincap::characterise::CI_SAMPLE;
use pincap::findings::times_both_edges;
use pincap::liberty::parse_liberty;

const SAMPLE: &str = "liberty/zante_pincap_typ_1p20V_25C.lib";

/// The loads OpenSTA puts on a net driving one pin, from sta/pin_load.tcl.
fn loads(library: &str, cell: &str, pin: &str) -> BTreeMap<String, f64> {
    let output = Command::new("sta")
        .args(["-no_init", "-no_splash", "-exit", "sta/pin_load.tcl"])
        .env("LIB", library)
        .env("CELL", cell)
        .env("PIN", pin)
        .output()
        .expect("sta must be on PATH");
    let text = String::from_utf8_lossy(&output.stdout).to_string() + &String::from_utf8_lossy(&output.stderr);
    assert!(output.status.success(), "pin_load.tcl failed on {cell} {pin}:\n{text}");
    let mut values = BTreeMap::new();
    for line in text.lines() {
        if let Some((name, value)) = line.split_once(" = ") {
            let value: f64 = value.trim().parse().unwrap_or_else(|_| panic!("unparsed line {line:?}"));
            values.insert(name.trim().to_string(), value);
        }
    }
    for key in ["load rise min", "load rise max", "load fall min", "load fall max"] {
        assert!(values.contains_key(key), "pin_load.tcl printed no {key:?}:\n{text}");
    }
    values
}

#[test]
fn the_probe_script_passes_its_own_cases() {
    let output = Command::new("bash").arg("sta/test_pin_load.sh").output().expect("bash must run");
    let text = String::from_utf8_lossy(&output.stdout);
    assert!(output.status.success(), "{text}");
}

// The written library carries no capacitance ranges, so OpenSTA must load each net with the
// written rise_capacitance and fall_capacitance in both min and max analysis. The probe times a
// path through the pin, so a pin whose arcs of either output edge are left out of the library
// gives no load; its arcs must then stand in signoff/pending, and it is listed as a miss.
#[test]
fn opensta_loads_nets_with_the_written_rise_and_fall_values() {
    let text = fs::read_to_string(SAMPLE).unwrap();
    let library = parse_liberty(&text).unwrap();
    let pending = fs::read_to_string("signoff/pending").unwrap();
    let mut pins = 0;
    let mut untimed = Vec::new();
    let mut cells = Vec::new();
    for cell in library.groups_of("cell") {
        let cell_name = cell.name().unwrap();
        for pin in cell.groups_of("pin") {
            if pin.simple("direction").map(|value| value.as_str()) != Some("input") {
                continue;
            }
            assert!(pin.complex("rise_capacitance_range").is_none() && pin.complex("fall_capacitance_range").is_none());
            let pin_name = pin.name().unwrap();
            if !times_both_edges(cell, pin_name) {
                let rows = format!("tables:{cell_name}/{pin_name}/");
                assert!(pending.lines().any(|line| line.starts_with(&rows)), "{cell_name} {pin_name} has no arc of one edge, and no row {rows}... stands in signoff/pending");
                untimed.push(format!("{cell_name}/{pin_name}"));
                pins += 1;
                continue;
            }
            let rise = pin.simple("rise_capacitance").and_then(|value| value.as_f64()).unwrap();
            let fall = pin.simple("fall_capacitance").and_then(|value| value.as_f64()).unwrap();
            let read = loads(SAMPLE, cell_name, pin_name);
            for analysis in ["min", "max"] {
                let (got_rise, got_fall) = (read[&format!("load rise {analysis}")], read[&format!("load fall {analysis}")]);
                assert!((got_rise - rise).abs() < 1e-6, "{cell_name} {pin_name} rise {analysis}: {got_rise} against {rise}");
                assert!((got_fall - fall).abs() < 1e-6, "{cell_name} {pin_name} fall {analysis}: {got_fall} against {fall}");
            }
            pins += 1;
        }
        cells.push(cell_name.to_string());
    }
    // every cell CI characterises, and each of its input pins
    let sample: Vec<String> = CI_SAMPLE.iter().map(|cell| cell.to_string()).collect();
    assert_eq!(cells, sample);
    assert_eq!(pins, 15);
    if !untimed.is_empty() {
        println!("listed miss: no OpenSTA load for {} of 15 pins, whose arcs are left out: {}", untimed.len(), untimed.join(", "));
    }
}

// With ranges present OpenSTA takes a range end per edge and ignores the edge values, which is
// why the writer leaves the ranges in capacitance.csv.
#[test]
fn ranges_would_replace_the_edge_values() {
    let read = loads("tests/cases/sta/probe_inv_range.lib", "probe_inv", "A");
    assert_eq!((read["load rise min"], read["load rise max"]), (0.003, 0.007));
    assert_eq!((read["load fall min"], read["load fall max"]), (0.002, 0.006));
}
