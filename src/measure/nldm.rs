use std::collections::{BTreeMap, BTreeSet};

use anyhow::{anyhow, bail, Context, Result};

use super::table::{miss_ratio, offset_middle, round_sig, Table2};
use super::{check_steps, transient, Bench, Edge, CellSpec, Thresholds};
use crate::deck::{spice, vars, NLDM};
use crate::kit::Corner;
use crate::logic::{sensitising_states, Sense, State};
use crate::pool::{Job, Pool, Records};

/// Refinement splits an interval where bilinear interpolation at a cell centre misses a
/// direct run by more than this share of the specification's bound (5 percent or 2 ps).
pub const BOUND_RELATIVE: f64 = 0.05;
pub const BOUND_ABSOLUTE: f64 = 2e-12;
pub const REFINE_SHARE: f64 = 0.5;
pub const MAX_AXIS_POINTS: usize = 10;

/// The starting axes: seven points even in log(x + offset) with alternating double and single
/// steps. Delay bends where the output transition is near the input slew, and the offsets (about
/// the fastest output transition and a cell's own output capacitance) keep points from
/// crowding at the small end where tables are nearly flat.
pub const AXIS_STEPS: [u32; 6] = [2, 1, 2, 1, 2, 1];
pub const SLEW_OFFSET: f64 = 20e-12;
pub const LOAD_OFFSET: f64 = 2e-15;

#[derive(Debug, Clone)]
pub struct Arc {
    pub cell: usize,
    pub pin: String,
    pub output_edge: Edge,
    pub input_edge: Edge,
    pub state: State,
    pub sense: Sense,
}

impl Arc {
    pub fn label(&self, cells: &[CellSpec]) -> String {
        let cell = &cells[self.cell];
        format!("{}/{}/{}/{}", cell.name(), self.pin, cell.output, self.output_edge.name())
    }
}

/// The arcs of a cell, one per input pin and output edge. Each must have exactly one
/// sensitising side state; cells whose arcs need side-state grouping are refused.
pub fn arcs_of(cells: &[CellSpec], index: usize) -> Result<Vec<Arc>> {
    let cell = &cells[index];
    let mut arcs = Vec::new();
    for pin in &cell.inputs {
        let states = sensitising_states(&cell.function, &cell.inputs, pin)?;
        let [(state, sense)] = states.as_slice() else {
            bail!(
                "cell {} pin {pin} has {} sensitising side states; side-state grouping is not built",
                cell.name(),
                states.len()
            );
        };
        for output_edge in [Edge::Rise, Edge::Fall] {
            let input_edge = match sense {
                Sense::PositiveUnate => output_edge,
                Sense::NegativeUnate => output_edge.opposite(),
                Sense::NonUnate => bail!("cell {} pin {pin}: a single state cannot be non-unate", cell.name()),
            };
            arcs.push(Arc { cell: index, pin: pin.clone(), output_edge, input_edge, state: state.clone(), sense: *sense });
        }
    }
    Ok(arcs)
}

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Sample {
    pub delay: f64,
    pub transition: f64,
}

type Key = (u64, u64);

fn key(slew: f64, load: f64) -> Key {
    (slew.to_bits(), load.to_bits())
}

fn middle(low: f64, high: f64) -> f64 {
    round_sig(0.5 * (low + high), 5)
}

/// Work on one arc: its axes and every point simulated so far.
#[derive(Debug, Clone)]
pub struct ArcTables {
    pub slews: Vec<f64>,
    pub loads: Vec<f64>,
    pub samples: BTreeMap<Key, Sample>,
    pub expected: Option<Table2>,
    /// Worst centre miss of the finished tables, as a multiple of the refinement bound, and
    /// the centre's slew and load.
    pub worst_centre: f64,
    pub worst_at: (f64, f64),
    pub miss: Option<String>,
}

impl ArcTables {
    pub fn new(slews: Vec<f64>, loads: Vec<f64>) -> ArcTables {
        ArcTables { slews, loads, samples: BTreeMap::new(), expected: None, worst_centre: 0.0, worst_at: (0.0, 0.0), miss: None }
    }

