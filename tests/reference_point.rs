mod common;

use common::{setup, Setup, EPS_OX, TOX_NMOS, TOX_PMOS};
use pincap::bounds::{Bound, CAPACITANCE};
use pincap::measure::capacitance::{held, ramp, states};
use pincap::measure::timing::reference::REFERENCE_CELL;
use pincap::measure::{CellSpec, Edge, PinSpec};

/// Four inv_1 gates as oxide capacitors, with the netlist's 0.74 um and 1.12 um by 0.13 um.
fn four_inverter_gates() -> f64 {
    let nmos = EPS_OX * 0.74e-6 * 0.13e-6 / TOX_NMOS;
    let pmos = EPS_OX * 1.12e-6 * 0.13e-6 / TOX_PMOS;
    4.0 * (nmos + pmos)
}

#[test]
fn the_reference_load_is_near_four_inverter_gates() {
    let Setup { _build, point, .. } = setup(&[]);

    // the oxide bound is 16.1 fF; depletion below threshold takes some of it, so the measured
    // load sits a little under it, and a factor of 2 either way falls outside
    let oxide = four_inverter_gates();
    let ratio = point.load() / oxide;
    assert!((0.6..1.4).contains(&ratio), "load {:.3} fF against an oxide estimate of {:.3} fF", point.load() * 1e15, oxide * 1e15);
    for load in [point.load_rise, point.load_fall] {
        assert!((load / point.load() - 1.0).abs() < 0.05, "rise and fall loads differ: {point:?}");
    }
    for transition in [point.rise_transition, point.fall_transition] {
        assert!(transition > 20e-12 && transition < 200e-12, "{point:?}");
    }
}

#[test]
fn nor3_c_rise_and_fall_differ_at_the_reference_point() {
    let Setup { _build, pool, corner, thresholds, point, cells, .. } = setup(&["sg13g2_nor3_2"]);

    // every side state of every pin at the reference point, as the written values are made
    let expected = |spec: &PinSpec, _: f64, _: f64| Some(point.slew(spec.edge));
    let values = states::characterise(&pool, &corner, &thresholds, &cells, &point, &expected, &[], &[]).unwrap();
    assert_eq!(values.iter().filter(|value| value.spec.pin == "C").count(), 8);
    let mean = |edge: Edge| {
        let chosen: Vec<f64> = values.iter().filter(|value| value.spec.pin == "C" && value.spec.edge == edge).map(|value| value.ramp).collect();
        chosen.iter().sum::<f64>() / chosen.len() as f64
    };
    let (rise, fall) = (mean(Edge::Rise), mean(Edge::Fall));

    // design review finding 1: the driver-facing charge differs between edges; to the delay
    // threshold the falling edge draws more (3.84 and 4.39 fF), over the whole ramp the rising
    // edge did (4.35 and 4.10 fF)
    assert!(CAPACITANCE.ratio(rise, fall) > 1.0, "rise {:.4} fF and fall {:.4} fF lie within 5 percent or 0.05 fF", rise * 1e15, fall * 1e15);
    assert!(fall > rise);
}

// a state with tables takes its reference point from its own table decks, and the other states
// are simulated as before; both ways agree on the state with tables
#[test]
fn a_state_with_tables_takes_its_reference_point_from_them() {
    let Setup { _build, pool, corner, thresholds, point, cells, .. } = setup(&["sg13g2_nand2_1"]);
    let expected = |spec: &PinSpec, _: f64, _: f64| Some(point.slew(spec.edge));
    let spec = PinSpec { cell: 0, pin: "A".to_string(), edge: Edge::Fall, state: [("B".to_string(), true)].into_iter().collect() };
    let (slews, loads) = ([0.0186e-9, 2.5074e-9], |_: &CellSpec| vec![1e-15, 0.3e-12]);
    let specs = std::slice::from_ref(&spec);
    let ramps = ramp::characterise(&pool, &corner, &thresholds, &cells, specs, &slews, &loads, &point, &expected).unwrap();
    let helds = held::characterise(&pool, &corner, &thresholds, &cells, specs, &slews, &loads, &point, &expected).unwrap();

    let simulated = pool.stats().simulated;
    let from_tables = states::characterise(&pool, &corner, &thresholds, &cells, &point, &expected, &ramps, &helds).unwrap();
    // a C_ramp and a C_held deck for each pin and edge, A falling with B=0 alone, and one
    // after-edge and one whole-ramp deck of every state for each pin and edge
    assert_eq!(pool.stats().simulated - simulated, 16);
    let alone = states::characterise(&pool, &corner, &thresholds, &cells, &point, &expected, &[], &[]).unwrap();
    assert_eq!(from_tables.len(), 8);
    let same = |value: &&states::StateValues| value.spec.pin == "A" && value.spec.edge == Edge::Fall && value.spec.state == spec.state;
    let (table, state) = (from_tables.iter().find(same).unwrap(), alone.iter().find(same).unwrap());
    println!("C_ramp {:e} and {:e}, C_total {:e} and {:e}, C_held {:e} and {:e}", table.ramp, state.ramp, table.total, state.total, table.held, state.held);
    assert_eq!(table.ramp, ramps[0].reference);
    assert_eq!(table.after, state.after);
    assert_eq!(table.whole, state.whole);
    assert!(Bound { relative: 1e-9, absolute: 0.0 }.ratio(table.ramp, state.ramp) <= 1.0);
    for (model, direct) in [(table.total, state.total), (table.held, state.held)] {
        assert!(Bound { relative: 1e-4, absolute: 0.0 }.ratio(model, direct) <= 1.0);
    }
    let order: Vec<(String, Edge)> = from_tables.iter().map(|value| (value.spec.pin.clone(), value.spec.edge)).collect();
    assert_eq!(order, alone.iter().map(|value| (value.spec.pin.clone(), value.spec.edge)).collect::<Vec<_>>());
}

