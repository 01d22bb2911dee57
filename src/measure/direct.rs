use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::fs;
use std::path::Path;

use anyhow::{anyhow, bail, Context, Result};
use serde::Deserialize;

use super::charge::{capacitance_of, table_from_csv};
use super::cv::{self, Curve, CvSample, FREQUENCY};
use super::grid::StartAxes;
use super::held::{self, Copies};
use super::nldm::rough_transition;
use super::reference::ReferencePoint;
use super::sweep;
use super::{check_steps, side_states, state_code, state_label, Bench, CellSpec, Edge, Thresholds, T_START};
use crate::deck::{spice, vars, DIRECT_CAP, DIRECT_CV, DIRECT_STATES};
use crate::kit::Corner;
use crate::liberty::writer::Units;
use crate::liberty::Group;
use crate::logic::State;
use crate::pool::{Job, Pool};

/// The bound of the specification on capacitance: 5 percent or 0.05 fF, the larger.
pub const BOUND_RELATIVE: f64 = 0.05;
pub const BOUND_ABSOLUTE: f64 = 0.05e-15;
/// The median error of the written capacitances against the shipped ones.
pub const SHIPPED_MEDIAN: f64 = 0.25;

/// Direct runs take a fixed step of their own, finer than any table deck's.
pub fn direct_step(ramp: f64) -> f64 {
    (ramp / 250.0).min(0.25e-12)
}

/// The error of a model against a direct run as a multiple of the bound.
pub fn bound_ratio(model: f64, direct: f64) -> f64 {
    (model - direct).abs() / (BOUND_RELATIVE * direct.abs()).max(BOUND_ABSOLUTE)
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct UnseenPoints {
    pub c_ramp: Vec<UnseenRamp>,
    pub held: Vec<UnseenRamp>,
    pub cv: Vec<UnseenBias>,
}

/// A slew and load between axis points, for C_ramp or for C_total and C_held.
#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct UnseenRamp {
    pub cell: String,
    pub pin: String,
    pub edge: String,
    pub state: String,
    pub slew_ns: f64,
    pub load_pf: f64,
}

/// A bias between C-V grid points, as a share of the supply so it serves every corner.
#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct UnseenBias {
    pub cell: String,
    pub pin: String,
    pub state: String,
    pub curve: String,
    pub bias_share: f64,
}

impl UnseenPoints {
    pub fn extend(&mut self, other: UnseenPoints) {
        self.c_ramp.extend(other.c_ramp);
        self.held.extend(other.held);
        self.cv.extend(other.cv);
    }

    pub fn read(path: &Path) -> Result<UnseenPoints> {
        let text = fs::read_to_string(path).with_context(|| format!("cannot read the unseen points {}", path.display()))?;
        let points: UnseenPoints = toml::from_str(&text).with_context(|| format!("{} is garbled", path.display()))?;
        for (name, count) in [("c_ramp", points.c_ramp.len()), ("held", points.held.len()), ("cv", points.cv.len())] {
            if count == 0 {
                bail!("{} lists no {name} points", path.display());
            }
        }
        for point in points.c_ramp.iter().chain(&points.held) {
            Edge::parse(&point.edge)?;
            parse_state(&point.state)?;
            if !(point.slew_ns > 0.0 && point.load_pf > 0.0) {
                bail!("unseen point {point:?} needs a positive slew and load");
            }
        }
        for point in &points.cv {
            Curve::parse(&point.curve)?;
            parse_state(&point.state)?;
            if !(point.bias_share > 0.0 && point.bias_share < 1.0) {
                bail!("unseen point {point:?} needs a bias between 0 and 1 of the supply");
            }
        }
        Ok(points)
    }
}

/// Parses a side state written as in capacitance.csv ("A=0 B=1").
pub fn parse_state(text: &str) -> Result<State> {
    if text == "no side inputs" {
        return Ok(State::new());
    }
    text.split_whitespace()
        .map(|pair| {
            let (pin, level) = pair.split_once('=').ok_or_else(|| anyhow!("state {text:?}: {pair:?} is not PIN=LEVEL"))?;
            match level {
                "0" => Ok((pin.to_string(), false)),
                "1" => Ok((pin.to_string(), true)),
                other => bail!("state {text:?}: level {other:?} is neither 0 nor 1"),
            }
        })
        .collect()
}

/// One comparison of a model figure with its direct run.
#[derive(Debug, Clone, PartialEq)]
pub struct Comparison {
    pub quantity: String,
    pub item: String,
    pub model: f64,
    pub direct: f64,
}

impl Comparison {
    pub fn ratio(&self) -> f64 {
        bound_ratio(self.model, self.direct)
    }

    pub fn error_percent(&self) -> f64 {
        100.0 * (self.model - self.direct) / self.direct
    }
}

const COMPARISONS_HEADER: &str = "quantity,model_ff,direct_ff,item";

/// Every comparison of a verify run, one a line, the item last because it may hold commas.
pub fn comparisons_csv(comparisons: &[Comparison]) -> String {
    let mut out = format!("{COMPARISONS_HEADER}\n");
    for comparison in comparisons {
        out.push_str(&format!("{},{:e},{:e},{}\n", comparison.quantity, comparison.model * 1e15, comparison.direct * 1e15, comparison.item));
    }
    out
}

