mod common;

use std::fs;
use std::path::{Path, PathBuf};
use std::process::Command;

use common::kit_root;
use pincap::characterise::{cell_specs, shipped_library};
use pincap::kit::{Corner, Kit, KIT_NAME};
use pincap::measure::CellSpec;
use pincap::liberty::ast::Group;
use pincap::liberty::parse_liberty;
use pincap::logic::State;
use pincap::pool::Pool;
use pincap::ring::{self, Analysis, Ring, Slews, StaDesign};
use pincap::wire;

const LIBRARY: &str = "liberty/zante_pincap_typ_1p20V_25C.lib";

fn root() -> &'static Path {
    Path::new(env!("CARGO_MANIFEST_DIR"))
}

/// The kit, the typical corner and sg13g2_inv_1 as the characteriser reads it.
fn inverter() -> (Kit, Corner, Vec<CellSpec>) {
    let kit = Kit::open(&kit_root(), KIT_NAME).unwrap();
    let corner = kit.corner("typ_1p20V_25C").unwrap();
    let shipped = shipped_library(&kit, &corner).unwrap();
    let cells = cell_specs(&kit, &shipped, &["sg13g2_inv_1".to_string()]).unwrap();
    (kit, corner, cells)
}

fn inverter_ring(stages: usize) -> Ring {
    Ring { cell: "sg13g2_inv_1".into(), pin: "A".into(), stages, ties: State::new(), layer: "Metal2".into(), width: 0.2, length: 50.0 }
}

/// The numbers of a table attribute such as index_1 or values, row by row.
fn rows(group: &Group, attribute: &str) -> Vec<Vec<f64>> {
    group
        .complex(attribute)
        .unwrap_or_else(|| panic!("no {attribute}"))
        .iter()
        .map(|row| row.as_str().split(',').map(|number| number.trim().parse::<f64>().unwrap()).collect())
        .collect()
}

/// Bilinear interpolation over slew (rows) and load (columns), extrapolated linearly from
/// the outer intervals.
fn lookup(table: &Group, slew: f64, load: f64) -> f64 {
    let slews = &rows(table, "index_1")[0];
    let loads = &rows(table, "index_2")[0];
    let values = rows(table, "values");
    let interval = |axis: &[f64], value: f64| (1..axis.len() - 1).find(|index| value < axis[*index]).unwrap_or(axis.len() - 1) - 1;
    let (i, j) = (interval(slews, slew), interval(loads, load));
    let s = (slew - slews[i]) / (slews[i + 1] - slews[i]);
    let l = (load - loads[j]) / (loads[j + 1] - loads[j]);
    (1.0 - s) * (1.0 - l) * values[i][j] + s * (1.0 - l) * values[i + 1][j] + (1.0 - s) * l * values[i][j + 1] + s * l * values[i + 1][j + 1]
}

/// The timing group of `cell` from `pin` with the given `when`, or the one without `when`.
fn arc<'a>(cell: &'a Group, pin: &str, when: Option<&str>) -> &'a Group {
    let found: Vec<&Group> = cell
        .groups_of("pin")
        .flat_map(|output| output.groups_of("timing"))
        .filter(|timing| timing.simple("related_pin").map(|value| value.as_str()) == Some(pin))
        .filter(|timing| timing.simple("when").map(|value| value.as_str()) == when)
        .collect();
    let [timing] = found[..] else { panic!("{} timing groups from {pin} with when {when:?}", found.len()) };
    timing
}

fn table<'a>(timing: &'a Group, name: &'a str) -> &'a Group {
    timing.groups_of(name).next().unwrap_or_else(|| panic!("no {name}"))
}

