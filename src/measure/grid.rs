use std::collections::{BTreeMap, BTreeSet};

use anyhow::{anyhow, Result};

use super::table::{offset_middle, round_sig, Table2};
use crate::bounds::Bound;

/// Most points each axis of a refined table may hold.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct AxisLimits {
    pub slews: usize,
    pub loads: usize,
}

/// Delay and transition tables: at slow slews and light loads a cell's delay can fall with slew
/// and bend the last slew interval, which needs a split after the first ten slew points are
/// spent (sg13g2_nor3_2 C rising and sg13g2_nand2_1 A falling at fast_1p32V_m40C pass at 11
/// slew points and miss at 10 by 10).
pub const DELAY_LIMITS: AxisLimits = AxisLimits { slews: 12, loads: 10 };

/// Enable and disable tables of a three-state output: where the driver turns on or off before
/// the input reaches its threshold, the delay crosses zero inside the table and the 2 ps floor
/// of the bound rules there. sg13g2_ebufn_2 TE_B with A=1 needs up to 20 by 20 points (the
/// enable table at fast_1p32V_m40C), and four more an axis leave room for a shift of the surface.
pub const THREE_STATE_LIMITS: AxisLimits = AxisLimits { slews: 24, loads: 24 };

/// C_ramp, C_total and C_held tables, which the unseen points test.
pub const CAPACITANCE_LIMITS: AxisLimits = AxisLimits { slews: 10, loads: 10 };

impl AxisLimits {
    /// The limits as the miss reasons give them.
    pub fn describe(&self) -> String {
        if self.slews == self.loads {
            format!("both axes at {} points", self.slews)
        } else {
            format!("the slew axis at {} and the load axis at {} points", self.slews, self.loads)
        }
    }
}

/// The starting axes: seven points even in log(x + offset) with alternating double and single
/// steps. Delay bends where the output transition is near the input slew, and the offsets (about
/// the fastest output transition and a cell's own output capacitance) keep points from
/// crowding at the small end where tables are nearly flat.
pub const AXIS_STEPS: [u32; 6] = [2, 1, 2, 1, 2, 1];
pub const SLEW_OFFSET: f64 = 20e-12;
pub const LOAD_OFFSET: f64 = 2e-15;

/// What one simulated point of a table holds: one or more quantities, each with the bound of
/// the specification it is held to.
pub trait Sampled: Copy + std::fmt::Debug {
    /// Name and bound of each quantity, in the order `value` takes.
    const QUANTITIES: &'static [(&'static str, Bound)];
    fn value(&self, quantity: usize) -> f64;
}

type Key = (u64, u64);

pub fn key(slew: f64, load: f64) -> Key {
    (slew.to_bits(), load.to_bits())
}

/// Where refinement checks that an axis splits a cell
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Checks {
    /// The centre of each cell (delay and transition tables).
    Centres,
    /// The centre and the middle of each of the four edges of each cell (C_ramp tables, whose
    /// surface bends along an edge where the centre can still pass: sg13g2_inv_1 A rising at
    /// 1 fF reads 3.36 fF half way between 18.6 and 77.8 ps against 3.68 fF simulated, while the
    /// cell's centre misses by 2.5 percent).
    CentresAndEdges,
}

/// The centre of an interval, where refinement checks interpolation (not a grid point).
pub fn middle(low: f64, high: f64) -> f64 {
    round_sig(0.5 * (low + high), 5)
}

fn inside(low: f64, high: f64, value: f64) -> bool {
    value > low && value < high
}

/// One table under refinement: its axes and every point simulated so far.
#[derive(Debug, Clone)]
pub struct Grid<S> {
    pub slews: Vec<f64>,
    pub loads: Vec<f64>,
    pub samples: BTreeMap<Key, S>,
    /// Worst check of the finished table, as a multiple of the refinement bound, and the
    /// check point's slew and load.
    pub worst_centre: f64,
    pub worst_at: (f64, f64),
    pub miss: Option<String>,
}

impl<S: Sampled> Grid<S> {
    pub fn new(slews: Vec<f64>, loads: Vec<f64>) -> Grid<S> {
        Grid { slews, loads, samples: BTreeMap::new(), worst_centre: 0.0, worst_at: (0.0, 0.0), miss: None }
    }

    pub fn sample(&self, slew: f64, load: f64) -> Option<S> {
        self.samples.get(&key(slew, load)).copied()
    }

    pub fn grid_points(&self) -> Vec<(f64, f64)> {
        let mut points = Vec::new();
        for &slew in &self.slews {
            for &load in &self.loads {
                points.push((slew, load));
            }
        }
        points
    }

    pub fn centres(&self) -> Vec<((usize, usize), (f64, f64))> {
        let mut centres = Vec::new();
        for i in 0..self.slews.len() - 1 {
            for j in 0..self.loads.len() - 1 {
                centres.push(((i, j), (middle(self.slews[i], self.slews[i + 1]), middle(self.loads[j], self.loads[j + 1]))));
            }
        }
        centres
    }

    /// Whether the centre of a cell lies strictly inside it on both axes once rounded to the
    /// axes' five significant figures.
    pub fn checkable(&self, (i, j): (usize, usize)) -> bool {
        inside(self.slews[i], self.slews[i + 1], middle(self.slews[i], self.slews[i + 1])) && inside(self.loads[j], self.loads[j + 1], middle(self.loads[j], self.loads[j + 1]))
    }

    /// The points not simulated yet, each once.
    pub fn missing(&self, points: impl IntoIterator<Item = (f64, f64)>) -> Vec<(f64, f64)> {
        let mut seen = BTreeSet::new();
        points
            .into_iter()
            .filter(|&(slew, load)| !self.samples.contains_key(&key(slew, load)) && seen.insert(key(slew, load)))
            .collect()
    }

    /// The table of one quantity on the current axes; every grid point must be sampled.
    pub fn table(&self, quantity: usize) -> Result<Table2> {
        let mut values = Vec::new();
        for &slew in &self.slews {
            let mut row = Vec::new();
            for &load in &self.loads {
                let sample = self.sample(slew, load).ok_or_else(|| anyhow!("grid point {slew:e} s, {load:e} F was not simulated"))?;
                row.push(sample.value(quantity));
            }
            values.push(row);
        }
        Table2::new(self.slews.clone(), self.loads.clone(), values)
    }