pub fn comparisons_from_csv(text: &str) -> Result<Vec<Comparison>> {
    let mut lines = text.lines();
    if lines.next() != Some(COMPARISONS_HEADER) {
        bail!("the verify comparisons have no header line");
    }
    let mut comparisons = Vec::new();
    for (index, line) in lines.enumerate() {
        let fields: Vec<&str> = line.splitn(4, ',').collect();
        let number = |text: &str| -> Result<f64> {
            text.parse::<f64>().ok().filter(|value| value.is_finite()).ok_or_else(|| anyhow!("verify comparisons line {}: {text:?} is not a number", index + 2))
        };
        let [quantity, model, direct, item] = fields.as_slice() else {
            bail!("verify comparisons line {}: {} fields", index + 2, fields.len());
        };
        if quantity.is_empty() || item.is_empty() {
            bail!("verify comparisons line {}: an empty field", index + 2);
        }
        comparisons.push(Comparison { quantity: quantity.to_string(), item: item.to_string(), model: number(model)? * 1e-15, direct: number(direct)? * 1e-15 });
    }
    if comparisons.is_empty() {
        bail!("the verify comparisons hold no line");
    }
    Ok(comparisons)
}

/// The comparison with the greatest miss; the first of equal ones.
pub fn worst(comparisons: &[Comparison]) -> Option<&Comparison> {
    let mut worst: Option<&Comparison> = None;
    for comparison in comparisons {
        if worst.is_none_or(|best| comparison.ratio() > best.ratio()) {
            worst = Some(comparison);
        }
    }
    worst
}

pub fn median(values: &[f64]) -> Option<f64> {
    if values.is_empty() || values.iter().any(|value| !value.is_finite()) {
        return None;
    }
    let mut sorted = values.to_vec();
    sorted.sort_by(f64::total_cmp);
    let middle = sorted.len() / 2;
    Some(if sorted.len() % 2 == 1 { sorted[middle] } else { 0.5 * (sorted[middle - 1] + sorted[middle]) })
}

pub struct DirectPoint {
    pub cell: usize,
    pub pin: String,
    pub edge: Edge,
    pub state: State,
    pub slew: f64,
    pub load: f64,
}

/// C_ramp, C_total and C_held of one direct run.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct DirectValues {
    pub ramp: f64,
    pub total: f64,
    pub held: f64,
}

impl DirectValues {
    pub fn miller(&self) -> f64 {
        self.total - self.held
    }
}

/// Most steps of a direct run's window; past that the step grows with the window.
pub const WINDOW_STEPS: f64 = 20_000.0;

/// The window of one direct point: control lines that measure the output transition and set
/// `window_end{suffix}`, the stop time and the window's step.
struct Window {
    lines: String,
    stop: f64,
    step: f64,
}

fn window(name: &str, bench: &Bench, slew: f64, load: f64, reference: &ReferencePoint, suffix: &str) -> Result<Window> {
    let thresholds = bench.thresholds;
    let vdd = bench.corner.vdd;
    let ramp = thresholds.ramp(slew, bench.input_edge);
    let t_end = T_START + ramp;

    // the window runs ten output transitions past the ramp, as in the c_held decks, but the
    // transition is the one this run measures; a rough one only bounds the run
    let (lines, stop, transition) = match bench.output_edge()? {
        Some(output_edge) => {
            let (first, second) = thresholds.slew_crossings(output_edge, vdd);
            let lines = [
                format!(
                    "meas tran output_transition{suffix} trig v({output}) val={first} {edge}=1 targ v({output}) val={second} {edge}=1",
                    output = bench.cell.output,
                    edge = output_edge.name()
                ),
                format!("let window_end{suffix} = {} + 10 * {} * output_transition{suffix}", spice(t_end), thresholds.slew_derate),
            ];
            // a slow input slows the output too, so the bound takes the ramp as well
            let rough = rough_transition(bench.cell, load);
            (lines.join("\n"), t_end + 15.0 * (rough + ramp), rough)
        }
        None => {
            let end = t_end + 10.0 * reference.slew(bench.input_edge);
            (format!("let window_end{suffix} = {}", spice(end)), end + 0.05 * ramp, reference.slew(bench.input_edge))
        }
    };
    let step = (ramp.min(transition) / 40.0).max((stop - T_START) / WINDOW_STEPS);
    check_steps(name, step, stop)?;
    Ok(Window { lines, stop, step })
}

fn job(name: &str, bench: &Bench, slew: f64, load: f64, reference: &ReferencePoint) -> Result<(Job, f64)> {
    let ramp = bench.thresholds.ramp(slew, bench.input_edge);
    let step = direct_step(ramp);
    let t_end = T_START + ramp;
    check_steps(name, step, t_end + 0.05 * ramp)?;
    let window = window(name, bench, slew, load, reference, "")?;

    let copies = Copies::new(bench.cell, &bench.pin)?;
    let mut fields = bench.globals()?;
    fields.extend(copies.fields(bench.cell, &bench.pin, &["held"]));
    fields.extend(vars([
        ("load", spice(load)),
        ("step", spice(step)),
        ("ramp_stop", spice(t_end + 0.05 * ramp)),
        ("window_step", spice(window.step)),
        ("stop", spice(window.stop)),
        ("window", window.lines),
        ("t_base", spice(0.5 * T_START)),
        ("t_end", spice(t_end)),
    ]));
    let deck = DIRECT_CAP.render(&fields, &[])?;
    let records = ["base", "charge", "window_end", "base_total", "charge_total", "base_held", "charge_held"].iter().map(|name| name.to_string()).collect();
    Ok((Job { name: name.to_string(), deck, records }, window.stop))
}