    pub fn sample(&self, slew: f64, load: f64) -> Option<Sample> {
        self.samples.get(&key(slew, load)).copied()
    }

    fn grid_points(&self) -> Vec<(f64, f64)> {
        let mut points = Vec::new();
        for &slew in &self.slews {
            for &load in &self.loads {
                points.push((slew, load));
            }
        }
        points
    }

    fn centres(&self) -> Vec<((usize, usize), (f64, f64))> {
        let mut centres = Vec::new();
        for i in 0..self.slews.len() - 1 {
            for j in 0..self.loads.len() - 1 {
                centres.push(((i, j), (middle(self.slews[i], self.slews[i + 1]), middle(self.loads[j], self.loads[j + 1]))));
            }
        }
        centres
    }

    fn missing(&self, points: impl IntoIterator<Item = (f64, f64)>) -> Vec<(f64, f64)> {
        let mut seen = BTreeSet::new();
        points
            .into_iter()
            .filter(|&(slew, load)| !self.samples.contains_key(&key(slew, load)) && seen.insert(key(slew, load)))
            .collect()
    }

    /// Delay and transition tables on the current axes; every grid point must be sampled.
    pub fn tables(&self) -> Result<(Table2, Table2)> {
        let mut delay = Vec::new();
        let mut transition = Vec::new();
        for &slew in &self.slews {
            let mut delay_row = Vec::new();
            let mut transition_row = Vec::new();
            for &load in &self.loads {
                let sample = self.sample(slew, load).ok_or_else(|| anyhow!("grid point {slew:e} s, {load:e} F was not simulated"))?;
                delay_row.push(sample.delay);
                transition_row.push(sample.transition);
            }
            delay.push(delay_row);
            transition.push(transition_row);
        }
        Ok((
            Table2::new(self.slews.clone(), self.loads.clone(), delay)?,
            Table2::new(self.slews.clone(), self.loads.clone(), transition)?,
        ))
    }

    /// Centre misses of the cells, as multiples of the refinement bound, for cells whose
    /// centre has been simulated.
    pub fn centre_misses(&self) -> Result<Vec<((usize, usize), f64)>> {
        let (delay, transition) = self.tables()?;
        let mut misses = Vec::new();
        for (cell, (slew, load)) in self.centres() {
            let Some(direct) = self.sample(slew, load) else { continue };
            let ratio = centre_ratio(&delay, &transition, slew, load, direct);
            misses.push((cell, ratio));
        }
        Ok(misses)
    }
}

pub fn centre_ratio(delay: &Table2, transition: &Table2, slew: f64, load: f64, direct: Sample) -> f64 {
    let relative = BOUND_RELATIVE * REFINE_SHARE;
    let absolute = BOUND_ABSOLUTE * REFINE_SHARE;
    miss_ratio(delay.lookup(slew, load), direct.delay, relative, absolute)
        .max(miss_ratio(transition.lookup(slew, load), direct.transition, relative, absolute))
}

