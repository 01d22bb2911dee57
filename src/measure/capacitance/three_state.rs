use anyhow::{anyhow, bail, Context, Result};

use super::{capacitances_from, ramp_capacitance_of};
use crate::bounds::CAPACITANCE;
use crate::deck::{spice, vars, C_THREE_STATE};
use crate::kit::Corner;
use crate::logic::{states, State};
use crate::measure::grid::{middle, CAPACITANCE_LIMITS, SLEW_OFFSET};
use crate::measure::table::{interpolate, offset_middle};
use crate::measure::timing::reference::ReferencePoint;
use crate::measure::{check_steps, first_point, state_label, Bench, CellSpec, Edge, Thresholds, T_START};
use crate::pool::{Job, Pool, Records};

/// Every level of the inputs at which a three-state output's driver is off; a cell without a
/// `three_state` expression fails.
pub fn off_states(cell: &CellSpec) -> Result<Vec<State>> {
    if cell.three_state.is_none() {
        bail!("cell {} has no three_state expression, so its output is never off", cell.name());
    }
    let mut off = Vec::new();
    for levels in states(&cell.inputs) {
        if !cell.drives(&levels)? {
            off.push(levels);
        }
    }
    if off.is_empty() {
        bail!("the three_state expression of {} holds at no input levels", cell.name());
    }
    Ok(off)
}

/// One point of a three-state output's C_ramp: the input levels and the ramp's slew.
#[derive(Debug, Clone, PartialEq)]
pub struct OutputPoint {
    pub state: State,
    pub slew: f64,
}

/// One c_three_state deck that drives the output of `bench` with the ideal ramp. A point at
/// input levels that turn the driver on is refused, because the ramp would fight it.
pub fn job(name: &str, bench: &Bench, points: &[OutputPoint]) -> Result<Job> {
    if !bench.drives_output() {
        bail!("{name}: {} is not the output of {}", bench.pin, bench.cell.name());
    }
    for point in points {
        if bench.cell.drives(&point.state)? {
            bail!("{name}: the driver of {} is on with {}, so {} cannot be measured there", bench.cell.name(), state_label(&point.state), bench.pin);
        }
    }
    let mut globals = bench.stepping_globals(points.iter().map(|point| &point.state))?;
    let share = bench.thresholds.threshold_share(bench.input_edge);
    let mut point_fields = Vec::new();
    let mut records = Vec::new();
    for (index, point) in points.iter().enumerate() {
        let ramp = bench.thresholds.ramp(point.slew, bench.input_edge);
        let step = share * ramp / 20.0;
        let stop = T_START + 1.05 * ramp;
        check_steps(name, step, stop)?;
        point_fields.push(vars([
            ("index", index.to_string()),
            ("ramp_end", spice(T_START + ramp)),
            ("step", spice(step)),
            ("stop", spice(stop)),
            ("t_base", spice(0.5 * T_START)),
            ("t_end", spice(T_START + share * ramp)),
            ("side_levels", bench.side_levels(&point.state)?),
        ]));
        records.extend([format!("base_{index}"), format!("charge_{index}"), format!("whole_{index}")]);
    }
    first_point(&mut globals, &point_fields);
    let deck = C_THREE_STATE.render(&globals, &point_fields).with_context(|| name.to_string())?;
    Ok(Job { name: name.to_string(), deck, records, points: points.len(), may_fail: Vec::new() })
}

/// C_ramp to the delay threshold and over the whole ramp of each point of one deck.
pub fn values_from(records: &Records, ramps: &[f64], share: f64, edge: Edge, vdd: f64) -> Result<Vec<(f64, f64)>> {
    let threshold = capacitances_from(records, ramps, share, edge, vdd)?;
    let whole = ramps
        .iter()
        .enumerate()
        .map(|(index, ramp)| ramp_capacitance_of(records, &format!("whole_{index}"), &format!("base_{index}"), *ramp, 1.0, edge, vdd))
        .collect::<Result<Vec<f64>>>()?;
    Ok(threshold.into_iter().zip(whole).collect())
}

/// A C_ramp table over slew alone: a driven output has no load of its own to tabulate, since a
/// capacitor on the pin would only add its own charge to the source's.
#[derive(Debug, Clone, PartialEq)]
pub struct SlewTable {
    pub slews: Vec<f64>,
    pub values: Vec<f64>,
}