/// C_ramp, C_total and C_held from one direct point's records, with the window end checked
/// against the run's span, because ngspice ends an integral at the stop time without a word.
fn values_of(records: &crate::pool::Records, suffix: &str, ramp: f64, stop: f64, edge: Edge, vdd: f64, what: &str) -> Result<DirectValues> {
    let name = |base: &str| format!("{base}{suffix}");
    let window_end = records.get(&name("window_end")).copied().ok_or_else(|| anyhow!("record {} is missing", name("window_end")))?;
    if !(window_end > T_START + ramp && window_end <= stop) {
        bail!("{what}: the window ends at {window_end:e} s, outside the run's {:e} to {stop:e} s", T_START + ramp);
    }
    let window = window_end - T_START;
    Ok(DirectValues {
        ramp: capacitance_of(records, &name("charge"), &name("base"), ramp, edge, vdd)?,
        total: capacitance_of(records, &name("charge_total"), &name("base_total"), window, edge, vdd)?,
        held: capacitance_of(records, &name("charge_held"), &name("base_held"), window, edge, vdd)?,
    })
}

/// Runs one direct deck for each point.
pub fn run_points(pool: &Pool, corner: &Corner, thresholds: &Thresholds, cells: &[CellSpec], reference: &ReferencePoint, points: &[DirectPoint]) -> Result<Vec<DirectValues>> {
    let mut jobs = Vec::new();
    let mut stops = Vec::new();
    for (index, point) in points.iter().enumerate() {
        let cell = &cells[point.cell];
        let bench = Bench { corner, thresholds, cell, pin: point.pin.clone(), input_edge: point.edge, state: point.state.clone() };
        let name = format!("direct_cap_{}_{}_{}_{}_{index}", cell.name(), point.pin, point.edge.name(), state_code(&point.state));
        let (job, stop) = job(&name, &bench, point.slew, point.load, reference)?;
        jobs.push(job);
        stops.push(stop);
    }
    let results = pool.run(&jobs)?;
    results
        .iter()
        .zip(points.iter().zip(&stops))
        .map(|(records, (point, stop))| {
            let ramp = thresholds.ramp(point.slew, point.edge);
            values_of(records, "", ramp, *stop, point.edge, corner.vdd, &format!("{} {}", cells[point.cell].name(), point.pin))
        })
        .collect()
}

/// C_ramp, C_total and C_held of every side state of each pin and edge at the reference
/// point, from one direct deck per pin and edge that steps through the states.
pub fn run_states(pool: &Pool, corner: &Corner, thresholds: &Thresholds, cells: &[CellSpec], reference: &ReferencePoint, pins: &[(usize, String, Edge)]) -> Result<Vec<Vec<(State, DirectValues)>>> {
    let mut jobs = Vec::new();
    let mut plans = Vec::new();
    for (cell_index, pin, edge) in pins {
        let cell = &cells[*cell_index];
        let name = format!("direct_states_{}_{pin}_{}", cell.name(), edge.name());
        let states = side_states(cell, pin);
        let bench = Bench { corner, thresholds, cell, pin: pin.clone(), input_edge: *edge, state: states[0].clone() };
        let (slew, load) = (reference.slew(*edge), reference.load());
        let ramp = thresholds.ramp(slew, *edge);
        let step = direct_step(ramp);
        let t_end = T_START + ramp;
        check_steps(&name, step, t_end + 0.05 * ramp)?;

        let copies = Copies::new(cell, pin)?;
        let mut globals = bench.globals()?;
        globals.insert("state".to_string(), "each side state in turn".to_string());
        globals.extend(copies.fields(cell, pin, &["held"]));
        globals.extend(vars([
            ("load", spice(load)),
            ("step", spice(step)),
            ("ramp_stop", spice(t_end + 0.05 * ramp)),
            ("t_base", spice(0.5 * T_START)),
            ("t_end", spice(t_end)),
        ]));
        let mut point_fields = Vec::new();
        let mut records = Vec::new();
        let mut stops = Vec::new();
        for (index, state) in states.iter().enumerate() {
            let suffix = format!("_{index}");
            let window = window(&name, &bench.with_state(state)?, slew, load, reference, &suffix)?;
            point_fields.push(vars([
                ("index", index.to_string()),
                ("side_levels", bench.side_levels(state)?),
                ("window_step", spice(window.step)),
                ("stop", spice(window.stop)),
                ("window", window.lines),
            ]));
            for record in ["base", "charge", "window_end", "base_total", "charge_total", "base_held", "charge_held"] {
                records.push(format!("{record}{suffix}"));
            }
            stops.push(window.stop);
        }
        let deck = DIRECT_STATES.render(&globals, &point_fields).with_context(|| name.clone())?;
        jobs.push(Job { name, deck, records });
        plans.push((states, stops, ramp, *edge, format!("{} {pin}", cell.name())));
    }
    let results = pool.run(&jobs)?;
    plans
        .into_iter()
        .zip(&results)
        .map(|((states, stops, ramp, edge, what), records)| {
            states
                .into_iter()
                .zip(stops)
                .enumerate()
                .map(|(index, (state, stop))| Ok((state, values_of(records, &format!("_{index}"), ramp, stop, edge, corner.vdd, &what)?)))
                .collect()
        })
        .collect()
}

/// Runs one direct C-V deck for each bias and returns the three curves there.
pub fn run_biases(pool: &Pool, corner: &Corner, thresholds: &Thresholds, cells: &[CellSpec], load: f64, points: &[(usize, String, State, f64)]) -> Result<Vec<CvSample>> {
    let mut jobs = Vec::new();
    for (index, (cell_index, pin, state, bias)) in points.iter().enumerate() {
        let cell = &cells[*cell_index];
        let bench = Bench { corner, thresholds, cell, pin: pin.clone(), input_edge: Edge::Rise, state: state.clone() };
        let copies = Copies::new(cell, pin)?;
        let mut fields = bench.globals()?;
        fields.extend(copies.fields(cell, pin, &["rise", "fall"]));
        fields.extend(vars([("load", spice(load)), ("frequency", spice(FREQUENCY)), ("bias", format!("{bias:.9}"))]));
        let name = format!("direct_cv_{}_{pin}_{}_{index}", cell.name(), state_code(state));
        let deck = DIRECT_CV.render(&fields, &[])?;
        jobs.push(Job { name, deck, records: vec!["free".to_string(), "rise".to_string(), "fall".to_string()] });
    }
    let results = pool.run(&jobs)?;
    results
        .iter()
        .map(|records| {
            let get = |name: &str| records.get(name).copied().ok_or_else(|| anyhow!("record {name} is missing"));
            Ok(CvSample { free: get("free")?, rise: get("rise")?, fall: get("fall")? })
        })
        .collect()
}

