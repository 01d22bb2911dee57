use anyhow::{anyhow, bail, Context, Result};

use super::reference::ReferencePoint;
use super::sweep::StateValues;
use super::table::Table2;
use super::{check_steps, state_label, transient, Bench, CellSpec, Edge, PinSpec, Thresholds, T_START};
use crate::deck::{spice, vars, C_RAMP};
use crate::kit::Corner;
use crate::logic::State;
use crate::pool::{Job, Pool, Records};

#[derive(Debug, Clone)]
pub struct RampResult {
    pub spec: PinSpec,
    pub table: Table2,
    pub reference: f64,
}

pub struct RampPoint {
    pub state: State,
    pub slew: f64,
    pub load: f64,
    /// The output transition where the output follows the pin, else None.
    pub output_transition: Option<f64>,
}

pub fn job(name: &str, bench: &Bench, points: &[RampPoint]) -> Result<Job> {
    let mut globals = bench.globals()?;
    if points.iter().any(|point| point.state != bench.state) {
        globals.insert("state".to_string(), "each side state in turn".to_string());
    }
    let mut point_fields = Vec::new();
    let mut records = Vec::new();
    for (index, point) in points.iter().enumerate() {
        let ramp = bench.thresholds.ramp(point.slew, bench.input_edge);
        let (step, _) = transient(ramp, point.output_transition.unwrap_or(ramp));
        let t_end = T_START + ramp;
        let stop = t_end + 0.05 * ramp;
        check_steps(name, step, stop)?;
        let fields = vars([
            ("index", index.to_string()),
            ("ramp", spice(ramp)),
            ("load", spice(point.load)),
            ("step", spice(step)),
            ("stop", spice(stop)),
            ("t_base", spice(0.5 * T_START)),
            ("t_end", spice(t_end)),
            ("side_levels", bench.side_levels(&point.state)?),
        ]);
        point_fields.push(fields);
        records.push(format!("base_{index}"));
        records.push(format!("charge_{index}"));
    }
    let deck = C_RAMP.render(&globals, &point_fields).with_context(|| name.to_string())?;
    Ok(Job { name: name.to_string(), deck, records })
}

/// The capacitance from the charge drawn over a window of `window` seconds, with the gate's
/// DC current before the edge taken out. A rising input draws current out of the source.
pub fn capacitance(edge: Edge, charge: f64, base: f64, window: f64, vdd: f64) -> Result<f64> {
    let sign = match edge {
        Edge::Rise => -1.0,
        Edge::Fall => 1.0,
    };
    let value = sign * (charge - base * window) / vdd;
    if !(value > 0.0) {
        bail!("the charge {charge:e} C with base {base:e} A gives {value:e} F, not a positive capacitance");
    }
    Ok(value)
}

/// The capacitance from a charge record and its base record over a window.
pub fn capacitance_of(records: &Records, charge: &str, base: &str, window: f64, edge: Edge, vdd: f64) -> Result<f64> {
    let get = |name: &str| records.get(name).copied().ok_or_else(|| anyhow!("record {name} is missing"));
    capacitance(edge, get(charge)?, get(base)?, window, vdd).with_context(|| format!("record {charge}"))
}

pub fn capacitances_from(records: &Records, ramps: &[f64], edge: Edge, vdd: f64) -> Result<Vec<f64>> {
    ramps
        .iter()
        .enumerate()
        .map(|(index, ramp)| capacitance_of(records, &format!("charge_{index}"), &format!("base_{index}"), *ramp, edge, vdd))
        .collect()
}

