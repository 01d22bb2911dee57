use anyhow::{anyhow, bail, Context, Result};

use super::capacitance_of;
use super::copies::Copies;
use crate::deck::{spice, vars, C_HELD};
use crate::kit::Corner;
use crate::logic::State;
use crate::measure::table::Table2;
use crate::measure::timing::reference::ReferencePoint;
use crate::measure::grid::starting_loads;
use crate::measure::{check_steps, first_point, output_follows, state_label, transient, Bench, CellSpec, Edge, PinSpec, Thresholds, T_START};
use crate::pool::{Job, Pool, Records};

/// C_total and C_held of one pin, edge and side state over input slew and load, with the
/// reference slew and load among the axis points.
#[derive(Debug, Clone)]
pub struct HeldResult {
    pub spec: PinSpec,
    pub total: Table2,
    pub held: Table2,
    pub reference: (f64, f64),
}

impl HeldResult {
    pub fn at(&self, slew: f64, load: f64) -> (f64, f64) {
        (self.total.lookup(slew, load), self.held.lookup(slew, load))
    }

    pub fn reference(&self) -> (f64, f64) {
        self.at(self.reference.0, self.reference.1)
    }
}

/// Every other point of a starting axis, with the reference value put in. Refused where the
/// reference value lands on an axis point, because the report reads it from its own point.
pub fn held_axis(axis: &[f64], reference: f64) -> Result<Vec<f64>> {
    let mut points: Vec<f64> = axis.iter().step_by(2).copied().collect();
    if let Some(last) = axis.last() {
        if points.last() != Some(last) {
            points.push(*last);
        }
    }
    if points.iter().any(|point| (point - reference).abs() <= 1e-6 * reference.abs()) {
        bail!("the reference value {reference:e} lies on an axis point");
    }
    points.push(reference);
    points.sort_by(f64::total_cmp);
    Ok(points)
}

pub struct HeldPoint {
    pub state: State,
    pub slew: f64,
    pub load: f64,
    /// The output transition where the output follows the pin, else None.
    pub output_transition: Option<f64>,
}

/// The window runs ten output transitions past the ramp. Where the output does not follow the
/// pin, the reference transition of the same edge stands in, because inner nets still move.
pub fn window(ramp: f64, output_transition: Option<f64>, reference: &ReferencePoint, edge: Edge) -> (f64, f64) {
    let transition = output_transition.unwrap_or(reference.slew(edge));
    let (step, _) = transient(ramp, transition);
    (step, T_START + ramp + 10.0 * transition)
}

pub fn job(name: &str, bench: &Bench, copies: &Copies, reference: &ReferencePoint, points: &[HeldPoint]) -> Result<Job> {
    let mut globals = bench.stepping_globals(points.iter().map(|point| &point.state))?;
    globals.extend(bench.copy_fields(&copies, &["held"])?);
    let mut point_fields = Vec::new();
    let mut records = Vec::new();
    for (index, point) in points.iter().enumerate() {
        let ramp = bench.thresholds.ramp(point.slew, bench.input_edge);
        let (step, stop) = window(ramp, point.output_transition, reference, bench.input_edge);
        check_steps(name, step, stop)?;
        point_fields.push(vars([
            ("index", index.to_string()),
            ("ramp_end", spice(T_START + ramp)),
            ("load", spice(point.load)),
            ("step", spice(step)),
            ("stop", spice(stop)),
            ("t_base", spice(0.5 * T_START)),
            ("side_levels", bench.side_levels(&point.state)?),
        ]));
        for record in ["base_free", "charge_free", "base_held", "charge_held"] {
            records.push(format!("{record}_{index}"));
        }
    }
    first_point(&mut globals, &point_fields);
    let deck = C_HELD.render(&globals, &point_fields).with_context(|| name.to_string())?;
    Ok(Job { name: name.to_string(), deck, records, points: points.len(), may_fail: Vec::new() })
}