/// Whether signoff/pending lists a miss under this key.
fn listed_miss(key: &str) -> bool {
    let pending = std::fs::read_to_string("signoff/pending").expect("signoff/pending must exist");
    pending.lines().any(|line| line.split_whitespace().next() == Some(key))
}

// A second simulation of the reference transitions, in a deck of its own: an FO4 chain with
// three shaping stages, every receiver loaded as in the reference deck, and a finer step. The rising and falling transitions differ by about
// 17 percent, so an exchanged edge falls outside the 5 percent bound.
#[test]
fn the_reference_transitions_agree_with_a_second_chain() {
    let Setup { _build, pool, point, .. } = setup(&[]);
    let deck = std::fs::read_to_string("tests/cases/reference/fo4_chain.sp").unwrap();
    let job = pincap::pool::Job { name: "fo4_chain".to_string(), deck, records: vec!["out_rise".to_string(), "out_fall".to_string()], points: 1, may_fail: Vec::new() };
    let records = &pool.run(&[job]).unwrap()[0];
    for (name, reference) in [("out_rise", point.rise_transition), ("out_fall", point.fall_transition)] {
        let second = records[name];
        println!("{name}: second chain {:.2} ps, reference {:.2} ps", second * 1e12, reference * 1e12);
        let error = (second - reference).abs() / reference;
        assert!(error < 0.05, "{name}: second chain {:.2} ps, reference {:.2} ps", second * 1e12, reference * 1e12);
    }
}

// The reference transitions against sg13g2_inv_1 driven by the delay decks' input edge at the
// reference slew into a plain capacitor of the reference load. The input edge is the chain's own
// shape, but the chain's loads are gates that switch, which a capacitor of the same charge does
// not show. A miss is listed in signoff/pending and does not fail
// CI; once it passes, the row must go.
#[test]
fn the_reference_transitions_against_the_input_edge_into_a_capacitor() {
    use pincap::measure::timing::nldm::{self, PointRequest};
    use pincap::measure::{Bench, Edge};

    let Setup { _build, pool, corner, thresholds, point, cells, .. } = setup(&[REFERENCE_CELL]);

    let mut jobs = Vec::new();
    for output_edge in [Edge::Rise, Edge::Fall] {
        let input_edge = output_edge.opposite();
        let bench = Bench { corner: &corner, thresholds: &thresholds, cell: &cells[0], pin: "A".to_string(), input_edge, state: Default::default() };
        let request = PointRequest::new(point.slew(input_edge), point.load(), point.slew(output_edge), point.slew(output_edge));
        jobs.push(nldm::job(&format!("capacitor_{}", output_edge.name()), &bench, &[request]).unwrap());
    }
    let results = pool.run(&jobs).unwrap();
    let mut misses = Vec::new();
    for (records, output_edge) in results.iter().zip([Edge::Rise, Edge::Fall]) {
        let sample = nldm::samples_from(records, 1, &thresholds).unwrap()[0];
        let reference = point.slew(output_edge);
        let error = (sample.transition - reference).abs() / reference;
        if error >= 0.05 {
            misses.push(format!("{}: input edge into a capacitor {:.2} ps, reference {:.2} ps", output_edge.name(), sample.transition * 1e12, reference * 1e12));
        }
    }
    let listed = listed_miss("zante:ramp_reference");
    if misses.is_empty() {
        assert!(!listed, "the case passes, so its row in signoff/pending must go");
    } else {
        assert!(listed, "unlisted miss: {misses:?}");
        println!("listed miss zante:ramp_reference: {misses:?}");
    }
}
