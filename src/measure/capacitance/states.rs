use anyhow::{anyhow, bail, Context, Result};

use super::capacitances_from;
use super::after;
use super::copies::Copies;
use super::held::{self, HeldPoint, HeldResult};
use super::ramp::{self, RampPoint, RampResult};
use crate::kit::Corner;
use crate::measure::timing::reference::ReferencePoint;
use crate::measure::{output_follows, side_states, state_label, Bench, CellSpec, Edge, PinSpec, Thresholds, T_START};
use crate::pool::Pool;

/// C_ramp, C_total and C_held of one pin, edge and side state at the reference point, C_ramp
/// after the opposite edge and C_ramp over the whole ramp.
#[derive(Debug, Clone)]
pub struct StateValues {
    pub spec: PinSpec,
    /// Whether the output follows the pin in this state.
    pub follows: bool,
    pub ramp: f64,
    /// C_ramp of the same edge made after the opposite edge and the hold (after::HOLD).
    pub after: f64,
    /// The charge over the whole ideal ramp over the supply, from DC: the charge that a
    /// table made by the first release's definition holds, which the findings compare.
    pub whole: f64,
    pub total: f64,
    pub held: f64,
}

/// C_ramp, C_total and C_held of every side state of each pin and edge at the reference slew
/// and load, C_ramp after the opposite edge and C_ramp over the whole ramp. A state with tables
/// takes the first three from its own table decks, which simulate the reference point among
/// their points; the other states run in one c_ramp and one c_held deck per pin and edge. Every
/// state runs in one c_after deck and one whole-ramp c_ramp deck per pin and edge. `output_transition` sets each point's step and window as in the table
/// decks.
#[allow(clippy::too_many_arguments)]
pub fn characterise(
    pool: &Pool,
    corner: &Corner,
    thresholds: &Thresholds,
    cells: &[CellSpec],
    reference: &ReferencePoint,
    output_transition: &dyn Fn(&PinSpec, f64, f64) -> Option<f64>,
    ramps: &[RampResult],
    helds: &[HeldResult],
) -> Result<Vec<StateValues>> {
    let mut after_jobs = Vec::new();
    let mut whole_jobs = Vec::new();
    let mut jobs = Vec::new();
    let mut after_plans = Vec::new();
    let mut plans = Vec::new();
    // C_ramp, C_total and C_held by pin, edge and state, from tables or from the state decks
    let mut known: Vec<(PinSpec, bool, f64, f64, f64)> = Vec::new();
    for (index, cell) in cells.iter().enumerate() {
        for pin in &cell.inputs {
            let copies = Copies::new(cell, pin)?;
            for edge in [Edge::Rise, Edge::Fall] {
                let (slew, load) = (reference.slew(edge), reference.load());
                let states = side_states(cell, pin);
                let bench = Bench { corner, thresholds, cell, pin: pin.clone(), input_edge: edge, state: states[0].clone() };
                let name = format!("{}_{}_{}", cell.name(), pin, edge.name());

                // every state after the opposite edge
                let all: Vec<PinSpec> = states.iter().map(|state| PinSpec { cell: index, pin: pin.clone(), edge, state: state.clone() }).collect();
                let after_points: Vec<RampPoint> =
                    all.iter().map(|spec| RampPoint { state: spec.state.clone(), slew, load, output_transition: output_transition(spec, slew, load) }).collect();
                after_jobs.push(after::job(&format!("c_after_states_{name}"), &bench, reference, &after_points, after::HOLD)?);
                // every state over the whole ramp, in one deck whose step resolves that window
                whole_jobs.push(ramp::window_job(&format!("c_whole_states_{name}"), &bench, &after_points, 1.0)?);
                let highs = all.iter().map(|spec| after::level_before(cell, pin, edge, &spec.state)).collect::<Result<Vec<Option<bool>>>>()?;
                after_plans.push((all, highs, thresholds.ramp(slew, edge)));

                let mut specs = Vec::new();
                for state in states {
                    let spec = PinSpec { cell: index, pin: pin.clone(), edge, state };
                    let follows = output_follows(cell, pin, &spec.state)?;
                    match (ramps.iter().find(|result| result.spec == spec), helds.iter().find(|result| result.spec == spec)) {
                        (Some(ramp), Some(held)) => {
                            let (total, held) = held.reference();
                            known.push((spec, follows, ramp.reference, total, held));
                        }
                        (None, None) => specs.push(spec),
                        _ => bail!("{}: a C_ramp table without C_total and C_held tables, or the other way round", spec.label(cells)),
                    }
                }
                if specs.is_empty() {
                    continue;
                }
                let transitions: Vec<Option<f64>> = specs.iter().map(|spec| output_transition(spec, slew, load)).collect();
                let ramp_points: Vec<RampPoint> = specs
                    .iter()
                    .zip(&transitions)
                    .map(|(spec, transition)| RampPoint { state: spec.state.clone(), slew, load, output_transition: *transition })
                    .collect();
                let held_points: Vec<HeldPoint> = specs
                    .iter()
                    .zip(&transitions)
                    .map(|(spec, transition)| HeldPoint { state: spec.state.clone(), slew, load, output_transition: *transition })
                    .collect();

                let bench = bench.with_state(&specs[0].state)?;
                let follows = specs
                    .iter()
                    .map(|spec| Ok(bench.with_state(&spec.state)?.output_edge()?.is_some()))
                    .collect::<Result<Vec<bool>>>()?;
                jobs.push(ramp::job(&format!("c_ramp_states_{name}"), &bench, &ramp_points)?);
                jobs.push(held::job(&format!("c_held_states_{name}"), &bench, &copies, reference, &held_points)?);
                let ramp = thresholds.ramp(slew, edge);
                let windows: Vec<f64> =
                    transitions.iter().map(|transition| held::window(ramp, *transition, reference, edge).1 - T_START).collect();
                plans.push((specs, follows, ramp, windows));
            }
        }
    }

    // the after-edge decks first, the whole-ramp decks next, then a c_ramp and a c_held deck for
    // each pin and edge planned
    let count = after_jobs.len();
    after_jobs.extend(whole_jobs);
    after_jobs.extend(jobs);
    let results = if after_jobs.is_empty() { Vec::new() } else { pool.run(&after_jobs)? };
    if results.len() < 2 * count {
        bail!("the after-edge and whole-ramp sweeps lost their records");
    }
    let (after_records, rest) = results.split_at(count);
    let (whole_records, state_records) = rest.split_at(count);
    let mut afters: Vec<(PinSpec, f64, f64)> = Vec::new();
    for ((specs, highs, ramp), (records, whole)) in after_plans.into_iter().zip(after_records.iter().zip(whole_records)) {
        let label = format!("{}/{}/{} after the opposite edge, every side state", cells[specs[0].cell].name(), specs[0].pin, specs[0].edge.name());
        let ramps = vec![ramp; specs.len()];
        let values = after::values_from(records, &ramps, thresholds.threshold_share(specs[0].edge), &highs, specs[0].edge, corner.vdd).with_context(|| label.clone())?;
        let wholes = capacitances_from(whole, &ramps, 1.0, specs[0].edge, corner.vdd).with_context(|| label.replace("after the opposite edge", "over the whole ramp"))?;
        afters.extend(specs.into_iter().zip(values).zip(wholes).map(|((spec, after), whole)| (spec, after, whole)));
    }
    if state_records.len() != 2 * plans.len() {
        bail!("a state sweep lost its records");
    }
    for ((specs, follows, ramp, windows), records) in plans.into_iter().zip(state_records.chunks(2)) {
        let [ramp_records, held_records] = records else { bail!("a state sweep lost its records") };
        let edge = specs[0].edge;
        let label = || format!("{}/{}/{} every side state", cells[specs[0].cell].name(), specs[0].pin, edge.name());
        let ramps = capacitances_from(ramp_records, &vec![ramp; specs.len()], thresholds.threshold_share(edge), edge, corner.vdd).with_context(label)?;
        let helds = held::values_from(held_records, &windows, edge, corner.vdd).with_context(label)?;
        for (((spec, follows), ramp), (total, held)) in specs.into_iter().zip(follows).zip(ramps).zip(helds) {
            known.push((spec, follows, ramp, total, held));
        }
    }

    let mut out = Vec::new();
    for (spec, follows, ramp, total, held) in known {
        let (after, whole) = afters
            .iter()
            .find(|(done, _, _)| *done == spec)
            .map(|(_, after, whole)| (*after, *whole))
            .ok_or_else(|| anyhow!("{}: no C_ramp after the opposite edge", spec.label(cells)))?;
        out.push(StateValues { spec, follows, ramp, after, whole, total, held });
    }

    // every pin and edge in side-state order, as states.csv lists them
    let order = |value: &StateValues| {
        let cell = &cells[value.spec.cell];
        let pin = cell.inputs.iter().position(|pin| *pin == value.spec.pin).unwrap_or(usize::MAX);
        let state = side_states(cell, &value.spec.pin).iter().position(|state| *state == value.spec.state).unwrap_or(usize::MAX);
        (value.spec.cell, pin, value.spec.edge != Edge::Rise, state)
    };
    out.sort_by_key(order);
    Ok(out)
}