/// The path from the break through every stage of an inverting chain, computed here from the
/// written tables: each stage's load is the segment and the next input's capacitance for the
/// edge it sees. The delay comes from the arc `delay_arc`, the transition from the greatest of
/// the arcs `slew_arcs` at the stage's slew and load. Returns the summed delay and the
/// transition at the end, in ns.
fn path_through(cell: &Group, pin: &str, delay_arc: &Group, slew_arcs: &[&Group], stages: usize, segment_pf: f64, launch_rising: bool, slew: f64) -> (f64, f64) {
    let input = cell.group("pin", pin).unwrap();
    let capacitance = |rising: bool| input.simple(if rising { "rise_capacitance" } else { "fall_capacitance" }).unwrap().as_f64().unwrap();
    let (mut rising, mut slew, mut delay) = (launch_rising, slew, 0.0);
    for _ in 0..stages {
        // an inverting stage's output makes the other edge, which the next input sees
        let load = segment_pf + capacitance(!rising);
        let (delay_table, slew_table) = if rising { ("cell_fall", "fall_transition") } else { ("cell_rise", "rise_transition") };
        delay += lookup(table(delay_arc, delay_table), slew, load);
        slew = slew_arcs.iter().map(|timing| lookup(table(timing, slew_table), slew, load)).fold(f64::NEG_INFINITY, f64::max);
        rising = !rising;
    }
    (delay, slew)
}

/// The same path through sg13g2_inv_1, whose one arc gives delay and transition.
fn path_from_tables(library: &Group, stages: usize, segment_pf: f64, launch_rising: bool, slew: f64) -> (f64, f64) {
    let cell = library.group("cell", "sg13g2_inv_1").unwrap();
    let timing = arc(cell, "A", None);
    path_through(cell, "A", timing, &[timing], stages, segment_pf, launch_rising, slew)
}

// OpenSTA's period against the written tables at the settled transitions, stage by stage; a
// swapped launch edge or input capacitance moves a sum by more than the bound
#[test]
fn the_summed_stage_delay_matches_a_hand_calculation_from_the_tables() {
    let (kit, _, cells) = inverter();
    let layers = wire::read_layers(&kit.extraction_rules(), &kit.tech_lef()).unwrap();
    let ring = inverter_ring(11);
    ring.check(&cells[0]).unwrap();
    let segment = ring.segment(&layers).unwrap();
    let folder = tempfile::tempdir().unwrap();
    let design = StaDesign::write(&root().join("sta/ring.tcl"), &ring.chain(&cells[0]), segment, folder.path()).unwrap();
    let library_path = root().join(LIBRARY);
    let prediction = design.predict(&library_path, Analysis::Max, Slews { rise: 0.05, fall: 0.05 }, "hand").unwrap();
    let settled = prediction.slews();

    let library = parse_liberty(&fs::read_to_string(&library_path).unwrap()).unwrap();
    let (rise_launched, fall_slew) = path_from_tables(&library, 11, segment * 1e12, true, settled.rise);
    let (fall_launched, rise_slew) = path_from_tables(&library, 11, segment * 1e12, false, settled.fall);
    let period = rise_launched + fall_launched;
    println!(
        "OpenSTA {:.6} ns ({} rounds, {:.6} and {:.6} ns at the break), from the tables {period:.6} ns ({rise_launched:.6} + {fall_launched:.6})",
        prediction.timing.period(),
        prediction.rounds.len(),
        settled.rise,
        settled.fall
    );
    // OpenSTA prints six decimals of a nanosecond
    let close = |a: f64, b: f64| ((a - b) / b).abs() < 1e-4;
    assert!(close(prediction.timing.period(), period), "{} against {period}", prediction.timing.period());
    assert!(close(prediction.timing.arrival_fall, rise_launched) && close(prediction.timing.arrival_rise, fall_launched));
    assert!(close(prediction.timing.slew_rise, rise_slew) && close(prediction.timing.slew_fall, fall_slew));

    // the two launches differ by more than the bound, so a swapped edge shows
    assert!(!close(prediction.timing.arrival_fall, fall_launched), "{rise_launched} {fall_launched}");

    // the same sum with rise and fall capacitance swapped misses by more than the bound
    let mut swapped = fs::read_to_string(&library_path).unwrap();
    swapped = swapped.replace("rise_capacitance :", "edge_capacitance :").replace("fall_capacitance :", "rise_capacitance :").replace("edge_capacitance :", "fall_capacitance :");
    let swapped = parse_liberty(&swapped).unwrap();
    let (a, _) = path_from_tables(&swapped, 11, segment * 1e12, true, settled.rise);
    let (b, _) = path_from_tables(&swapped, 11, segment * 1e12, false, settled.fall);
    println!("with rise and fall capacitance swapped: {:.6} ns", a + b);
    assert!(!close(a + b, period));
}