    /// The check points of every cell: its centre, and with `Checks::CentresAndEdges` its
    /// mid-edge points, which adjacent cells share.
    pub fn check_points(&self, checks: Checks) -> Vec<((usize, usize), (f64, f64))> {
        let mut points = self.centres();
        if checks == Checks::CentresAndEdges {
            for ((i, j), _) in self.centres() {
                points.extend(mid_edges(self, (i, j)).into_iter().map(|point| ((i, j), point)));
            }
        }
        points
    }

    /// The worst check of each cell whose check points have been simulated, as a multiple of
    /// the refinement bound, with the quantity and signed percent error of the worse one.
    pub fn cell_misses(&self, checks: Checks) -> Result<Vec<CellMiss>> {
        let tables: Vec<Table2> = (0..S::QUANTITIES.len()).map(|quantity| self.table(quantity)).collect::<Result<_>>()?;
        let mut worst: BTreeMap<(usize, usize), CellMiss> = BTreeMap::new();
        for (cell, (slew, load)) in self.check_points(checks) {
            // a centre rounded onto the cell's own corner would compare a grid point with itself
            if !self.checkable(cell) {
                worst.insert(cell, CellMiss { cell, at: (slew, load), ratio: f64::INFINITY, quantity: 0, percent: f64::NAN });
                continue;
            }
            let Some(direct) = self.sample(slew, load) else { continue };
            let modelled: Vec<f64> = tables.iter().map(|table| table.lookup(slew, load)).collect();
            let miss = check_miss::<S>(cell, (slew, load), &modelled, direct);
            if worst.get(&cell).map_or(true, |known| miss.ratio > known.ratio) {
                worst.insert(cell, miss);
            }
        }
        Ok(worst.into_values().collect())
    }
}

/// One check of a cell: the worse quantity as a multiple of the refinement bound and its signed
/// error in percent of the direct run, at the check point `at`.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct CellMiss {
    pub cell: (usize, usize),
    pub at: (f64, f64),
    pub ratio: f64,
    pub quantity: usize,
    pub percent: f64,
}