/// Mean C_ramp, C_total and C_held over the side states of one pin and edge.
pub fn means(values: &[StateValues], cell: usize, pin: &str, edge: Edge) -> Result<(f64, f64, f64)> {
    let chosen: Vec<&StateValues> = values.iter().filter(|value| value.spec.cell == cell && value.spec.pin == pin && value.spec.edge == edge).collect();
    if chosen.is_empty() {
        bail!("no side state of pin {pin} was run on the {} edge", edge.name());
    }
    let count = chosen.len() as f64;
    let mean = |pick: fn(&StateValues) -> f64| chosen.iter().map(|value| pick(value)).sum::<f64>() / count;
    Ok((mean(|value| value.ramp), mean(|value| value.total), mean(|value| value.held)))
}

/// Liberty pin capacitance of one pin: the mean C_ramp over every side state at the reference
/// point for each edge, and the least and greatest over those states and the tables.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct PinCapacitance {
    pub rise: f64,
    pub fall: f64,
    pub rise_range: (f64, f64),
    pub fall_range: (f64, f64),
}

impl PinCapacitance {
    pub fn capacitance(&self) -> f64 {
        0.5 * (self.rise + self.fall)
    }
}

pub fn pin_capacitance(states: &[&StateValues], tables: &[&RampResult]) -> Result<PinCapacitance> {
    let edge = |edge: Edge| -> Result<(f64, (f64, f64))> {
        let chosen: Vec<f64> = states.iter().filter(|value| value.spec.edge == edge).map(|value| value.ramp).collect();
        if chosen.is_empty() {
            bail!("no C_ramp at the reference point for the {} edge", edge.name());
        }
        let mean = chosen.iter().sum::<f64>() / chosen.len() as f64;
        let mut least = chosen.iter().copied().fold(f64::INFINITY, f64::min);
        let mut greatest = chosen.iter().copied().fold(f64::NEG_INFINITY, f64::max);
        for result in tables.iter().filter(|result| result.spec.edge == edge && result.miss.is_none()) {
            least = least.min(result.table.least()).min(result.reference);
            greatest = greatest.max(result.table.greatest()).max(result.reference);
        }
        Ok((mean, (least, greatest)))
    };
    let (rise, rise_range) = edge(Edge::Rise)?;
    let (fall, fall_range) = edge(Edge::Fall)?;
    Ok(PinCapacitance { rise, fall, rise_range, fall_range })
}

