mod common;

use common::{setup, Setup};
use pincap::bounds::CAPACITANCE;
use pincap::measure::capacitance::ramp::{self, RampPoint};
use pincap::measure::capacitance::{after, capacitances_from};
use pincap::measure::direct::{run_after, run_points, DirectPoint};
use pincap::measure::timing::nldm::rough_transition;
use pincap::measure::{Bench, CellSpec, Edge};
use pincap::logic::State;
use pincap::pool::Pool;

fn state(pairs: &[(&str, bool)]) -> State {
    pairs.iter().map(|(pin, high)| (pin.to_string(), *high)).collect()
}

/// C_ramp from the DC operating point at each point, from one c_ramp deck.
fn from_dc(pool: &Pool, name: &str, bench: &Bench, points: &[RampPoint]) -> Vec<f64> {
    window_from_dc(pool, name, bench, points, bench.thresholds.threshold_share(bench.input_edge))
}

/// The charge while the input covers `share` of its swing, over the voltage covered, from DC.
fn window_from_dc(pool: &Pool, name: &str, bench: &Bench, points: &[RampPoint], share: f64) -> Vec<f64> {
    let records = pool.run(&[ramp::window_job(name, bench, points, share).unwrap()]).unwrap();
    let ramps: Vec<f64> = points.iter().map(|point| bench.thresholds.ramp(point.slew, bench.input_edge)).collect();
    capacitances_from(&records[0], &ramps, share, bench.input_edge, bench.corner.vdd).unwrap()
}

/// A point whose step resolves a rough output transition, as the table decks' expected one does.
fn point(cell: &CellSpec, state: &State, slew: f64, load: f64) -> RampPoint {
    RampPoint { state: state.clone(), slew, load, output_transition: Some(rough_transition(cell, load)) }
}

// sg13g2_inv_1 has no net behind an off transistor: every net its input reaches is driven, so
// the opposite edge leaves nothing behind and the two values agree
#[test]
fn the_inverter_input_is_the_same_after_the_opposite_edge() {
    let Setup { _build, pool, corner, thresholds, point: reference, cells, .. } = setup(&["sg13g2_inv_1"]);
    for edge in [Edge::Rise, Edge::Fall] {
        let bench = Bench { corner: &corner, thresholds: &thresholds, cell: &cells[0], pin: "A".to_string(), input_edge: edge, state: State::new() };
        let points = [point(&cells[0], &State::new(), reference.slew(edge), reference.load())];
        let dc = from_dc(&pool, &format!("inv_dc_{}", edge.name()), &bench, &points)[0];
        let later = after::run(&pool, &format!("inv_after_{}", edge.name()), &bench, &reference, &points, after::HOLD).unwrap()[0];
        println!("sg13g2_inv_1 A {}: from DC {:.5} fF, after the opposite edge {:.5} fF", edge.name(), dc * 1e15, later * 1e15);
        assert!(((later - dc) / dc).abs() < 1e-3, "{} {dc:e} {later:e}", edge.name());
    }
}

