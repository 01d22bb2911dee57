use std::collections::BTreeMap;

use anyhow::{anyhow, bail, Context, Result};

use super::copies::Copies;
use crate::bounds::CAPACITANCE;
use crate::deck::{spice, vars, CV};
use crate::kit::Corner;
use crate::logic::State;
use crate::measure::table::interpolate;
use crate::measure::{state_code, state_label, Bench, CellSpec, Edge, Thresholds};
use crate::pool::{Job, Pool, Records};

/// Small-signal frequency: fast enough that leakage-held stack nodes float, as in an edge.
pub const FREQUENCY: f64 = 100e6;
pub const START_INTERVALS: usize = 12;
/// Splitting rounds; one more round only checks, so a curve that still misses is known.
pub const MAX_ROUNDS: usize = 8;

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Curve {
    Free,
    ClampedRise,
    ClampedFall,
}

impl Curve {
    pub const ALL: [Curve; 3] = [Curve::Free, Curve::ClampedRise, Curve::ClampedFall];

    pub fn name(self) -> &'static str {
        match self {
            Curve::Free => "free",
            Curve::ClampedRise => "clamped_rise",
            Curve::ClampedFall => "clamped_fall",
        }
    }

    pub fn parse(text: &str) -> Result<Curve> {
        Curve::ALL.into_iter().find(|curve| curve.name() == text).ok_or_else(|| anyhow!("curve {text:?} is not free, clamped_rise or clamped_fall"))
    }

    /// The clamped curve whose integral equals C_held of an input edge.
    pub fn clamped(edge: Edge) -> Curve {
        match edge {
            Edge::Rise => Curve::ClampedRise,
            Edge::Fall => Curve::ClampedFall,
        }
    }
}

/// The three curves at one bias.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct CvSample {
    pub free: f64,
    pub rise: f64,
    pub fall: f64,
}

impl CvSample {
    pub fn get(&self, curve: Curve) -> f64 {
        match curve {
            Curve::Free => self.free,
            Curve::ClampedRise => self.rise,
            Curve::ClampedFall => self.fall,
        }
    }
}

/// The miss of a linear interpolation against a simulated value, as a multiple of half the
/// bound (5 percent or 0.05 fF, the larger).
pub fn check_ratio(interpolated: f64, simulated: f64) -> f64 {
    CAPACITANCE.refinement().ratio(interpolated, simulated)
}

type Key = u64;

/// The bias grid of one pin and side state, shared by its three curves.
#[derive(Debug, Clone)]
pub struct BiasGrid {
    pub grid: Vec<f64>,
    pub samples: BTreeMap<Key, CvSample>,
    open: Vec<(f64, f64)>,
    pub rounds: usize,
    /// Worst check of an accepted interval, as a multiple of half the bound.
    pub worst: f64,
    pub miss: Option<String>,
}

impl BiasGrid {
    pub fn new(vdd: f64) -> BiasGrid {
        let grid: Vec<f64> = (0..=START_INTERVALS).map(|k| vdd * k as f64 / START_INTERVALS as f64).collect();
        let open = grid.windows(2).map(|pair| (pair[0], pair[1])).collect();
        BiasGrid { grid, samples: BTreeMap::new(), open, rounds: 0, worst: 0.0, miss: None }
    }

    pub fn sample(&self, bias: f64) -> Option<CvSample> {
        self.samples.get(&bias.to_bits()).copied()
    }

    /// Biases the next round must simulate: grid points not yet run and the open midpoints.
    pub fn requests(&self) -> Vec<f64> {
        let mut wanted: Vec<f64> = self.grid.iter().copied().filter(|bias| self.sample(*bias).is_none()).collect();
        wanted.extend(self.open.iter().map(|(low, high)| 0.5 * (low + high)).filter(|bias| self.sample(*bias).is_none()));
        wanted
    }

    pub fn done(&self) -> bool {
        self.open.is_empty()
    }