impl SlewTable {
    pub fn lookup(&self, slew: f64) -> f64 {
        interpolate(&self.slews, &self.values, slew)
    }
}

/// One slew axis under refinement: every point simulated so far, C_ramp to the threshold first.
#[derive(Debug, Clone, PartialEq)]
pub struct SlewGrid {
    pub slews: Vec<f64>,
    pub samples: Vec<(f64, f64)>,
    pub worst: f64,
    pub worst_at: f64,
    pub miss: Option<String>,
}

impl SlewGrid {
    pub fn new(slews: Vec<f64>) -> SlewGrid {
        SlewGrid { slews, samples: Vec::new(), worst: 0.0, worst_at: 0.0, miss: None }
    }

    pub fn sample(&self, slew: f64) -> Option<f64> {
        self.samples.iter().find(|(at, _)| *at == slew).map(|(_, value)| *value)
    }

    /// The middle of each interval, where interpolation is checked.
    pub fn checks(&self) -> Vec<f64> {
        self.slews.windows(2).map(|pair| middle(pair[0], pair[1])).collect()
    }

    /// Axis points and checks not simulated yet, with `extra` besides.
    pub fn missing(&self, extra: &[f64]) -> Vec<f64> {
        let mut wanted: Vec<f64> = Vec::new();
        for slew in self.slews.iter().chain(&self.checks()).chain(extra) {
            if self.sample(*slew).is_none() && !wanted.contains(slew) {
                wanted.push(*slew);
            }
        }
        wanted
    }

    pub fn table(&self) -> Result<SlewTable> {
        let values = self.slews.iter().map(|slew| self.sample(*slew).ok_or_else(|| anyhow!("slew {slew:e} s was not simulated"))).collect::<Result<Vec<f64>>>()?;
        Ok(SlewTable { slews: self.slews.clone(), values })
    }

    /// Checks every interval's middle against half the bound and splits the failing ones at
    /// their middle in log(slew + offset), as the slew axis of a two-axis table splits, up to
    /// the axis limit. Returns whether the axis grew; a miss at the limit is kept in `miss`.
    pub fn refine_round(&mut self, label: &str) -> Result<bool> {
        let half = CAPACITANCE.refinement();
        let mut failing = Vec::new();
        self.worst = 0.0;
        for (index, pair) in self.slews.windows(2).enumerate() {
            let check = middle(pair[0], pair[1]);
            let (Some(low), Some(high), Some(simulated)) = (self.sample(pair[0]), self.sample(pair[1]), self.sample(check)) else {
                bail!("{label}: the interval from {:e} s was not simulated", pair[0]);
            };
            let ratio = half.ratio(0.5 * (low + high), simulated);
            if ratio > self.worst {
                (self.worst, self.worst_at) = (ratio, check);
            }
            if ratio > 1.0 {
                failing.push((ratio, index));
            }
        }
        if failing.is_empty() {
            return Ok(false);
        }
        // the worst intervals take the last free points
        failing.sort_by(|a, b| b.0.total_cmp(&a.0).then(a.1.cmp(&b.1)));
        let room = CAPACITANCE_LIMITS.slews.saturating_sub(self.slews.len());
        if room == 0 {
            self.miss = Some(format!(
                "{label}: interpolation misses at {:e} s by {:.2} times half the bound with {} slew points",
                self.worst_at,
                self.worst,
                self.slews.len()
            ));
            return Ok(false);
        }
        let splits: Vec<f64> = failing.iter().take(room).map(|(_, index)| offset_middle(self.slews[*index], self.slews[index + 1], SLEW_OFFSET)).collect();
        self.slews.extend(splits);
        self.slews.sort_by(f64::total_cmp);
        Ok(true)
    }
}

/// C_ramp of a three-state output with its driver off, for one input edge and one set of input
/// levels: its table over slew and its values at the reference slew.
#[derive(Debug, Clone)]
pub struct OutputRampResult {
    pub cell: usize,
    pub pin: String,
    pub edge: Edge,
    pub state: State,
    pub table: SlewTable,
    /// C_ramp to the threshold and over the whole ramp at the reference slew.
    pub reference: f64,
    pub reference_whole: f64,
    pub worst: f64,
    pub worst_at: f64,
    pub miss: Option<String>,
}

