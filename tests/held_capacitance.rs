mod common;

use common::{setup, Setup, EPS_OX, TOX_PMOS};
use pincap::bounds::CAPACITANCE;
use pincap::logic::State;
use pincap::measure::capacitance::copies::Copies;
use pincap::measure::capacitance::cv::{self, mean_over_swing, Curve};
use pincap::measure::capacitance::held::{self, HeldPoint};
use pincap::measure::direct::{self, DirectPoint};
use pincap::measure::{Bench, CellSpec, Edge, PinSpec};

fn state(pairs: &[(&str, bool)]) -> State {
    pairs.iter().map(|(pin, high)| (pin.to_string(), *high)).collect()
}

// Design review finding 2: with B high, net3 is left floating once A turns XP0 off and only
// leakage would bring it to its DC level. The fixed window still ends the run within its step
// count, and a direct run with its own deck and step agrees.
#[test]
fn nor3_a_rising_with_b_high_completes_and_matches_its_direct_run() {
    let Setup { _build, pool, corner, thresholds, point, cells, .. } = setup(&["sg13g2_nor3_2"]);
    let spec = PinSpec { cell: 0, pin: "A".to_string(), edge: Edge::Rise, state: state(&[("B", true), ("C", false)]) };
    let (slews, loads) = ([0.0186e-9, 2.5074e-9], |_: &CellSpec| vec![1e-15, 0.6e-12]);
    let results = held::characterise(&pool, &corner, &thresholds, &cells, std::slice::from_ref(&spec), &slews, &loads, &point, &|_, _, _| None).unwrap();
    let (total, held) = results[0].reference();

    let direct_point = DirectPoint { cell: 0, pin: "A".to_string(), edge: Edge::Rise, state: spec.state.clone(), slew: point.slew(Edge::Rise), load: point.load() };
    let direct = direct::run_points(&pool, &corner, &thresholds, &cells, &point, &[direct_point]).unwrap()[0];
    for (name, model, measured) in [("C_total", total, direct.total), ("C_held", held, direct.held), ("Miller", total - held, direct.miller())] {
        println!("{name}: table deck {:.4} fF, direct run {:.4} fF", model * 1e15, measured * 1e15);
        assert!(CAPACITANCE.ratio(model, measured) <= 1.0, "{name}: table deck {:.4} fF, direct run {:.4} fF", model * 1e15, measured * 1e15);
    }
}

// Design review finding 3 on nor3_2 A falling with B and C low: XP0 drains into net3, which
// climbs as A falls, so clamping Y alone leaves part of the Miller charge in C_held.
#[test]
fn clamping_the_inner_net_lowers_held_capacitance_on_nor3_a() {
    let Setup { _build, pool, corner, thresholds, point, cells, .. } = setup(&["sg13g2_nor3_2"]);
    let cell = &cells[0];
    let bench = Bench { corner: &corner, thresholds: &thresholds, cell, pin: "A".to_string(), input_edge: Edge::Fall, state: state(&[("B", false), ("C", false)]) };
    let inner = Copies::new(cell, "A").unwrap();
    assert_eq!(inner.clamped, ["net3", "Y"]);
    let output_only = Copies::with_clamps(cell, vec!["Y".to_string()]).unwrap();

    let points = [HeldPoint { state: bench.state.clone(), slew: point.slew(Edge::Fall), load: point.load(), output_transition: Some(point.slew(Edge::Rise)) }];
    let jobs = [
        held::job("held_inner", &bench, &inner, &point, &points).unwrap(),
        held::job("held_output_only", &bench, &output_only, &point, &points).unwrap(),
    ];
    let records = pool.run(&jobs).unwrap();
    let ramp = thresholds.ramp(point.slew(Edge::Fall), Edge::Fall);
    let window = held::window(ramp, points[0].output_transition, &point, Edge::Fall).1 - pincap::measure::T_START;
    let with_inner = held::values_from(&records[0], &[window], Edge::Fall, corner.vdd).unwrap()[0].1;
    let output_clamped = held::values_from(&records[1], &[window], Edge::Fall, corner.vdd).unwrap()[0].1;
    println!("C_held with net3 and Y clamped {:.4} fF, with Y alone {:.4} fF", with_inner * 1e15, output_clamped * 1e15);
    assert!(
        output_clamped > with_inner && CAPACITANCE.ratio(with_inner, output_clamped) > 1.0,
        "C_held with net3 and Y clamped {:.4} fF, with Y alone {:.4} fF",
        with_inner * 1e15,
        output_clamped * 1e15
    );
}