const CSV_HEADER: &str = "cell,pin,edge,state,follows,c_ramp_ff,c_ramp_after_ff,c_ramp_whole_ff,c_total_ff,c_held_ff,miller_ff";

/// states.csv: one row per pin, edge and side state at the reference point, in fF, with C_ramp
/// after the opposite edge and C_ramp over the whole ramp beside C_ramp from DC.
pub fn to_csv(values: &[StateValues], cells: &[CellSpec]) -> String {
    let mut out = format!("{CSV_HEADER}\n");
    for value in values {
        let spec = &value.spec;
        out.push_str(&format!(
            "{},{},{},{},{},{:.6},{:.6},{:.6},{:.6},{:.6},{:.6}\n",
            cells[spec.cell].name(),
            spec.pin,
            spec.edge.name(),
            state_label(&spec.state),
            u8::from(value.follows),
            value.ramp * 1e15,
            value.after * 1e15,
            value.whole * 1e15,
            value.total * 1e15,
            value.held * 1e15,
            (value.total - value.held) * 1e15
        ));
    }
    out
}

/// One row of states.csv, in farads.
#[derive(Debug, Clone, PartialEq)]
pub struct StateRow {
    pub cell: String,
    pub pin: String,
    pub edge: Edge,
    pub state: String,
    pub follows: bool,
    pub ramp: f64,
    pub after: f64,
    pub whole: f64,
    pub total: f64,
    pub held: f64,
}