pub struct Verdict {
    pub comparisons: Vec<Comparison>,
    pub shipped_median: f64,
    pub report: String,
    pub passed: bool,
}

/// The tables pincap characterise wrote for a corner, as text.
pub struct Models {
    pub reference: ReferencePoint,
    pub capacitance_csv: String,
    pub held_csv: String,
    pub cv_csv: String,
    pub states_csv: String,
}

/// Compares the written library and the model tables with direct runs, the clamped C-V
/// integrals with C_held, and the written capacitances with the shipped ones.
#[allow(clippy::too_many_arguments)]
pub fn verify(
    pool: &Pool,
    corner: &Corner,
    thresholds: &Thresholds,
    cells: &[CellSpec],
    written: &Group,
    shipped: &Group,
    models: &Models,
    unseen: &UnseenPoints,
    start: &StartAxes,
) -> Result<Verdict> {
    let reference = &models.reference;
    let units = Units::from_header(written)?;
    let held_rows = held::rows_from_csv(&models.held_csv)?;
    let cell_index = |name: &str| cells.iter().position(|cell| cell.name() == name).ok_or_else(|| anyhow!("cell {name} is not characterised"));

    // Liberty rise and fall capacitance against the mean over every side state
    let (written_values, attribute_misses) = written_capacitances(written, &units)?;
    let mut state_pins = Vec::new();
    for (cell, pin, attribute, _) in &written_values {
        let edge = if *attribute == "rise_capacitance" { Edge::Rise } else { Edge::Fall };
        state_pins.push((cell_index(cell)?, pin.clone(), edge));
    }
    let state_rows = sweep::rows_from_csv(&models.states_csv)?;

    // C_total and C_held of every state with tables, at the reference point
    let mut held_items = Vec::new();
    for row in &held_rows {
        let key = (row.cell.clone(), row.pin.clone(), row.edge, row.state.clone());
        if held_items.iter().any(|(known, _, _)| *known == key) {
            continue;
        }
        let (totals, helds) = held::tables_of(&held_rows, &row.cell, &row.pin, row.edge, &row.state)?;
        let (slew, load) = (reference.slew(row.edge), reference.load());
        held_items.push((key, totals.lookup(slew, load), helds.lookup(slew, load)));
    }
    let mut points = Vec::new();

    // C_ramp tables at unseen points
    let table_start = points.len();
    let mut table_values = Vec::new();
    for point in &unseen.c_ramp {
        let index = cell_index(&point.cell)?;
        let edge = Edge::parse(&point.edge)?;
        let state = parse_state(&point.state)?;
        let table = table_from_csv(&models.capacitance_csv, &point.cell, &point.pin, edge, &state_label(&state))?;
        let (slew, load) = (point.slew_ns * 1e-9, point.load_pf * 1e-12);
        for (axis, value, what) in [(&table.index_1, slew, "slew"), (&table.index_2, load, "load")] {
            off_axis(axis, value).map_err(|why| anyhow!("unseen point {point:?}: the {what} {why}"))?;
        }
        start.check_unseen(&point.cell, slew, load).with_context(|| format!("unseen point {point:?}"))?;
        table_values.push(table.lookup(slew, load));
        points.push(DirectPoint { cell: index, pin: point.pin.clone(), edge, state, slew, load });
    }

    // C_total and C_held tables at unseen points
    let held_start = points.len();
    let mut held_values = Vec::new();
    for point in &unseen.held {
        let index = cell_index(&point.cell)?;
        let edge = Edge::parse(&point.edge)?;
        let state = parse_state(&point.state)?;
        let (totals, helds) = held::tables_of(&held_rows, &point.cell, &point.pin, edge, &state_label(&state))?;
        let (slew, load) = (point.slew_ns * 1e-9, point.load_pf * 1e-12);
        for (axis, value, what) in [(&totals.index_1, slew, "slew"), (&totals.index_2, load, "load")] {
            off_axis(axis, value).map_err(|why| anyhow!("unseen point {point:?}: the {what} {why}"))?;
        }
        start.check_unseen(&point.cell, slew, load).with_context(|| format!("unseen point {point:?}"))?;
        held_values.push((totals.lookup(slew, load), helds.lookup(slew, load)));
        points.push(DirectPoint { cell: index, pin: point.pin.clone(), edge, state, slew, load });
    }

    // C-V curves at unseen biases
    let mut bias_points = Vec::new();
    let mut bias_values = Vec::new();
    for point in &unseen.cv {
        let index = cell_index(&point.cell)?;
        let state = parse_state(&point.state)?;
        let curve = Curve::parse(&point.curve)?;
        let (biases, values) = cv::curve_from_csv(&models.cv_csv, &point.cell, &point.pin, &state_label(&state), curve)?;
        let bias = point.bias_share * corner.vdd;
        unseen_bias(bias, corner.vdd, &biases).map_err(|why| anyhow!("unseen point {point:?}: the bias {why}"))?;
        bias_values.push(cv::value_at(&biases, &values, bias));
        bias_points.push((index, point.pin.clone(), state, bias));
    }

    let direct = run_points(pool, corner, thresholds, cells, reference, &points)?;
    let direct_biases = run_biases(pool, corner, thresholds, cells, reference.load(), &bias_points)?;
    let direct_states = run_states(pool, corner, thresholds, cells, reference, &state_pins)?;

    let mut comparisons = Vec::new();
    let mut direct_of = BTreeMap::new();
    for (((cell, pin, attribute, value), runs), (_, _, edge)) in written_values.iter().zip(&direct_states).zip(&state_pins) {
        let count = runs.len() as f64;
        let mean = |pick: fn(&DirectValues) -> f64| runs.iter().map(|(_, values)| pick(values)).sum::<f64>() / count;
        comparisons.push(Comparison { quantity: attribute.to_string(), item: format!("{cell}/{pin}"), model: *value, direct: mean(|values| values.ramp) });

        // every state against states.csv, and the means over states
        let mut model_total = 0.0;
        let mut model_held = 0.0;
        for (state, values) in runs {
            let label = state_label(state);
            let row = state_rows
                .iter()
                .find(|row| row.cell == *cell && row.pin == *pin && row.edge == *edge && row.state == label)
                .ok_or_else(|| anyhow!("states.csv has no row for {cell} {pin} {} {label} ({attribute})", edge.name()))?;
            let item = format!("{cell}/{pin}/{}/{label}", edge.name());
            comparisons.push(Comparison { quantity: "c_ramp_state".to_string(), item: item.clone(), model: row.ramp, direct: values.ramp });
            comparisons.push(Comparison { quantity: "c_total_state".to_string(), item: item.clone(), model: row.total, direct: values.total });
            comparisons.push(Comparison { quantity: "c_held_state".to_string(), item: item.clone(), model: row.held, direct: values.held });
            comparisons.push(Comparison { quantity: "miller_state".to_string(), item, model: row.total - row.held, direct: values.miller() });
            model_total += row.total / count;
            model_held += row.held / count;
            direct_of.insert((cell.clone(), pin.clone(), *edge, label), *values);
        }
        let item = format!("{cell}/{pin}/{}", edge.name());
        comparisons.push(Comparison { quantity: "c_total_mean".to_string(), item: item.clone(), model: model_total, direct: mean(|values| values.total) });
        comparisons.push(Comparison { quantity: "c_held_mean".to_string(), item: item.clone(), model: model_held, direct: mean(|values| values.held) });
        comparisons.push(Comparison { quantity: "miller_mean".to_string(), item, model: model_total - model_held, direct: mean(DirectValues::miller) });
    }
    for ((cell, pin, edge, label), total, held) in held_items {
        let measured = direct_of
            .get(&(cell.clone(), pin.clone(), edge, label.clone()))
            .ok_or_else(|| anyhow!("held.csv has a table for {cell} {pin} {} {label}, which no written pin has", edge.name()))?;
        let item = format!("{cell}/{pin}/{}/{label}", edge.name());
        comparisons.push(Comparison { quantity: "c_total".to_string(), item: item.clone(), model: total, direct: measured.total });
        comparisons.push(Comparison { quantity: "c_held".to_string(), item: item.clone(), model: held, direct: measured.held });
        comparisons.push(Comparison { quantity: "miller".to_string(), item, model: total - held, direct: measured.miller() });
    }
    for ((point, value), measured) in unseen.c_ramp.iter().zip(&table_values).zip(&direct[table_start..held_start]) {
        comparisons.push(Comparison {
            quantity: "c_ramp".to_string(),
            item: format!("{}/{}/{}/{} at {} ns, {} pF", point.cell, point.pin, point.edge, point.state, point.slew_ns, point.load_pf),
            model: *value,
            direct: measured.ramp,
        });
    }
    for ((point, (total, held)), measured) in unseen.held.iter().zip(&held_values).zip(&direct[held_start..]) {
        let item = format!("{}/{}/{}/{} at {} ns, {} pF", point.cell, point.pin, point.edge, point.state, point.slew_ns, point.load_pf);
        comparisons.push(Comparison { quantity: "c_total".to_string(), item: item.clone(), model: *total, direct: measured.total });
        comparisons.push(Comparison { quantity: "c_held".to_string(), item: item.clone(), model: *held, direct: measured.held });
        comparisons.push(Comparison { quantity: "miller".to_string(), item, model: total - held, direct: measured.miller() });
    }
    for ((point, value), measured) in unseen.cv.iter().zip(&bias_values).zip(&direct_biases) {
        comparisons.push(Comparison {
            quantity: format!("cv_{}", point.curve),
            item: format!("{}/{}/{} at {:.4} V", point.cell, point.pin, point.state, point.bias_share * corner.vdd),
            model: *value,
            direct: measured.get(Curve::parse(&point.curve)?),
        });
    }

    // the clamped C-V mean over the swing against C_held, every curve and edge
    for (cell, pin, label) in cv::curves_in_csv(&models.cv_csv)? {
        for edge in [Edge::Rise, Edge::Fall] {
            let (biases, values) = cv::curve_from_csv(&models.cv_csv, &cell, &pin, &label, Curve::clamped(edge))?;
            if biases[0].abs() > 1e-9 || (biases[biases.len() - 1] - corner.vdd).abs() > 1e-9 {
                bail!("cv.csv: the {} curve of {cell} {pin} {label} does not span 0 to {} V", Curve::clamped(edge).name(), corner.vdd);
            }
            let row = state_rows
                .iter()
                .find(|row| row.cell == cell && row.pin == pin && row.edge == edge && row.state == label)
                .ok_or_else(|| anyhow!("cv.csv has a curve for {cell} {pin} {label}, but states.csv has no {} row for it", edge.name()))?;
            comparisons.push(Comparison {
                quantity: "cv_integral".to_string(),
                item: format!("{cell}/{pin}/{}/{label}", edge.name()),
                model: cv::mean_over_swing(&biases, &values)?,
                direct: row.held,
            });
        }
    }
    if !comparisons.iter().any(|comparison| comparison.quantity == "cv_integral") {
        bail!("no C-V curve of cv.csv has a held table to compare with");
    }

    // written against shipped
    let shipped_units = Units::from_header(shipped)?;
    let mut shipped_errors = Vec::new();
    let mut shipped_lines = Vec::new();
    for (cell, pin, attribute, value) in &written_values {
        let shipped_value = shipped
            .group("cell", cell)
            .and_then(|group| group.group("pin", pin))
            .and_then(|group| group.simple(attribute))
            .and_then(|value| value.as_f64())
            .ok_or_else(|| anyhow!("the shipped Liberty has no {attribute} on {cell} {pin}"))?
            * shipped_units.capacitance;
        let error = (shipped_value - value) / value;
        shipped_errors.push(error.abs());
        shipped_lines.push(format!("{cell}/{pin} {attribute}: shipped {:.4} fF, written {:.4} fF, {:+.1} %", shipped_value * 1e15, value * 1e15, 100.0 * error));
    }
    let shipped_median = median(&shipped_errors).ok_or_else(|| anyhow!("no capacitance to compare with the shipped library"))?;

    let mut report = String::new();
    writeln!(report, "pincap verify at {}", corner.name)?;
    writeln!(report, "bound: {:.0} percent or {:.2} fF, the larger; shipped median at most {:.0} percent", BOUND_RELATIVE * 100.0, BOUND_ABSOLUTE * 1e15, SHIPPED_MEDIAN * 100.0)?;
    writeln!(report, "cv_integral is the clamped C-V curve's mean over 0 to VDD against C_held at the reference point, both from the models")?;
    writeln!(report)?;
    writeln!(report, "{:<18} {:<64} {:>10} {:>10} {:>8} {:>6}", "quantity", "item", "model fF", "direct fF", "error %", "bound")?;
    for comparison in &comparisons {
        writeln!(
            report,
            "{:<18} {:<64} {:>10.4} {:>10.4} {:>8.2} {:>5.2}x{}",
            comparison.quantity,
            comparison.item,
            comparison.model * 1e15,
            comparison.direct * 1e15,
            comparison.error_percent(),
            comparison.ratio(),
            if comparison.ratio() > 1.0 { "  MISS" } else { "" }
        )?;
    }
    writeln!(report)?;
    let mut by_quantity: BTreeMap<&str, Vec<Comparison>> = BTreeMap::new();
    for comparison in &comparisons {
        by_quantity.entry(comparison.quantity.as_str()).or_default().push(comparison.clone());
    }
    for (quantity, list) in &by_quantity {
        if let Some(worst) = worst(list) {
            writeln!(report, "worst {quantity}: {} at {:+.2} % ({:.2} of the bound) over {} values", worst.item, worst.error_percent(), worst.ratio(), list.len())?;
        }
    }
    writeln!(report)?;
    for line in &shipped_lines {
        writeln!(report, "{line}")?;
    }
    writeln!(report, "median error against the shipped capacitances: {:.1} % over {} values", 100.0 * shipped_median, shipped_errors.len())?;

    let misses: Vec<&Comparison> = comparisons.iter().filter(|comparison| comparison.ratio() > 1.0).collect();
    let median_passes = shipped_median <= SHIPPED_MEDIAN;
    let passed = misses.is_empty() && median_passes && attribute_misses.is_empty();
    writeln!(report)?;
    writeln!(report, "capacitance against the mean of rise_capacitance and fall_capacitance: {} pins, {} off", written_values.len() / 2, attribute_misses.len())?;
    for miss in &attribute_misses {
        writeln!(report, "MISS {miss}")?;
    }
    for miss in &misses {
        writeln!(report, "MISS {} {}: model {:.4} fF, direct {:.4} fF ({:+.2} %)", miss.quantity, miss.item, miss.model * 1e15, miss.direct * 1e15, miss.error_percent())?;
    }
    if !median_passes {
        writeln!(report, "MISS shipped median {:.1} % exceeds {} %", 100.0 * shipped_median, SHIPPED_MEDIAN * 100.0)?;
    }
    writeln!(report, "{}", if passed { "verify PASS" } else { "verify FAIL" })?;
    Ok(Verdict { comparisons, shipped_median, report, passed })
}