    /// Checks every open midpoint: an interval whose midpoint misses is split while rounds
    /// remain, and listed as a miss after that.
    pub fn check(&mut self, label: &str) -> Result<()> {
        let round = self.rounds + 1;
        let mut next = Vec::new();
        let mut failing: Vec<(f64, f64, Curve)> = Vec::new();
        for &(low, high) in &self.open {
            let middle = 0.5 * (low + high);
            let (Some(a), Some(b), Some(m)) = (self.sample(low), self.sample(high), self.sample(middle)) else {
                bail!("{label}: the interval {low} to {high} V was not simulated");
            };
            let (ratio, curve) = Curve::ALL
                .into_iter()
                .map(|curve| (check_ratio(0.5 * (a.get(curve) + b.get(curve)), m.get(curve)), curve))
                .fold((0.0, Curve::Free), |worst, next| if next.0 > worst.0 { next } else { worst });
            if ratio <= 1.0 {
                self.worst = self.worst.max(ratio);
            } else if round <= MAX_ROUNDS {
                self.grid.push(middle);
                next.push((low, middle));
                next.push((middle, high));
            } else {
                failing.push((middle, ratio, curve));
            }
        }
        if round <= MAX_ROUNDS && !next.is_empty() {
            self.rounds = round;
        }
        self.grid.sort_by(f64::total_cmp);
        self.open = next;
        if let Some(&(middle, ratio, curve)) = failing.iter().max_by(|a, b| a.1.total_cmp(&b.1)) {
            self.miss = Some(format!(
                "{label}: the {} curve misses linear interpolation at {middle:.5} V by {ratio:.2} times half the bound after {MAX_ROUNDS} rounds",
                curve.name()
            ));
        }
        Ok(())
    }

    pub fn curve(&self, curve: Curve) -> Result<Vec<f64>> {
        self.grid.iter().map(|bias| self.sample(*bias).map(|sample| sample.get(curve)).ok_or_else(|| anyhow!("bias {bias} V was not simulated"))).collect()
    }
}

/// Refines every grid until no interval is open, simulating each round's requests together.
pub fn refine(grids: &mut [BiasGrid], labels: &[String], simulate: &mut dyn FnMut(&[Vec<f64>]) -> Result<Vec<Vec<CvSample>>>) -> Result<()> {
    for _ in 0..=MAX_ROUNDS {
        let requests: Vec<Vec<f64>> = grids.iter().map(|grid| if grid.done() { Vec::new() } else { grid.requests() }).collect();
        if requests.iter().all(Vec::is_empty) {
            break;
        }
        let results = simulate(&requests)?;
        for ((grid, biases), samples) in grids.iter_mut().zip(&requests).zip(results) {
            if biases.len() != samples.len() {
                bail!("{} biases were asked for and {} returned", biases.len(), samples.len());
            }
            for (bias, sample) in biases.iter().zip(samples) {
                grid.samples.insert(bias.to_bits(), sample);
            }
        }
        for (grid, label) in grids.iter_mut().zip(labels) {
            if !grid.done() {
                grid.check(label)?;
            }
        }
    }
    if let Some((_, label)) = grids.iter().zip(labels).find(|(grid, _)| !grid.done()) {
        bail!("{label}: intervals are still open after the last round");
    }
    Ok(())
}

/// The finest spacing refinement or its last check can reach, as a share of the supply.
pub fn finest_step(vdd: f64) -> f64 {
    vdd / (START_INTERVALS as f64 * 2f64.powi(MAX_ROUNDS as i32 + 1))
}

/// True where a bias lies within a quarter of the finest step of a point that refinement or
/// its checks can reach, where the curve is too near a simulated point to test anything.
pub fn on_reachable_grid(bias: f64, vdd: f64) -> bool {
    let steps = bias / finest_step(vdd);
    (steps - steps.round()).abs() < 0.25
}

/// The mean capacitance over 0 to VDD: the trapezoid integral over the span.
pub fn mean_over_swing(biases: &[f64], values: &[f64]) -> Result<f64> {
    if biases.len() < 2 || biases.len() != values.len() {
        bail!("a curve needs two or more points and one value each");
    }
    let span = biases[biases.len() - 1] - biases[0];
    if !(span > 0.0) {
        bail!("the curve spans no bias");
    }
    let area: f64 = biases.windows(2).zip(values.windows(2)).map(|(x, y)| 0.5 * (y[0] + y[1]) * (x[1] - x[0])).sum();
    Ok(area / span)
}

/// The curves of one pin and side state.
#[derive(Debug, Clone)]
pub struct CvResult {
    pub cell: usize,
    pub pin: String,
    pub state: State,
    pub grid: BiasGrid,
}

impl CvResult {
    pub fn label(&self, cells: &[CellSpec]) -> String {
        format!("{}/{}/{}", cells[self.cell].name(), self.pin, state_label(&self.state))
    }

    /// Key of a listed miss, with no spaces.
    pub fn key(&self, cells: &[CellSpec]) -> String {
        format!("cv:{}/{}/{}", cells[self.cell].name(), self.pin, state_code(&self.state))
    }
}