// with the other pair of sg13g2_a22oi_1 tied low, each stage through A2 must take its delay
// and its transition from the arc of that state alone; the arc without when and the other when
// arcs hold longer transitions, which OpenSTA would otherwise hand to the next stage, and the
// shipped library, with no arc in that state, gives no path
#[test]
fn a_tied_stage_takes_its_delay_and_its_transition_from_the_tied_arc_alone() {
    let kit = Kit::open(&kit_root(), KIT_NAME).unwrap();
    let corner = kit.corner("typ_1p20V_25C").unwrap();
    let shipped = shipped_library(&kit, &corner).unwrap();
    let cells = cell_specs(&kit, &shipped, &["sg13g2_a22oi_1".to_string()]).unwrap();
    let layers = wire::read_layers(&kit.extraction_rules(), &kit.tech_lef()).unwrap();
    let ties = State::from([("A1".to_string(), true), ("B1".to_string(), false), ("B2".to_string(), false)]);
    let ring = Ring { cell: "sg13g2_a22oi_1".into(), pin: "A2".into(), stages: 5, ties, layer: "Metal2".into(), width: 0.2, length: 50.0 };
    ring.check(&cells[0]).unwrap();
    let segment = ring.segment(&layers).unwrap();
    let folder = tempfile::tempdir().unwrap();
    let design = StaDesign::write(&root().join("sta/ring.tcl"), &ring.chain(&cells[0]), segment, folder.path()).unwrap();
    let slews = Slews { rise: 0.08, fall: 0.07 };
    let timing = design.time(&root().join(LIBRARY), Analysis::Max, slews, "tied.log").unwrap();

    let library = parse_liberty(&fs::read_to_string(root().join(LIBRARY)).unwrap()).unwrap();
    let cell = library.group("cell", "sg13g2_a22oi_1").unwrap();
    let tied = arc(cell, "A2", Some("A1&!B1&!B2"));
    let every: Vec<&Group> = [None, Some("A1&!B1&!B2"), Some("A1&B1&!B2"), Some("A1&!B1&B2")].into_iter().map(|when| arc(cell, "A2", when)).collect();
    let (rise_launched, fall_slew) = path_through(cell, "A2", tied, &[tied], 5, segment * 1e12, true, slews.rise);
    let (fall_launched, rise_slew) = path_through(cell, "A2", tied, &[tied], 5, segment * 1e12, false, slews.fall);
    let (widest_rise_launched, widest_fall_slew) = path_through(cell, "A2", tied, &every, 5, segment * 1e12, true, slews.rise);
    let (widest_fall_launched, widest_rise_slew) = path_through(cell, "A2", tied, &every, 5, segment * 1e12, false, slews.fall);
    println!(
        "OpenSTA {:.6} and {:.6} ns, transitions {:.6} and {:.6} ns; tied arc {rise_launched:.6} and {fall_launched:.6} ns, {fall_slew:.6} and {rise_slew:.6} ns; greatest transition of every arc {widest_rise_launched:.6} and {widest_fall_launched:.6} ns, {widest_fall_slew:.6} and {widest_rise_slew:.6} ns",
        timing.arrival_fall, timing.arrival_rise, timing.slew_fall, timing.slew_rise
    );
    let close = |a: f64, b: f64| ((a - b) / b).abs() < 1e-4;
    assert!(close(timing.arrival_fall, rise_launched) && close(timing.arrival_rise, fall_launched), "{timing:?}");
    assert!(close(timing.slew_fall, fall_slew) && close(timing.slew_rise, rise_slew), "{timing:?}");

    // the greatest transition over every arc moves the path by far more than the bound
    assert!(widest_rise_launched > rise_launched * 1.01 && widest_fall_launched > fall_launched * 1.01);
    assert!(widest_rise_slew > rise_slew * 1.05 && widest_fall_slew > fall_slew * 1.05);

    let error = design.time(&kit.shipped_liberty(&corner.name), Analysis::Max, slews, "shipped.log").unwrap_err();
    assert!(format!("{error:#}").contains("no timing arc is enabled in the tied state"), "{error:#}");
}

