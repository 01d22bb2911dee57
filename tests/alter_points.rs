mod common;

use common::{setup, Setup};
use pincap::bounds::Bound;
use pincap::logic::State;
use pincap::measure::capacitance::after;
use pincap::measure::capacitance::copies::Copies;
use pincap::measure::capacitance::held::{self, HeldPoint};
use pincap::measure::capacitance::ramp::{self, RampPoint};
use pincap::measure::direct::{self, DirectPoint};
use pincap::measure::timing::nldm::{self, PointRequest};
use pincap::measure::{Bench, Edge, T_START};
use pincap::pool::{Job, Records};

/// C_total and C_held of a multi-point deck against fresh one-point decks.
const HELD_AGREEMENT: Bound = Bound { relative: 1e-4, absolute: 0.0 };
/// C_ramp of the direct decks, which subtract the DC gate current before the edge: an operating
/// point that starts from the previous state's can move it in the last printed digit (seen: 2e-13
/// relative on nor3_2 A rising with C high).
const RAMP_AGREEMENT: Bound = Bound { relative: 1e-9, absolute: 0.0 };

fn state(pairs: &[(&str, bool)]) -> State {
    pairs.iter().map(|(pin, high)| (pin.to_string(), *high)).collect()
}

/// Records of one multi-point job, and of each point run as a fresh deck of its own, renamed
/// to the multi-point indices.
fn both_ways(setup: &Setup, multi: Job, single: Vec<Job>) -> (Records, Records) {
    let mut jobs = vec![multi];
    jobs.extend(single);
    let results = setup.pool.run(&jobs).unwrap();
    let mut fresh = Records::new();
    for (index, records) in results[1..].iter().enumerate() {
        for (name, value) in records {
            let base = name.strip_suffix("_0").unwrap_or_else(|| panic!("record {name} of a one-point deck"));
            fresh.insert(format!("{base}_{index}"), *value);
        }
    }
    (results[0].clone(), fresh)
}

fn identical(kind: &str, multi: &Records, fresh: &Records) {
    assert_eq!(multi.len(), fresh.len(), "{kind}");
    for (name, value) in multi {
        println!("{kind} {name}: {value:e} and {:e}", fresh[name]);
        assert_eq!(*value, fresh[name], "{kind} {name}: one deck with alter {value:e}, a fresh deck {:e}", fresh[name]);
    }
}