pub fn job(name: &str, bench: &Bench, copies: &Copies, load: f64, biases: &[f64]) -> Result<Job> {
    let mut globals = bench.globals()?;
    globals.extend(bench.copy_fields(&copies, &["rise", "fall"])?);
    globals.insert("load".to_string(), spice(load));
    globals.insert("frequency".to_string(), spice(FREQUENCY));
    let mut points = Vec::new();
    let mut records = Vec::new();
    for (index, bias) in biases.iter().enumerate() {
        points.push(vars([("index", index.to_string()), ("bias", format!("{bias:.9}"))]));
        for curve in ["free", "rise", "fall"] {
            records.push(format!("{curve}_{index}"));
        }
    }
    let deck = CV.render(&globals, &points).with_context(|| name.to_string())?;
    Ok(Job { name: name.to_string(), deck, records, points: biases.len(), may_fail: Vec::new() })
}

/// Clamped values must be positive. A free value may be negative: where the pin reaches the
/// output through a non-inverting path (xnor2_1 B with A high), the output's gain at mid bias
/// turns the gate-drain overlap into a negative Miller term.
pub fn samples_from(records: &Records, count: usize) -> Result<Vec<CvSample>> {
    let get = |name: String, positive: bool| -> Result<f64> {
        let value = records.get(&name).copied().ok_or_else(|| anyhow!("record {name} is missing"))?;
        if !value.is_finite() || (positive && !(value > 0.0)) {
            bail!("{name} is {value:e}, not a {}capacitance", if positive { "positive " } else { "" });
        }
        Ok(value)
    };
    (0..count)
        .map(|index| Ok(CvSample { free: get(format!("free_{index}"), false)?, rise: get(format!("rise_{index}"), true)?, fall: get(format!("fall_{index}"), true)? }))
        .collect()
}

/// C-V curves of the given pins and side states, at the reference load.
pub fn characterise(pool: &Pool, corner: &Corner, thresholds: &Thresholds, cells: &[CellSpec], load: f64, targets: &[(usize, String, State)]) -> Result<Vec<CvResult>> {
    let mut results: Vec<CvResult> = targets
        .iter()
        .map(|(cell, pin, state)| CvResult { cell: *cell, pin: pin.clone(), state: state.clone(), grid: BiasGrid::new(corner.vdd) })
        .collect();
    let labels: Vec<String> = results.iter().map(|result| result.label(cells)).collect();
    let mut benches = Vec::new();
    for result in &results {
        let cell = &cells[result.cell];
        let bench = Bench { corner, thresholds, cell, pin: result.pin.clone(), input_edge: Edge::Rise, state: result.state.clone() };
        benches.push((bench, Copies::new(cell, &result.pin)?));
    }

    let mut round = 0;
    let mut simulate = |requests: &[Vec<f64>]| -> Result<Vec<Vec<CvSample>>> {
        round += 1;
        let mut jobs = Vec::new();
        let mut owners = Vec::new();
        for (owner, biases) in requests.iter().enumerate() {
            if biases.is_empty() {
                continue;
            }
            let (bench, copies) = &benches[owner];
            let name = format!("cv_{}_{}_{}_r{round}", bench.cell.name(), bench.pin, state_code(&bench.state));
            jobs.push(job(&name, bench, copies, load, biases)?);
            owners.push(owner);
        }
        let records = pool.run(&jobs)?;
        let mut out: Vec<Vec<CvSample>> = requests.iter().map(|_| Vec::new()).collect();
        for (owner, records) in owners.into_iter().zip(&records) {
            out[owner] = samples_from(records, requests[owner].len()).with_context(|| labels[owner].clone())?;
        }
        Ok(out)
    };
    let mut grids: Vec<BiasGrid> = results.iter().map(|result| result.grid.clone()).collect();
    refine(&mut grids, &labels, &mut simulate)?;
    for (result, grid) in results.iter_mut().zip(grids) {
        result.grid = grid;
    }
    Ok(results)
}

const CSV_HEADER: &str = "cell,pin,state,bias_v,free_ff,clamped_rise_ff,clamped_fall_ff";

