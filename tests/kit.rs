use std::path::{Path, PathBuf};

use pincap::kit::{has_section, lef_area, spice_value, CellNetlist, Corner, Kit, KIT_NAME};

fn pdk_root() -> PathBuf {
    PathBuf::from(std::env::var_os("PDK_ROOT").expect("PDK_ROOT must name the folder that holds ihp-sg13g2"))
}

#[test]
fn a_kit_named_nokit_fails_clearly() {
    let error = Kit::open(&pdk_root(), "nokit").unwrap_err().to_string();
    assert!(error.contains("nokit") && error.contains(KIT_NAME), "{error}");
}

#[test]
fn a_missing_pdk_root_folder_fails() {
    let error = Kit::open(Path::new("/nonexistent/pdk_root"), KIT_NAME).unwrap_err().to_string();
    assert!(error.contains("/nonexistent/pdk_root"), "{error}");

    let empty = tempfile::tempdir().unwrap();
    let error = Kit::open(empty.path(), KIT_NAME).unwrap_err().to_string();
    assert!(error.contains("kit folder") && error.contains(KIT_NAME), "{error}");
}

#[test]
fn a_relative_pdk_root_fails_at_once() {
    let error = Kit::open(Path::new("opt/pdk"), KIT_NAME).unwrap_err().to_string();
    assert!(error.contains("opt/pdk") && error.contains("absolute"), "{error}");
}

#[test]
fn the_corner_section_is_found_without_regard_to_case() {
    let text = std::fs::read_to_string("tests/cases/kit/corner_upper.lib").unwrap();
    assert!(has_section(&text, "mos_tt"));
    assert!(has_section(&text, "MOS_SS"));
    assert!(!has_section(&text, "mos_ff"));
    let corner = Corner::from_name("typ_1p20V_25C", &text).unwrap();
    assert_eq!((corner.section.as_str(), corner.vdd, corner.temp), ("mos_tt", 1.2, 25.0));
    assert!(Corner::from_name("fast_1p32V_m40C", &text).unwrap_err().to_string().contains("mos_ff"));
}

#[test]
fn corners_read_from_the_kit() {
    let kit = Kit::open(&pdk_root(), KIT_NAME).unwrap();
    let typical = kit.corner("typ_1p20V_25C").unwrap();
    assert_eq!(typical.section, "mos_tt");
    let cold = kit.corner("fast_1p32V_m40C").unwrap();
    assert_eq!((cold.section.as_str(), cold.vdd, cold.temp), ("mos_ff", 1.32, -40.0));
    let hot = kit.corner("slow_1p08V_125C").unwrap();
    assert_eq!((hot.vdd, hot.temp), (1.08, 125.0));
    assert!(kit.corner("typ_1p20V").is_err());
    assert!(kit.corner("odd_1p20V_25C").is_err());
}

#[test]
fn cells_come_from_the_kit_netlist_and_lef() {
    let kit = Kit::open(&pdk_root(), KIT_NAME).unwrap();
    let nor3 = kit.cell("sg13g2_nor3_2").unwrap();
    assert_eq!(nor3.ports, ["Y", "A", "B", "C", "VDD", "VSS"]);
    assert_eq!(nor3.transistors.len(), 6);
    assert_eq!(nor3.supplies(), (vec!["VDD".to_string()], vec!["VSS".to_string()]));
    let xn0 = nor3.transistors.iter().find(|device| device.name == "XN0").unwrap();
    assert_eq!((xn0.drain.as_str(), xn0.gate.as_str(), xn0.source.as_str()), ("Y", "A", "VSS"));
    assert!(nor3.text.contains("XN0 Y A VSS VSS sg13_lv_nmos w=1.48u l=130.00n"));
    assert!((xn0.width.unwrap() - 1.48e-6).abs() < 1e-15);
    let buffer = kit.cell("sg13g2_buf_8").unwrap();
    let xn1 = buffer.transistors.iter().find(|device| device.name == "XN1").unwrap();
    assert!((xn1.width.unwrap() - 5.92e-6).abs() < 1e-15);
    assert!((kit.area("sg13g2_nor3_2").unwrap() - 16.3296).abs() < 1e-9);
    for error in [kit.cell("sg13g2_nothere_1").unwrap_err(), kit.area("sg13g2_nothere_1").unwrap_err()] {
        assert!(error.to_string().contains("\"sg13g2_nothere_1\""), "{error}");
    }
}

#[test]
fn garbled_netlist_and_lef_fail() {
    assert!(CellNetlist::read(".subckt x Y A VDD VSS\nXN0 Y A\n.ends\n", "x").is_err());
    assert!(CellNetlist::read(".subckt x Y A VDD VSS\nXN0 Y A VSS VSS sg13_lv_nmos\n", "x").is_err());
    assert!(CellNetlist::read(".subckt x Y A VDD VSS\nXN0 Y A VSS VSS sg13_lv_nmos w=7.4q\n.ends\n", "x").is_err());
    assert_eq!(CellNetlist::read(".subckt x Y A VDD VSS\nXN0 Y A VSS VSS sg13_lv_nmos l=130n\n.ends\n", "x").unwrap().transistors[0].width, None);
    assert!((spice_value("740.00n").unwrap() - 740e-9).abs() < 1e-18);
    assert!((spice_value("2MEG").unwrap() - 2e6).abs() < 1e-6);
    assert_eq!(spice_value("1.1x"), None);
    assert!(lef_area("MACRO x\n  SIZE 1.0 BY\nEND x\n", "x").is_err());
    assert!(lef_area("MACRO x\n  SIZE a BY 2.0 ;\nEND x\n", "x").is_err());
    assert_eq!(lef_area("MACRO y\n SIZE 1 BY 1 ;\nMACRO x\n SIZE 2 BY 3 ;\n", "x").unwrap(), 6.0);
}
