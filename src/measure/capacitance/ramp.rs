use anyhow::{anyhow, bail, Context, Result};

use super::capacitances_from;
use crate::bounds::{Bound, CAPACITANCE};
use crate::deck::{spice, vars, C_RAMP};
use crate::kit::Corner;
use crate::logic::State;
use crate::measure::grid::{key, refine, starting_loads, Checks, Grid, Sampled, CAPACITANCE_LIMITS};
use crate::measure::table::Table2;
use crate::measure::timing::reference::ReferencePoint;
use crate::measure::{check_steps, first_point, output_follows, state_label, transient, Bench, CellSpec, Edge, PinSpec, Thresholds, T_START};
use crate::pool::{Job, Pool};

/// The C_ramp table of one pin, edge and side state after refinement, and C_ramp at the
/// reference point. A table whose centres still miss at the point limit has its reason in
/// `miss`, and is left out of capacitance.csv and of the pin's range.
#[derive(Debug, Clone)]
pub struct RampResult {
    pub spec: PinSpec,
    pub table: Table2,
    pub reference: f64,
    /// Worst centre miss as a multiple of half the bound, and the centre's slew and load.
    pub worst_centre: f64,
    pub worst_at: (f64, f64),
    pub miss: Option<String>,
}

pub struct RampPoint {
    pub state: State,
    pub slew: f64,
    pub load: f64,
    /// The output transition where the output follows the pin, else None.
    pub output_transition: Option<f64>,
}

/// One c_ramp deck whose charge runs to the input's delay threshold.
pub fn job(name: &str, bench: &Bench, points: &[RampPoint]) -> Result<Job> {
    window_job(name, bench, points, bench.thresholds.threshold_share(bench.input_edge))
}

/// One c_ramp deck whose charge runs while the input covers `share` of its swing. The step
/// resolves the window, so a window to the threshold takes twice the steps of the whole ramp
/// over half the time.
pub fn window_job(name: &str, bench: &Bench, points: &[RampPoint], share: f64) -> Result<Job> {
    let mut globals = bench.stepping_globals(points.iter().map(|point| &point.state))?;
    let mut point_fields = Vec::new();
    let mut records = Vec::new();
    for (index, point) in points.iter().enumerate() {
        let ramp = bench.thresholds.ramp(point.slew, bench.input_edge);
        let (step, _) = transient(share * ramp, point.output_transition.unwrap_or(ramp));
        let t_end = T_START + share * ramp;
        let stop = t_end + 0.05 * ramp;
        check_steps(name, step, stop)?;
        let fields = vars([
            ("index", index.to_string()),
            ("ramp_end", spice(T_START + ramp)),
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
    first_point(&mut globals, &point_fields);
    let deck = C_RAMP.render(&globals, &point_fields).with_context(|| name.to_string())?;
    Ok(Job { name: name.to_string(), deck, records, points: points.len(), may_fail: Vec::new() })
}

/// One simulated point of a C_ramp table, held to the specification's 5 percent or 0.05 fF.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct RampSample {
    pub c_ramp: f64,
}

impl Sampled for RampSample {
    const QUANTITIES: &'static [(&'static str, Bound)] = &[("C_ramp", CAPACITANCE)];

    fn value(&self, _quantity: usize) -> f64 {
        self.c_ramp
    }
}

/// Tabulates C_ramp of each pin, edge and side state given, with the refinement of the delay
/// tables and edge checks besides: the starting axes, the reference point, every cell centre
/// and every mid-edge point in a first deck per table, then the failing interval of the worse
/// axis split until every check is within half the bound or both axes hold ten points. `output_transition` gives the expected output
/// transition where the state lets the output follow the pin.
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
    let mut work: Vec<Grid<RampSample>> = Vec::new();
    for spec in specs {
        let cell = &cells[spec.cell];
        work.push(Grid::new(slews.to_vec(), starting_loads(&loads_of(cell), output_follows(cell, &spec.pin, &spec.state)?)));
    }
    let points_of = |spec: &PinSpec| (reference.slew(spec.edge), reference.load());
    let mut simulate = |work: &mut [Grid<RampSample>], requests: &[Vec<(f64, f64)>], stage: &str| -> Result<()> {
        run_points(pool, corner, thresholds, cells, specs, output_transition, work, requests, stage)
    };
    let first: Vec<Vec<(f64, f64)>> = work
        .iter()
        .zip(specs)
        .map(|(grid, spec)| {
            let checked = grid.check_points(Checks::CentresAndEdges).into_iter().map(|(_, point)| point);
            grid.missing(std::iter::once(points_of(spec)).chain(grid.grid_points()).chain(checked))
        })
        .collect();
    simulate(&mut work, &first, "grid0")?;
    let labels: Vec<String> = specs.iter().map(|spec| format!("C_ramp {}", spec.label(cells))).collect();
    refine(&mut work, &labels, Checks::CentresAndEdges, &vec![CAPACITANCE_LIMITS; specs.len()], &mut simulate)?;

    let mut out = Vec::new();
    for (spec, grid) in specs.iter().zip(work) {
        let (slew, load) = points_of(spec);
        let reference_value = grid.sample(slew, load).ok_or_else(|| anyhow!("{}: the reference point was not simulated", spec.label(cells)))?;
        out.push(RampResult {
            spec: spec.clone(),
            table: grid.table(0)?,
            reference: reference_value.c_ramp,
            worst_centre: grid.worst_centre,
            worst_at: grid.worst_at,
            miss: grid.miss,
        });
    }
    Ok(out)
}