// One clamped C-V point against the oxide: at 0 V the PMOS XP0 of nor3_2 A (2.24 um by
// 0.13 um) is in strong inversion and the NMOS XN0 is off and adds little, so the curve lies
// near eps_ox W L / tox of XP0 (5.10 fF) and a factor of 2 either way falls outside.
#[test]
fn clamped_cv_in_strong_inversion_is_near_the_oxide_capacitance() {
    let Setup { _build, pool, corner, thresholds, point, cells, .. } = setup(&["sg13g2_nor3_2"]);
    let cell = &cells[0];
    let bench = Bench { corner: &corner, thresholds: &thresholds, cell, pin: "A".to_string(), input_edge: Edge::Rise, state: state(&[("B", false), ("C", false)]) };
    let copies = Copies::new(cell, "A").unwrap();
    let records = pool.run(&[cv::job("cv_oxide", &bench, &copies, point.load(), &[0.0]).unwrap()]).unwrap();
    let sample = cv::samples_from(&records[0], 1).unwrap()[0];

    let oxide = EPS_OX * 2.24e-6 * 0.13e-6 / TOX_PMOS;
    let ratio = sample.get(Curve::ClampedRise) / oxide;
    println!("clamped C at 0 V {:.4} fF against an oxide of {:.4} fF", sample.rise * 1e15, oxide * 1e15);
    assert!((0.8..1.25).contains(&ratio), "clamped C at 0 V {:.4} fF against an oxide of {:.4} fF", sample.rise * 1e15, oxide * 1e15);
}

// Miller on nor3_2 C rising with A and B low against a second simulation: the free C-V
// curve's mean over the swing less the clamped one's. At 100 MHz the output follows the bias
// less than in a settled sweep, so the C-V difference comes out lower (about 14 percent when
// this test was written); a factor of 2 or a Miller of the other edge falls outside 25 percent.
#[test]
fn miller_on_nor3_c_agrees_with_the_cv_integrals() {
    let Setup { _build, pool, corner, thresholds, point, cells, .. } = setup(&["sg13g2_nor3_2"]);
    let cell = &cells[0];
    let side = state(&[("A", false), ("B", false)]);
    let spec = PinSpec { cell: 0, pin: "C".to_string(), edge: Edge::Rise, state: side.clone() };
    let output_transition = |_: &PinSpec, _: f64, _: f64| Some(point.slew(Edge::Fall));
    let loads = |_: &CellSpec| vec![1e-15, 0.6e-12];
    let results = held::characterise(&pool, &corner, &thresholds, &cells, &[spec], &[0.0186e-9, 2.5074e-9], &loads, &point, &output_transition).unwrap();
    let (total, held) = results[0].reference();

    let bench = Bench { corner: &corner, thresholds: &thresholds, cell, pin: "C".to_string(), input_edge: Edge::Rise, state: side };
    let copies = Copies::new(cell, "C").unwrap();
    let biases: Vec<f64> = (0..=240).map(|step| corner.vdd * step as f64 / 240.0).collect();
    let records = pool.run(&[cv::job("cv_miller", &bench, &copies, point.load(), &biases).unwrap()]).unwrap();
    let samples = cv::samples_from(&records[0], biases.len()).unwrap();
    let curve = |curve: Curve| -> Vec<f64> { samples.iter().map(|sample| sample.get(curve)).collect() };
    let free = mean_over_swing(&biases, &curve(Curve::Free)).unwrap();
    let clamped = mean_over_swing(&biases, &curve(Curve::ClampedRise)).unwrap();

    let (miller, from_curves) = (total - held, free - clamped);
    let error = (from_curves - miller) / miller;
    println!("Miller {:.4} fF from the transient, {:.4} fF from the C-V curves; C_held {:.4} fF, clamped mean {:.4} fF", miller * 1e15, from_curves * 1e15, held * 1e15, clamped * 1e15);
    assert!(error.abs() < 0.25, "Miller {:.4} fF from the transient, {:.4} fF from the C-V curves", miller * 1e15, from_curves * 1e15);
    // the clamped integral is C_held itself, within the bound
    assert!(CAPACITANCE.ratio(clamped, held) <= 1.0, "clamped mean {:.4} fF, C_held {:.4} fF", clamped * 1e15, held * 1e15);
}
