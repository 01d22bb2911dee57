mod common;

use common::{setup, Setup};
use pincap::logic::State;
use pincap::measure::capacitance::three_state::{self, OutputPoint};
use pincap::measure::capacitance::capacitance;
use pincap::measure::{Bench, Edge};

fn levels(a: bool, te_b: bool) -> State {
    [("A".to_string(), a), ("TE_B".to_string(), te_b)].into_iter().collect()
}

// Z of sg13g2_ebufn_2 with its driver off, from the c_three_state deck, against a deck written
// here for each point with a PWL ramp and a fixed step fifty times finer. With A=0 the stack node
// under Z follows it up to a threshold short of the rail, so C_ramp to the threshold on a rising
// Z is about twice the value with A=1 (5.03 against 2.41 fF in the study decks), which catches a
// swapped level of A or a swapped edge.
#[test]
fn z_with_the_driver_off_agrees_with_a_plain_deck() {
    let Setup { _build, pool, corner, thresholds, point: reference, cells } = setup(&["sg13g2_ebufn_2"]);
    let cell = &cells[0];
    let subckt = cell.netlist.text.trim_end();
    let mut found = Vec::new();
    for edge in [Edge::Rise, Edge::Fall] {
        let slew = reference.slew(edge);
        let bench = Bench { corner: &corner, thresholds: &thresholds, cell, pin: "Z".to_string(), input_edge: edge, state: levels(false, true) };
        let points: Vec<OutputPoint> = [false, true].iter().map(|a| OutputPoint { state: levels(*a, true), slew }).collect();
        let records = pool.run(&[three_state::job(&format!("z_{}", edge.name()), &bench, &points).unwrap()]).unwrap();
        let ramp = thresholds.ramp(slew, edge);
        let share = thresholds.threshold_share(edge);
        let values = three_state::values_from(&records[0], &[ramp, ramp], share, edge, corner.vdd).unwrap();

        for (a, (threshold, whole)) in [false, true].iter().zip(values) {
            let (start, end) = if edge == Edge::Rise { (0.0, corner.vdd) } else { (corner.vdd, 0.0) };
            let t_start = 50e-12;
            let step = share * ramp / 1000.0;
            let deck = format!(
                "plain three-state output\n.lib cornerMOSlv.lib {}\n.temp {}\n.option reltol=1e-4 num_threads=1\n{subckt}\nvdd vdd 0 {}\nvss vss 0 0\nva a 0 {}\nvte te_b 0 {}\nvz z 0 pwl(0 {start} {t_start:e} {start} {:e} {end})\nxdut z a te_b vdd vss sg13g2_ebufn_2\n.control\ntran {step:e} {:e} 0 {step:e}\nmeas tran base find i(vz) at={:e}\nmeas tran part integ i(vz) from={t_start:e} to={:e}\nmeas tran whole integ i(vz) from={t_start:e} to={:e}\n.endc\n.end\n",
                corner.section,
                corner.temp,
                corner.vdd,
                if *a { corner.vdd } else { 0.0 },
                corner.vdd,
                t_start + ramp,
                t_start + 1.05 * ramp,
                0.5 * t_start,
                t_start + share * ramp,
                t_start + ramp
            );
            let log = pool.run_in(&format!("plain_z_{}_{}", edge.name(), u8::from(*a)), &deck, &_build.path().join("plain")).unwrap();
            let planned = ["base".to_string(), "part".to_string(), "whole".to_string()];
            let records = pincap::pool::records_from_log(&log, &planned).unwrap();
            let plain = capacitance(edge, records["part"], records["base"], share * ramp, share * corner.vdd).unwrap();
            let plain_whole = capacitance(edge, records["whole"], records["base"], ramp, corner.vdd).unwrap();
            println!(
                "sg13g2_ebufn_2 Z {} with A={}: to the threshold {:.4} fF, plain {:.4} fF; over the whole ramp {:.4} fF, plain {:.4} fF",
                edge.name(),
                u8::from(*a),
                threshold * 1e15,
                plain * 1e15,
                whole * 1e15,
                plain_whole * 1e15
            );
            assert!(((threshold - plain) / plain).abs() < 5e-3, "{threshold:e} {plain:e}");
            assert!(((whole - plain_whole) / plain_whole).abs() < 5e-3, "{whole:e} {plain_whole:e}");
            found.push(threshold);
        }
    }
    // rising: A=0 against A=1; falling: A=1 against A=0
    assert!(found[0] > 1.5 * found[1] && found[3] > 1.5 * found[2], "{found:?}");
}

#[test]
fn z_is_refused_where_the_driver_is_on() {
    let Setup { _build, corner, thresholds, point: reference, cells, .. } = setup(&["sg13g2_ebufn_2"]);
    let cell = &cells[0];
    let bench = Bench { corner: &corner, thresholds: &thresholds, cell, pin: "Z".to_string(), input_edge: Edge::Rise, state: levels(true, true) };
    let slew = reference.slew(Edge::Rise);
    let on = [OutputPoint { state: levels(true, true), slew }, OutputPoint { state: levels(true, false), slew }];
    let message = three_state::job("z_on", &bench, &on).unwrap_err().to_string();
    assert!(message.contains("the driver of sg13g2_ebufn_2 is on with A=1 TE_B=0"), "{message}");
    assert!(three_state::job("z_off", &bench, &on[..1]).is_ok());
    // an input pin is no three-state output
    let input = Bench { pin: "A".to_string(), state: [("TE_B".to_string(), true)].into_iter().collect(), ..bench };
    assert!(three_state::job("a", &input, &[OutputPoint { state: levels(true, true), slew }]).unwrap_err().to_string().contains("is not the output"));
    assert_eq!(three_state::off_states(cell).unwrap(), vec![levels(false, true), levels(true, true)]);
}