// sg13g2_xnor2_1 B falling with A=1 at the review's point, 557.6 ps and 26.7 fF: net4, between
// XP2 and XP3, floats behind XP2 (off with A=1) and keeps the level B's rising edge left, so the
// pin draws more charge than from DC; measured at review over the whole ramp, 4.663 and 4.927 fF
#[test]
fn xnor2_b_falling_draws_more_after_the_opposite_edge() {
    let Setup { _build, pool, corner, thresholds, point: reference, cells, .. } = setup(&["sg13g2_xnor2_1"]);
    let a_high = state(&[("A", true)]);
    let bench = Bench { corner: &corner, thresholds: &thresholds, cell: &cells[0], pin: "B".to_string(), input_edge: Edge::Fall, state: a_high.clone() };
    let points = [point(&cells[0], &a_high, 557.6e-12, 26.7e-15)];
    let dc = window_from_dc(&pool, "xnor_dc_whole", &bench, &points, 1.0)[0];
    let later = after::window_run(&pool, "xnor_after_whole", &bench, &reference, &points, after::HOLD, 1.0).unwrap()[0];
    let difference = (later - dc) / dc;
    println!("sg13g2_xnor2_1 B fall A=1 over the whole ramp: from DC {:.4} fF, after the opposite edge {:.4} fF, {:+.2} percent", dc * 1e15, later * 1e15, 100.0 * difference);
    assert!(difference > 0.04, "{dc:e} {later:e}");
    // a factor of 2 or a lost edge would fall far outside the review's figures
    assert!((dc * 1e15 - 4.663).abs() < 0.05 && (later * 1e15 - 4.927).abs() < 0.05, "{dc:e} {later:e}");

    // to the delay threshold, as written, the pin still draws more after the opposite edge
    let dc = from_dc(&pool, "xnor_dc", &bench, &points)[0];
    let later = after::run(&pool, "xnor_after", &bench, &reference, &points, after::HOLD).unwrap()[0];
    println!("to the threshold: from DC {:.4} fF, after the opposite edge {:.4} fF, {:+.2} percent", dc * 1e15, later * 1e15, 100.0 * (later - dc) / dc);
    assert!(later > dc, "{dc:e} {later:e}");
}

// the hold: 2 and 5 ns give the same value within 0.02 percent and 1 ns within 0.2 percent, so
// the output and the driven nets have settled by 2 ns, and 20 ns moves it by far less than the
// difference from DC, because leakage needs microseconds to take the floating net back to its
// DC level
#[test]
fn the_hold_settles_and_is_short_against_leakage() {
    let Setup { _build, pool, corner, thresholds, point: reference, cells, .. } = setup(&["sg13g2_xnor2_1"]);
    let a_high = state(&[("A", true)]);
    let bench = Bench { corner: &corner, thresholds: &thresholds, cell: &cells[0], pin: "B".to_string(), input_edge: Edge::Fall, state: a_high.clone() };
    let points = [point(&cells[0], &a_high, reference.slew(Edge::Fall), reference.load())];
    let dc = from_dc(&pool, "xnor_dc", &bench, &points)[0];
    let mut values = Vec::new();
    for hold in [1e-9, after::HOLD, 5e-9, 20e-9] {
        let value = after::run(&pool, &format!("xnor_hold_{:.0}", hold * 1e12), &bench, &reference, &points, hold).unwrap()[0];
        println!("hold {:.0} ns: {:.5} fF ({:+.3} percent from DC {:.5} fF)", hold * 1e9, value * 1e15, 100.0 * (value - dc) / dc, dc * 1e15);
        values.push(value);
    }
    let chosen = values[1];
    for (value, limit, what) in [(values[0], 2e-3, "1 ns"), (values[2], 2e-4, "5 ns"), (values[3], 5e-3, "20 ns")] {
        assert!(((value - chosen) / chosen).abs() < limit, "{what}: {value:e} against {chosen:e}");
    }
    assert!((chosen - dc).abs() > 10.0 * (values[3] - chosen).abs(), "{values:?} {dc:e}");
    assert!(pincap::measure::capacitance::after::history(&bench, &reference, 0.0).is_err());
}