impl OutputRampResult {
    pub fn label(&self, cells: &[CellSpec]) -> String {
        format!("{}/{}/{}/{}", cells[self.cell].name(), self.pin, self.edge.name(), state_label(&self.state))
    }
}

/// Tabulates C_ramp over slew of every three-state output of `cells`, for each input edge and
/// each set of input levels with the driver off, refining each axis until every interval's
/// middle lies within half the bound or the axis holds its limit of points.
pub fn characterise(pool: &Pool, corner: &Corner, thresholds: &Thresholds, cells: &[CellSpec], slews: &[f64], reference: &ReferencePoint) -> Result<Vec<OutputRampResult>> {
    let mut plans: Vec<(usize, Edge, State, SlewGrid, (f64, f64))> = Vec::new();
    for (index, cell) in cells.iter().enumerate() {
        if cell.three_state.is_none() {
            continue;
        }
        for edge in [Edge::Rise, Edge::Fall] {
            for state in off_states(cell)? {
                plans.push((index, edge, state, SlewGrid::new(slews.to_vec()), (f64::NAN, f64::NAN)));
            }
        }
    }

    let mut round = 0;
    loop {
        let mut jobs = Vec::new();
        let mut owners = Vec::new();
        for (plan_index, (cell, edge, state, grid, _)) in plans.iter().enumerate() {
            let extra = if round == 0 { vec![reference.slew(*edge)] } else { Vec::new() };
            let wanted = grid.missing(&extra);
            if wanted.is_empty() {
                continue;
            }
            let cell_spec = &cells[*cell];
            let bench = Bench { corner, thresholds, cell: cell_spec, pin: cell_spec.output.clone(), input_edge: *edge, state: state.clone() };
            let points: Vec<OutputPoint> = wanted.iter().map(|slew| OutputPoint { state: state.clone(), slew: *slew }).collect();
            let name = format!("c_three_state_{}_{}_{}_{}_round{round}", cell_spec.name(), cell_spec.output, edge.name(), crate::measure::state_code(state));
            jobs.push(job(&name, &bench, &points)?);
            owners.push((plan_index, wanted));
        }
        if jobs.is_empty() {
            break;
        }
        let results = pool.run(&jobs)?;
        for ((plan_index, wanted), records) in owners.into_iter().zip(&results) {
            let (_, edge, _, grid, at_reference) = &mut plans[plan_index];
            let ramps: Vec<f64> = wanted.iter().map(|slew| thresholds.ramp(*slew, *edge)).collect();
            let values = values_from(records, &ramps, thresholds.threshold_share(*edge), *edge, corner.vdd)?;
            for (slew, (threshold, whole)) in wanted.iter().zip(values) {
                grid.samples.push((*slew, threshold));
                if *slew == reference.slew(*edge) {
                    *at_reference = (threshold, whole);
                }
            }
        }
        let mut grew = false;
        for (cell, edge, state, grid, _) in plans.iter_mut() {
            if grid.miss.is_none() {
                let label = format!("C_ramp {}/{}/{}/{}", cells[*cell].name(), cells[*cell].output, edge.name(), state_label(state));
                grew |= grid.refine_round(&label)?;
            }
        }
        round += 1;
        if !grew {
            break;
        }
    }

    plans
        .into_iter()
        .map(|(cell, edge, state, grid, (reference_value, reference_whole))| {
            if !reference_value.is_finite() {
                bail!("{} {}: the reference slew was not simulated", cells[cell].name(), edge.name());
            }
            Ok(OutputRampResult {
                cell,
                pin: cells[cell].output.clone(),
                edge,
                state,
                table: grid.table()?,
                reference: reference_value,
                reference_whole,
                worst: grid.worst,
                worst_at: grid.worst_at,
                miss: grid.miss,
            })
        })
        .collect()
}

/// Rows of capacitance.csv for the tables over slew, whose load field is empty.
pub fn table_rows(results: &[OutputRampResult], cells: &[CellSpec]) -> String {
    let mut out = String::new();
    for result in results.iter().filter(|result| result.miss.is_none()) {
        for (slew, value) in result.table.slews.iter().zip(&result.table.values) {
            out.push_str(&format!("{},{},{},{},{},,{:.6}\n", cells[result.cell].name(), result.pin, result.edge.name(), state_label(&result.state), slew * 1e9, value * 1e15));
        }
    }
    out
}