fn pool(folder: &Path) -> Pool {
    let kit = Kit::open(&kit_root(), KIT_NAME).unwrap();
    Pool::new(1, folder, kit.sim_env()).unwrap()
}

// the deck closes whatever count it is given, so an even ring reaches ngspice here and must fail
// there, as a wrong tie that leaves no inverting stage would
#[test]
fn an_even_ring_fails_in_ngspice_and_before_it() {
    let (_, corner, cells) = inverter();
    let even = inverter_ring(6);
    let message = format!("{}", even.check(&cells[0]).unwrap_err());
    assert!(message.contains("does not oscillate"), "{message}");

    let build = tempfile::tempdir().unwrap();
    let error = ring::simulate(&pool(build.path()), &even, &cells[0], &corner, 3.66e-15, 500e-12, &build.path().join("even")).unwrap_err();
    let message = format!("{error:#}");
    println!("{message}");
    assert!(message.contains("does not oscillate"), "{message}");
}

// halving the step of the closed ring moves its period by a small share of the limit
#[test]
fn the_ring_period_holds_at_half_the_step() {
    let (_, corner, cells) = inverter();
    let ring = inverter_ring(5);
    let build = tempfile::tempdir().unwrap();
    let pool = pool(build.path());
    let first = ring::simulate(&pool, &ring, &cells[0], &corner, 3.6616e-15, 440e-12, &build.path().join("one")).unwrap();
    let (times, volts) = ring::run_closed(&pool, &ring, &cells[0], &corner, 3.6616e-15, 0.5 * first.step, 14.0 * first.period, &build.path().join("two")).unwrap();
    let (second, _) = ring::period_of(&times, &volts, corner.vdd).unwrap();
    println!("period {:.4} ps at a {:.4} ps step, {:.4} ps at {:.4} ps", first.period * 1e12, first.step * 1e12, second * 1e12, 0.5 * first.step * 1e12);
    assert!(((second - first.period) / first.period).abs() < 1e-3);
}

fn pincap(arguments: &[&str], build: &Path) -> (bool, String) {
    let output = Command::new(env!("CARGO_BIN_EXE_pincap"))
        .args(arguments)
        .arg("--build")
        .arg(build)
        .current_dir(root())
        .env("PDK_ROOT", kit_root())
        .output()
        .unwrap();
    (output.status.success(), String::from_utf8_lossy(&output.stdout).to_string() + &String::from_utf8_lossy(&output.stderr))
}

#[test]
fn the_command_refuses_an_even_ring_and_a_wrong_tie_before_it_simulates() {
    let build = tempfile::tempdir().unwrap();
    let (passed, text) = pincap(&["ring", "--cell", "sg13g2_inv_1", "--stages", "10"], build.path());
    assert!(!passed && text.contains("does not oscillate"), "{text}");
    let (passed, text) = pincap(&["ring", "--cell", "sg13g2_nor3_2", "--pin", "B", "--stages", "7", "--tie", "A=0,C=1"], build.path());
    assert!(!passed && text.contains("does not invert"), "{text}");
    let (passed, text) = pincap(&["ring", "--cell", "sg13g2_nor3_2", "--stages", "7"], build.path());
    assert!(!passed && text.contains("--pin"), "{text}");
    let (passed, text) = pincap(&["ring", "--cell", "sg13g2_nor3_2", "--pin", "B", "--stages", "7", "--tie", "A=0"], build.path());
    assert!(!passed && text.contains("not tied"), "{text}");
    assert!(!PathBuf::from(build.path()).join("rings").exists());
}

#[test]
fn the_ring_lists_of_the_project_read() {
    for file in ["tests/cases/rings.toml", "tests/cases/rings_study.toml"] {
        let rings = ring::read_rings(&fs::read_to_string(root().join(file)).unwrap()).unwrap();
        assert!(rings.len() >= 4, "{file}");
    }
}