/// Tabulates C_ramp over the slew and load axes and at the reference point, one deck per
/// pin, edge and side state given. `output_transition` gives the expected output transition where
/// the state lets the output follow the pin.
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
) -> Result<Vec<RampResult>> {
    let mut jobs = Vec::new();
    let mut plans: Vec<(Vec<f64>, Vec<f64>)> = Vec::new();
    for spec in specs {
        let cell = &cells[spec.cell];
        let loads = loads_of(cell);
        let mut points = Vec::new();
        for &slew in slews {
            for &load in &loads {
                points.push(RampPoint { state: spec.state.clone(), slew, load, output_transition: output_transition(spec, slew, load) });
            }
        }
        let (slew, load) = (reference.slew(spec.edge), reference.load());
        points.push(RampPoint { state: spec.state.clone(), slew, load, output_transition: output_transition(spec, slew, load) });

        let bench = Bench {
            corner,
            thresholds,
            cell,
            pin: spec.pin.clone(),
            input_edge: spec.edge,
            state: spec.state.clone(),
        };
        let name = format!("c_ramp_{}", spec.job_name(cells));
        jobs.push(job(&name, &bench, &points)?);
        let ramps: Vec<f64> = points.iter().map(|point| thresholds.ramp(point.slew, spec.edge)).collect();
        plans.push((loads, ramps));
    }

    let results = pool.run(&jobs)?;
    let mut out = Vec::new();
    for ((spec, (loads, ramps)), records) in specs.iter().zip(plans).zip(&results) {
        let values = capacitances_from(records, &ramps, spec.edge, corner.vdd).with_context(|| spec.label(cells))?;
        let (grid, reference_value) = values.split_at(values.len() - 1);
        let rows: Vec<Vec<f64>> = grid.chunks(loads.len()).map(|row| row.to_vec()).collect();
        let table = Table2::new(slews.to_vec(), loads.clone(), rows)?;
        out.push(RampResult { spec: spec.clone(), table, reference: reference_value[0] });
    }
    Ok(out)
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
        for result in tables.iter().filter(|result| result.spec.edge == edge) {
            least = least.min(result.table.least()).min(result.reference);
            greatest = greatest.max(result.table.greatest()).max(result.reference);
        }
        Ok((mean, (least, greatest)))
    };
    let (rise, rise_range) = edge(Edge::Rise)?;
    let (fall, fall_range) = edge(Edge::Fall)?;
    Ok(PinCapacitance { rise, fall, rise_range, fall_range })
}

/// capacitance.csv: one row per table point, in fF, ns and pF.
pub fn to_csv(results: &[RampResult], cells: &[CellSpec]) -> String {
    let mut out = String::from("cell,pin,edge,state,slew_ns,load_pf,c_ramp_ff\n");
    for result in results {
        let spec = &result.spec;
        let state = state_label(&spec.state);
        for (i, slew) in result.table.index_1.iter().enumerate() {
            for (j, load) in result.table.index_2.iter().enumerate() {
                out.push_str(&format!(
                    "{},{},{},{},{},{},{:.6}\n",
                    cells[spec.cell].name(),
                    spec.pin,
                    spec.edge.name(),
                    state,
                    slew * 1e9,
                    load * 1e12,
                    result.table.values[i][j] * 1e15
                ));
            }
        }
    }
    out
}

/// Reads the C_ramp table of one pin, edge and state back from capacitance.csv.
pub fn table_from_csv(text: &str, cell: &str, pin: &str, edge: Edge, state: &str) -> Result<Table2> {
    let mut lines = text.lines();
    if lines.next() != Some("cell,pin,edge,state,slew_ns,load_pf,c_ramp_ff") {
        bail!("capacitance.csv has no header line");
    }
    let mut points = Vec::new();
    for (number, line) in lines.enumerate() {
        let fields: Vec<&str> = line.split(',').collect();
        if fields.len() != 7 {
            bail!("capacitance.csv line {}: {} fields", number + 2, fields.len());
        }
        if fields[0] != cell || fields[1] != pin || fields[2] != edge.name() || fields[3] != state {
            continue;
        }
        let parse = |text: &str| -> Result<f64> {
            text.parse::<f64>().map_err(|_| anyhow!("capacitance.csv line {}: {text:?} is not a number", number + 2))
        };
        points.push((parse(fields[4])? * 1e-9, parse(fields[5])? * 1e-12, parse(fields[6])? * 1e-15));
    }
    if points.is_empty() {
        bail!("capacitance.csv has no table for {cell} {pin} {} {state}", edge.name());
    }
    Table2::from_points(&points).with_context(|| format!("capacitance.csv table {cell} {pin} {} {state}", edge.name()))
}