/// Reads a table over slew back from capacitance.csv: its rows must have an empty load field.
pub fn table_from_csv(text: &str, cell: &str, pin: &str, edge: Edge, state: &str) -> Result<SlewTable> {
    let mut points: Vec<(f64, f64)> = Vec::new();
    for (number, fields) in super::ramp::csv_rows(text)? {
        if fields[0] != cell || fields[1] != pin || fields[2] != edge.name() || fields[3] != state {
            continue;
        }
        if !fields[5].is_empty() {
            bail!("capacitance.csv line {number}: the table of {cell} {pin} has a load, not a table over slew alone");
        }
        let parse = |text: &str| -> Result<f64> {
            text.parse::<f64>().ok().filter(|value| value.is_finite()).ok_or_else(|| anyhow!("capacitance.csv line {number}: {text:?} is not a number"))
        };
        points.push((parse(fields[4])? * 1e-9, parse(fields[6])? * 1e-15));
    }
    if points.len() < 2 {
        bail!("capacitance.csv has no table over slew for {cell} {pin} {} {state}", edge.name());
    }
    points.sort_by(|a, b| a.0.total_cmp(&b.0));
    if points.windows(2).any(|pair| !(pair[1].0 > pair[0].0)) {
        bail!("capacitance.csv: the slews of {cell} {pin} {} {state} do not rise", edge.name());
    }
    Ok(SlewTable { slews: points.iter().map(|point| point.0).collect(), values: points.iter().map(|point| point.1).collect() })
}

const REFERENCE_HEADER: &str = "cell,pin,edge,state,c_ramp_ff,c_ramp_whole_ff";

/// three_state.csv: C_ramp to the threshold and over the whole ramp of every three-state output
/// at the reference slew, for each edge and set of input levels with the driver off, in fF.
pub fn reference_csv(results: &[OutputRampResult], cells: &[CellSpec]) -> String {
    let mut out = format!("{REFERENCE_HEADER}\n");
    for result in results {
        out.push_str(&format!(
            "{},{},{},{},{:.6},{:.6}\n",
            cells[result.cell].name(),
            result.pin,
            result.edge.name(),
            state_label(&result.state),
            result.reference * 1e15,
            result.reference_whole * 1e15
        ));
    }
    out
}

/// One row of three_state.csv, in farads.
#[derive(Debug, Clone, PartialEq)]
pub struct OutputRow {
    pub cell: String,
    pub pin: String,
    pub edge: Edge,
    pub state: String,
    pub ramp: f64,
    pub whole: f64,
}

pub fn rows_from_csv(text: &str) -> Result<Vec<OutputRow>> {
    let mut lines = text.lines();
    if lines.next() != Some(REFERENCE_HEADER) {
        bail!("three_state.csv has no header line");
    }
    let mut rows = Vec::new();
    for (number, line) in lines.enumerate() {
        let line_number = number + 2;
        let fields: Vec<&str> = line.split(',').collect();
        if fields.len() != 6 {
            bail!("three_state.csv line {line_number}: {} fields", fields.len());
        }
        let parse = |text: &str| -> Result<f64> {
            text.parse::<f64>().ok().filter(|value| value.is_finite() && *value > 0.0).ok_or_else(|| anyhow!("three_state.csv line {line_number}: {text:?} is not a positive number"))
        };
        rows.push(OutputRow {
            cell: fields[0].to_string(),
            pin: fields[1].to_string(),
            edge: Edge::parse(fields[2]).with_context(|| format!("three_state.csv line {line_number}"))?,
            state: fields[3].to_string(),
            ramp: parse(fields[4])? * 1e-15,
            whole: parse(fields[5])? * 1e-15,
        });
    }
    Ok(rows)
}

