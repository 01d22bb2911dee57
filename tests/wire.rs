use std::fs;
use std::path::PathBuf;

use pincap::kit::{Kit, KIT_NAME};
use pincap::wire::{self, read_layers, report, segment, Layer};

fn kit() -> Kit {
    let root = PathBuf::from(std::env::var_os("PDK_ROOT").expect("PDK_ROOT must name the folder that holds ihp-sg13g2"));
    Kit::open(&root, KIT_NAME).unwrap()
}

fn layers() -> Vec<Layer> {
    let kit = kit();
    read_layers(&kit.extraction_rules(), &kit.tech_lef()).unwrap()
}

// The parasitic capacitance notes, sections "Fringe capacitance of a thin wire" and "What a
// long wire costs": 1000 um of 0.14 um wire at 0.0258 fF/um^2 and 0.107 fF/um, and 0.125 ohm a
// square, with the notes' own numbers as inputs.
#[test]
fn the_worked_example_of_the_wire_notes() {
    let wire = segment(0.0258e-15, 0.107e-15, Some(0.125), 0.14, 1000.0).unwrap();
    let (plate, fringe, total) = (wire.plate * 1e15, wire.fringe * 1e15, wire.capacitance() * 1e15);
    println!("plate {plate:.3} fF, fringe {fringe:.3} fF, total {total:.3} fF, {:.1} ohm", wire.resistance.unwrap());
    assert!((total - 217.6).abs() < 0.05, "the worked example gives {total:.2} fF, not 217.6 fF");
    assert!((plate - 3.61).abs() < 0.005, "the plate part is {plate:.3} fF, not 3.61 fF");
    assert!((fringe - 214.0).abs() < 0.05, "the fringe part is {fringe:.2} fF, not 214.0 fF");
    assert!((wire.resistance.unwrap() - 893.0).abs() < 0.5, "the resistance is {:.1} ohm, not 893 ohm", wire.resistance.unwrap());
}

#[test]
fn metal2_is_read_from_the_nominal_block() {
    let layers = layers();
    let metal2 = wire::layer(&layers, "Metal2").unwrap();
    assert!((metal2.area * 1e18 - 18.180).abs() < 1e-9, "{metal2:?}");
    assert!((metal2.fringe * 1e18 - 34.798).abs() < 1e-9, "{metal2:?}");
    assert_eq!(metal2.min_width, 0.20);
    assert!((metal2.sheet.unwrap() - 0.088).abs() < 1e-12);
    assert_eq!(layers.len(), 7);
    for layer in &layers {
        println!("{:<10} {:>8.3} aF/um^2 {:>8.3} aF/um {:?} ohm/sq, at least {} um", layer.name, layer.area * 1e18, layer.fringe * 1e18, layer.sheet, layer.min_width);
    }
}

// hand calculation: 0.2 um by 50 um of Metal2 is 10 um^2 at 18.180 aF/um^2 (0.1818 fF) and
// 100 um of edge at 34.798 aF/um (3.4798 fF), 3.6616 fF in all; 250 squares at 0.088 ohm is 22 ohm
#[test]
fn one_metal2_segment_against_its_hand_calculation() {
    let layers = layers();
    let segment = wire::layer(&layers, "Metal2").unwrap().segment(0.2, 50.0).unwrap();
    assert!((segment.plate * 1e15 - 0.1818).abs() < 1e-6, "{segment:?}");
    assert!((segment.fringe * 1e15 - 3.4798).abs() < 1e-6, "{segment:?}");
    assert!((segment.capacitance() * 1e15 - 3.6616).abs() < 1e-6, "{segment:?}");
    assert!((segment.resistance.unwrap() - 22.0).abs() < 1e-9, "{segment:?}");
}

