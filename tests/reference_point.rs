use std::path::PathBuf;

use pincap::characterise::{cell_specs, shipped_library};
use pincap::kit::{Kit, KIT_NAME};
use pincap::measure::charge::{self, RampSpec};
use pincap::measure::direct::bound_ratio;
use pincap::measure::reference::{self, ReferencePoint, REFERENCE_CELL};
use pincap::measure::Thresholds;
use pincap::pool::Pool;

fn kit() -> Kit {
    let root = PathBuf::from(std::env::var_os("PDK_ROOT").expect("PDK_ROOT must name the folder that holds ihp-sg13g2"));
    Kit::open(&root, KIT_NAME).unwrap()
}

fn reference(kit: &Kit, pool: &Pool) -> (ReferencePoint, Thresholds) {
    let corner = kit.corner("typ_1p20V_25C").unwrap();
    let shipped = shipped_library(kit, &corner).unwrap();
    let thresholds = Thresholds::from_header(&shipped).unwrap();
    let inverter = kit.cell(REFERENCE_CELL).unwrap();
    let results = pool.run(&[reference::job(&corner, &thresholds, &inverter).unwrap()]).unwrap();
    (reference::from_records(&results[0], &thresholds, corner.vdd).unwrap(), thresholds)
}

/// Four inv_1 gates as oxide capacitors: eps_ox W L / tox, with toxo of the kit's PSP
/// parameters (2.2404 nm NMOS, 1.9704 nm PMOS) and the netlist's 0.74 um and 1.12 um by 0.13 um.
fn four_inverter_gates() -> f64 {
    let eps_ox = 3.9 * 8.854e-12;
    let nmos = eps_ox * 0.74e-6 * 0.13e-6 / 2.2404e-9;
    let pmos = eps_ox * 1.12e-6 * 0.13e-6 / 1.9704e-9;
    4.0 * (nmos + pmos)
}

#[test]
fn the_reference_load_is_near_four_inverter_gates() {
    let kit = kit();
    let build = tempfile::tempdir().unwrap();
    let pool = Pool::new(1, build.path(), kit.sim_env()).unwrap();
    let (point, _) = reference(&kit, &pool);

    // the oxide bound is 16.1 fF; depletion below threshold takes some of it, so the measured
    // load sits a little under it, and a factor of 2 either way falls outside
    let hand = four_inverter_gates();
    let ratio = point.load() / hand;
    assert!((0.6..1.4).contains(&ratio), "load {:.3} fF against {:.3} fF by hand", point.load() * 1e15, hand * 1e15);
    for load in [point.load_rise, point.load_fall] {
        assert!((load / point.load() - 1.0).abs() < 0.05, "rise and fall loads differ: {point:?}");
    }
    for transition in [point.rise_transition, point.fall_transition] {
        assert!(transition > 20e-12 && transition < 200e-12, "{point:?}");
    }
}

#[test]
fn nor3_c_rise_and_fall_differ_at_the_reference_point() {
    let kit = kit();
    let build = tempfile::tempdir().unwrap();
    let pool = Pool::new(2, build.path(), kit.sim_env()).unwrap();
    let (point, thresholds) = reference(&kit, &pool);
    let corner = kit.corner("typ_1p20V_25C").unwrap();
    let shipped = shipped_library(&kit, &corner).unwrap();
    let cells = cell_specs(&kit, &shipped, &["sg13g2_nor3_2".to_string()]).unwrap();

    let specs: Vec<RampSpec> = charge::specs_of(&cells, 0).into_iter().filter(|spec| spec.pin == "C").collect();
    assert_eq!(specs.len(), 8);
    let slews = [point.rise_transition.min(point.fall_transition), point.rise_transition.max(point.fall_transition) * 1.5];
    let loads = |_: &pincap::measure::CellSpec| vec![point.load() * 0.5, point.load() * 2.0];
    let expected = |spec: &RampSpec, _: f64, _: f64| Some(point.slew(spec.edge));
    let results = charge::characterise(&pool, &corner, &thresholds, &cells, &specs, &slews, &loads, &point, &expected).unwrap();
    let all: Vec<&charge::RampResult> = results.iter().collect();
    let capacitance = charge::pin_capacitance(&all).unwrap();

    // design review finding 1: the driver-facing charge differs between edges
    assert!(
        bound_ratio(capacitance.rise, capacitance.fall) > 1.0,
        "rise {:.4} fF and fall {:.4} fF lie within 5 percent or 0.05 fF",
        capacitance.rise * 1e15,
        capacitance.fall * 1e15
    );
    assert!(capacitance.rise > capacitance.fall);
}