/// The written rise and fall capacitance of a three-state output: C_ramp to the threshold at
/// the reference slew, each the mean over the input levels with the driver off.
pub fn pin_capacitance(results: &[OutputRampResult], cell: usize) -> Result<(f64, f64)> {
    let mean = |edge: Edge| -> Result<f64> {
        let chosen: Vec<f64> = results.iter().filter(|result| result.cell == cell && result.edge == edge).map(|result| result.reference).collect();
        if chosen.is_empty() {
            bail!("no C_ramp of the three-state output on the {} edge", edge.name());
        }
        Ok(chosen.iter().sum::<f64>() / chosen.len() as f64)
    };
    Ok((mean(Edge::Rise)?, mean(Edge::Fall)?))
}

#[cfg(test)]
mod tests {
    use super::*;

    fn run(function: impl Fn(f64) -> f64, slews: Vec<f64>) -> SlewGrid {
        let mut grid = SlewGrid::new(slews);
        for _ in 0..20 {
            for slew in grid.missing(&[]) {
                grid.samples.push((slew, function(slew)));
            }
            if grid.miss.is_some() || !grid.refine_round("test").unwrap() {
                return grid;
            }
        }
        panic!("refinement did not stop");
    }

    fn axis() -> Vec<f64> {
        crate::measure::table::offset_axis(0.0186e-9, 2.5074e-9, SLEW_OFFSET, &crate::measure::grid::AXIS_STEPS)
    }

    #[test]
    fn a_straight_table_keeps_its_axis_and_a_bent_one_splits_where_it_bends() {
        let straight = run(|slew| 3e-15 + slew * 1e-6, axis());
        assert_eq!(straight.slews, axis());
        assert!(straight.miss.is_none() && straight.worst < 1e-3, "{}", straight.worst);
        // a knee at 0.3 ns, between the fourth and fifth points
        let knee = |slew: f64| 3e-15 + 2e-15 * (slew / 0.3e-9).min(1.0);
        let bent = run(knee, axis());
        assert!(bent.slews.len() > axis().len() && bent.slews.len() <= CAPACITANCE_LIMITS.slews);
        let added: Vec<f64> = bent.slews.iter().filter(|slew| !axis().contains(slew)).copied().collect();
        assert!(added.iter().all(|slew| *slew > axis()[2] && *slew < axis()[5]), "{added:?}");
    }

    #[test]
    fn a_table_that_still_misses_at_the_limit_is_listed_with_its_error() {
        // a step too sharp for ten points
        let grid = run(|slew| if slew < 0.1e-9 { 3e-15 } else { 6e-15 }, axis());
        assert_eq!(grid.slews.len(), CAPACITANCE_LIMITS.slews);
        let miss = grid.miss.unwrap();
        assert!(miss.contains("times half the bound with 10 slew points"), "{miss}");
    }

    #[test]
    fn the_worst_interval_takes_the_last_point_in_either_order() {
        // nine points already: one split left, two failing intervals of unequal misses
        for (first, second) in [(1.0e-15, 2.0e-15), (2.0e-15, 1.0e-15)] {
            let slews = vec![1e-11, 2e-11, 3e-11, 4e-11, 5e-11, 6e-11, 7e-11, 8e-11, 9e-11];
            let mut grid = SlewGrid::new(slews.clone());
            let bump = |slew: f64| {
                if (slew - middle(2e-11, 3e-11)).abs() < 1e-15 {
                    3e-15 + first
                } else if (slew - middle(6e-11, 7e-11)).abs() < 1e-15 {
                    3e-15 + second
                } else {
                    3e-15
                }
            };
            for slew in grid.missing(&[]) {
                grid.samples.push((slew, bump(slew)));
            }
            assert!(grid.refine_round("test").unwrap());
            let added: Vec<f64> = grid.slews.iter().filter(|slew| !slews.contains(slew)).copied().collect();
            let expected = if first > second { offset_middle(2e-11, 3e-11, SLEW_OFFSET) } else { offset_middle(6e-11, 7e-11, SLEW_OFFSET) };
            assert_eq!(added, vec![expected]);
        }
    }

    fn result(edge: Edge, a: bool, reference: f64) -> OutputRampResult {
        let state: State = [("A".to_string(), a), ("TE_B".to_string(), true)].into_iter().collect();
        OutputRampResult {
            cell: 0,
            pin: "Z".to_string(),
            edge,
            state,
            table: SlewTable { slews: vec![1e-11, 5e-11, 2e-10], values: vec![reference, reference + 1e-16, reference + 3e-16] },
            reference,
            reference_whole: reference + 1e-15,
            worst: 0.0,
            worst_at: 0.0,
            miss: None,
        }
    }