/// C_total and C_held of each point from its records.
pub fn values_from(records: &Records, windows: &[f64], edge: Edge, vdd: f64) -> Result<Vec<(f64, f64)>> {
    windows
        .iter()
        .enumerate()
        .map(|(index, window)| {
            let total = capacitance_of(records, &format!("charge_free_{index}"), &format!("base_free_{index}"), *window, edge, vdd)?;
            let held = capacitance_of(records, &format!("charge_held_{index}"), &format!("base_held_{index}"), *window, edge, vdd)?;
            Ok((total, held))
        })
        .collect()
}

/// Runs one deck per pin, edge and side state given over every other point of the starting slew and
/// load axes, with the reference slew and load put in. A state that leaves the output still
/// starts on the two ends of the load axis.
#[allow(clippy::too_many_arguments)]
pub fn characterise(
    pool: &Pool,
    corner: &Corner,
    thresholds: &Thresholds,
    cells: &[CellSpec],
    specs: &[PinSpec],
    slews: &[f64],
    loads_of: &dyn Fn(&CellSpec) -> Vec<f64>,
    reference: &ReferencePoint,
    output_transition: &dyn Fn(&PinSpec, f64, f64) -> Option<f64>,
) -> Result<Vec<HeldResult>> {
    let mut jobs = Vec::new();
    let mut plans = Vec::new();
    for spec in specs {
        let cell = &cells[spec.cell];
        let slew_axis = held_axis(slews, reference.slew(spec.edge)).with_context(|| format!("{} slew axis", spec.label(cells)))?;
        let loads = starting_loads(&loads_of(cell), output_follows(cell, &spec.pin, &spec.state)?);
        let load_axis = held_axis(&loads, reference.load()).with_context(|| format!("{} load axis", spec.label(cells)))?;
        let mut points = Vec::new();
        for &slew in &slew_axis {
            for &load in &load_axis {
                points.push(HeldPoint { state: spec.state.clone(), slew, load, output_transition: output_transition(spec, slew, load) });
            }
        }
        let windows: Vec<f64> = points
            .iter()
            .map(|point| window(thresholds.ramp(point.slew, spec.edge), point.output_transition, reference, spec.edge).1 - T_START)
            .collect();

        let bench = Bench { corner, thresholds, cell, pin: spec.pin.clone(), input_edge: spec.edge, state: spec.state.clone() };
        let copies = Copies::new(cell, &spec.pin)?;
        jobs.push(job(&format!("c_held_{}", spec.job_name(cells)), &bench, &copies, reference, &points)?);
        plans.push((slew_axis, load_axis, windows));
    }

    let results = pool.run(&jobs)?;
    let mut out = Vec::new();
    for ((spec, (slew_axis, load_axis, windows)), records) in specs.iter().zip(plans).zip(&results) {
        let values = values_from(records, &windows, spec.edge, corner.vdd).with_context(|| spec.label(cells))?;
        let columns = load_axis.len();
        let rows = |pick: fn(&(f64, f64)) -> f64| -> Vec<Vec<f64>> { values.chunks(columns).map(|row| row.iter().map(pick).collect()).collect() };
        out.push(HeldResult {
            spec: spec.clone(),
            total: Table2::new(slew_axis.clone(), load_axis.clone(), rows(|value| value.0))?,
            held: Table2::new(slew_axis, load_axis, rows(|value| value.1))?,
            reference: (reference.slew(spec.edge), reference.load()),
        });
    }
    Ok(out)
}

const CSV_HEADER: &str = "cell,pin,edge,state,slew_ns,load_pf,c_total_ff,c_held_ff,miller_ff";

/// held.csv: one row per table point, in fF, ns and pF; the reference point is among them.
pub fn to_csv(results: &[HeldResult], cells: &[CellSpec]) -> String {
    let mut out = format!("{CSV_HEADER}\n");
    for result in results {
        let spec = &result.spec;
        for (i, slew) in result.total.index_1.iter().enumerate() {
            for (j, load) in result.total.index_2.iter().enumerate() {
                let (total, held) = (result.total.values[i][j], result.held.values[i][j]);
                out.push_str(&format!(
                    "{},{},{},{},{:.6},{:.6},{:.6},{:.6},{:.6}\n",
                    cells[spec.cell].name(),
                    spec.pin,
                    spec.edge.name(),
                    state_label(&spec.state),
                    slew * 1e9,
                    load * 1e12,
                    total * 1e15,
                    held * 1e15,
                    (total - held) * 1e15
                ));
            }
        }
    }
    out
}