// the points differ in slew, load and, where the deck allows, side state, so that every alter
// of a point changes the circuit the previous point left
#[test]
fn points_set_by_alter_match_fresh_decks() {
    let setup = setup(&["sg13g2_nor3_2"]);
    let (corner, thresholds, reference, cell) = (&setup.corner, &setup.thresholds, &setup.point, &setup.cells[0]);
    let bench = Bench { corner, thresholds, cell, pin: "A".to_string(), input_edge: Edge::Rise, state: state(&[("B", false), ("C", false)]) };
    let states = [state(&[("B", false), ("C", false)]), state(&[("B", true), ("C", false)]), state(&[("B", false), ("C", true)])];
    let places = [(0.05e-9, 5e-15, Some(60e-12)), (0.4e-9, 40e-15, None), (0.12e-9, 1e-15, None)];

    // delay and transition
    let requests: Vec<PointRequest> = places.iter().map(|&(slew, load, _)| PointRequest::new(slew, load, 40e-12 + load * 1e3, 80e-12 + load * 2e3)).collect();
    let multi = nldm::job("nldm_multi", &bench, &requests).unwrap();
    let single = requests.iter().enumerate().map(|(index, request)| nldm::job(&format!("nldm_single_{index}"), &bench, std::slice::from_ref(request)).unwrap()).collect();
    let (multi, fresh) = both_ways(&setup, multi, single);
    identical("nldm", &multi, &fresh);

    // C_ramp, which also steps the reference-point sweep through side states
    let points = |index: usize| RampPoint { state: states[index].clone(), slew: places[index].0, load: places[index].1, output_transition: places[index].2 };
    let multi = ramp::job("c_ramp_multi", &bench, &(0..3).map(points).collect::<Vec<_>>()).unwrap();
    let single = (0..3).map(|index| ramp::job(&format!("c_ramp_single_{index}"), &bench.with_state(&states[index]).unwrap(), &[points(index)]).unwrap()).collect();
    let (multi, fresh) = both_ways(&setup, multi, single);
    identical("c_ramp", &multi, &fresh);

    // C_ramp after the opposite edge, whose source holds five points before and after each alter
    let points = |index: usize| RampPoint { state: states[index].clone(), slew: places[index].0, load: places[index].1, output_transition: places[index].2 };
    let multi = after::job("c_after_multi", &bench, reference, &(0..3).map(points).collect::<Vec<_>>(), after::HOLD).unwrap();
    let single = (0..3).map(|index| after::job(&format!("c_after_single_{index}"), &bench.with_state(&states[index]).unwrap(), reference, &[points(index)], after::HOLD).unwrap()).collect();
    let (multi, fresh) = both_ways(&setup, multi, single);
    identical("c_after", &multi, &fresh);

    // C_total and C_held, whose clamps take each point's own operating point
    let copies = Copies::new(cell, "A").unwrap();
    let points = |index: usize| HeldPoint { state: states[index].clone(), slew: places[index].0, load: places[index].1, output_transition: places[index].2 };
    let multi = held::job("c_held_multi", &bench, &copies, reference, &(0..3).map(points).collect::<Vec<_>>()).unwrap();
    let single = (0..3).map(|index| held::job(&format!("c_held_single_{index}"), &bench.with_state(&states[index]).unwrap(), &copies, reference, &[points(index)]).unwrap()).collect();
    let (multi, fresh) = both_ways(&setup, multi, single);
    let windows: Vec<f64> = (0..3).map(|index| held::window(thresholds.ramp(places[index].0, Edge::Rise), places[index].2, reference, Edge::Rise).1 - T_START).collect();
    let values = held::values_from(&multi, &windows, Edge::Rise, corner.vdd).unwrap();
    let fresh_values = held::values_from(&fresh, &windows, Edge::Rise, corner.vdd).unwrap();
    for (index, ((total, held), (fresh_total, fresh_held))) in values.iter().zip(&fresh_values).enumerate() {
        println!("c_held point {index}: C_total {:.6} and {:.6} fF, C_held {:.6} and {:.6} fF", total * 1e15, fresh_total * 1e15, held * 1e15, fresh_held * 1e15);
        assert!(HELD_AGREEMENT.ratio(*total, *fresh_total) <= 1.0 && HELD_AGREEMENT.ratio(*held, *fresh_held) <= 1.0, "point {index}");
    }
    for name in ["base_free_0", "charge_free_1", "charge_held_2"] {
        assert!(multi.contains_key(name) && fresh.contains_key(name), "{name}");
    }

    // the direct runs of verify: every side state of a pin in one deck against a one-point
    // deck a state
    let runs = direct::run_states(&setup.pool, corner, thresholds, &setup.cells, reference, &[(0, "A".to_string(), Edge::Rise)]).unwrap();
    let points: Vec<DirectPoint> = runs[0].iter().map(|(state, _)| DirectPoint { cell: 0, pin: "A".to_string(), edge: Edge::Rise, state: state.clone(), slew: reference.slew(Edge::Rise), load: reference.load() }).collect();
    let fresh = direct::run_points(&setup.pool, corner, thresholds, &setup.cells, reference, &points).unwrap();
    assert_eq!(runs[0].len(), 4);
    for ((state, stepped), fresh) in runs[0].iter().zip(&fresh) {
        println!("direct {state:?}: C_ramp {:e} and {:e}, C_total {:e} and {:e}, C_held {:e} and {:e}", stepped.ramp, fresh.ramp, stepped.total, fresh.total, stepped.held, fresh.held);
        assert!(RAMP_AGREEMENT.ratio(stepped.ramp, fresh.ramp) <= 1.0, "{state:?}");
        assert!(HELD_AGREEMENT.ratio(stepped.total, fresh.total) <= 1.0 && HELD_AGREEMENT.ratio(stepped.held, fresh.held) <= 1.0, "{state:?}");
    }
}