    fn ebufn() -> Vec<CellSpec> {
        let netlist = ".subckt sg13g2_ebufn_2 Z A TE_B VDD VSS\nXN0 net1 A VSS VSS sg13_lv_nmos w=640.00n l=130.00n\n.ends\n";
        let inputs = vec!["A".to_string(), "TE_B".to_string()];
        vec![CellSpec {
            netlist: crate::kit::CellNetlist::read(netlist, "sg13g2_ebufn_2").unwrap(),
            area: 18.144,
            output: "Z".to_string(),
            function: crate::logic::Expr::parse("A").unwrap(),
            function_text: "A".to_string(),
            three_state: Some(crate::measure::ThreeState::parse("TE_B", &inputs).unwrap()),
            inputs,
            max_capacitance: 0.6,
        }]
    }

    #[test]
    fn the_written_value_is_the_mean_over_the_levels_of_each_edge() {
        // unequal values in both orders on each edge
        for (low, high) in [(5e-15, 2.4e-15), (2.4e-15, 5e-15)] {
            let results = vec![result(Edge::Rise, false, low), result(Edge::Rise, true, high), result(Edge::Fall, false, 2.3e-15), result(Edge::Fall, true, 5.9e-15)];
            let (rise, fall) = pin_capacitance(&results, 0).unwrap();
            assert!((rise - 3.7e-15).abs() < 1e-24 && (fall - 4.1e-15).abs() < 1e-24, "{rise:e} {fall:e}");
        }
        assert!(pin_capacitance(&[result(Edge::Rise, false, 5e-15)], 0).unwrap_err().to_string().contains("fall edge"));
    }

    #[test]
    fn tables_and_reference_values_read_back_and_garbled_ones_fail() {
        let cells = ebufn();
        let results = vec![result(Edge::Rise, false, 5e-15), result(Edge::Fall, true, 5.9e-15)];
        let csv = format!("cell,pin,edge,state,slew_ns,load_pf,c_ramp_ff\nsg13g2_ebufn_2,A,rise,TE_B=0,0.1,0.001,2.4\n{}", table_rows(&results, &cells));
        let table = table_from_csv(&csv, "sg13g2_ebufn_2", "Z", Edge::Rise, "A=0 TE_B=1").unwrap();
        assert_eq!(table.slews.len(), 3);
        assert!((table.lookup(3e-11) - 5.05e-15).abs() < 1e-21);
        // an input's table has a load, and a table with one point or a garbled value fails
        assert!(table_from_csv(&csv, "sg13g2_ebufn_2", "A", Edge::Rise, "TE_B=0").unwrap_err().to_string().contains("has a load"));
        assert!(table_from_csv(&csv, "sg13g2_ebufn_2", "Z", Edge::Fall, "A=0 TE_B=1").is_err());
        assert!(table_from_csv(&csv.replacen("5.000000", "5.0x", 1), "sg13g2_ebufn_2", "Z", Edge::Rise, "A=0 TE_B=1").unwrap_err().to_string().contains("is not a number"));

        let text = reference_csv(&results, &cells);
        let rows = rows_from_csv(&text).unwrap();
        assert_eq!(rows.len(), 2);
        assert_eq!(rows[1].state, "A=1 TE_B=1");
        assert!((rows[0].whole - 6e-15).abs() < 1e-21);
        assert!(rows_from_csv(&text.replacen("cell,", "cel,", 1)).is_err());
        assert!(rows_from_csv(&text.replacen(",5.000000,", ",", 1)).unwrap_err().to_string().contains("5 fields"));
        for garbled in ["x", "inf", "", "-5.0"] {
            assert!(rows_from_csv(&text.replacen("5.000000", garbled, 1)).unwrap_err().to_string().contains("not a positive number"), "{garbled}");
        }
    }

    #[test]
    fn an_unsimulated_interval_fails() {
        let mut grid = SlewGrid::new(vec![1e-11, 2e-11]);
        grid.samples.push((1e-11, 3e-15));
        assert!(grid.refine_round("test").is_err());
        assert!(grid.table().is_err());
    }
}