/// cv.csv: one row per grid point of each pin and side state, in V and fF.
pub fn to_csv(results: &[CvResult], cells: &[CellSpec]) -> Result<String> {
    let mut out = format!("{CSV_HEADER}\n");
    for result in results {
        for bias in &result.grid.grid {
            let sample = result.grid.sample(*bias).ok_or_else(|| anyhow!("{}: bias {bias} V was not simulated", result.label(cells)))?;
            out.push_str(&format!(
                "{},{},{},{:.9},{:.6},{:.6},{:.6}\n",
                cells[result.cell].name(),
                result.pin,
                state_label(&result.state),
                bias,
                sample.free * 1e15,
                sample.rise * 1e15,
                sample.fall * 1e15
            ));
        }
    }
    Ok(out)
}

/// One curve read back from cv.csv: biases in V and capacitance in F.
pub fn curve_from_csv(text: &str, cell: &str, pin: &str, state: &str, curve: Curve) -> Result<(Vec<f64>, Vec<f64>)> {
    let mut lines = text.lines();
    if lines.next() != Some(CSV_HEADER) {
        bail!("cv.csv has no header line");
    }
    let column = match curve {
        Curve::Free => 4,
        Curve::ClampedRise => 5,
        Curve::ClampedFall => 6,
    };
    let mut points = Vec::new();
    for (number, line) in lines.enumerate() {
        let fields: Vec<&str> = line.split(',').collect();
        if fields.len() != 7 {
            bail!("cv.csv line {}: {} fields", number + 2, fields.len());
        }
        let parse = |text: &str| -> Result<f64> {
            text.parse::<f64>().ok().filter(|value| value.is_finite()).ok_or_else(|| anyhow!("cv.csv line {}: {text:?} is not a number", number + 2))
        };
        let numbers = fields[3..].iter().map(|field| parse(field)).collect::<Result<Vec<f64>>>()?;
        let (bias, value) = (numbers[0], numbers[column - 3]);
        if fields[0] == cell && fields[1] == pin && fields[2] == state {
            points.push((bias, value * 1e-15));
        }
    }
    if points.len() < 2 {
        bail!("cv.csv has no {} curve for {cell} {pin} {state}", curve.name());
    }
    points.sort_by(|a, b| a.0.total_cmp(&b.0));
    if points.windows(2).any(|pair| !(pair[1].0 > pair[0].0)) {
        bail!("cv.csv lists a bias twice for {cell} {pin} {state}");
    }
    Ok((points.iter().map(|point| point.0).collect(), points.iter().map(|point| point.1).collect()))
}

/// Cell, pin and side state of each curve in cv.csv, in the order they first appear.
pub fn curves_in_csv(text: &str) -> Result<Vec<(String, String, String)>> {
    let mut lines = text.lines();
    if lines.next() != Some(CSV_HEADER) {
        bail!("cv.csv has no header line");
    }
    let mut curves: Vec<(String, String, String)> = Vec::new();
    for (number, line) in lines.enumerate() {
        let fields: Vec<&str> = line.split(',').collect();
        if fields.len() != 7 {
            bail!("cv.csv line {}: {} fields", number + 2, fields.len());
        }
        let key = (fields[0].to_string(), fields[1].to_string(), fields[2].to_string());
        if !curves.contains(&key) {
            curves.push(key);
        }
    }
    if curves.is_empty() {
        bail!("cv.csv holds no curve");
    }
    Ok(curves)
}