/// Which axis of a failing cell to split, from its mid-edge points: the one whose linear
/// interpolation misses more. Returns None where the cell's mid-edge points are missing.
pub fn split_axis(tables: &ArcTables, cell: (usize, usize)) -> Option<Axis> {
    let (i, j) = cell;
    let (s0, s1) = (tables.slews[i], tables.slews[i + 1]);
    let (l0, l1) = (tables.loads[j], tables.loads[j + 1]);
    let relative = BOUND_RELATIVE * REFINE_SHARE;
    let absolute = BOUND_ABSOLUTE * REFINE_SHARE;
    let along = |a: Sample, b: Sample, m: Sample| -> f64 {
        let delay = miss_ratio(0.5 * (a.delay + b.delay), m.delay, relative, absolute);
        let transition = miss_ratio(0.5 * (a.transition + b.transition), m.transition, relative, absolute);
        delay.max(transition)
    };
    let slew_mid = middle(s0, s1);
    let load_mid = middle(l0, l1);
    let mut slew_miss = 0.0f64;
    for load in [l0, l1] {
        let (a, b, m) = (tables.sample(s0, load)?, tables.sample(s1, load)?, tables.sample(slew_mid, load)?);
        slew_miss = slew_miss.max(along(a, b, m));
    }
    let mut load_miss = 0.0f64;
    for slew in [s0, s1] {
        let (a, b, m) = (tables.sample(slew, l0)?, tables.sample(slew, l1)?, tables.sample(slew, load_mid)?);
        load_miss = load_miss.max(along(a, b, m));
    }
    Some(if slew_miss >= load_miss { Axis::Slew } else { Axis::Load })
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Axis {
    Slew,
    Load,
}

/// Mid-edge points of a cell, simulated to decide which axis to split.
fn mid_edges(tables: &ArcTables, (i, j): (usize, usize)) -> Vec<(f64, f64)> {
    let slew_mid = middle(tables.slews[i], tables.slews[i + 1]);
    let load_mid = middle(tables.loads[j], tables.loads[j + 1]);
    vec![
        (slew_mid, tables.loads[j]),
        (slew_mid, tables.loads[j + 1]),
        (tables.slews[i], load_mid),
        (tables.slews[i + 1], load_mid),
    ]
}

/// Splits the failing intervals of one round. A cell whose axes are both full is a miss.
/// Returns whether any axis changed.
pub fn refine_round(tables: &mut ArcTables, failing: &[((usize, usize), f64)]) -> Result<bool> {
    // worst cells first, so the last free points of an axis go where the miss is greatest
    let mut ordered = failing.to_vec();
    ordered.sort_by(|a, b| b.1.total_cmp(&a.1).then(a.0.cmp(&b.0)));
    let mut slew_splits = BTreeSet::new();
    let mut load_splits = BTreeSet::new();
    for (cell, _) in ordered {
        let axis = split_axis(tables, cell).ok_or_else(|| anyhow!("mid-edge points of cell {cell:?} were not simulated"))?;
        let slew_room = tables.slews.len() + slew_splits.len() < MAX_AXIS_POINTS || slew_splits.contains(&cell.0);
        let load_room = tables.loads.len() + load_splits.len() < MAX_AXIS_POINTS || load_splits.contains(&cell.1);
        let chosen = match axis {
            Axis::Slew if slew_room => Some(Axis::Slew),
            Axis::Load if load_room => Some(Axis::Load),
            _ if slew_room => Some(Axis::Slew),
            _ if load_room => Some(Axis::Load),
            _ => None,
        };
        match chosen {
            Some(Axis::Slew) => {
                slew_splits.insert(cell.0);
            }
            Some(Axis::Load) => {
                load_splits.insert(cell.1);
            }
            None => {}
        }
    }
    let changed = !slew_splits.is_empty() || !load_splits.is_empty();
    let new_slews: Vec<f64> = slew_splits.iter().map(|&i| offset_middle(tables.slews[i], tables.slews[i + 1], SLEW_OFFSET)).collect();
    let new_loads: Vec<f64> = load_splits.iter().map(|&j| offset_middle(tables.loads[j], tables.loads[j + 1], LOAD_OFFSET)).collect();
    tables.slews.extend(new_slews);
    tables.slews.sort_by(f64::total_cmp);
    tables.loads.extend(new_loads);
    tables.loads.sort_by(f64::total_cmp);
    Ok(changed)
}

// decks

/// A rough output transition for the screening points, before any run of the arc: 10 ps plus
/// 10 kOhm into the load, slow for every cell built, so the step errs small.
pub fn rough_transition(load: f64) -> f64 {
    10e-12 + 10e3 * load
}

pub struct PointRequest {
    pub slew: f64,
    pub load: f64,
    pub expected_transition: f64,
}

pub fn job(name: &str, bench: &Bench, points: &[PointRequest]) -> Result<Job> {
    let globals = bench.globals()?;
    let thresholds = bench.thresholds;
    let vdd = bench.corner.vdd;
    let Some(output_edge) = bench.output_edge()? else {
        bail!("{name}: the output does not follow {} in this state", bench.pin);
    };
    let (first, second) = thresholds.slew_crossings(output_edge, vdd);

    let mut point_fields = Vec::new();
    let mut records = Vec::new();
    for (index, point) in points.iter().enumerate() {
        let ramp = thresholds.ramp(point.slew, bench.input_edge);
        let (step, stop) = transient(ramp, point.expected_transition);
        check_steps(name, step, stop)?;
        let fields = vars([
            ("index", index.to_string()),
            ("ramp", spice(ramp)),
            ("load", spice(point.load)),
            ("step", spice(step)),
            ("stop", spice(stop)),
            ("v_input", format!("{}", thresholds.input(bench.input_edge) / 100.0 * vdd)),
            ("v_output", format!("{}", thresholds.output(output_edge) / 100.0 * vdd)),
            ("input_edge", bench.input_edge.name().to_string()),
            ("output_edge", output_edge.name().to_string()),
            ("v_slew_first", format!("{first}")),
            ("v_slew_second", format!("{second}")),
        ]);
        point_fields.push(fields);
        records.push(format!("delay_{index}"));
        records.push(format!("transition_{index}"));
    }
    let deck = NLDM.render(&globals, &point_fields).with_context(|| name.to_string())?;
    Ok(Job { name: name.to_string(), deck, records })
}

pub fn samples_from(records: &Records, count: usize, thresholds: &Thresholds) -> Result<Vec<Sample>> {
    (0..count)
        .map(|index| {
            let delay = *records.get(&format!("delay_{index}")).ok_or_else(|| anyhow!("record delay_{index} is missing"))?;
            let measured = *records
                .get(&format!("transition_{index}"))
                .ok_or_else(|| anyhow!("record transition_{index} is missing"))?;
            if !(measured > 0.0) {
                bail!("transition_{index} is {measured:e}, not a positive time");
            }
            Ok(Sample { delay, transition: thresholds.table_slew(measured) })
        })
        .collect()
}

/// Characterises every arc: screening at the table corners, then the grid and its cell
/// centres, refined until every centre passes or the axes are full.
pub fn characterise(
    pool: &Pool,
    corner: &Corner,
    thresholds: &Thresholds,
    cells: &[CellSpec],
    arcs: &[Arc],
    slews: &[f64],
    loads_of: &dyn Fn(&CellSpec) -> Vec<f64>,
) -> Result<Vec<ArcTables>> {
    let mut work: Vec<ArcTables> = arcs.iter().map(|arc| ArcTables::new(slews.to_vec(), loads_of(&cells[arc.cell]))).collect();

    // screening at the four corners
    let requests: Vec<Vec<(f64, f64)>> = work
        .iter()
        .map(|tables| {
            let (s0, s1) = (tables.slews[0], *tables.slews.last().unwrap());
            let (l0, l1) = (tables.loads[0], *tables.loads.last().unwrap());
            vec![(s0, l0), (s0, l1), (s1, l0), (s1, l1)]
        })
        .collect();
    run_points(pool, corner, thresholds, cells, arcs, &mut work, &requests, "screen")?;

    for tables in work.iter_mut() {
        let (s0, s1) = (tables.slews[0], *tables.slews.last().unwrap());
        let (l0, l1) = (tables.loads[0], *tables.loads.last().unwrap());
        let value = |slew, load| tables.sample(slew, load).map(|sample| sample.transition);
        let (a, b, c, d) = (value(s0, l0), value(s0, l1), value(s1, l0), value(s1, l1));
        let (Some(a), Some(b), Some(c), Some(d)) = (a, b, c, d) else { bail!("screening left a corner empty") };
        tables.expected = Some(Table2::new(vec![s0, s1], vec![l0, l1], vec![vec![a, b], vec![c, d]])?);
    }

    let labels: Vec<String> = arcs.iter().map(|arc| arc.label(cells)).collect();
    refine(&mut work, &labels, &mut |work, requests, stage| {
        run_points(pool, corner, thresholds, cells, arcs, work, requests, stage)
    })?;
    Ok(work)
}

/// Simulates the requested points of every arc into its samples.
pub type Simulate<'a> = dyn FnMut(&mut [ArcTables], &[Vec<(f64, f64)>], &str) -> Result<()> + 'a;

/// The grid, its cell centres and refinement rounds, until every centre passes or no failing
/// interval can be split. A table that still misses gets its reason in `miss`.
pub fn refine(work: &mut [ArcTables], labels: &[String], simulate: &mut Simulate) -> Result<()> {
    let mut round = 0;
    loop {
        round += 1;
        let requests: Vec<Vec<(f64, f64)>> = work
            .iter()
            .map(|tables| {
                if tables.miss.is_some() {
                    return Vec::new();
                }
                let centres = tables.centres().into_iter().map(|(_, point)| point);
                tables.missing(tables.grid_points().into_iter().chain(centres))
            })
            .collect();
        simulate(work, &requests, &format!("grid{round}"))?;

        let mut failing: Vec<Vec<((usize, usize), f64)>> = Vec::new();
        for tables in work.iter() {
            if tables.miss.is_some() {
                failing.push(Vec::new());
                continue;
            }
            failing.push(tables.centre_misses()?.into_iter().filter(|(_, ratio)| *ratio > 1.0).collect());
        }
        if failing.iter().all(Vec::is_empty) {
            break;
        }

        let requests: Vec<Vec<(f64, f64)>> = work
            .iter()
            .zip(&failing)
            .map(|(tables, cells)| tables.missing(cells.iter().flat_map(|&(cell, _)| mid_edges(tables, cell))))
            .collect();
        simulate(work, &requests, &format!("edges{round}"))?;

        for ((tables, cells_failing), label) in work.iter_mut().zip(&failing).zip(labels) {
            if cells_failing.is_empty() {
                continue;
            }
            if !refine_round(tables, cells_failing)? {
                let ((i, j), worst) = tables
                    .centre_misses()?
                    .into_iter()
                    .fold(((0, 0), 0.0), |best, next| if next.1 > best.1 { next } else { best });
                tables.miss = Some(format!(
                    "{label}: the cell centre at {:.4} ns, {:.4} pF misses bilinear interpolation by {:.2} times half the bound with both axes at {MAX_AXIS_POINTS} points",
                    middle(tables.slews[i], tables.slews[i + 1]) * 1e9,
                    middle(tables.loads[j], tables.loads[j + 1]) * 1e12,
                    worst
                ));
            }
        }
    }

    for tables in work.iter_mut() {
        for ((i, j), ratio) in tables.centre_misses()? {
            if ratio > tables.worst_centre {
                tables.worst_centre = ratio;
                tables.worst_at = (middle(tables.slews[i], tables.slews[i + 1]), middle(tables.loads[j], tables.loads[j + 1]));
            }
        }
    }
    Ok(())
}

/// Runs the requested points of every arc as one deck per arc, checks each point's step
/// against its measured transition and runs a point again once where the expectation was off.
#[allow(clippy::too_many_arguments)]
fn run_points(
    pool: &Pool,
    corner: &Corner,
    thresholds: &Thresholds,
    cells: &[CellSpec],
    arcs: &[Arc],
    work: &mut [ArcTables],
    requests: &[Vec<(f64, f64)>],
    stage: &str,
) -> Result<()> {
    let mut pending: Vec<Vec<PointRequest>> = requests
        .iter()
        .zip(work.iter())
        .map(|(points, tables)| {
            points
                .iter()
                .map(|&(slew, load)| PointRequest {
                    slew,
                    load,
                    expected_transition: match &tables.expected {
                        Some(expected) => expected.lookup(slew, load).max(1e-12),
                        None => rough_transition(load),
                    },
                })
                .collect()
        })
        .collect();

    for attempt in 0..2 {
        let mut jobs = Vec::new();
        let mut owners = Vec::new();
        for (index, points) in pending.iter().enumerate() {
            if points.is_empty() {
                continue;
            }
            let arc = &arcs[index];
            let bench = Bench {
                corner,
                thresholds,
                cell: &cells[arc.cell],
                pin: arc.pin.clone(),
                input_edge: arc.input_edge,
                state: arc.state.clone(),
            };
            let name = format!(
                "nldm_{}_{}_{}_{stage}{}",
                cells[arc.cell].name(),
                arc.pin,
                arc.output_edge.name(),
                if attempt > 0 { "_again" } else { "" }
            );
            jobs.push(job(&name, &bench, points)?);
            owners.push(index);
        }
        if jobs.is_empty() {
            return Ok(());
        }
        let results = pool.run(&jobs)?;

        let mut again: Vec<Vec<PointRequest>> = (0..pending.len()).map(|_| Vec::new()).collect();
        for (owner, records) in owners.iter().zip(&results) {
            let points = &pending[*owner];
            let samples = samples_from(records, points.len(), thresholds)
                .with_context(|| format!("{} {stage}", arcs[*owner].label(cells)))?;
            for (point, sample) in points.iter().zip(samples) {
                let ramp = thresholds.ramp(point.slew, arcs[*owner].input_edge);
                let (step, _) = transient(ramp, point.expected_transition);
                let measured = sample.transition / thresholds.slew_derate;
                if step > ramp.min(measured) / 10.0 {
                    if attempt > 0 {
                        bail!(
                            "{} at {:e} s, {:e} F: the step is still too coarse for a {:e} s transition",
                            arcs[*owner].label(cells),
                            point.slew,
                            point.load,
                            measured
                        );
                    }
                    again[*owner].push(PointRequest { slew: point.slew, load: point.load, expected_transition: measured });
                    continue;
                }
                work[*owner].samples.insert(key(point.slew, point.load), sample);
            }
        }
        pending = again;
    }
    Ok(())
}

/// The expected transition of an arc at a point, from its finished tables.
pub fn expected_transition(tables: &ArcTables, slew: f64, load: f64) -> Option<f64> {
    let (_, transition) = tables.tables().ok()?;
    Some(transition.lookup(slew, load))
}

#[cfg(test)]
mod tests {
    use super::*;

    fn axes() -> (Vec<f64>, Vec<f64>) {
        let slews = super::super::table::offset_axis(0.0186e-9, 2.5074e-9, SLEW_OFFSET, &AXIS_STEPS);
        let loads = super::super::table::offset_axis(1e-15, 0.3e-12, LOAD_OFFSET, &AXIS_STEPS);
        (slews, loads)
    }

    fn simulator(function: impl Fn(f64, f64) -> Sample) -> impl FnMut(&mut [ArcTables], &[Vec<(f64, f64)>], &str) -> Result<()> {
        move |work, requests, _stage| {
            for (tables, points) in work.iter_mut().zip(requests) {
                for &(slew, load) in points {
                    tables.samples.insert(key(slew, load), function(slew, load));
                }
            }
            Ok(())
        }
    }

    fn run(function: impl Fn(f64, f64) -> Sample) -> ArcTables {
        let (slews, loads) = axes();
        let mut work = vec![ArcTables::new(slews, loads)];
        refine(&mut work, &["test".to_string()], &mut simulator(function)).unwrap();
        work.remove(0)
    }

    #[test]
    fn a_bilinear_surface_needs_no_split() {
        let tables = run(|slew, load| Sample { delay: 20e-12 + 0.3 * slew + 2e3 * load + 1e9 * slew * load, transition: 10e-12 + 5e3 * load });
        assert_eq!((tables.slews.len(), tables.loads.len()), (7, 7));
        assert!(tables.miss.is_none());
        assert!(tables.worst_centre < 1e-6);
    }

    #[test]
    fn a_bend_in_slew_is_split_on_the_slew_axis_only() {
        let tables = run(|slew, load| Sample { delay: 1e-9 * (slew * 1e9).sqrt() * 0.1 + 2e3 * load, transition: 10e-12 + 5e3 * load });
        assert!(tables.slews.len() > 7 && tables.slews.len() <= MAX_AXIS_POINTS);
        assert_eq!(tables.loads.len(), 7);
        assert!(tables.miss.is_none(), "{:?}", tables.miss);
        assert!(tables.worst_centre <= 1.0);
    }

    #[test]
    fn a_kink_stops_both_axes_at_ten_and_is_listed() {
        // a corner between grid points that no bilinear patch follows
        let tables = run(|slew, load| {
            let kink = (slew - 0.3333e-9).abs() * 0.5 + (load - 0.04444e-12).abs() * 3e3;
            Sample { delay: 20e-12 + kink, transition: 10e-12 + kink }
        });
        assert_eq!(tables.slews.len(), MAX_AXIS_POINTS);
        assert_eq!(tables.loads.len(), MAX_AXIS_POINTS);
        let miss = tables.miss.expect("the kinked table must be listed as a miss");
        assert!(miss.starts_with("test: the cell centre at"), "{miss}");
    }

    #[test]
    fn the_worst_cell_gets_the_last_free_point_in_either_order() {
        // nine slews leave room for one split; the cell with the larger miss must get it
        let slews: Vec<f64> = (0..9).map(|index| 1e-10 * (index + 1) as f64).collect();
        let loads = vec![1e-15, 2e-15, 4e-15];
        let function = |slew: f64, load: f64| -> Sample {
            // curvature in slew only, strong in the fifth interval and weaker in the second
            let bump = |centre: f64, height: f64| height * (-((slew - centre) / 0.03e-9).powi(2)).exp();
            let delay = 50e-12 + bump(0.55e-9, 40e-12) + bump(0.25e-9, 10e-12) + 1e3 * load;
            Sample { delay, transition: 20e-12 + 1e3 * load }
        };
        for order in [[(1, 0), (4, 0)], [(4, 0), (1, 0)]] {
            let mut tables = ArcTables::new(slews.clone(), loads.clone());
            let mut points: Vec<(f64, f64)> = tables.grid_points();
            for cell in order {
                points.extend(mid_edges(&tables, cell));
            }
            for (slew, load) in points {
                tables.samples.insert(key(slew, load), function(slew, load));
            }
            let weak = split_axis(&tables, (1, 0)).unwrap();
            let strong = split_axis(&tables, (4, 0)).unwrap();
            assert_eq!((weak, strong), (Axis::Slew, Axis::Slew));
            let failing: Vec<((usize, usize), f64)> =
                order.iter().map(|&cell| (cell, if cell.0 == 4 { 3.0 } else { 1.5 })).collect();
            assert!(refine_round(&mut tables, &failing).unwrap());
            assert_eq!(tables.slews.len(), MAX_AXIS_POINTS);
            let added = offset_middle(slews[4], slews[5], SLEW_OFFSET);
            assert!(tables.slews.contains(&added), "order {order:?}: {:?}", tables.slews);
        }
    }

    #[test]
    fn the_split_rule_picks_the_axis_that_bends() {
        let slews = vec![1e-10, 2e-10, 3e-10];
        let loads = vec![1e-15, 2e-15, 3e-15];
        for (bend_in_slew, expected) in [(true, Axis::Slew), (false, Axis::Load)] {
            let mut tables = ArcTables::new(slews.clone(), loads.clone());
            let function = |slew: f64, load: f64| -> Sample {
                let (x, y) = if bend_in_slew { (slew / 1e-10, load / 1e-15) } else { (load / 1e-15, slew / 1e-10) };
                Sample { delay: 1e-12 * (10.0 * x * x + y), transition: 5e-12 }
            };
            let mut points = tables.grid_points();
            points.extend(mid_edges(&tables, (0, 0)));
            for (slew, load) in points {
                tables.samples.insert(key(slew, load), function(slew, load));
            }
            assert_eq!(split_axis(&tables, (0, 0)), Some(expected));
        }
    }
}