/// Runs the requested points of every table as one c_ramp deck per table.
#[allow(clippy::too_many_arguments)]
fn run_points(
    pool: &Pool,
    corner: &Corner,
    thresholds: &Thresholds,
    cells: &[CellSpec],
    specs: &[PinSpec],
    output_transition: &dyn Fn(&PinSpec, f64, f64) -> Option<f64>,
    work: &mut [Grid<RampSample>],
    requests: &[Vec<(f64, f64)>],
    stage: &str,
) -> Result<()> {
    let mut jobs = Vec::new();
    let mut owners = Vec::new();
    for (index, (spec, points)) in specs.iter().zip(requests).enumerate() {
        if points.is_empty() {
            continue;
        }
        let bench = Bench { corner, thresholds, cell: &cells[spec.cell], pin: spec.pin.clone(), input_edge: spec.edge, state: spec.state.clone() };
        let ramp_points: Vec<RampPoint> = points
            .iter()
            .map(|&(slew, load)| RampPoint { state: spec.state.clone(), slew, load, output_transition: output_transition(spec, slew, load) })
            .collect();
        jobs.push(job(&format!("c_ramp_{}_{stage}", spec.job_name(cells)), &bench, &ramp_points)?);
        owners.push(index);
    }
    if jobs.is_empty() {
        return Ok(());
    }
    let results = pool.run(&jobs)?;
    for (owner, records) in owners.into_iter().zip(&results) {
        let spec = &specs[owner];
        let points = &requests[owner];
        let ramps: Vec<f64> = points.iter().map(|(slew, _)| thresholds.ramp(*slew, spec.edge)).collect();
        let values = capacitances_from(records, &ramps, thresholds.threshold_share(spec.edge), spec.edge, corner.vdd).with_context(|| format!("{} {stage}", spec.label(cells)))?;
        for (&(slew, load), value) in points.iter().zip(values) {
            work[owner].samples.insert(key(slew, load), RampSample { c_ramp: value });
        }
    }
    Ok(())
}

/// capacitance.csv: one row per table point, in fF, ns and pF.
pub fn to_csv(results: &[RampResult], cells: &[CellSpec]) -> String {
    let mut out = String::from("cell,pin,edge,state,slew_ns,load_pf,c_ramp_ff\n");
    for result in results.iter().filter(|result| result.miss.is_none()) {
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

/// The rows of capacitance.csv as their line numbers and seven fields; a file without its header
/// or with a row of another width fails.
pub fn csv_rows(text: &str) -> Result<Vec<(usize, Vec<&str>)>> {
    let mut lines = text.lines();
    if lines.next() != Some("cell,pin,edge,state,slew_ns,load_pf,c_ramp_ff") {
        bail!("capacitance.csv has no header line");
    }
    lines
        .enumerate()
        .map(|(number, line)| {
            let fields: Vec<&str> = line.split(',').collect();
            if fields.len() != 7 {
                bail!("capacitance.csv line {}: {} fields", number + 2, fields.len());
            }
            Ok((number + 2, fields))
        })
        .collect()
}

/// The side states whose C_ramp tables capacitance.csv holds for one pin and edge, in the
/// order they first appear.
pub fn states_in_csv(text: &str, cell: &str, pin: &str, edge: Edge) -> Result<Vec<String>> {
    let mut states: Vec<String> = Vec::new();
    for (_, fields) in csv_rows(text)? {
        if fields[0] == cell && fields[1] == pin && fields[2] == edge.name() && !states.iter().any(|state| state == fields[3]) {
            states.push(fields[3].to_string());
        }
    }
    if states.is_empty() {
        bail!("capacitance.csv has no table for {cell} {pin} {}", edge.name());
    }
    Ok(states)
}

/// Reads the C_ramp table of one pin, edge and state back from capacitance.csv.
pub fn table_from_csv(text: &str, cell: &str, pin: &str, edge: Edge, state: &str) -> Result<Table2> {
    let mut points = Vec::new();
    for (number, fields) in csv_rows(text)? {
        if fields[0] != cell || fields[1] != pin || fields[2] != edge.name() || fields[3] != state {
            continue;
        }
        let parse = |text: &str| -> Result<f64> {
            text.parse::<f64>().map_err(|_| anyhow!("capacitance.csv line {number}: {text:?} is not a number"))
        };
        points.push((parse(fields[4])? * 1e-9, parse(fields[5])? * 1e-12, parse(fields[6])? * 1e-15));
    }
    if points.is_empty() {
        bail!("capacitance.csv has no table for {cell} {pin} {} {state}", edge.name());
    }
    Table2::from_points(&points).with_context(|| format!("capacitance.csv table {cell} {pin} {} {state}", edge.name()))
}

#[cfg(test)]
mod tests {
    use super::*;

    const CSV: &str = "cell,pin,edge,state,slew_ns,load_pf,c_ramp_ff\n\
        c,A,rise,B=1,0.1,0.001,3.0\n\
        c,A,rise,B=1,0.2,0.001,3.1\n\
        c,A,fall,B=0,0.1,0.001,2.0\n\
        c,A,rise,B=0,0.1,0.001,3.3\n\
        c,B,rise,A=1,0.1,0.001,4.0\n";

    #[test]
    fn the_table_states_of_a_pin_and_edge_are_listed_once_in_their_order() {
        assert_eq!(states_in_csv(CSV, "c", "A", Edge::Rise).unwrap(), vec!["B=1", "B=0"]);
        assert_eq!(states_in_csv(CSV, "c", "A", Edge::Fall).unwrap(), vec!["B=0"]);
        assert!(states_in_csv(CSV, "c", "C", Edge::Rise).unwrap_err().to_string().contains("no table"));
        assert!(states_in_csv(&CSV.replace("c,B,rise,A=1,0.1,", "c,B,rise,0.1,"), "c", "A", Edge::Rise).is_err());
        assert!(states_in_csv(&CSV[CSV.find('\n').unwrap() + 1..], "c", "A", Edge::Rise).is_err());
    }
}