/// The curve's value between grid points.
pub fn value_at(biases: &[f64], values: &[f64], bias: f64) -> f64 {
    interpolate(biases, values, bias)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn sample(value: f64) -> CvSample {
        CvSample { free: value, rise: value, fall: value }
    }

    fn run(function: impl Fn(f64) -> CvSample) -> BiasGrid {
        let mut grids = vec![BiasGrid::new(1.2)];
        let mut simulate = |requests: &[Vec<f64>]| -> Result<Vec<Vec<CvSample>>> {
            Ok(requests.iter().map(|biases| biases.iter().map(|bias| function(*bias)).collect()).collect())
        };
        refine(&mut grids, &["test".to_string()], &mut simulate).unwrap();
        grids.remove(0)
    }

    #[test]
    fn a_straight_curve_keeps_thirteen_points() {
        let grid = run(|bias| sample(4e-15 + 1e-15 * bias));
        assert_eq!(grid.grid.len(), 13);
        assert_eq!(grid.rounds, 0);
        assert!(grid.miss.is_none());
    }

    #[test]
    fn a_step_is_split_down_to_the_finest_spacing_and_listed() {
        // a jump of 1 fF at 0.6 + a third of the finest step: no midpoint ever lands on it
        let edge = 0.6 + finest_step(1.2) / 3.0;
        let grid = run(|bias| sample(if bias < edge { 4e-15 } else { 5e-15 }));
        assert_eq!(grid.rounds, MAX_ROUNDS);
        let spacing = grid.grid.windows(2).map(|pair| pair[1] - pair[0]).fold(f64::INFINITY, f64::min);
        // eight splits of a 0.1 V start interval
        assert!((spacing - 0.1 / 256.0).abs() < 1e-12, "{spacing}");
        let miss = grid.miss.expect("a step no spacing resolves must be listed");
        assert!(miss.starts_with("test: the free curve misses") && miss.ends_with("after 8 rounds"), "{miss}");
    }

    #[test]
    fn a_midpoint_just_inside_half_the_bound_is_not_split() {
        // a bump at one midpoint, 2.4 and then 2.6 percent of its value above the line
        for (height, splits) in [(0.024, false), (0.026, true)] {
            let middle = 0.05;
            let grid = run(|bias| {
                let base = 4e-15;
                let value = if (bias - middle).abs() < 1e-12 { base / (1.0 - height) } else { base };
                sample(value)
            });
            let split = grid.grid.iter().any(|bias| (bias - middle).abs() < 1e-12);
            assert_eq!(split, splits, "height {height}");
        }
    }

    #[test]
    fn the_absolute_term_rules_small_values() {
        // 0.02 fF off on a 0.5 fF value: inside half of 0.05 fF, outside half of 5 percent
        assert!(check_ratio(0.52e-15, 0.5e-15) < 1.0);
        assert!(check_ratio(0.53e-15, 0.5e-15) > 1.0);
        assert!(check_ratio(4.11e-15, 4.0e-15) > 1.0);
        assert!(check_ratio(4.09e-15, 4.0e-15) < 1.0);
    }

    #[test]
    fn the_worse_curve_decides_in_either_order() {
        for (free_bump, rise_bump) in [(0.0, 0.1), (0.1, 0.0)] {
            let grid = run(|bias| {
                let bump = |height: f64| 4e-15 * (1.0 + height * (-((bias - 0.35) / 0.01).powi(2)).exp());
                CvSample { free: bump(free_bump), rise: bump(rise_bump), fall: 4e-15 }
            });
            assert!(grid.grid.len() > 13, "{free_bump} {rise_bump}");
        }
    }

    #[test]
    fn reachable_points_are_known() {
        let step = finest_step(1.2);
        assert!(on_reachable_grid(0.45, 1.2));
        assert!(on_reachable_grid(0.1 + 3.0 * step, 1.2));
        // a microvolt off a grid point is as good as on it, a quarter step is not
        assert!(on_reachable_grid(0.450001, 1.2));
        assert!(on_reachable_grid(0.45 + 0.24 * step, 1.2));
        assert!(!on_reachable_grid(0.45 + 0.26 * step, 1.2));
        assert!(!on_reachable_grid(0.45 + 0.5 * step, 1.2));
    }

    #[test]
    fn mean_over_the_swing() {
        let mean = mean_over_swing(&[0.0, 0.4, 1.2], &[2.0, 4.0, 4.0]).unwrap();
        // (0.4 * 3 + 0.8 * 4) / 1.2
        assert!((mean - 4.4 / 1.2).abs() < 1e-12);
        assert!(mean_over_swing(&[0.0], &[1.0]).is_err());
        assert!(mean_over_swing(&[0.0, 1.0], &[1.0]).is_err());
    }

    #[test]
    fn curves_read_back_and_garbled_rows_fail() {
        let text = format!("{CSV_HEADER}\ninv,A,no side inputs,0.0,5.0,4.0,3.0\ninv,A,no side inputs,1.2,6.0,5.0,4.0\n");
        let (biases, values) = curve_from_csv(&text, "inv", "A", "no side inputs", Curve::ClampedRise).unwrap();
        assert_eq!(biases, [0.0, 1.2]);
        assert!((values[1] - 5e-15).abs() < 1e-24);
        assert!(curve_from_csv(&text, "inv", "B", "no side inputs", Curve::Free).is_err());
        assert!(curve_from_csv(&text.replace("6.0,5.0", "6.0,x"), "inv", "A", "no side inputs", Curve::Free).is_err());
        assert!(curve_from_csv(&text.replace("bias_v", "bias"), "inv", "A", "no side inputs", Curve::Free).is_err());
        assert!(curve_from_csv(&text.replace(",3.0\n", "\n"), "inv", "A", "no side inputs", Curve::Free).is_err());
        assert!(Curve::parse("clamped").is_err());
    }
}