// C_ramp to the delay threshold (2 Q50 / VDD) from the c_ramp deck, and C_ramp over the whole
// ramp as states.csv holds it (the findings' compared value and the ring study's whole-ramp
// variant), against a deck written here for the one point, with a PWL ramp and a fixed step fifty
// times finer; the factor of two and the window's end are both in it, and the two edges differ by
// about 5 percent, ten times the tolerance, so swapped edges fail too
#[test]
fn c_ramp_to_the_threshold_and_over_the_whole_ramp_agree_with_a_plain_deck() {
    use pincap::measure::capacitance::ramp::{self, RampPoint};
    use pincap::measure::capacitance::{capacitance, capacitances_from};
    use pincap::measure::timing::nldm::rough_transition;
    use pincap::measure::{Bench, Edge};
    let common::Setup { _build, pool, corner, thresholds, point: reference, cells } = common::setup(&["sg13g2_inv_1"]);
    let subckt = cells[0].netlist.text.trim_end();
    let transition = |_: &pincap::measure::PinSpec, _: f64, _: f64| Some(rough_transition(&cells[0], reference.load()));
    let states = pincap::measure::capacitance::states::characterise(&pool, &corner, &thresholds, &cells, &reference, &transition, &[], &[]).unwrap();
    for edge in [Edge::Rise, Edge::Fall] {
        let bench = Bench { corner: &corner, thresholds: &thresholds, cell: &cells[0], pin: "A".to_string(), input_edge: edge, state: State::new() };
        let point = RampPoint { state: State::new(), slew: reference.slew(edge), load: reference.load(), output_transition: Some(rough_transition(&cells[0], reference.load())) };
        let records = pool.run(&[ramp::job(&format!("threshold_{}", edge.name()), &bench, &[point]).unwrap()]).unwrap();
        let ramp = thresholds.ramp(reference.slew(edge), edge);
        let share = thresholds.threshold_share(edge);
        let value = capacitances_from(&records[0], &[ramp], share, edge, corner.vdd).unwrap()[0];

        let (start, end) = if edge == Edge::Rise { (0.0, corner.vdd) } else { (corner.vdd, 0.0) };
        let t_start = 50e-12;
        let step = ramp / 1000.0;
        let deck = format!(
            "plain charge to the threshold\n.lib cornerMOSlv.lib {}\n.temp {}\n.option reltol=1e-4 num_threads=1\n{subckt}\nvdd vdd 0 {}\nvss vss 0 0\nvin a 0 pwl(0 {start} {t_start:e} {start} {:e} {end})\nxdut y a vdd vss sg13g2_inv_1\ncload y 0 {:e}\n.control\ntran {step:e} {:e} 0 {step:e}\nmeas tran base find i(vin) at={:e}\nmeas tran half integ i(vin) from={t_start:e} to={:e}\nmeas tran whole integ i(vin) from={t_start:e} to={:e}\n.endc\n.end\n",
            corner.section,
            corner.temp,
            corner.vdd,
            t_start + ramp,
            reference.load(),
            t_start + 1.05 * ramp,
            0.5 * t_start,
            t_start + 0.5 * ramp,
            t_start + ramp
        );
        let log = pool.run_in(&format!("plain_threshold_{}", edge.name()), &deck, &_build.path().join("plain")).unwrap();
        let planned = ["base".to_string(), "half".to_string(), "whole".to_string()];
        let records = pincap::pool::records_from_log(&log, &planned).unwrap();
        let plain = 2.0 * capacitance(edge, records["half"], records["base"], 0.5 * ramp, corner.vdd).unwrap();
        let whole = capacitance(edge, records["whole"], records["base"], ramp, corner.vdd).unwrap();
        let [state] = states.iter().filter(|value| value.spec.edge == edge).collect::<Vec<_>>()[..] else { panic!("one state of each edge") };
        let states_whole = state.whole;
        println!(
            "sg13g2_inv_1 A {}: C_ramp to the threshold {:.4} fF from the deck, {:.4} fF plain; over the whole ramp {:.4} fF in states.csv, {:.4} fF plain",
            edge.name(),
            value * 1e15,
            plain * 1e15,
            states_whole * 1e15,
            whole * 1e15
        );
        assert_eq!(share, 0.5);
        assert!(((value - plain) / plain).abs() < 5e-3, "{value:e} {plain:e}");
        assert!(((states_whole - whole) / whole).abs() < 5e-3, "{states_whole:e} {whole:e}");
        // the charge to the threshold is most of the whole, but not all of it
        assert!(value < whole && value > 0.7 * whole);
    }
}
