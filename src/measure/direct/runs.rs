use anyhow::{anyhow, bail, Context, Result};

use crate::deck::{spice, vars, DIRECT_CAP, DIRECT_CV, DIRECT_STATES, DIRECT_THREE_STATE, DIRECT_THREE_STATE_ARC};
use crate::kit::Corner;
use crate::logic::State;
use crate::measure::capacitance::after::{self, History};
use crate::measure::capacitance::{capacitance_of, ramp_capacitance_of};
use crate::measure::capacitance::copies::Copies;
use crate::measure::capacitance::cv::{CvSample, FREQUENCY};
use crate::measure::timing::nldm::rough_transition;
use crate::measure::timing::reference::ReferencePoint;
use crate::measure::{check_steps, side_states, state_code, Bench, CellSpec, Edge, Thresholds, T_START};
use crate::pool::{Job, Pool, Records};

/// Direct runs take a fixed step of their own, finer than any table deck's.
pub fn direct_step(ramp: f64) -> f64 {
    (ramp / 250.0).min(0.25e-12)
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

fn window(name: &str, bench: &Bench, slew: f64, load: f64, reference: &ReferencePoint, suffix: &str, t_start: f64) -> Result<Window> {
    let thresholds = bench.thresholds;
    let vdd = bench.corner.vdd;
    let ramp = thresholds.ramp(slew, bench.input_edge);
    let t_end = t_start + ramp;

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
    let step = (ramp.min(transition) / 40.0).max((stop - t_start) / WINDOW_STEPS);
    check_steps(name, step, stop)?;
    Ok(Window { lines, stop, step })
}

/// One direct deck. With `history` it is the two-edge form: the input makes the opposite edge
/// and holds before the measured edge, and only C_ramp is measured.
fn job(name: &str, bench: &Bench, slew: f64, load: f64, reference: &ReferencePoint, history: Option<&History>) -> Result<(Job, f64)> {
    let ramp = bench.thresholds.ramp(slew, bench.input_edge);
    let step = direct_step(history.map_or(ramp, |history| ramp.min(history.ramp)));
    let t_start = history.map_or(T_START, |history| history.t_edge);
    let t_end = t_start + ramp;
    check_steps(name, step, t_end + 0.05 * ramp)?;
    let window = window(name, bench, slew, load, reference, "", t_start)?;

    let copies = Copies::new(bench.cell, &bench.pin)?;
    let mut fields = bench.globals()?;
    let before = match history {
        Some(history) => history.points.clone(),
        None => format!("0 {}", fields.get("v_start").ok_or_else(|| anyhow!("the bench has no v_start"))?),
    };
    fields.extend(bench.copy_fields(&copies, &["held"])?);
    fields.extend(vars([
        ("history", before),
        ("t_start", spice(t_start)),
        ("load", spice(load)),
        ("step", spice(step)),
        ("ramp_stop", spice(t_end + 0.05 * ramp)),
        ("windowed", if history.is_some() { "0" } else { "1" }.to_string()),
        ("window_step", spice(window.step)),
        ("stop", spice(window.stop)),
        ("window", window.lines),
        ("t_base", spice(t_start - 0.5 * T_START)),
        ("t_end", spice(t_end)),
        ("t_threshold", spice(t_start + bench.thresholds.threshold_share(bench.input_edge) * ramp)),
    ]));
    let deck = DIRECT_CAP.render(&fields, &[])?;
    let names: &[&str] = if history.is_some() { &["base", "charge"] } else { &["base", "charge", "window_end", "base_total", "charge_total", "base_held", "charge_held"] };
    let records = names.iter().map(|name| name.to_string()).collect();
    Ok((Job { name: name.to_string(), deck, records, points: 1, may_fail: Vec::new() }, window.stop))
}

/// C_ramp, C_total and C_held from one direct point's records, with the window end checked
/// against the run's span, because ngspice ends an integral at the stop time without a word.
#[allow(clippy::too_many_arguments)]
fn values_of(records: &Records, suffix: &str, ramp: f64, share: f64, stop: f64, edge: Edge, vdd: f64, what: &str) -> Result<DirectValues> {
    let name = |base: &str| format!("{base}{suffix}");
    let window_end = records.get(&name("window_end")).copied().ok_or_else(|| anyhow!("record {} is missing", name("window_end")))?;
    if !(window_end > T_START + ramp && window_end <= stop) {
        bail!("{what}: the window ends at {window_end:e} s, outside the run's {:e} to {stop:e} s", T_START + ramp);
    }
    let window = window_end - T_START;
    Ok(DirectValues {
        ramp: ramp_capacitance_of(records, &name("charge"), &name("base"), ramp, share, edge, vdd)?,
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
        let (job, stop) = job(&name, &bench, point.slew, point.load, reference, None)?;
        jobs.push(job);
        stops.push(stop);
    }
    let results = pool.run(&jobs)?;
    results
        .iter()
        .zip(points.iter().zip(&stops))
        .map(|(records, (point, stop))| {
            let ramp = thresholds.ramp(point.slew, point.edge);
            values_of(records, "", ramp, thresholds.threshold_share(point.edge), *stop, point.edge, corner.vdd, &format!("{} {}", cells[point.cell].name(), point.pin))
        })
        .collect()
}

/// C_ramp after the opposite edge at each point, from one direct deck of each in the two-edge
/// form, with the hold of the c_after decks.
pub fn run_after(pool: &Pool, corner: &Corner, thresholds: &Thresholds, cells: &[CellSpec], reference: &ReferencePoint, points: &[DirectPoint]) -> Result<Vec<f64>> {
    let mut jobs = Vec::new();
    for (index, point) in points.iter().enumerate() {
        let cell = &cells[point.cell];
        let bench = Bench { corner, thresholds, cell, pin: point.pin.clone(), input_edge: point.edge, state: point.state.clone() };
        let name = format!("direct_after_{}_{}_{}_{}_{index}", cell.name(), point.pin, point.edge.name(), state_code(&point.state));
        let history = after::history(&bench, reference, after::HOLD)?;
        jobs.push(job(&name, &bench, point.slew, point.load, reference, Some(&history))?.0);
    }
    let results = pool.run(&jobs)?;
    results
        .iter()
        .zip(points)
        .map(|(records, point)| {
            let ramp = thresholds.ramp(point.slew, point.edge);
            ramp_capacitance_of(records, "charge", "base", ramp, thresholds.threshold_share(point.edge), point.edge, corner.vdd)
                .with_context(|| format!("{} {} {} after the opposite edge", cells[point.cell].name(), point.pin, point.edge.name()))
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
        globals.extend(bench.copy_fields(&copies, &["held"])?);
        globals.extend(vars([
            ("load", spice(load)),
            ("step", spice(step)),
            ("ramp_stop", spice(t_end + 0.05 * ramp)),
            ("t_base", spice(0.5 * T_START)),
            ("t_end", spice(t_end)),
            ("t_threshold", spice(T_START + thresholds.threshold_share(*edge) * ramp)),
        ]));
        let mut point_fields = Vec::new();
        let mut records = Vec::new();
        let mut stops = Vec::new();
        for (index, state) in states.iter().enumerate() {
            let suffix = format!("_{index}");
            let window = window(&name, &bench.with_state(state)?, slew, load, reference, &suffix, T_START)?;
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
        jobs.push(Job { name, deck, records, points: states.len(), may_fail: Vec::new() });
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
                .map(|(index, (state, stop))| Ok((state, values_of(records, &format!("_{index}"), ramp, thresholds.threshold_share(edge), stop, edge, corner.vdd, &what)?)))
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
        fields.extend(bench.copy_fields(&copies, &["rise", "fall"])?);
        fields.extend(vars([("load", spice(load)), ("frequency", spice(FREQUENCY)), ("bias", format!("{bias:.9}"))]));
        let name = format!("direct_cv_{}_{pin}_{}_{index}", cell.name(), state_code(state));
        let deck = DIRECT_CV.render(&fields, &[])?;
        jobs.push(Job { name, deck, records: vec!["free".to_string(), "rise".to_string(), "fall".to_string()], points: 1, may_fail: Vec::new() });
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

/// One input edge of a three-state output at one slew, at input levels with the driver off.
#[derive(Debug, Clone, PartialEq)]
pub struct OutputPoint {
    pub cell: usize,
    pub edge: Edge,
    pub state: State,
    pub slew: f64,
}

/// C_ramp to the delay threshold of each output point, one direct_three_state deck each; a
/// point with the driver on is refused.
pub fn run_outputs(pool: &Pool, corner: &Corner, thresholds: &Thresholds, cells: &[CellSpec], points: &[OutputPoint]) -> Result<Vec<f64>> {
    let mut jobs = Vec::new();
    for (index, point) in points.iter().enumerate() {
        let cell = &cells[point.cell];
        if cell.drives(&point.state)? {
            bail!("{}: the driver is on with {}, so {} cannot be measured there", cell.name(), crate::measure::state_label(&point.state), cell.output);
        }
        let bench = Bench { corner, thresholds, cell, pin: cell.output.clone(), input_edge: point.edge, state: point.state.clone() };
        let ramp = thresholds.ramp(point.slew, point.edge);
        let step = direct_step(ramp);
        let stop = T_START + 1.05 * ramp;
        let name = format!("direct_three_state_{}_{}_{}_{}_{index}", cell.name(), cell.output, point.edge.name(), state_code(&point.state));
        check_steps(&name, step, stop)?;
        let mut fields = bench.globals()?;
        fields.extend(vars([
            ("t_end", spice(T_START + ramp)),
            ("step", spice(step)),
            ("stop", spice(stop)),
            ("t_base", spice(0.5 * T_START)),
            ("t_threshold", spice(T_START + thresholds.threshold_share(point.edge) * ramp)),
        ]));
        let deck = DIRECT_THREE_STATE.render(&fields, &[]).with_context(|| name.clone())?;
        jobs.push(Job { name, deck, records: vec!["base".to_string(), "charge".to_string()], points: 1, may_fail: Vec::new() });
    }
    let results = pool.run(&jobs)?;
    points
        .iter()
        .zip(&results)
        .map(|(point, records)| {
            let ramp = thresholds.ramp(point.slew, point.edge);
            ramp_capacitance_of(records, "charge", "base", ramp, thresholds.threshold_share(point.edge), point.edge, corner.vdd)
        })
        .collect()
}

/// One enable or disable arc at one slew and load, for a direct run of its delay.
#[derive(Debug, Clone)]
pub struct ArcPoint {
    pub arc: crate::measure::timing::nldm::Arc,
    pub slew: f64,
    pub load: f64,
}

/// The delay of each enable or disable arc point, one direct_three_state_arc deck each: the
/// input edge as a PWL of the shape's points, not the behavioural source of the table decks, a
/// fixed step of a twentieth of a picosecond, or the run over the step limit, and a stop long
/// enough for the pull resistor's own time.
pub fn run_arcs(pool: &Pool, corner: &Corner, thresholds: &Thresholds, cells: &[CellSpec], points: &[ArcPoint]) -> Result<Vec<f64>> {
    use crate::measure::timing::edge::input_edge;
    use crate::measure::timing::nldm::{ArcKind, DISABLE_MOVE, DISABLE_PULL};

    let shape = input_edge()?;
    let vdd = corner.vdd;
    let mut jobs = Vec::new();
    for (index, point) in points.iter().enumerate() {
        let arc = &point.arc;
        let cell = &cells[arc.cell];
        let bench = Bench { corner, thresholds, cell, pin: arc.pin.clone(), input_edge: arc.input_edge, state: arc.state.clone() };
        let (mut fields, resistance, target, target_text) = match arc.kind {
            ArcKind::Enable => {
                let level = thresholds.output(arc.output_edge) / 100.0 * vdd;
                (bench.globals()?, crate::measure::HOLD_RESISTANCE, format!("{level}"), format!("{level} V"))
            }
            ArcKind::Disable => {
                let sign = if arc.output_edge == Edge::Rise { "+" } else { "-" };
                (bench.globals_with_hold(DISABLE_PULL)?, DISABLE_PULL, format!("level {sign} {}", DISABLE_MOVE * vdd), format!("a move of {DISABLE_MOVE} of the supply"))
            }
            ArcKind::Combinational => bail!("{}: a combinational arc has no direct three-state run", arc.label(cells)),
        };
        if bench.hold_rail(&arc.state)?.is_none() {
            bail!("{}: the pin does not switch the driver in this state", arc.label(cells));
        }
        let scale = shape.scale(point.slew, thresholds, arc.input_edge)?;
        let (v_start, v_end) = if arc.input_edge == Edge::Rise { (0.0, vdd) } else { (vdd, 0.0) };
        let mut pwl = vec![format!("0 {v_start}")];
        pwl.extend(shape.voltage_points(scale, T_START, v_start, v_end).iter().map(|(time, volts)| format!("{} {volts}", spice(*time))));
        // the pull's own time to move the output, and ten of it, bound the run
        let pull = resistance * point.load;
        let stop = T_START + shape.end() * scale + 10.0 * pull + 2e-9;
        let step = (0.05e-12_f64).max(stop / 40_000.0);
        let name = format!("direct_three_state_arc_{}_{}_{}_{}_{index}", cell.name(), arc.pin, arc.output_edge.name(), arc.kind.timing_type());
        check_steps(&name, step, stop)?;
        fields.extend(vars([
            ("kind", arc.kind.timing_type().to_string()),
            ("edge", arc.output_edge.name().to_string()),
            ("edge_pwl", pwl.join(" ")),
            ("load", spice(point.load)),
            ("step", spice(step)),
            ("stop", spice(stop)),
            ("target", target),
            ("target_text", target_text),
            ("v_input", format!("{}", thresholds.input(arc.input_edge) / 100.0 * vdd)),
            ("input_edge", arc.input_edge.name().to_string()),
            ("output_edge", arc.output_edge.name().to_string()),
        ]));
        let deck = DIRECT_THREE_STATE_ARC.render(&fields, &[]).with_context(|| name.clone())?;
        jobs.push(Job { name, deck, records: vec!["level".to_string(), "delay".to_string()], points: 1, may_fail: Vec::new() });
    }
    let results = pool.run(&jobs)?;
    results.iter().map(|records| records.get("delay").copied().ok_or_else(|| anyhow!("record delay is missing"))).collect()
}