/// The written rise and fall capacitance of every input pin (cell, pin, attribute, farads), and
/// the pins whose `capacitance` is not the mean of the two.
pub fn written_capacitances(written: &Group, units: &Units) -> Result<(Vec<(String, String, &'static str, f64)>, Vec<String>)> {
    let mut values = Vec::new();
    let mut misses = Vec::new();
    let mut cells = 0;
    for cell in written.groups_of("cell") {
        cells += 1;
        let name = cell.name().ok_or_else(|| anyhow!("a written cell has no name"))?;
        for pin in cell.groups_of("pin") {
            if pin.simple("direction").map(|value| value.as_str()) != Some("input") {
                continue;
            }
            let pin_name = pin.name().ok_or_else(|| anyhow!("cell {name:?}: a pin has no name"))?.to_string();
            let attribute = |attribute: &str| -> Result<f64> {
                pin.simple(attribute).and_then(|value| value.as_f64()).ok_or_else(|| anyhow!("cell {name:?} pin {pin_name} has no {attribute}"))
            };
            let (rise, fall, capacitance) = (attribute("rise_capacitance")?, attribute("fall_capacitance")?, attribute("capacitance")?);
            values.push((name.to_string(), pin_name.clone(), "rise_capacitance", rise * units.capacitance));
            values.push((name.to_string(), pin_name.clone(), "fall_capacitance", fall * units.capacitance));
            if let Err(why) = capacitance_matches(rise, fall, capacitance) {
                misses.push(format!("{name}/{pin_name} capacitance: {why}"));
            }
        }
    }
    if cells == 0 {
        bail!("the written library holds no cells");
    }
    Ok((values, misses))
}

/// A pin's written `capacitance` must be the mean of its written rise and fall values, to one
/// unit in the sixth significant figure, the last one the writer keeps.
pub fn capacitance_matches(rise: f64, fall: f64, capacitance: f64) -> std::result::Result<(), String> {
    let mean = 0.5 * (rise + fall);
    if !(mean > 0.0) {
        return Err(format!("rise {rise} and fall {fall} have no positive mean"));
    }
    let unit = 10f64.powi(mean.log10().floor() as i32 - 5);
    if (capacitance - mean).abs() > unit * (1.0 + 1e-9) {
        return Err(format!("{capacitance} is not the mean {mean} of rise {rise} and fall {fall}"));
    }
    Ok(())
}

/// An unseen bias must lie inside the curve, on none of its points and on no point that
/// refinement or its checks could add.
pub fn unseen_bias(bias: f64, vdd: f64, biases: &[f64]) -> std::result::Result<(), String> {
    if cv::on_reachable_grid(bias, vdd) {
        return Err("lies on a point that C-V refinement can reach".to_string());
    }
    off_axis(biases, bias)
}

/// An unseen value must lie inside an axis and on none of its points.
pub fn off_axis(axis: &[f64], value: f64) -> std::result::Result<(), String> {
    if axis.iter().any(|grid| (grid - value).abs() <= 1e-6 * grid.abs().max(1e-3 * value.abs())) {
        return Err("lies on the table's axis".to_string());
    }
    if axis.is_empty() || value > axis[axis.len() - 1] || value < axis[0] {
        return Err("lies outside the table".to_string());
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    fn comparison(item: &str, model: f64, direct: f64) -> Comparison {
        Comparison { quantity: "c_ramp".to_string(), item: item.to_string(), model, direct }
    }

    #[test]
    fn the_capacitance_attribute_is_the_mean_to_the_written_digits() {
        // as written for sg13g2_inv_1 A, whose mean is 0.003030905 pF
        assert!(capacitance_matches(0.00311865, 0.00294316, 0.00303091).is_ok());
        assert!(capacitance_matches(0.00311865, 0.00294316, 0.0030309).is_ok());
        assert!(capacitance_matches(0.00311865, 0.00294316, 0.00303092).is_err());
        assert!(capacitance_matches(0.00311865, 0.00294316, 0.0030308).is_err());
        assert!(capacitance_matches(0.00311865, 0.00294316, 0.0303091).is_err());
        assert!(capacitance_matches(0.0, 0.0, 0.0).is_err());
    }

    #[test]
    fn a_capacitance_ten_times_the_mean_is_a_miss_and_a_missing_one_fails() {
        let text = include_str!("../../liberty/zante_pincap_typ_1p20V_25C.lib");
        let read = |text: &str| {
            let library = crate::liberty::parse_liberty(text).unwrap();
            let units = Units::from_header(&library).unwrap();
            written_capacitances(&library, &units)
        };
        let (values, misses) = read(text).unwrap();
        assert!(values.len() >= 2 && misses.is_empty(), "{misses:?}");

        let tenfold = text.replacen("capacitance : 0.00303091 ;", "capacitance : 0.0303091 ;", 1);
        assert_ne!(tenfold, text);
        let (_, misses) = read(&tenfold).unwrap();
        assert_eq!(misses.len(), 1);
        assert!(misses[0].starts_with("sg13g2_inv_1/A capacitance"), "{misses:?}");

        let missing = text.replacen("      capacitance : 0.00303091 ;\n", "", 1);
        assert_ne!(missing, text);
        let message = read(&missing).unwrap_err().to_string();
        assert!(message.contains("\"sg13g2_inv_1\" pin A has no capacitance"), "{message}");
    }

    #[test]
    fn comparisons_read_back_and_garbled_lines_fail() {
        let comparisons = vec![comparison("sg13g2_nor3_2/C/rise/A=0 B=0 at 0.15 ns, 0.015 pF", 6.5441e-15, 6.6006e-15), comparison("sg13g2_inv_1/A", 3.1e-15, 3.2e-15)];
        let text = comparisons_csv(&comparisons);
        let back = comparisons_from_csv(&text).unwrap();
        assert_eq!(back.len(), 2);
        assert_eq!(back[0].item, comparisons[0].item);
        assert!((back[0].model - 6.5441e-15).abs() < 1e-24 && (back[1].direct - 3.2e-15).abs() < 1e-24);
        assert!(comparisons_from_csv(&text.replacen("quantity", "kind", 1)).is_err());
        assert!(comparisons_from_csv(&text.replacen("6.5441e0", "x", 1)).is_err());
        assert!(comparisons_from_csv(&format!("{}bad\n", text)).is_err());
        assert!(comparisons_from_csv("quantity,model_ff,direct_ff,item\n").is_err());
    }

    #[test]
    fn bound_on_the_percentage_term() {
        // 5 percent of 4 fF is 0.2 fF
        assert!(bound_ratio(4.21e-15, 4.0e-15) > 1.0);
        assert!(bound_ratio(4.19e-15, 4.0e-15) < 1.0);
        assert!(bound_ratio(3.79e-15, 4.0e-15) > 1.0);
    }

    #[test]
    fn bound_on_the_absolute_term() {
        // 5 percent of 0.5 fF is 0.025 fF, so the 0.05 fF floor applies
        assert!(bound_ratio(0.551e-15, 0.5e-15) > 1.0);
        assert!(bound_ratio(0.549e-15, 0.5e-15) < 1.0);
    }

    #[test]
    fn worst_is_found_in_either_order() {
        let small = comparison("small", 4.1e-15, 4.0e-15);
        let large = comparison("large", 4.5e-15, 4.0e-15);
        assert_eq!(worst(&[small.clone(), large.clone()]).unwrap().item, "large");
        assert_eq!(worst(&[large, small]).unwrap().item, "large");
        assert!(worst(&[]).is_none());
    }

    #[test]
    fn median_of_odd_and_even_counts() {
        assert_eq!(median(&[0.3, 0.1, 0.2]), Some(0.2));
        assert_eq!(median(&[0.4, 0.1, 0.2, 0.3]), Some(0.25));
        assert_eq!(median(&[]), None);
        assert_eq!(median(&[f64::NAN]), None);
    }

    #[test]
    fn states_read_back() {
        let state = parse_state("A=0 B=1").unwrap();
        assert_eq!(state.get("A"), Some(&false));
        assert_eq!(state.get("B"), Some(&true));
        assert!(parse_state("A=2").is_err());
        assert!(parse_state("A").is_err());
        assert!(parse_state("no side inputs").unwrap().is_empty());
    }

    #[test]
    fn unseen_values_off_and_on_the_axis() {
        let axis = [0.1, 0.2, 0.4];
        assert!(off_axis(&axis, 0.3).is_ok());
        assert!(off_axis(&axis, 0.399).is_ok());
        assert!(off_axis(&axis, 0.2).is_err());
        assert!(off_axis(&axis, 0.41).is_err());
        assert!(off_axis(&axis, 0.05).is_err());
        assert!(off_axis(&[], 0.3).is_err());
    }

    #[test]
    fn an_unseen_bias_on_a_reachable_point_is_refused() {
        let grid: Vec<f64> = (0..=12).map(|step| 0.1 * step as f64).collect();
        assert!(unseen_bias(0.4340, 1.2, &grid).is_ok());
        // 0.45 V is a midpoint that one split adds, and 0.4375 V one that four splits add
        assert!(unseen_bias(0.45, 1.2, &grid).unwrap_err().contains("refinement"));
        assert!(unseen_bias(0.4375, 1.2, &grid).is_err());
        assert!(unseen_bias(1.2004, 1.2, &grid).unwrap_err().contains("outside"));
    }

    const POINTS: &str = "[[c_ramp]]\ncell = \"c\"\npin = \"A\"\nedge = \"rise\"\nstate = \"B=1\"\nslew_ns = 0.1\nload_pf = 0.01\n\n\
        [[held]]\ncell = \"c\"\npin = \"A\"\nedge = \"fall\"\nstate = \"B=1\"\nslew_ns = 0.1\nload_pf = 0.01\n\n\
        [[cv]]\ncell = \"c\"\npin = \"A\"\nstate = \"B=1\"\ncurve = \"free\"\nbias_share = 0.3613\n";

    #[test]
    fn a_point_file_with_every_section_reads() {
        let folder = tempfile::tempdir().unwrap();
        let path = folder.path().join("points.toml");
        fs::write(&path, POINTS).unwrap();
        let points = UnseenPoints::read(&path).unwrap();
        assert_eq!((points.c_ramp.len(), points.held.len(), points.cv.len()), (1, 1, 1));
    }

    #[test]
    fn a_point_file_short_of_a_section_or_with_a_bad_value_fails() {
        let folder = tempfile::tempdir().unwrap();
        let path = folder.path().join("points.toml");
        for broken in [
            POINTS.replace("[[cv]]", "[[unknown]]"),
            POINTS[..POINTS.find("[[cv]]").unwrap()].to_string(),
            POINTS.replace("curve = \"free\"", "curve = \"held\""),
            POINTS.replace("edge = \"fall\"", "edge = \"down\""),
            POINTS.replace("state = \"B=1\"\ncurve", "state = \"B\"\ncurve"),
            POINTS.replace("bias_share = 0.3613", "bias_share = \"high\""),
            POINTS.replace("bias_share = 0.3613", "bias_share = 1.3613"),
        ] {
            fs::write(&path, &broken).unwrap();
            assert!(UnseenPoints::read(&path).is_err(), "{broken}");
        }
    }

    #[test]
    fn missing_and_garbled_point_files_fail() {
        let folder = tempfile::tempdir().unwrap();
        assert!(UnseenPoints::read(&folder.path().join("absent.toml")).is_err());
        let garbled = folder.path().join("garbled.toml");
        fs::write(&garbled, "[[c_ramp]]\ncell = \"sg13g2_nor3_2\"\npin = \n").unwrap();
        assert!(UnseenPoints::read(&garbled).is_err());
        let unknown = folder.path().join("unknown.toml");
        fs::write(&unknown, "[[c_ramp]]\ncell = \"a\"\npin = \"A\"\nedge = \"up\"\nstate = \"\"\nslew_ns = 0.1\nload_pf = 0.01\n").unwrap();
        assert!(UnseenPoints::read(&unknown).is_err());
        let empty = folder.path().join("empty.toml");
        fs::write(&empty, "c_ramp = []\n").unwrap();
        assert!(UnseenPoints::read(&empty).is_err());
    }
}