/// One row of held.csv, in SI units.
#[derive(Debug, Clone, PartialEq)]
pub struct HeldRow {
    pub cell: String,
    pub pin: String,
    pub edge: Edge,
    pub state: String,
    pub slew: f64,
    pub load: f64,
    pub total: f64,
    pub held: f64,
}

pub fn rows_from_csv(text: &str) -> Result<Vec<HeldRow>> {
    let mut lines = text.lines();
    if lines.next() != Some(CSV_HEADER) {
        bail!("held.csv has no header line");
    }
    let mut rows = Vec::new();
    for (number, line) in lines.enumerate() {
        let fields: Vec<&str> = line.split(',').collect();
        if fields.len() != 9 {
            bail!("held.csv line {}: {} fields", number + 2, fields.len());
        }
        let parse = |text: &str| -> Result<f64> {
            text.parse::<f64>().ok().filter(|value| value.is_finite()).ok_or_else(|| anyhow!("held.csv line {}: {text:?} is not a number", number + 2))
        };
        let (total, held, miller) = (parse(fields[6])?, parse(fields[7])?, parse(fields[8])?);
        if (total - held - miller).abs() > 2e-6 {
            bail!("held.csv line {}: Miller {miller} is not C_total {total} less C_held {held}", number + 2);
        }
        rows.push(HeldRow {
            cell: fields[0].to_string(),
            pin: fields[1].to_string(),
            edge: Edge::parse(fields[2]).with_context(|| format!("held.csv line {}", number + 2))?,
            state: fields[3].to_string(),
            slew: parse(fields[4])? * 1e-9,
            load: parse(fields[5])? * 1e-12,
            total: total * 1e-15,
            held: held * 1e-15,
        });
    }
    Ok(rows)
}