/// The worse quantity at one check point; the first listed wins a tie.
pub fn check_miss<S: Sampled>(cell: (usize, usize), at: (f64, f64), modelled: &[f64], direct: S) -> CellMiss {
    let mut worst = CellMiss { cell, at, ratio: f64::NEG_INFINITY, quantity: 0, percent: 0.0 };
    for (quantity, (_, bound)) in S::QUANTITIES.iter().enumerate() {
        let (model, measured) = (modelled[quantity], direct.value(quantity));
        let ratio = bound.refinement().ratio(model, measured);
        if ratio > worst.ratio {
            worst = CellMiss { cell, at, ratio, quantity, percent: 100.0 * (model - measured) / measured };
        }
    }
    worst
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Axis {
    Slew,
    Load,
}

/// Which axis of a failing cell to split, from its mid-edge points: the one whose linear
/// interpolation misses more. Returns None where the cell's mid-edge points are missing.
pub fn split_axis<S: Sampled>(grid: &Grid<S>, cell: (usize, usize)) -> Option<Axis> {
    let (i, j) = cell;
    let (s0, s1) = (grid.slews[i], grid.slews[i + 1]);
    let (l0, l1) = (grid.loads[j], grid.loads[j + 1]);
    let along = |a: S, b: S, m: S| -> f64 {
        S::QUANTITIES
            .iter()
            .enumerate()
            .map(|(quantity, (_, bound))| bound.refinement().ratio(0.5 * (a.value(quantity) + b.value(quantity)), m.value(quantity)))
            .fold(0.0, f64::max)
    };
    let slew_mid = middle(s0, s1);
    let load_mid = middle(l0, l1);
    let mut slew_miss = 0.0f64;
    for load in [l0, l1] {
        let (a, b, m) = (grid.sample(s0, load)?, grid.sample(s1, load)?, grid.sample(slew_mid, load)?);
        slew_miss = slew_miss.max(along(a, b, m));
    }
    let mut load_miss = 0.0f64;
    for slew in [s0, s1] {
        let (a, b, m) = (grid.sample(slew, l0)?, grid.sample(slew, l1)?, grid.sample(slew, load_mid)?);
        load_miss = load_miss.max(along(a, b, m));
    }
    Some(if slew_miss >= load_miss { Axis::Slew } else { Axis::Load })
}

/// Mid-edge points of a cell, simulated to decide which axis to split.
pub fn mid_edges<S: Sampled>(grid: &Grid<S>, (i, j): (usize, usize)) -> Vec<(f64, f64)> {
    let slew_mid = middle(grid.slews[i], grid.slews[i + 1]);
    let load_mid = middle(grid.loads[j], grid.loads[j + 1]);
    vec![(slew_mid, grid.loads[j]), (slew_mid, grid.loads[j + 1]), (grid.slews[i], load_mid), (grid.slews[i + 1], load_mid)]
}

/// Splits the failing intervals of one round, each at its middle in log(x + offset). A cell
/// whose axes are both full is a miss. Returns whether any axis changed.
pub fn refine_round<S: Sampled>(grid: &mut Grid<S>, failing: &[CellMiss], limits: AxisLimits) -> Result<bool> {
    // worst cells first, so the last free points of an axis go where the miss is greatest
    let mut ordered = failing.to_vec();
    ordered.sort_by(|a, b| b.ratio.total_cmp(&a.ratio).then(a.cell.cmp(&b.cell)));
    let mut slew_splits = BTreeSet::new();
    let mut load_splits = BTreeSet::new();
    for miss in ordered {
        let cell = miss.cell;
        // splitting the other axis never widens a cell too narrow to check
        if !grid.checkable(cell) {
            continue;
        }
        let axis = split_axis(grid, cell).ok_or_else(|| anyhow!("mid-edge points of cell {cell:?} were not simulated"))?;
        // a split that rounds onto an end of its interval is no room either
        let (s0, s1, l0, l1) = (grid.slews[cell.0], grid.slews[cell.0 + 1], grid.loads[cell.1], grid.loads[cell.1 + 1]);
        let slew_room = inside(s0, s1, offset_middle(s0, s1, SLEW_OFFSET)) && (grid.slews.len() + slew_splits.len() < limits.slews || slew_splits.contains(&cell.0));
        let load_room = inside(l0, l1, offset_middle(l0, l1, LOAD_OFFSET)) && (grid.loads.len() + load_splits.len() < limits.loads || load_splits.contains(&cell.1));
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
    let new_slews: Vec<f64> = slew_splits.iter().map(|&i| offset_middle(grid.slews[i], grid.slews[i + 1], SLEW_OFFSET)).collect();
    let new_loads: Vec<f64> = load_splits.iter().map(|&j| offset_middle(grid.loads[j], grid.loads[j + 1], LOAD_OFFSET)).collect();
    grid.slews.extend(new_slews);
    grid.slews.sort_by(f64::total_cmp);
    grid.loads.extend(new_loads);
    grid.loads.sort_by(f64::total_cmp);
    Ok(changed)
}

/// Simulates the requested points of every table into its samples.
pub type Simulate<'a, S> = dyn FnMut(&mut [Grid<S>], &[Vec<(f64, f64)>], &str) -> Result<()> + 'a;

/// The grid, its check points and refinement rounds, until every check passes or no failing
/// interval can be split. A table that still misses gets its reason, with its error, in `miss`.
pub fn refine<S: Sampled>(work: &mut [Grid<S>], labels: &[String], checks: Checks, limits: &[AxisLimits], simulate: &mut Simulate<S>) -> Result<()> {
    if limits.len() != work.len() {
        return Err(anyhow!("{} tables under refinement but {} axis limits", work.len(), limits.len()));
    }
    let mut round = 0;
    loop {
        round += 1;
        let requests: Vec<Vec<(f64, f64)>> = work
            .iter()
            .map(|grid| {
                if grid.miss.is_some() {
                    return Vec::new();
                }
                let checked = grid.check_points(checks).into_iter().map(|(_, point)| point);
                grid.missing(grid.grid_points().into_iter().chain(checked))
            })
            .collect();
        if requests.iter().any(|points| !points.is_empty()) {
            simulate(work, &requests, &format!("grid{round}"))?;
        }

        let mut failing: Vec<Vec<CellMiss>> = Vec::new();
        for grid in work.iter() {
            if grid.miss.is_some() {
                failing.push(Vec::new());
                continue;
            }
            failing.push(grid.cell_misses(checks)?.into_iter().filter(|miss| miss.ratio > 1.0).collect());
        }
        if failing.iter().all(Vec::is_empty) {
            break;
        }

        let requests: Vec<Vec<(f64, f64)>> = work
            .iter()
            .zip(&failing)
            .map(|(grid, cells)| grid.missing(cells.iter().flat_map(|miss| mid_edges(grid, miss.cell))))
            .collect();
        if requests.iter().any(|points| !points.is_empty()) {
            simulate(work, &requests, &format!("edges{round}"))?;
        }

        for (((grid, cells_failing), label), &limits) in work.iter_mut().zip(&failing).zip(labels).zip(limits) {
            if cells_failing.is_empty() {
                continue;
            }
            if !refine_round(grid, cells_failing, limits)? {
                let worst = worst_miss(&grid.cell_misses(checks)?).ok_or_else(|| anyhow!("{label}: a failing table has no check point"))?;
                let (i, j) = worst.cell;
                if worst.ratio.is_infinite() {
                    grid.miss = Some(format!(
                        "{label}: the cell from {:.5} to {:.5} ns and {:.5} to {:.5} pF is too narrow for its centre to be checked at five significant figures, with {}",
                        grid.slews[i] * 1e9,
                        grid.slews[i + 1] * 1e9,
                        grid.loads[j] * 1e12,
                        grid.loads[j + 1] * 1e12,
                        limits.describe()
                    ));
                    continue;
                }
                let kind = if worst.at == (middle(grid.slews[i], grid.slews[i + 1]), middle(grid.loads[j], grid.loads[j + 1])) { "cell centre" } else { "mid-edge point" };
                grid.miss = Some(format!(
                    "{label}: the {kind} at {:.4} ns, {:.4} pF misses bilinear interpolation of {} by {:.2} times half the bound ({:+.2} percent) with {}",
                    worst.at.0 * 1e9,
                    worst.at.1 * 1e12,
                    S::QUANTITIES[worst.quantity].0,
                    worst.ratio,
                    worst.percent,
                    limits.describe()
                ));
            }
        }
    }

    for grid in work.iter_mut() {
        if let Some(worst) = worst_miss(&grid.cell_misses(checks)?) {
            grid.worst_centre = worst.ratio.max(0.0);
            grid.worst_at = worst.at;
        }
    }
    Ok(())
}

/// The check with the greatest miss; the first listed wins a tie.
pub fn worst_miss(misses: &[CellMiss]) -> Option<CellMiss> {
    let mut worst: Option<CellMiss> = None;
    for miss in misses {
        if worst.map_or(true, |best| miss.ratio > best.ratio) {
            worst = Some(*miss);
        }
    }
    worst
}

/// Every value refinement can put on an axis that starts as `start`: its points, and the
/// middles in log(x + offset) of each interval split again as deep as the point limit allows.
pub fn reachable(start: &[f64], offset: f64, limit: usize) -> Vec<f64> {
    fn split(low: f64, high: f64, offset: f64, depth: usize, out: &mut Vec<f64>) {
        if depth == 0 {
            return;
        }
        let middle = offset_middle(low, high, offset);
        out.push(middle);
        split(low, middle, offset, depth - 1, out);
        split(middle, high, offset, depth - 1, out);
    }
    let depth = limit.saturating_sub(start.len());
    let mut out = start.to_vec();
    for pair in start.windows(2) {
        split(pair[0], pair[1], offset, depth, &mut out);
    }
    out.sort_by(f64::total_cmp);
    out.dedup();
    out
}

/// Share of the finest reachable interval within which a value counts as lying on a
/// reachable point: nearer than that, interpolation there tests little.
pub const ON_GRID_SHARE: f64 = 0.1;

/// True where `value` lies within a tenth of the finest reachable interval (in log(x + offset))
/// of a point that refinement of an axis starting as `start` can reach. Values outside the
/// axis are not on it.
pub fn on_reachable_grid(start: &[f64], offset: f64, limit: usize, value: f64) -> bool {
    let points = reachable(start, offset, limit);
    let scale = |x: f64| (x + offset).ln();
    points.windows(2).any(|pair| {
        if !(value >= pair[0] && value <= pair[1]) {
            return false;
        }
        let share = (scale(value) - scale(pair[0])) / (scale(pair[1]) - scale(pair[0]));
        share < ON_GRID_SHARE || share > 1.0 - ON_GRID_SHARE
    })
}

/// The load axis a table starts on: the cell's whole starting axis where the output follows the
/// pin, and its two ends where it does not, because the charge then barely depends on load
/// (sg13g2_nor3_2: checks at 0.02 to 0.35 of the bound on full axes). The checks of the table
/// split the axis where load does matter.
pub fn starting_loads(full: &[f64], follows: bool) -> Vec<f64> {
    match (follows, full.first(), full.last()) {
        (false, Some(first), Some(last)) if full.len() > 2 => vec![*first, *last],
        _ => full.to_vec(),
    }
}

/// The starting slew axis and each cell's starting load axis, which refinement grows into the
/// axes of the delay, transition and C_ramp tables.
#[derive(Debug, Clone)]
pub struct StartAxes {
    pub slews: Vec<f64>,
    pub loads: Vec<(String, Vec<f64>)>,
}

impl StartAxes {
    pub fn loads(&self, cell: &str) -> Result<&[f64]> {
        self.loads.iter().find(|(name, _)| name == cell).map(|(_, axis)| axis.as_slice()).ok_or_else(|| anyhow!("no load axis for cell {cell}"))
    }

    /// An unseen slew and load must each lie off every point refinement of a capacitance table
    /// can reach, from the cell's whole load axis and, where a table of the pin may start on
    /// them, from its two ends.
    pub fn check_unseen(&self, cell: &str, slew: f64, load: f64, two_ends: bool) -> Result<()> {
        self.check_unseen_slew(slew)?;
        let full = self.loads(cell)?;
        if on_reachable_grid(full, LOAD_OFFSET, CAPACITANCE_LIMITS.loads, load) {
            return Err(anyhow!("the load {:.5} pF lies within a tenth of a finest interval of a load that refinement of {cell} can reach", load * 1e12));
        }
        if two_ends && on_reachable_grid(&starting_loads(full, false), LOAD_OFFSET, CAPACITANCE_LIMITS.loads, load) {
            return Err(anyhow!("the load {:.5} pF lies within a tenth of a finest interval of a load that refinement of {cell} can reach from the two ends of its load axis", load * 1e12));
        }
        Ok(())
    }
}

impl StartAxes {
    /// An unseen slew of a table over slew alone, such as a three-state output's C_ramp.
    pub fn check_unseen_slew(&self, slew: f64) -> Result<()> {
        if on_reachable_grid(&self.slews, SLEW_OFFSET, CAPACITANCE_LIMITS.slews, slew) {
            return Err(anyhow!("the slew {:.5} ns lies within a tenth of a finest interval of a slew that refinement can reach", slew * 1e9));
        }
        Ok(())
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::measure::table::offset_axis;

    /// A point of one quantity held to 5 percent or 0.05, as a C_ramp table is in fF.
    #[derive(Debug, Clone, Copy, PartialEq)]
    struct One(f64);

    impl Sampled for One {
        const QUANTITIES: &'static [(&'static str, Bound)] = &[("value", Bound { relative: 0.05, absolute: 0.05 })];
        fn value(&self, _quantity: usize) -> f64 {
            self.0
        }
    }

    /// Two quantities under one bound, to check that the worse one decides.
    #[derive(Debug, Clone, Copy, PartialEq)]
    struct Two(f64, f64);

    impl Sampled for Two {
        const QUANTITIES: &'static [(&'static str, Bound)] = &[("first", Bound { relative: 0.05, absolute: 0.0 }), ("second", Bound { relative: 0.05, absolute: 0.0 })];
        fn value(&self, quantity: usize) -> f64 {
            if quantity == 0 {
                self.0
            } else {
                self.1
            }
        }
    }

    fn axes() -> (Vec<f64>, Vec<f64>) {
        (offset_axis(0.0186e-9, 2.5074e-9, SLEW_OFFSET, &AXIS_STEPS), offset_axis(1e-15, 0.3e-12, LOAD_OFFSET, &AXIS_STEPS))
    }

    fn simulator<S: Sampled>(function: impl Fn(f64, f64) -> S) -> impl FnMut(&mut [Grid<S>], &[Vec<(f64, f64)>], &str) -> Result<()> {
        move |work, requests, _stage| {
            for (grid, points) in work.iter_mut().zip(requests) {
                for &(slew, load) in points {
                    grid.samples.insert(key(slew, load), function(slew, load));
                }
            }
            Ok(())
        }
    }

    fn run<S: Sampled>(function: impl Fn(f64, f64) -> S) -> Grid<S> {
        run_checking(Checks::CentresAndEdges, function)
    }

    fn run_checking<S: Sampled>(checks: Checks, function: impl Fn(f64, f64) -> S) -> Grid<S> {
        let (slews, loads) = axes();
        let mut work = vec![Grid::new(slews, loads)];
        refine(&mut work, &["test".to_string()], checks, &[CAPACITANCE_LIMITS], &mut simulator(function)).unwrap();
        work.remove(0)
    }

    /// A surface shaped like sg13g2_inv_1's C_ramp rising, in fF, over the first cell of its
    /// starting axes (18.6 to 77.8 ps, 1 to 6.36 fF): it climbs from about 3 fF towards 3.74 fF
    /// as the output starts to switch within the ramp, with a time constant of 23 ps at 1 fF
    /// and 91 ps at 6.36 fF. A 9 by 9 c_ramp deck over that cell gave 2.99, 3.68 and 3.74 fF at
    /// 18.6, 48.2 and 77.8 ps and 1 fF, and 2.77, 3.11 and 3.40 fF at 6.36 fF.
    fn inverter_like(slew: f64, load: f64) -> One {
        let base = 2.99 - 0.22 * ((load - 1e-15) / 5.36e-15).min(1.0);
        let tau = 23e-12 + 12.7e-12 * (load - 1e-15) / 1e-15;
        One(base + (3.74 - base) * (1.0 - (-(slew - 18.6e-12).max(0.0) / tau).exp()))
    }

    #[test]
    fn a_bend_along_an_edge_is_split_only_when_edges_are_checked() {
        let point = (45e-12, 1.77e-15);
        let error = |grid: &Grid<One>| {
            let table = grid.table(0).unwrap();
            let direct = inverter_like(point.0, point.1).0;
            (table.lookup(point.0, point.1) - direct) / direct
        };
        let centres = run_checking(Checks::Centres, inverter_like);
        let edges = run_checking(Checks::CentresAndEdges, inverter_like);
        // the centre alone lets the first cell stand, and the point between misses half the bound
        assert!(error(&centres).abs() > 0.025, "{:+.2} percent", 100.0 * error(&centres));
        assert!(edges.slews.len() > centres.slews.len() || edges.loads.len() > centres.loads.len());
        assert!(error(&edges).abs() < 0.025, "{:+.2} percent", 100.0 * error(&edges));
        assert!(edges.miss.is_none(), "{:?}", edges.miss);
    }

    #[test]
    fn a_plane_needs_no_split() {
        let grid = run(|slew, load| One(3.0 + 0.2e9 * slew + 2e12 * load));
        assert_eq!((grid.slews.len(), grid.loads.len()), (7, 7));
        assert!(grid.miss.is_none() && grid.worst_centre < 1e-6);
    }

    #[test]
    fn a_kink_in_the_first_slew_interval_splits_that_interval_only() {
        // C_ramp climbs from 3 to 3.75 between 18.6 and 77.8 ps and is flat beyond
        let grid = run(|slew, _load| One(3.0 + 0.75 * ((slew - 18.6e-12) / 40e-12).clamp(0.0, 1.0)));
        assert_eq!(grid.loads.len(), 7);
        assert!(grid.slews.len() > 7, "{:?}", grid.slews);
        assert!(grid.slews.iter().filter(|slew| **slew > 18.6e-12 && **slew < 77.76e-12).count() >= 1);
        assert!(grid.slews.iter().all(|slew| *slew <= 77.76e-12 || axes().0.contains(slew)));
        assert!(grid.miss.is_none(), "{:?}", grid.miss);
    }

    #[test]
    fn a_kink_in_the_first_load_interval_splits_that_interval_only() {
        let grid = run(|_slew, load| One(3.0 + 0.75 * ((load - 1e-15) / 3e-15).clamp(0.0, 1.0)));
        assert_eq!(grid.slews.len(), 7);
        assert!(grid.loads.len() > 7, "{:?}", grid.loads);
        assert!(grid.loads.iter().all(|load| *load <= 6.36e-15 || axes().1.contains(load)));
        assert!(grid.miss.is_none(), "{:?}", grid.miss);
    }

    #[test]
    fn the_worse_axis_of_a_cell_is_split_in_either_order() {
        // kinks in the first interval of both axes; the larger one must win, whichever it is
        for (slew_height, load_height, expected) in [(0.9, 0.3, Axis::Slew), (0.3, 0.9, Axis::Load)] {
            let function = move |slew: f64, load: f64| {
                One(3.0 + slew_height * ((slew - 18.6e-12) / 40e-12).clamp(0.0, 1.0) + load_height * ((load - 1e-15) / 3e-15).clamp(0.0, 1.0))
            };
            let (slews, loads) = axes();
            let mut grid = Grid::new(slews, loads);
            let mut points = grid.grid_points();
            points.extend(mid_edges(&grid, (0, 0)));
            points.extend(grid.check_points(Checks::CentresAndEdges).into_iter().map(|(_, point)| point));
            for (slew, load) in points {
                grid.samples.insert(key(slew, load), function(slew, load));
            }
            assert_eq!(split_axis(&grid, (0, 0)), Some(expected));
            let failing: Vec<CellMiss> =
                grid.cell_misses(Checks::CentresAndEdges).unwrap().into_iter().filter(|miss| miss.cell == (0, 0)).collect();
            assert!(failing[0].ratio > 1.0);
            assert!(refine_round(&mut grid, &failing, CAPACITANCE_LIMITS).unwrap());
            let (slews, loads) = axes();
            match expected {
                Axis::Slew => assert_eq!((grid.slews.len(), grid.loads.len()), (8, 7)),
                Axis::Load => assert_eq!((grid.slews.len(), grid.loads.len()), (7, 8)),
            }
            assert!(grid.slews.contains(&offset_middle(slews[0], slews[1], SLEW_OFFSET)) == (expected == Axis::Slew));
            assert!(grid.loads.contains(&offset_middle(loads[0], loads[1], LOAD_OFFSET)) == (expected == Axis::Load));
        }
    }

    #[test]
    fn a_table_that_still_misses_at_the_point_limit_is_listed_with_its_error() {
        // a corner between grid points that no bilinear patch follows
        let grid = run(|slew, load| One(3.0 + (slew - 0.3333e-9).abs() * 40e9 + (load - 0.04444e-12).abs() * 8e14));
        assert_eq!((grid.slews.len(), grid.loads.len()), (CAPACITANCE_LIMITS.slews, CAPACITANCE_LIMITS.loads));
        let miss = grid.miss.expect("the kinked table must be listed as a miss");
        assert!(miss.starts_with("test: the cell centre at") && miss.contains("of value by") && miss.contains("percent)"), "{miss}");
        assert!(miss.ends_with("with both axes at 10 points"), "{miss}");
    }

    #[test]
    fn a_delay_table_takes_a_twelfth_slew_point_and_stops_its_load_axis_at_ten() {
        // the same kinked surface under the delay tables' limits
        let (slews, loads) = axes();
        let mut work = vec![Grid::new(slews, loads)];
        let function = |slew: f64, load: f64| One(3.0 + (slew - 0.3333e-9).abs() * 40e9 + (load - 0.04444e-12).abs() * 8e14);
        refine(&mut work, &["test".to_string()], Checks::Centres, &[DELAY_LIMITS], &mut simulator(function)).unwrap();
        let grid = work.remove(0);
        assert_eq!((grid.slews.len(), grid.loads.len()), (12, 10));
        let miss = grid.miss.expect("the kinked table must be listed as a miss");
        assert!(miss.ends_with("with the slew axis at 12 and the load axis at 10 points"), "{miss}");

        // a kink in slew alone, which ten slew points leave past half the bound (1.63 times),
        // passes with the eleventh and twelfth (0.28)
        let kink = |slew: f64, _load: f64| One(3.0 + (slew - 0.9e-9).abs() * 4e9);
        let mut narrow = vec![Grid::new(axes().0, axes().1)];
        refine(&mut narrow, &["test".to_string()], Checks::Centres, &[CAPACITANCE_LIMITS], &mut simulator(kink)).unwrap();
        let mut wide = vec![Grid::new(axes().0, axes().1)];
        refine(&mut wide, &["test".to_string()], Checks::Centres, &[DELAY_LIMITS], &mut simulator(kink)).unwrap();
        assert!(narrow[0].miss.is_some() && narrow[0].slews.len() == 10, "{:?}", narrow[0].miss);
        assert!(wide[0].miss.is_none() && wide[0].slews.len() == 12 && wide[0].loads.len() == 7, "{:?}", wide[0].slews);
    }

    #[test]
    fn axis_limits_describe_themselves() {
        assert_eq!(CAPACITANCE_LIMITS.describe(), "both axes at 10 points");
        assert_eq!(DELAY_LIMITS.describe(), "the slew axis at 12 and the load axis at 10 points");
        assert_eq!(THREE_STATE_LIMITS.describe(), "both axes at 24 points");
    }

    fn step(slew: f64, load: f64) -> One {
        One(3.0 + if slew > 0.3333e-9 { 1.0 } else { 0.0 } + if load > 0.04444e-12 { 1.0 } else { 0.0 })
    }

    fn two_steps(slew: f64, load: f64) -> One {
        let count = [slew > 0.3333e-9, slew > 1.7777e-9, load > 0.04444e-12, load > 0.2222e-12].iter().filter(|&&above| above).count();
        One(3.0 + count as f64)
    }

    #[test]
    fn a_three_state_table_takes_twenty_four_points_an_axis_and_stops_there() {
        // a delay that crosses zero at light loads and slow slews, as an enable arc does where
        // the driver turns on before the input's threshold
        let crossing = |slew: f64, load: f64| One(2.0 + 0.5 * (load * 1e15 + 0.3).ln() - 3.0 * slew * 1e9);
        let refined = |limits: AxisLimits, surface: &dyn Fn(f64, f64) -> One| {
            let (slews, loads) = axes();
            let mut work = vec![Grid::new(slews, loads)];
            refine(&mut work, &["test".to_string()], Checks::Centres, &[limits], &mut simulator(surface)).unwrap();
            work.remove(0)
        };
        let tight = refined(DELAY_LIMITS, &crossing);
        assert!(tight.miss.as_deref().is_some_and(|miss| miss.ends_with("with the slew axis at 12 and the load axis at 10 points")), "{:?}", tight.miss);
        let wide = refined(THREE_STATE_LIMITS, &crossing);
        assert!(wide.miss.is_none() && wide.worst_centre <= 1.0, "{:?}", wide.miss);
        assert!(wide.slews.len() > DELAY_LIMITS.slews || wide.loads.len() > DELAY_LIMITS.loads, "{} by {}", wide.slews.len(), wide.loads.len());

        // waves in slew: four cycles need 23 slew points and pass, three and a half of a lower
        // wave need 25 and miss at 24, and the first misses at 20
        let (low, high) = ((0.0186e-9f64 + SLEW_OFFSET).ln(), (2.5074e-9f64 + SLEW_OFFSET).ln());
        let wave = move |cycles: f64, amplitude: f64| move |slew: f64, _load: f64| {
            One(3.0 + amplitude * (std::f64::consts::TAU * cycles * ((slew + SLEW_OFFSET).ln() - low) / (high - low)).sin())
        };
        let inside = refined(THREE_STATE_LIMITS, &wave(4.0, 0.6));
        assert!(inside.miss.is_none() && inside.slews.len() == 23, "{} slews: {:?}", inside.slews.len(), inside.miss);
        let past = refined(THREE_STATE_LIMITS, &wave(3.5, 0.5));
        assert!(past.miss.as_deref().is_some_and(|miss| miss.ends_with("with both axes at 24 points")) && past.slews.len() == 24, "{:?}", past.miss);
        let twenty = refined(AxisLimits { slews: 20, loads: 20 }, &wave(4.0, 0.6));
        assert!(twenty.miss.is_some() && twenty.slews.len() == 20, "{:?}", twenty.miss);

        // two steps in each axis, which no split closes, fill both axes and are listed
        let filled = refined(THREE_STATE_LIMITS, &two_steps);
        assert_eq!((filled.slews.len(), filled.loads.len()), (24, 24));
        assert!(filled.miss.as_deref().is_some_and(|miss| miss.ends_with("with both axes at 24 points")), "{:?}", filled.miss);

        // one step in each axis is split down to the axes' rounding, where a centre would fall on
        // its own corner, and is listed before the limit
        let narrow = refined(THREE_STATE_LIMITS, &step);
        assert!(narrow.slews.len() < 24 && narrow.loads.len() < 24, "{} by {}", narrow.slews.len(), narrow.loads.len());
        assert!(narrow.miss.as_deref().is_some_and(|miss| miss.contains("is too narrow for its centre to be checked")), "{:?}", narrow.miss);
    }

    #[test]
    fn a_cell_whose_centre_rounds_onto_its_corner_cannot_be_checked() {
        let mut grid: Grid<One> = Grid::new(vec![1.0e-10, 1.0001e-10, 2.0e-10], vec![1e-15, 2e-15]);
        for (slew, load) in grid.grid_points() {
            grid.samples.insert(key(slew, load), One(3.0));
        }
        assert!(!grid.checkable((0, 0)) && grid.checkable((1, 0)));
        let misses = grid.cell_misses(Checks::Centres).unwrap();
        let narrow = misses.iter().find(|miss| miss.cell == (0, 0)).unwrap();
        assert!(narrow.ratio.is_infinite());
        // no room on a slew axis whose split rounds onto an end
        let failing = vec![CellMiss { cell: (0, 0), at: (0.0, 0.0), ratio: f64::INFINITY, quantity: 0, percent: f64::NAN }];
        for (slew, load) in mid_edges(&grid, (0, 0)) {
            grid.samples.insert(key(slew, load), One(3.0));
        }
        let before = grid.slews.clone();
        refine_round(&mut grid, &failing, THREE_STATE_LIMITS).unwrap();
        assert_eq!(grid.slews, before);
    }

    #[test]
    fn each_table_is_refined_under_its_own_limits_and_a_missing_limit_fails() {
        let (slews, loads) = axes();
        let labels = ["first".to_string(), "second".to_string()];
        for limits in [[DELAY_LIMITS, THREE_STATE_LIMITS], [THREE_STATE_LIMITS, DELAY_LIMITS]] {
            let mut work = vec![Grid::new(slews.clone(), loads.clone()), Grid::new(slews.clone(), loads.clone())];
            refine(&mut work, &labels, Checks::Centres, &limits, &mut simulator(two_steps)).unwrap();
            for (grid, limits) in work.iter().zip(limits) {
                assert_eq!((grid.slews.len(), grid.loads.len()), (limits.slews, limits.loads));
            }
        }
        let mut work = vec![Grid::new(slews.clone(), loads.clone()), Grid::new(slews, loads)];
        let error = refine(&mut work, &labels, Checks::Centres, &[DELAY_LIMITS], &mut simulator(two_steps)).unwrap_err();
        assert!(error.to_string().contains("2 tables under refinement but 1 axis limits"), "{error}");
    }

    #[test]
    fn a_centre_just_inside_half_the_bound_passes_and_just_outside_fails() {
        // half the bound is 2.5 percent of 4, or 0.1
        for (direct, passes) in [(4.0 / 1.0249, true), (4.0 / 1.0251, false)] {
            let miss = check_miss((0, 0), (0.0, 0.0), &[4.0], One(direct));
            assert_eq!(miss.ratio <= 1.0, passes, "{direct}: {miss:?}");
        }
        // the absolute floor of 0.025 rules a value of 0.5
        assert!(check_miss((0, 0), (0.0, 0.0), &[0.524], One(0.5)).ratio < 1.0);
        assert!(check_miss((0, 0), (0.0, 0.0), &[0.526], One(0.5)).ratio > 1.0);
    }

    #[test]
    fn the_worse_quantity_of_a_centre_is_reported_in_either_order() {
        let a = check_miss((0, 0), (0.0, 0.0), &[10.2, 10.4], Two(10.0, 10.0));
        let b = check_miss((0, 0), (0.0, 0.0), &[10.4, 10.2], Two(10.0, 10.0));
        assert_eq!((a.quantity, b.quantity), (1, 0));
        assert!((a.percent - 4.0).abs() < 1e-9 && (b.percent - 4.0).abs() < 1e-9);
        let low = check_miss((0, 0), (0.0, 0.0), &[9.6, 10.0], Two(10.0, 10.0));
        assert!((low.percent + 4.0).abs() < 1e-9);
    }

    #[test]
    fn the_worst_miss_is_found_in_either_order() {
        let small = CellMiss { cell: (0, 0), at: (0.0, 0.0), ratio: 1.2, quantity: 0, percent: 3.0 };
        let large = CellMiss { cell: (1, 0), at: (0.0, 0.0), ratio: 2.5, quantity: 0, percent: 6.0 };
        assert_eq!(worst_miss(&[small, large]).unwrap().cell, (1, 0));
        assert_eq!(worst_miss(&[large, small]).unwrap().cell, (1, 0));
        assert!(worst_miss(&[]).is_none());
    }

    #[test]
    fn an_unseen_point_on_a_reachable_slew_or_load_is_refused() {
        let (slews, loads) = axes();
        let start = StartAxes { slews: slews.clone(), loads: vec![("sg13g2_inv_1".to_string(), loads.clone())] };
        // the point the random draw found, off every reachable grid
        start.check_unseen("sg13g2_inv_1", 45e-12, 1.77e-15, false).unwrap();
        // its slew moved onto the first split of the slew axis, or its load onto a second split
        let slew = offset_middle(slews[0], slews[1], SLEW_OFFSET);
        let message = start.check_unseen("sg13g2_inv_1", slew, 1.77e-15, false).unwrap_err().to_string();
        assert!(message.contains("the slew"), "{message}");
        let load = offset_middle(loads[0], offset_middle(loads[0], loads[1], LOAD_OFFSET), LOAD_OFFSET);
        let message = start.check_unseen("sg13g2_inv_1", 45e-12, load, false).unwrap_err().to_string();
        assert!(message.contains("the load"), "{message}");
        // a cell with no load axis fails
        assert!(start.check_unseen("nokit_cell", 45e-12, 1.77e-15, false).is_err());
    }

    #[test]
    fn a_still_output_starts_on_the_two_ends_of_the_load_axis() {
        let (_, loads) = axes();
        assert_eq!(starting_loads(&loads, true), loads);
        assert_eq!(starting_loads(&loads, false), vec![loads[0], loads[6]]);
        assert_eq!(starting_loads(&loads[..2], false), loads[..2].to_vec());
    }

    fn run_on_two_loads<S: Sampled>(function: impl Fn(f64, f64) -> S) -> Grid<S> {
        let (slews, loads) = axes();
        let mut work = vec![Grid::new(slews, starting_loads(&loads, false))];
        refine(&mut work, &["test".to_string()], Checks::CentresAndEdges, &[CAPACITANCE_LIMITS], &mut simulator(function)).unwrap();
        work.remove(0)
    }

    #[test]
    fn a_surface_flat_in_load_keeps_two_load_points_and_one_that_bends_gains_points() {
        // C_ramp of a still output: 5.6 fF falling by 0.1 fF over the slew axis, and 0.01 fF
        // over the whole load axis
        let flat = run_on_two_loads(|slew, load| One(5.6 - 0.1 * (slew / 2.5e-9) + 0.01 * (load / 0.3e-12)));
        assert_eq!(flat.loads.len(), 2, "{:?}", flat.loads);
        assert!(flat.miss.is_none());

        // a charge that rises by 2 fF over the first 20 fF of load and then stays
        let bent = run_on_two_loads(|_, load| One(5.0 + 2.0 * (load / 20e-15).min(1.0)));
        assert!(bent.loads.len() > 2 && bent.miss.is_none(), "{:?}", bent.loads);
        let table = bent.table(0).unwrap();
        for load in [3e-15, 12e-15, 40e-15, 150e-15] {
            let expected = 5.0 + 2.0 * (load / 20e-15f64).min(1.0);
            assert!(Bound { relative: 0.05, absolute: 0.05 }.ratio(table.lookup(0.1e-9, load), expected) <= 1.0, "{load:e}");
        }
    }

    #[test]
    fn an_unseen_load_near_a_load_the_two_end_start_reaches_is_refused() {
        let (slews, loads) = axes();
        let start = StartAxes { slews, loads: vec![("sg13g2_nor3_2".to_string(), loads.clone())] };
        let two = starting_loads(&loads, false);
        let points = reachable(&two, LOAD_OFFSET, CAPACITANCE_LIMITS.loads);
        assert_eq!(points.len(), 257);

        // a tenth of the finest interval from a point that only the two-end start reaches
        let scale = |x: f64| (x + LOAD_OFFSET).ln();
        let unscale = |y: f64| y.exp() - LOAD_OFFSET;
        let index = points.iter().position(|point| *point > 5e-15).unwrap();
        let (point, next) = (points[index], points[index + 1]);
        let step = scale(next) - scale(point);
        let inside = unscale(scale(point) + 0.09 * step);
        let outside = unscale(scale(point) + 0.11 * step);
        assert!(!on_reachable_grid(&loads, LOAD_OFFSET, CAPACITANCE_LIMITS.loads, inside) && !on_reachable_grid(&loads, LOAD_OFFSET, CAPACITANCE_LIMITS.loads, outside));
        let message = start.check_unseen("sg13g2_nor3_2", 45e-12, inside, true).unwrap_err().to_string();
        assert!(message.contains("two ends"), "{message}");
        start.check_unseen("sg13g2_nor3_2", 45e-12, outside, true).unwrap();
        // a pin whose tables all start on the whole axis is not held to the two-end start
        start.check_unseen("sg13g2_nor3_2", 45e-12, inside, false).unwrap();
    }

    #[test]
    fn reachable_points_are_the_start_and_as_many_levels_of_middles_as_the_limit_leaves() {
        let (slews, _) = axes();
        let points = reachable(&slews, SLEW_OFFSET, CAPACITANCE_LIMITS.slews);
        // six intervals, each split into eight
        assert_eq!(points.len(), 6 * 8 + 1);
        // twelve points leave five levels: each interval split into 32
        assert_eq!(reachable(&slews, SLEW_OFFSET, DELAY_LIMITS.slews).len(), 6 * 32 + 1);
        let first = offset_middle(slews[0], slews[1], SLEW_OFFSET);
        let deepest = offset_middle(slews[0], offset_middle(slews[0], first, SLEW_OFFSET), SLEW_OFFSET);
        assert!(points.contains(&first) && points.contains(&deepest));
        // a full axis reaches nothing new
        let full: Vec<f64> = (1..=CAPACITANCE_LIMITS.loads).map(|index| index as f64).collect();
        assert_eq!(reachable(&full, 0.0, CAPACITANCE_LIMITS.loads), full);
    }

    #[test]
    fn a_value_on_a_reachable_point_is_on_the_grid_and_one_between_is_not() {
        let (slews, loads) = axes();
        let first = offset_middle(slews[0], slews[1], SLEW_OFFSET);
        assert!(on_reachable_grid(&slews, SLEW_OFFSET, CAPACITANCE_LIMITS.slews, first));
        assert!(on_reachable_grid(&slews, SLEW_OFFSET, CAPACITANCE_LIMITS.slews, slews[3]));
        assert!(on_reachable_grid(&slews, SLEW_OFFSET, CAPACITANCE_LIMITS.slews, first * 1.001));
        // 45 ps lies near the middle of a finest interval of the first slew interval, and within
        // a tenth of a point that twelve slew points would reach
        assert!(!on_reachable_grid(&slews, SLEW_OFFSET, CAPACITANCE_LIMITS.slews, 45e-12));
        assert!(on_reachable_grid(&slews, SLEW_OFFSET, DELAY_LIMITS.slews, 45e-12));
        // 3 fF lies within a tenth of a reachable load and 3.3 fF does not (loads up to 0.3 pF)
        assert!(on_reachable_grid(&loads, LOAD_OFFSET, CAPACITANCE_LIMITS.loads, 3e-15));
        assert!(!on_reachable_grid(&loads, LOAD_OFFSET, CAPACITANCE_LIMITS.loads, 3.3e-15));
        // just inside and just outside a tenth of the finest interval, on each side
        let points = reachable(&loads, LOAD_OFFSET, CAPACITANCE_LIMITS.loads);
        let (low, high) = (points[5], points[6]);
        let at = |share: f64| ((low + LOAD_OFFSET).ln() * (1.0 - share) + (high + LOAD_OFFSET).ln() * share).exp() - LOAD_OFFSET;
        assert!(on_reachable_grid(&loads, LOAD_OFFSET, CAPACITANCE_LIMITS.loads, at(0.099)));
        assert!(!on_reachable_grid(&loads, LOAD_OFFSET, CAPACITANCE_LIMITS.loads, at(0.101)));
        assert!(!on_reachable_grid(&loads, LOAD_OFFSET, CAPACITANCE_LIMITS.loads, at(0.899)));
        assert!(on_reachable_grid(&loads, LOAD_OFFSET, CAPACITANCE_LIMITS.loads, at(0.901)));
    }
}