pub fn rows_from_csv(text: &str) -> Result<Vec<StateRow>> {
    let mut lines = text.lines();
    if lines.next() != Some(CSV_HEADER) {
        bail!("states.csv has no header line");
    }
    let mut rows = Vec::new();
    for (number, line) in lines.enumerate() {
        let line_number = number + 2;
        let fields: Vec<&str> = line.split(',').collect();
        if fields.len() != 11 {
            bail!("states.csv line {line_number}: {} fields", fields.len());
        }
        let parse = |text: &str| -> Result<f64> {
            text.parse::<f64>().ok().filter(|value| value.is_finite()).ok_or_else(|| anyhow!("states.csv line {line_number}: {text:?} is not a number"))
        };
        let follows = match fields[4] {
            "0" => false,
            "1" => true,
            other => bail!("states.csv line {line_number}: follows is {other:?}, not 0 or 1"),
        };
        let (total, held, miller) = (parse(fields[8])?, parse(fields[9])?, parse(fields[10])?);
        if (total - held - miller).abs() > 2e-6 {
            bail!("states.csv line {line_number}: Miller {miller} is not C_total {total} less C_held {held}");
        }
        rows.push(StateRow {
            cell: fields[0].to_string(),
            pin: fields[1].to_string(),
            edge: Edge::parse(fields[2]).with_context(|| format!("states.csv line {line_number}"))?,
            state: fields[3].to_string(),
            follows,
            ramp: parse(fields[5])? * 1e-15,
            after: parse(fields[6])? * 1e-15,
            whole: parse(fields[7])? * 1e-15,
            total: total * 1e-15,
            held: held * 1e-15,
        });
    }
    Ok(rows)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::logic::State;

    fn value(pin: &str, edge: Edge, high: bool, ramp: f64) -> StateValues {
        let state: State = [("B".to_string(), high)].into_iter().collect();
        StateValues { spec: PinSpec { cell: 0, pin: pin.to_string(), edge, state }, follows: high, ramp, after: ramp + 0.5e-15, whole: ramp + 0.7e-15, total: ramp + 1e-15, held: ramp - 1e-15 }
    }

    #[test]
    fn means_take_every_state_of_the_pin_and_edge_only() {
        let values = vec![value("A", Edge::Rise, false, 2e-15), value("A", Edge::Rise, true, 4e-15), value("A", Edge::Fall, true, 9e-15), value("B", Edge::Rise, true, 7e-15)];
        let (ramp, total, held) = means(&values, 0, "A", Edge::Rise).unwrap();
        assert!((ramp - 3e-15).abs() < 1e-24 && (total - 4e-15).abs() < 1e-24 && (held - 2e-15).abs() < 1e-24);
        assert!(means(&values, 0, "C", Edge::Rise).is_err());
    }

    fn nand2() -> Vec<CellSpec> {
        let netlist = ".subckt sg13g2_nand2_1 Y A B VDD VSS\nXN0 Y A net1 VSS sg13_lv_nmos w=740.00n l=130.00n\n.ends\n";
        vec![CellSpec {
            netlist: crate::kit::CellNetlist::read(netlist, "sg13g2_nand2_1").unwrap(),
            area: 7.2576,
            output: "Y".to_string(),
            function: crate::logic::Expr::parse("!(A*B)").unwrap(),
            function_text: "!(A*B)".to_string(),
            inputs: vec!["A".to_string(), "B".to_string()],
            max_capacitance: 0.3,
            three_state: None,
        }]
    }

    #[test]
    fn rows_read_back_and_garbled_rows_fail() {
        let cells = nand2();
        let values = vec![value("A", Edge::Rise, false, 2e-15), value("A", Edge::Fall, true, 4e-15)];
        let text = to_csv(&values, &cells);
        let rows = rows_from_csv(&text).unwrap();
        assert_eq!(rows.len(), 2);
        assert!(!rows[0].follows && rows[1].follows);
        assert_eq!(rows[1].state, "B=1");
        assert!((rows[1].total - 5e-15).abs() < 1e-21);
        assert!((rows[1].after - 4.5e-15).abs() < 1e-21 && (rows[1].ramp - 4e-15).abs() < 1e-21);
        assert!(rows_from_csv(&text.replacen("cell,", "cel,", 1)).is_err());
        assert!(rows_from_csv(&text.replacen(",1,4.0", ",2,4.0", 1)).is_err());
        assert!(rows_from_csv(&text.replacen("5.000000", "5.1", 1)).is_err());
        assert!(rows_from_csv(&text.replacen("4.000000", "x", 1)).is_err());
        assert!(rows_from_csv(&text[..text.len() - 10]).is_err());
    }

    #[test]
    fn a_missing_or_garbled_after_edge_or_whole_ramp_column_fails() {
        let values = vec![value("A", Edge::Rise, false, 2e-15), value("A", Edge::Fall, true, 4e-15)];
        let text = to_csv(&values, &nand2());
        let rows = rows_from_csv(&text).unwrap();
        assert!((rows[0].after - 2.5e-15).abs() < 1e-21 && (rows[0].whole - 2.7e-15).abs() < 1e-21);
        // column 6 is C_ramp after the opposite edge (2.5 fF in the first row), column 7 C_ramp
        // over the whole ramp (2.7 fF)
        for (column, name, first) in [(6, "c_ramp_after_ff", "2.500000"), (7, "c_ramp_whole_ff", "2.700000")] {
            // the column dropped from the header and from every row, as states.csv was before it
            let dropped: String = text
                .lines()
                .map(|line| {
                    let mut fields: Vec<&str> = line.split(',').collect();
                    fields.remove(column);
                    format!("{}\n", fields.join(","))
                })
                .collect();
            assert!(!dropped.lines().next().unwrap().contains(name));
            assert!(rows_from_csv(&dropped).unwrap_err().to_string().contains("no header"), "{name}");
            // the header kept but the value gone from one row
            let short = text.replacen(&format!(",{first},"), ",", 1);
            assert_ne!(short, text);
            assert!(rows_from_csv(&short).unwrap_err().to_string().contains("10 fields"), "{name}");
            // a value that is not a number, and one that is not finite
            for garbled in ["2.5x", "inf", ""] {
                let bad = text.replacen(&format!(",{first},"), &format!(",{garbled},"), 1);
                assert!(rows_from_csv(&bad).unwrap_err().to_string().contains("is not a number"), "{name} {garbled}");
            }
        }
    }
}