/// The C_total and C_held tables of one pin, edge and state from held.csv rows.
pub fn tables_of(rows: &[HeldRow], cell: &str, pin: &str, edge: Edge, state: &str) -> Result<(Table2, Table2)> {
    let chosen: Vec<&HeldRow> = rows.iter().filter(|row| row.cell == cell && row.pin == pin && row.edge == edge && row.state == state).collect();
    let what = || format!("held.csv table {cell} {pin} {} {state}", edge.name());
    if chosen.is_empty() {
        bail!("{}: no rows", what());
    }
    let total: Vec<(f64, f64, f64)> = chosen.iter().map(|row| (row.slew, row.load, row.total)).collect();
    let held: Vec<(f64, f64, f64)> = chosen.iter().map(|row| (row.slew, row.load, row.held)).collect();
    Ok((Table2::from_points(&total).with_context(what)?, Table2::from_points(&held).with_context(what)?))
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::measure::capacitance::copies::tests::nor3;

    #[test]
    fn the_window_covers_ten_transitions_or_ten_reference_slews() {
        let reference = ReferencePoint { rise_transition: 90e-12, fall_transition: 75e-12, load_rise: 15e-15, load_fall: 15e-15 };
        let (_, stop) = window(150e-12, Some(40e-12), &reference, Edge::Rise);
        assert!((stop - (T_START + 150e-12 + 400e-12)).abs() < 1e-18);
        let (_, stop) = window(150e-12, None, &reference, Edge::Fall);
        assert!((stop - (T_START + 150e-12 + 750e-12)).abs() < 1e-18);
    }

    #[test]
    fn held_axes_take_every_other_point_and_the_reference() {
        let axis = [1.0, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0];
        assert_eq!(held_axis(&axis, 2.5).unwrap(), [1.0, 2.5, 3.0, 5.0, 7.0]);
        assert_eq!(held_axis(&axis[..6], 4.5).unwrap(), [1.0, 3.0, 4.5, 5.0, 6.0]);
        assert!(held_axis(&axis, 3.0).is_err());
    }

    // every corner differs, so a swapped axis or a wrong interval shows
    fn result() -> HeldResult {
        let slews = vec![20e-12, 90e-12, 300e-12];
        let loads = vec![2e-15, 15e-15, 100e-15];
        let total = vec![vec![6.0e-15, 6.1e-15, 6.3e-15], vec![6.2e-15, 6.25e-15, 6.5e-15], vec![6.6e-15, 6.7e-15, 6.9e-15]];
        let held = vec![vec![4.0e-15, 4.0e-15, 4.05e-15], vec![4.1e-15, 4.1e-15, 4.12e-15], vec![4.3e-15, 4.31e-15, 4.33e-15]];
        HeldResult {
            spec: PinSpec { cell: 0, pin: "C".to_string(), edge: Edge::Rise, state: [("A".to_string(), false), ("B".to_string(), true)].into_iter().collect() },
            total: Table2::new(slews.clone(), loads.clone(), total).unwrap(),
            held: Table2::new(slews, loads, held).unwrap(),
            reference: (90e-12, 15e-15),
        }
    }

    #[test]
    fn held_tables_read_back_from_csv() {
        let cells = vec![nor3()];
        let text = to_csv(&[result()], &cells);
        let rows = rows_from_csv(&text).unwrap();
        let (total, held) = tables_of(&rows, "sg13g2_nor3_2", "C", Edge::Rise, "A=0 B=1").unwrap();
        assert_eq!((total.index_1.len(), total.index_2.len()), (3, 3));
        assert!((total.values[1][2] - 6.5e-15).abs() < 1e-21 && (held.values[2][0] - 4.3e-15).abs() < 1e-21);
        assert!(tables_of(&rows, "sg13g2_nor3_2", "C", Edge::Fall, "A=0 B=1").is_err());
        // a row short of the grid
        let short: Vec<HeldRow> = rows.iter().skip(1).cloned().collect();
        assert!(tables_of(&short, "sg13g2_nor3_2", "C", Edge::Rise, "A=0 B=1").is_err());
    }

    #[test]
    fn garbled_held_csv_fails() {
        let cells = vec![nor3()];
        let text = to_csv(&[result()], &cells);
        assert!(rows_from_csv(&text.replacen("cell,", "cel,", 1)).is_err());
        assert!(rows_from_csv(&text.replacen("6.250000", "6.2x", 1)).is_err());
        assert!(rows_from_csv(&text.replacen(",rise,", ",up,", 1)).is_err());
        // a Miller column that is not the difference of the other two
        assert!(rows_from_csv(&text.replacen("2.150000", "2.250000", 1)).is_err());
        let cut = &text[..text.len() - 10];
        assert!(rows_from_csv(cut).is_err());
    }

    #[test]
    fn miller_off_the_grid_in_both_axes_and_in_the_last_interval() {
        let result = result();
        // half way in slew from 90 to 300 ps, a quarter in load from 15 to 100 fF:
        // total 6.25, 6.5, 6.7, 6.9 and held 4.1, 4.12, 4.31, 4.33 at the corners
        let (total, held) = result.at(195e-12, 36.25e-15);
        let expected_total = 0.5 * 0.75 * 6.25 + 0.5 * 0.25 * 6.5 + 0.5 * 0.75 * 6.7 + 0.5 * 0.25 * 6.9;
        let expected_held = 0.5 * 0.75 * 4.1 + 0.5 * 0.25 * 4.12 + 0.5 * 0.75 * 4.31 + 0.5 * 0.25 * 4.33;
        assert!((total * 1e15 - expected_total).abs() < 1e-9, "{total:e}");
        assert!((held * 1e15 - expected_held).abs() < 1e-9, "{held:e}");
        assert_eq!(result.reference(), (6.25e-15, 4.1e-15));
    }
}