// the direct run in its two-edge form against the c_after deck, and the one-edge direct run
// against the c_ramp deck, on the same state: each pair agrees within the bound, while the two
// forms differ, so a direct deck that lost its opposite edge would miss; sg13g2_nor3_2 C falling
// with A=1 and B=0 differs most after the opposite edge in the CI sample
#[test]
fn the_two_edge_direct_run_agrees_with_the_after_edge_deck() {
    let Setup { _build, pool, corner, thresholds, point: reference, cells, .. } = setup(&["sg13g2_nor3_2"]);
    let sides = state(&[("A", true), ("B", false)]);
    let bench = Bench { corner: &corner, thresholds: &thresholds, cell: &cells[0], pin: "C".to_string(), input_edge: Edge::Fall, state: sides.clone() };
    let (slew, load) = (reference.slew(Edge::Fall), reference.load());
    let points = [point(&cells[0], &sides, slew, load)];
    let dc = from_dc(&pool, "nor3_dc", &bench, &points)[0];
    let later = after::run(&pool, "nor3_after", &bench, &reference, &points, after::HOLD).unwrap()[0];
    let direct = [DirectPoint { cell: 0, pin: "C".to_string(), edge: Edge::Fall, state: sides, slew, load }];
    let direct_after = run_after(&pool, &corner, &thresholds, &cells, &reference, &direct).unwrap()[0];
    let direct_dc = run_points(&pool, &corner, &thresholds, &cells, &reference, &direct).unwrap()[0].ramp;
    println!(
        "from DC: deck {:.4}, direct {:.4} fF; after the opposite edge: deck {:.4}, direct {:.4} fF",
        dc * 1e15,
        direct_dc * 1e15,
        later * 1e15,
        direct_after * 1e15
    );
    assert!(CAPACITANCE.ratio(later, direct_after) < 0.2 && CAPACITANCE.ratio(dc, direct_dc) < 0.2);
    assert!(((direct_after - direct_dc) / direct_dc).abs() > 0.03, "{direct_after:e} {direct_dc:e}");
}

// the gate current before the measured edge: after the opposite edge the trapezoidal rule leaves
// a current that alternates in sign from step to step, so the c_after deck takes its mean over
// the 25 ps before the edge; the same deck with the value at one time is run beside it
#[test]
fn the_gate_current_before_the_edge_is_a_mean_over_the_last_steps() {
    let Setup { _build, pool, corner, thresholds, point: reference, cells, .. } = setup(&["sg13g2_nor3_2"]);
    let sides = state(&[("B", true), ("C", false)]);
    let bench = Bench { corner: &corner, thresholds: &thresholds, cell: &cells[0], pin: "A".to_string(), input_edge: Edge::Rise, state: sides.clone() };
    let points = [point(&cells[0], &sides, reference.slew(Edge::Rise), reference.load())];
    let dc = pool.run(&[ramp::job("nor3_dc", &bench, &points).unwrap()]).unwrap()[0]["base_0"];
    let mut jobs = Vec::new();
    for hold in [0.5e-9, 1e-9, after::HOLD] {
        let mean = after::job(&format!("nor3_mean_{:.0}", hold * 1e12), &bench, &reference, &points, hold).unwrap();
        let line = mean.deck.lines().find(|line| line.starts_with("meas tran base_0 avg")).expect("the base is a mean").to_string();
        let at = line.split("from=").nth(1).unwrap().split_whitespace().next().unwrap().to_string();
        let mut one = mean.clone();
        one.name = format!("nor3_point_{:.0}", hold * 1e12);
        one.deck = one.deck.replace(&line, &format!("meas tran base_0 find i(vin) at={at}"));
        assert_ne!(one.deck, mean.deck);
        jobs.push(mean);
        jobs.push(one);
    }
    let results = pool.run(&jobs).unwrap();
    for (index, hold) in [0.5, 1.0, 2.0].iter().enumerate() {
        let (mean, one) = (results[2 * index]["base_0"], results[2 * index + 1]["base_0"]);
        println!("hold {hold} ns: mean {:.2} pA, at one time {:.2} pA, from DC {:.2} pA", mean * 1e12, one * 1e12, dc * 1e12);
    }
    // each base's error times the ramp is charge that C_ramp gains or loses, against the charge
    // the edge draws
    let ramp = thresholds.ramp(reference.slew(Edge::Rise), Edge::Rise);
    let charge = results[4]["charge_0"].abs();
    let (mean, one) = (results[4]["base_0"], results[5]["base_0"]);
    let share = |base: f64| (base - dc).abs() * ramp / charge;
    println!("share of the charge at 2 ns: mean {:.1e}, at one time {:.1e}", share(mean), share(one));
    assert!(share(mean) < 1e-5, "{mean:e} {dc:e}");
    assert!(share(one) > 10.0 * share(mean), "{one:e} {mean:e} {dc:e}");
}