#[test]
fn unknown_layers_narrow_wires_and_missing_files_fail() {
    let layers = layers();
    let error = wire::layer(&layers, "Metal9").unwrap_err().to_string();
    assert!(error.contains("Metal9"), "{error}");
    let error = wire::layer(&layers, "Metal2").unwrap().segment(0.1, 50.0).unwrap_err().to_string();
    assert!(error.contains("0.2"), "{error}");

    let kit = kit();
    let folder = tempfile::tempdir().unwrap();
    let missing = folder.path().join("none.tech");
    let error = format!("{:#}", read_layers(&missing, &kit.tech_lef()).unwrap_err());
    assert!(error.contains("none.tech"), "{error}");

    // a rule file without TopMetal2 names the layer
    let text = fs::read_to_string(kit.extraction_rules()).unwrap();
    let cut: String = text.lines().filter(|line| !line.contains("allm7 metal7")).map(|line| format!("{line}\n")).collect();
    let short = folder.path().join("short.tech");
    fs::write(&short, cut).unwrap();
    let error = format!("{:#}", read_layers(&short, &kit.tech_lef()).unwrap_err());
    assert!(error.contains("TopMetal2") && error.contains("short.tech"), "{error}");
}

// the lines of the hand calculation above, as pincap wire printed them before the report moved
#[test]
fn the_report_of_one_metal2_segment() {
    let layers = layers();
    let text = report(wire::layer(&layers, "Metal2").unwrap(), 0.2, 50.0).unwrap();
    let expected = "Metal2, 0.2 um by 50 um\n\
        plate  0.1818 fF (18.180 aF/um^2)\n\
        fringe 3.4798 fF (2 edges, 34.798 aF/um)\n\
        total  3.6616 fF\n\
        resistance 22.00 ohm (250 squares at 0.088 ohm)\n";
    assert_eq!(text, expected);
}

#[test]
fn sizes_that_are_not_finite_are_refused_by_name() {
    let layers = layers();
    let metal2 = wire::layer(&layers, "Metal2").unwrap();
    for (width, length, named) in [(0.2, f64::INFINITY, "by inf um"), (0.2, f64::NEG_INFINITY, "by -inf um"), (0.2, f64::NAN, "by NaN um"), (f64::INFINITY, 50.0, "inf um by 50 um")] {
        let error = report(metal2, width, length).unwrap_err().to_string();
        assert!(error.contains("finite") && error.contains(named), "{error}");
    }
}

fn longest_digit_run(text: &str) -> usize {
    text.split(|character: char| !character.is_ascii_digit()).map(str::len).max().unwrap_or(0)
}

#[test]
fn long_wires_print_short_numbers_on_every_layer() {
    let layers = layers();
    for layer in &layers {
        for length in [50.0, 1e300] {
            let text = report(layer, 2.0, length).unwrap();
            println!("{text}");
            assert!(longest_digit_run(&text) <= 12, "{text}");
        }
    }
    let text = report(wire::layer(&layers, "TopMetal1").unwrap(), 2.0, 50.0).unwrap();
    assert!(text.contains("(25 squares at 0.018 ohm)"), "{text}");
    let text = report(wire::layer(&layers, "Metal2").unwrap(), 0.2, 1e300).unwrap();
    assert!(text.starts_with("Metal2, 0.2 um by 1.000e300 um\n") && text.contains("total  73.232e297 fF\n"), "{text}");
}

// 1e6 um of 0.2 um Metal2: 0.2e6 um^2 at 18.180 aF/um^2 is 3636 fF, 2e6 um of edge at
// 34.798 aF/um is 69596 fF, and 5e6 squares at 0.088 ohm is 440000 ohm
#[test]
fn a_metal2_wire_a_metre_long_against_its_hand_calculation() {
    let layers = layers();
    let text = report(wire::layer(&layers, "Metal2").unwrap(), 0.2, 1e6).unwrap();
    let expected = "Metal2, 0.2 um by 1.000e6 um\n\
        plate  3636.0000 fF (18.180 aF/um^2)\n\
        fringe 69596.0000 fF (2 edges, 34.798 aF/um)\n\
        total  73232.0000 fF\n\
        resistance 440000.00 ohm (5.000e6 squares at 0.088 ohm)\n";
    assert_eq!(text, expected);
}

#[test]
fn a_wire_too_long_for_a_double_is_refused_as_an_overflow() {
    let layers = layers();
    let error = report(wire::layer(&layers, "Metal2").unwrap(), 0.2, 1e308).unwrap_err().to_string();
    assert!(error.contains("overflows") && error.contains("0.2 um by 100.000e306 um"), "{error}");
}
