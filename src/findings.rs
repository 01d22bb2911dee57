use std::collections::BTreeSet;
use std::fmt::Write as _;
use std::path::{Path, PathBuf};
use std::process::Command;

use anyhow::{anyhow, bail, Context, Result};

use crate::bounds::{capacitance_bound, CAPACITANCE, SHIPPED_MEDIAN};
use crate::comparison::{median, Comparison};
use crate::layout::Outputs;
use crate::liberty::writer::Units;
use crate::liberty::Group;
use crate::measure::capacitance::after::HOLD;
use crate::measure::capacitance::cv::{self, Curve};
use crate::measure::capacitance::states::{self, StateRow};
use crate::measure::capacitance::three_state::{self, OutputRow};
use crate::measure::{parse_state, state_code, Edge};
use crate::pool::{check_stop, run_tool};
/// The Miller part must also exceed this share of C_held to be a cause.
pub const MILLER_SHARE: f64 = 0.10;
/// A clamped C-V curve whose span exceeds this share of its mean is bias dependent.
pub const BIAS_SPAN: f64 = 0.20;

/// Fixed bin edges of the two histograms, in percent. A value on an edge counts in the bin
/// that starts there; values below the first edge and from the last edge up have bins of their
/// own.
pub const SHIPPED_EDGES: [f64; 11] = [-100.0, -50.0, -25.0, -10.0, -5.0, 0.0, 5.0, 10.0, 25.0, 50.0, 100.0];
pub const MODEL_EDGES: [f64; 9] = [-5.0, -2.0, -1.0, -0.5, 0.0, 0.5, 1.0, 2.0, 5.0];

/// The definition of C_ramp that the shipped values are compared with and the action reads:
/// the charge over the whole ramp, nearer what the shipped tables hold than the written
/// definition, which runs to the delay threshold.
pub const COMPARED: &str = "whole ramp";

/// What is known of one pin, in farads; index 0 is the rising edge, 1 the falling one.
#[derive(Debug, Clone, PartialEq)]
pub struct PinValues {
    pub shipped: [f64; 2],
    /// The written value: C_ramp to the delay threshold at the reference point from DC, mean
    /// over the side states.
    pub written: [f64; 2],
    /// C_ramp over the whole ramp at the reference point from DC, mean over the side states:
    /// the definition the shipped values are compared with (COMPARED).
    pub whole: [f64; 2],
    /// C_ramp to the threshold at the reference point after the opposite edge, mean over the
    /// side states.
    pub after: [f64; 2],
    pub held: f64,
    pub total: f64,
    /// Least and greatest C_ramp over the side states and the tables, to the threshold and over
    /// the whole ramp, per edge.
    pub ramp_range: [(f64, f64); 2],
    /// Least, greatest and mean over the swing of the clamped C-V curves, per edge.
    pub cv: [(f64, f64, f64); 2],
}

#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord)]
pub enum Cause {
    Miller,
    Asymmetry,
    Bias,
    History,
}

impl Cause {
    pub fn name(self) -> &'static str {
        match self {
            Cause::Miller => "Miller part",
            Cause::Asymmetry => "rise/fall asymmetry",
            Cause::Bias => "bias dependence",
            Cause::History => "history",
        }
    }

    pub fn action(self) -> &'static str {
        match self {
            Cause::Miller => "use the measured rise and fall; the shipped value is a settled charge",
            Cause::Asymmetry => "use the measured rise and fall, one value per edge",
            Cause::Bias => "use the measured value; the shipped one fits one bias, not an edge",
            Cause::History => "use the after-edge value on a toggling net, the measured one on a net at rest",
        }
    }
}

fn mean(pair: [f64; 2]) -> f64 {
    0.5 * (pair[0] + pair[1])
}

fn within(value: f64, reference: f64) -> bool {
    (value - reference).abs() <= CAPACITANCE.of(reference)
}

/// The Miller part is a cause where it is larger than the bound of C_total and a tenth of
/// C_held, and the shipped mean matches C_held or C_total while the mean over the whole ramp
/// does not match that same one.
pub fn miller(values: &PinValues) -> bool {
    let part = values.total - values.held;
    if !(part > CAPACITANCE.of(values.total) && part > MILLER_SHARE * values.held) {
        return false;
    }
    let (shipped, measured) = (mean(values.shipped), mean(values.whole));
    [values.held, values.total].iter().any(|settled| within(shipped, *settled) && !within(measured, *settled))
}

/// Rise and fall over the whole ramp differ beyond the bound, and the shipped pair differs by
/// less than half as much or the other way round.
pub fn asymmetry(values: &PinValues) -> bool {
    let measured = values.whole[0] - values.whole[1];
    let shipped = values.shipped[0] - values.shipped[1];
    if measured.abs() <= CAPACITANCE.of(mean(values.whole)) {
        return false;
    }
    shipped.abs() < 0.5 * measured.abs() || shipped * measured < 0.0
}

/// On either edge the clamped C-V curve spans more than a fifth of its mean, and the shipped
/// value lies inside that span but outside the measured C_ramp range widened by the bound.
pub fn bias(values: &PinValues) -> bool {
    (0..2).any(|edge| {
        let (least, greatest, curve_mean) = values.cv[edge];
        let (low, high) = values.ramp_range[edge];
        let shipped = values.shipped[edge];
        greatest - least > BIAS_SPAN * curve_mean
            && shipped >= least
            && shipped <= greatest
            && (shipped < low - CAPACITANCE.of(low) || shipped > high + CAPACITANCE.of(high))
    })
}

/// On either edge C_ramp after the opposite edge differs from C_ramp from DC, both to the
/// threshold, by more than the bound of the value from DC, and the shipped value lies nearer the
/// after-edge value.
pub fn history(values: &PinValues) -> bool {
    (0..2).any(|edge| {
        let (from_dc, after, shipped) = (values.written[edge], values.after[edge], values.shipped[edge]);
        (after - from_dc).abs() > CAPACITANCE.of(from_dc) && (shipped - after).abs() < (shipped - from_dc).abs()
    })
}

/// Every cause that applies, in the fixed order Miller part, asymmetry, bias dependence,
/// history.
pub fn causes(values: &PinValues) -> Vec<Cause> {
    let mut found = Vec::new();
    for (cause, applies) in [(Cause::Miller, miller(values)), (Cause::Asymmetry, asymmetry(values)), (Cause::Bias, bias(values)), (Cause::History, history(values))] {
        if applies {
            found.push(cause);
        }
    }
    found
}

/// (shipped - whole) / whole of each edge: the error against C_ramp over the whole ramp, the
/// definition the shipped values are compared with.
pub fn errors(values: &PinValues) -> [f64; 2] {
    [0, 1].map(|edge| (values.shipped[edge] - values.whole[edge]) / values.whole[edge])
}

/// (shipped - written) / written of each edge: the error against the written C_ramp to the
/// threshold, shown beside the compared one.
pub fn written_errors(values: &PinValues) -> [f64; 2] {
    [0, 1].map(|edge| (values.shipped[edge] - values.written[edge]) / values.written[edge])
}

/// The shipped value agrees with C_ramp over the whole ramp within the bound on both edges,
/// while the written value to the threshold differs from it beyond the bound on one edge at
/// least: a difference of definition, not a fault of either library.
pub fn definition(values: &PinValues) -> bool {
    let agrees = |measured: [f64; 2]| (0..2).all(|edge| (values.shipped[edge] - measured[edge]).abs() <= CAPACITANCE.of(measured[edge]));
    agrees(values.whole) && !agrees(values.written)
}

pub const DEFINITION: &str = "difference of definition";
pub const DEFINITION_ACTION: &str = "keep the shipped value; the written one runs to the threshold";

/// The action of a difference of definition, else the first cause's action, or with none known
/// an action by the larger error against C_ramp over the whole ramp: within the bound, within
/// the limit of the median, or beyond it.
pub fn action(values: &PinValues, found: &[Cause]) -> &'static str {
    let within = |limit: &dyn Fn(usize) -> f64| (0..2).all(|edge| (values.shipped[edge] - values.whole[edge]).abs() <= limit(edge));
    if definition(values) {
        return DEFINITION_ACTION;
    }
    match found.first() {
        Some(cause) => cause.action(),
        None if within(&|edge| CAPACITANCE.of(values.whole[edge])) => "keep the shipped value",
        None if within(&|edge| SHIPPED_MEDIAN * values.whole[edge]) => "prefer the measured value",
        None => "replace with the measured value",
    }
}

/// The row of a cell whose C_ramp after the opposite edge differs most from C_ramp from DC,
/// relative to the value from DC; the first of equal ones.
pub fn largest_history<'a>(rows: &'a [StateRow], cell: &str) -> Option<&'a StateRow> {
    let share = |row: &StateRow| ((row.after - row.ramp) / row.ramp).abs();
    rows.iter().filter(|row| row.cell == cell).fold(None, |best: Option<&StateRow>, row| match best {
        Some(best) if share(best) >= share(row) => Some(best),
        _ => Some(row),
    })
}

/// Counts per bin: below the first edge, each interval [edge, next), and from the last edge up.
pub fn histogram(edges: &[f64], values: &[f64]) -> Vec<usize> {
    let mut counts = vec![0; edges.len() + 1];
    for value in values {
        let bin = edges.iter().take_while(|edge| *value >= **edge).count();
        counts[bin] += 1;
    }
    counts
}

pub fn bin_labels(edges: &[f64]) -> Vec<String> {
    let mut labels = vec![format!("< {}", edges[0])];
    for pair in edges.windows(2) {
        labels.push(format!("[{}, {})", pair[0], pair[1]));
    }
    labels.push(format!(">= {}", edges[edges.len() - 1]));
    labels
}

fn histogram_text(out: &mut String, title: &str, edges: &[f64], values: &[f64]) -> Result<()> {
    let counts = histogram(edges, values);
    let scale = counts.iter().copied().max().unwrap_or(0).div_ceil(60).max(1);
    writeln!(out, "{title} ({} values, # = {scale})", values.len())?;
    for (label, count) in bin_labels(edges).iter().zip(counts) {
        writeln!(out, "  {label:>16} {count:>4} {}", "#".repeat(count.div_ceil(scale)))?;
    }
    Ok(())
}

/// The loads OpenSTA puts on a net driving one pin: rise min, rise max, fall min, fall max, in
/// the library's capacitance unit.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct StaLoads(pub [f64; 4]);

/// Runs sta/pin_load.tcl on one pin of a library.
pub fn sta_loads(script: &Path, library: &Path, cell: &str, pin: &str, work: &Path) -> Result<StaLoads> {
    let mut command = Command::new("sta");
    command.args(["-no_init", "-no_splash", "-exit"]).arg(script).env("LIB", library).env("CELL", cell).env("PIN", pin).env("WORK_DIR", work);
    let (status, text) = run_tool(&mut command, "sta (OpenSTA)", &work.join("sta.log"))?;
    if !status.success() {
        bail!("{} failed on {cell:?} {pin} of {} ({status}): {}", script.display(), library.display(), text.trim());
    }
    parse_loads(&text).with_context(|| format!("{} on {cell:?} {pin} of {}", script.display(), library.display()))
}

/// Fails unless `sta -version` runs, so that a run which ends with a findings report stops
/// before it simulates anything.
pub fn check_sta(work: &Path) -> Result<()> {
    let (status, text) = run_tool(Command::new("sta").arg("-version"), "sta (OpenSTA)", &work.join(".sta_version.log"))?;
    let _ = std::fs::remove_file(work.join(".sta_version.log"));
    if !status.success() {
        bail!("`sta -version` failed ({status}): {}", text.trim());
    }
    Ok(())
}

pub fn parse_loads(text: &str) -> Result<StaLoads> {
    let mut loads = [f64::NAN; 4];
    for (index, key) in ["load rise min", "load rise max", "load fall min", "load fall max"].iter().enumerate() {
        let line = text
            .lines()
            .find_map(|line| line.strip_prefix(key).and_then(|rest| rest.strip_prefix(" = ")))
            .ok_or_else(|| anyhow!("no line {key:?}"))?;
        loads[index] = line.trim().parse().map_err(|_| anyhow!("{key}: {line:?} is not a number"))?;
    }
    Ok(StaLoads(loads))
}

/// Whether a written cell has delay tables of both output edges from a pin.
pub fn times_both_edges(cell: &Group, pin: &str) -> bool {
    let timings: Vec<&Group> = cell
        .groups_of("pin")
        .flat_map(|output| output.groups_of("timing"))
        .filter(|timing| timing.simple("related_pin").map(|value| value.as_str()) == Some(pin))
        .collect();
    ["cell_rise", "cell_fall"].iter().all(|table| timings.iter().any(|timing| timing.groups_of(table).next().is_some()))
}

/// What `pincap findings` reads.
pub struct Inputs<'a> {
    pub corner: &'a str,
    pub written: &'a Group,
    pub written_path: &'a Path,
    pub shipped: &'a Group,
    pub shipped_path: &'a Path,
    pub states: &'a [StateRow],
    pub capacitance_csv: &'a str,
    pub cv_csv: &'a str,
    /// C_ramp of every three-state output with its driver off, from three_state.csv.
    pub outputs: &'a [OutputRow],
    pub plots: &'a Path,
    /// Comparisons of `pincap verify`, or None before it has run.
    pub verify: Option<&'a [Comparison]>,
    pub script: &'a Path,
    pub work: &'a Path,
    pub made_by: &'a str,
}

pub struct Findings {
    pub report: String,
    /// Keys and reasons of pins left out because their own model failed its direct runs.
    pub left_out: Vec<String>,
    /// Shipped against C_ramp over the whole ramp, in percent, one a pin and edge.
    pub shipped_errors: Vec<f64>,
    /// Shipped against the written C_ramp to the threshold, in percent, one a pin and edge.
    pub written_errors: Vec<f64>,
    pub model_errors: Vec<f64>,
    /// Files written by `run`, none by `findings`.
    pub files: Vec<PathBuf>,
}

/// The shipped rise and fall capacitance of a pin, in farads.
fn shipped_pair(inputs: &Inputs, units: &Units, cell: &str, pin: &str) -> Result<[f64; 2]> {
    let shipped_pin = inputs.shipped.group("cell", cell).and_then(|group| group.group("pin", pin)).ok_or_else(|| anyhow!("the shipped Liberty has no pin {pin} on cell {cell:?}"))?;
    let value = |attribute: &str| -> Result<f64> {
        shipped_pin.simple(attribute).and_then(|value| value.as_f64()).map(|value| value * units.capacitance).ok_or_else(|| anyhow!("the shipped Liberty has no {attribute} on {cell:?} {pin}"))
    };
    Ok([value("rise_capacitance")?, value("fall_capacitance")?])
}

/// The values of a three-state output with its driver off, the means over its input levels.
/// It has no held or settled charge and no C-V curve, so those are NaN, which no rule that
/// needs them accepts, and its after-edge value is its value from DC, so history never fires.
pub fn output_values(rows: &[OutputRow], cell: &str, pin: &str, shipped: [f64; 2]) -> Result<PinValues> {
    let mut written = [0.0; 2];
    let mut whole = [0.0; 2];
    let mut ramp_range = [(f64::INFINITY, f64::NEG_INFINITY); 2];
    for (index, edge) in [Edge::Rise, Edge::Fall].iter().enumerate() {
        let chosen: Vec<&OutputRow> = rows.iter().filter(|row| row.cell == cell && row.pin == pin && row.edge == *edge).collect();
        if chosen.is_empty() {
            bail!("three_state.csv has no {} row for {cell:?} {pin}", edge.name());
        }
        written[index] = chosen.iter().map(|row| row.ramp).sum::<f64>() / chosen.len() as f64;
        whole[index] = chosen.iter().map(|row| row.whole).sum::<f64>() / chosen.len() as f64;
        for row in &chosen {
            ramp_range[index] = (ramp_range[index].0.min(row.ramp).min(row.whole), ramp_range[index].1.max(row.ramp).max(row.whole));
        }
    }
    Ok(PinValues { shipped, written, whole, after: written, held: f64::NAN, total: f64::NAN, ramp_range, cv: [(f64::NAN, f64::NAN, f64::NAN); 2] })
}

/// Measured values of one pin from states.csv, capacitance.csv and cv.csv.
fn measured_values(inputs: &Inputs, cell: &str, pin: &str, shipped: [f64; 2]) -> Result<(PinValues, Vec<String>)> {
    let rows: Vec<&StateRow> = inputs.states.iter().filter(|row| row.cell == cell && row.pin == pin).collect();
    let mut written = [0.0; 2];
    let mut whole = [0.0; 2];
    let mut after = [0.0; 2];
    let mut ramp_range = [(f64::INFINITY, f64::NEG_INFINITY); 2];
    for (index, edge) in [Edge::Rise, Edge::Fall].iter().enumerate() {
        let edge_rows: Vec<&&StateRow> = rows.iter().filter(|row| row.edge == *edge).collect();
        if edge_rows.is_empty() {
            bail!("states.csv has no {} row for {cell:?} {pin}", edge.name());
        }
        written[index] = edge_rows.iter().map(|row| row.ramp).sum::<f64>() / edge_rows.len() as f64;
        whole[index] = edge_rows.iter().map(|row| row.whole).sum::<f64>() / edge_rows.len() as f64;
        after[index] = edge_rows.iter().map(|row| row.after).sum::<f64>() / edge_rows.len() as f64;
        for row in &edge_rows {
            ramp_range[index] = (ramp_range[index].0.min(row.ramp).min(row.whole), ramp_range[index].1.max(row.ramp).max(row.whole));
        }
    }
    let count = rows.len() as f64;
    let held = rows.iter().map(|row| row.held).sum::<f64>() / count;
    let total = rows.iter().map(|row| row.total).sum::<f64>() / count;

    // C_ramp tables widen the range
    for (line_number, fields) in crate::measure::capacitance::ramp::csv_rows(inputs.capacitance_csv)? {
        if fields[0] != cell || fields[1] != pin {
            continue;
        }
        let index = match Edge::parse(fields[2])? {
            Edge::Rise => 0,
            Edge::Fall => 1,
        };
        let value: f64 = fields[6].parse().map_err(|_| anyhow!("capacitance.csv line {line_number}: {:?} is not a number", fields[6]))?;
        let value = value * 1e-15;
        ramp_range[index] = (ramp_range[index].0.min(value), ramp_range[index].1.max(value));
    }

    // clamped C-V curves of every table state of the pin
    let mut cv = [(f64::INFINITY, f64::NEG_INFINITY, 0.0); 2];
    let mut plots = Vec::new();
    let curves: Vec<(String, String, String)> = cv::curves_in_csv(inputs.cv_csv)?.into_iter().filter(|(c, p, _)| c == cell && p == pin).collect();
    if curves.is_empty() {
        bail!("cv.csv has no curve for {cell:?} {pin}");
    }
    for (index, edge) in [Edge::Rise, Edge::Fall].iter().enumerate() {
        let mut means = Vec::new();
        for (_, _, state) in &curves {
            let (biases, values) = cv::curve_from_csv(inputs.cv_csv, cell, pin, state, Curve::clamped(*edge))?;
            for value in &values {
                cv[index].0 = cv[index].0.min(*value);
                cv[index].1 = cv[index].1.max(*value);
            }
            means.push(cv::mean_over_swing(&biases, &values)?);
        }
        cv[index].2 = means.iter().sum::<f64>() / means.len() as f64;
    }
    for (_, _, state) in &curves {
        plots.push(format!("{cell}_{pin}_{}.svg", state_code(&parse_state(state)?)));
    }
    Ok((PinValues { shipped, written, whole, after, held, total, ramp_range, cv }, plots))
}

/// What the report gathers over its pins beside their lines.
#[derive(Default)]
struct Tally {
    /// Against C_ramp over the whole ramp and against the written value, percent.
    shipped_errors: Vec<f64>,
    threshold_errors: Vec<f64>,
    fired: Vec<(Cause, String)>,
    definitions: Vec<String>,
    misses: Vec<String>,
}

/// The judged end of a pin's line: the error against each definition, the compared one, the
/// cause and the action.
struct Judged {
    written_error: [f64; 2],
    error: [f64; 2],
    cause: String,
    action: &'static str,
}

impl Tally {
    /// Records a pin's errors, causes and misses; `note` follows "the whole ramp" in its miss.
    fn judge(&mut self, key: &str, values: &PinValues, note: &str) -> Judged {
        let error = errors(values);
        let written_error = written_errors(values);
        self.shipped_errors.extend(error.iter().map(|error| 100.0 * error));
        self.threshold_errors.extend(written_error.iter().map(|error| 100.0 * error));
        // a difference of definition names no fault, so no cause is counted for it
        let found = if definition(values) { Vec::new() } else { causes(values) };
        for cause in &found {
            self.fired.push((*cause, key.to_string()));
        }
        if definition(values) {
            self.definitions.push(key.to_string());
        }
        if error.iter().any(|error| error.abs() > SHIPPED_MEDIAN) {
            self.misses.push(format!(
                "{key}: shipped rise {:.4} fF, fall {:.4} fF against C_ramp over the whole ramp {:.4} and {:.4} fF{note}, error {:+.1} and {:+.1} percent",
                values.shipped[0] * 1e15,
                values.shipped[1] * 1e15,
                values.whole[0] * 1e15,
                values.whole[1] * 1e15,
                100.0 * error[0],
                100.0 * error[1]
            ));
        }
        let cause = if definition(values) {
            DEFINITION.to_string()
        } else if found.is_empty() {
            "none known".to_string()
        } else {
            found.iter().map(|cause| cause.name()).collect::<Vec<_>>().join(", ")
        };
        Judged { written_error, error, cause, action: action(values, &found) }
    }
}

/// One line of the report. `middle` holds the after-edge pair, C_held, C_total, the Miller
/// part and the two OpenSTA columns, as text.
fn pin_line(cell: &str, pin: &str, values: &PinValues, middle: [String; 6], judged: &Judged, plot: &str) -> String {
    let pair = |pair: [f64; 2]| format!("{:.3}/{:.3}", pair[0] * 1e15, pair[1] * 1e15);
    let percent = |pair: [f64; 2]| format!("{:+.1}/{:+.1}", 100.0 * pair[0], 100.0 * pair[1]);
    let [after, held, total, miller, sta_shipped, sta_ours] = middle;
    format!(
        "{:<16} {:<3} {:>15} {:>15} {:>15} {:>15} {:>7} {:>7} {:>7} {:>23} {:>15} {:>15} {:>15} {:<10}  {:<40} {:<62} {}",
        cell,
        pin,
        pair(values.shipped),
        pair(values.written),
        pair(values.whole),
        after,
        held,
        total,
        miller,
        sta_shipped,
        sta_ours,
        percent(judged.written_error),
        percent(judged.error),
        COMPARED,
        judged.cause,
        judged.action,
        plot
    )
}

pub fn findings(inputs: &Inputs) -> Result<Findings> {
    let written_units = Units::from_header(inputs.written)?;
    let shipped_units = Units::from_header(inputs.shipped)?;

    // pins whose own model missed a direct run
    let mut failed: BTreeSet<String> = BTreeSet::new();
    let mut model_errors = Vec::new();
    if let Some(comparisons) = inputs.verify {
        for comparison in comparisons {
            let pin = comparison.item.split('/').take(2).collect::<Vec<_>>().join("/");
            if comparison.ratio() > 1.0 {
                failed.insert(pin);
            }
            if !comparison.quantity.starts_with("miller") {
                model_errors.push(comparison.error_percent());
            }
        }
    }

    let mut out = String::new();
    writeln!(out, "{}", inputs.made_by)?;
    writeln!(out, "pincap findings at {}: the shipped sg13g2_stdcell input capacitances against this project's measurements", inputs.corner)?;
    writeln!(out, "bound {}; loads in fF; sta is OpenSTA's load on the net for a rising (r) and falling (f) edge in min/max analysis", capacitance_bound())?;
    writeln!(
        out,
        "written is C_ramp as the library holds it, the charge from the start of the input ramp to the delay threshold over the voltage covered; whole is C_ramp over the whole ramp over the supply; both from the DC operating point; after is C_ramp to the threshold of the same edge made {:.1} ns after the opposite edge; all at the reference point and mean over the side states",
        HOLD * 1e9
    )?;
    writeln!(
        out,
        "error is (shipped - value) / value against each; the shipped comparison, the causes but history, the action, the misses and the histogram use the {COMPARED} error, which is nearer what the shipped tables hold; \"{DEFINITION}\" is a pin whose shipped value agrees with the whole ramp within the bound and not with the written value"
    )?;
    if inputs.verify.is_none() {
        writeln!(out, "direct runs: none read, because pincap verify has not run on this build; no pin is left out for its direct runs and the model histogram is empty")?;
    }
    writeln!(out)?;
    writeln!(
        out,
        "{:<16} {:<3} {:>15} {:>15} {:>15} {:>15} {:>7} {:>7} {:>7} {:>23} {:>15} {:>15} {:>15} {:<10}  {:<40} {:<62} C-V plot",
        "cell",
        "pin",
        "shipped r/f",
        "written r/f",
        "whole r/f",
        "after r/f",
        "C_held",
        "C_total",
        "Miller",
        "sta shipped r/f min/max",
        "sta ours r/f",
        "err% written",
        "err% whole",
        "compared",
        "cause",
        "action"
    )?;

    let mut left_out = Vec::new();
    let mut tally = Tally::default();
    let mut range_notes = Vec::new();
    let mut three_state = 0;
    let mut untimed = Vec::new();
    for cell in inputs.written.groups_of("cell") {
        let cell_name = cell.name().ok_or_else(|| anyhow!("a written cell has no name"))?;
        for pin in cell.groups_of("pin") {
            let direction = pin.simple("direction").map(|value| value.as_str().to_string());
            if pin.simple("three_state").is_some() {
                three_state += 1;
                let pin_name = pin.name().ok_or_else(|| anyhow!("cell {cell_name:?}: a pin has no name"))?;
                let key = format!("{cell_name}/{pin_name}");
                if failed.contains(&key) {
                    left_out.push(format!("findings:{key}  left out of the findings: its own model missed a direct run"));
                    continue;
                }
                let shipped = shipped_pair(inputs, &shipped_units, cell_name, pin_name)?;
                let values = output_values(inputs.outputs, cell_name, pin_name, shipped)?;
                let judged = tally.judge(&key, &values, " with the driver off");
                let none = || "-".to_string();
                writeln!(out, "{}", pin_line(cell_name, pin_name, &values, [none(), none(), none(), none(), none(), none()], &judged, "driver off: no C-V curve"))?;
                continue;
            }
            if direction.as_deref() != Some("input") {
                continue;
            }
            let pin_name = pin.name().ok_or_else(|| anyhow!("cell {cell_name:?}: a pin has no name"))?;
            let key = format!("{cell_name}/{pin_name}");
            if failed.contains(&key) {
                let worst = inputs
                    .verify
                    .into_iter()
                    .flatten()
                    .filter(|comparison| comparison.item.starts_with(&format!("{key}/")) || comparison.item == key)
                    .fold(None::<&Comparison>, |best, next| if best.map_or(true, |best| next.ratio() > best.ratio()) { Some(next) } else { best });
                let why = worst.map_or(String::new(), |worst| format!("{} {} {:+.2} percent", worst.quantity, worst.item, worst.error_percent()));
                left_out.push(format!("findings:{key}  left out of the findings: its own model missed a direct run ({why})"));
                continue;
            }

            let shipped_pin = inputs
                .shipped
                .group("cell", cell_name)
                .and_then(|group| group.group("pin", pin_name))
                .ok_or_else(|| anyhow!("the shipped Liberty has no pin {pin_name} on cell {cell_name:?}"))?;
            let shipped_value = |attribute: &str| -> Result<f64> {
                shipped_pin
                    .simple(attribute)
                    .and_then(|value| value.as_f64())
                    .map(|value| value * shipped_units.capacitance)
                    .ok_or_else(|| anyhow!("the shipped Liberty has no {attribute} on {cell_name:?} {pin_name}"))
            };
            let shipped = [shipped_value("rise_capacitance")?, shipped_value("fall_capacitance")?];
            let (values, plots) = measured_values(inputs, cell_name, pin_name, shipped)?;

            let shipped_sta = sta_loads(inputs.script, inputs.shipped_path, cell_name, pin_name, inputs.work)?;
            let to_ff = |loads: StaLoads, units: &Units| loads.0.map(|load| load * units.capacitance * 1e15);
            let shipped_loads = to_ff(shipped_sta, &shipped_units);

            // OpenSTA reports a net's load only on a timed path, so a pin whose tables were left
            // out of the written library has no load to read there
            let ours_loads = if times_both_edges(cell, pin_name) {
                Some(to_ff(sta_loads(inputs.script, inputs.written_path, cell_name, pin_name, inputs.work)?, &written_units))
            } else {
                untimed.push(key.clone());
                None
            };
            if (0..4).any(|index| (shipped_loads[index] - shipped[index / 2] * 1e15).abs() > 1e-3) {
                range_notes.push(format!(
                    "{key}: OpenSTA loads rise {:.3}/{:.3} and fall {:.3}/{:.3} fF (min/max) from the shipped library, not its rise_capacitance {:.3} and fall_capacitance {:.3} fF",
                    shipped_loads[0],
                    shipped_loads[1],
                    shipped_loads[2],
                    shipped_loads[3],
                    shipped[0] * 1e15,
                    shipped[1] * 1e15
                ));
            }

            let missing: Vec<&String> = plots.iter().filter(|plot| !inputs.plots.join(plot).is_file()).collect();
            if !missing.is_empty() {
                tally.misses.push(format!("{key}: C-V plot {} is missing", missing.iter().map(|plot| plot.as_str()).collect::<Vec<_>>().join(", ")));
            }
            let judged = tally.judge(&key, &values, "");
            let plot_text = match plots.len() {
                1 => format!("cv/{}", plots[0]),
                count => format!("cv/{} (+{} states)", plots[0], count - 1),
            };
            let middle = [
                format!("{:.3}/{:.3}", values.after[0] * 1e15, values.after[1] * 1e15),
                format!("{:.3}", values.held * 1e15),
                format!("{:.3}", values.total * 1e15),
                format!("{:.3}", (values.total - values.held) * 1e15),
                format!("{:.3}/{:.3} {:.3}/{:.3}", shipped_loads[0], shipped_loads[1], shipped_loads[2], shipped_loads[3]),
                ours_loads.map_or("no arc".to_string(), |loads| format!("{:.3}/{:.3}", loads[0], loads[2])),
            ];
            writeln!(out, "{}", pin_line(cell_name, pin_name, &values, middle, &judged, &plot_text))?;
        }
    }
    let Tally { shipped_errors, threshold_errors, fired, definitions, misses } = tally;
    if shipped_errors.is_empty() && left_out.is_empty() {
        bail!("the written library has no input pin to report");
    }

    writeln!(out)?;
    if three_state == 0 {
        writeln!(out, "three-state pins: none in the written library")?;
    } else {
        writeln!(
            out,
            "three-state pins: {three_state}, measured with the driver off and driven by the ideal ramp, each value the mean over the input levels that keep the driver off; they have no after-edge value, C_held, C_total, C-V curve or OpenSTA probe (-)"
        )?;
    }
    let magnitudes = |errors: &[f64]| errors.iter().map(|error| error.abs()).collect::<Vec<f64>>();
    match (median(&magnitudes(&shipped_errors)), median(&magnitudes(&threshold_errors))) {
        (Some(whole), Some(written)) => writeln!(
            out,
            "median shipped error: {whole:.1} percent against C_ramp over the whole ramp (compared), {written:.1} percent against the written C_ramp to the threshold, over {} pin edges",
            shipped_errors.len()
        )?,
        _ => writeln!(out, "median shipped error: no pin left to compare")?,
    }
    writeln!(out, "{DEFINITION}: {}", if definitions.is_empty() { "no pin".to_string() } else { definitions.join(", ") })?;
    for cause in [Cause::Miller, Cause::Asymmetry, Cause::Bias, Cause::History] {
        let pins: Vec<&str> = fired.iter().filter(|(fired, _)| *fired == cause).map(|(_, pin)| pin.as_str()).collect();
        writeln!(out, "{}: {}", cause.name(), if pins.is_empty() { "no pin".to_string() } else { pins.join(", ") })?;
    }
    writeln!(out)?;
    writeln!(out, "largest difference after the opposite edge, per cell (after - from DC) / from DC, over every pin, edge and side state:")?;
    for cell in inputs.written.groups_of("cell") {
        let name = cell.name().ok_or_else(|| anyhow!("a written cell has no name"))?;
        match largest_history(inputs.states, name) {
            Some(row) => writeln!(
                out,
                "  {name} {} {} {}: from DC {:.3} fF, after {:.3} fF, {:+.1} percent",
                row.pin,
                row.edge.name(),
                row.state,
                row.ramp * 1e15,
                row.after * 1e15,
                100.0 * (row.after - row.ramp) / row.ramp
            )?,
            None => bail!("states.csv has no row for {name:?}"),
        }
    }
    for pin in &untimed {
        writeln!(out, "{pin}: no OpenSTA load with the written library, which holds no delay tables of both edges from the pin (left out, see misses.txt)")?;
    }
    writeln!(out)?;
    if range_notes.is_empty() {
        writeln!(out, "OpenSTA loads every net with the shipped rise_capacitance and fall_capacitance")?;
    }
    for note in &range_notes {
        writeln!(out, "{note}")?;
    }
    writeln!(out)?;
    histogram_text(&mut out, "shipped against C_ramp over the whole ramp, percent, one count a pin and edge", &SHIPPED_EDGES, &shipped_errors)?;
    histogram_text(&mut out, "model against direct runs, percent, every comparison of pincap verify but the Miller parts", &MODEL_EDGES, &model_errors)?;
    writeln!(out)?;
    for line in &left_out {
        writeln!(out, "LEFT OUT {line}")?;
    }
    if misses.is_empty() {
        writeln!(out, "misses: none")?;
    } else {
        writeln!(out, "misses (shipped error beyond {:.0} percent, or a missing C-V plot):", 100.0 * SHIPPED_MEDIAN)?;
        for miss in &misses {
            writeln!(out, "MISS {miss}")?;
        }
    }
    Ok(Findings { report: out, left_out, shipped_errors, written_errors: threshold_errors, model_errors, files: Vec::new() })
}

/// Reads a characterised build folder, writes the findings report, its histograms and the list
/// of pins left out under its reports folder, and returns them. `verify` holds the comparisons
/// of `pincap verify` where it has run on this build.
pub fn run(outputs: &Outputs, shipped_path: &Path, verify: Option<&[Comparison]>, made_by: &str) -> Result<Findings> {
    let read = |path: PathBuf| -> Result<String> { std::fs::read_to_string(&path).with_context(|| format!("cannot read {}", path.display())) };
    let corner = outputs.corner();
    let written_path = outputs.library();
    let written_text = read(written_path.clone())?;
    let written = crate::liberty::parse_liberty(&written_text).map_err(|error| anyhow!("{}: {error}", written_path.display()))?;
    let shipped_text = read(shipped_path.to_path_buf())?;
    let shipped = crate::liberty::parse_liberty(&shipped_text).map_err(|error| anyhow!("{}: {error}", shipped_path.display()))?;
    let states_path = outputs.states_csv();
    let states = states::rows_from_csv(&read(states_path.clone())?).with_context(|| format!("{}", states_path.display()))?;
    let capacitance_csv = read(outputs.capacitance_csv())?;
    let cv_csv = read(outputs.cv_csv())?;
    let three_state_path = outputs.three_state_csv();
    let output_rows = three_state::rows_from_csv(&read(three_state_path.clone())?).with_context(|| format!("{}", three_state_path.display()))?;
    let reports = outputs.reports();
    std::fs::create_dir_all(&reports).with_context(|| format!("cannot create {}", reports.display()))?;
    let work = tempfile_folder(&reports)?;

    let inputs = Inputs {
        corner,
        written: &written,
        written_path: &written_path,
        shipped: &shipped,
        shipped_path,
        states: &states,
        capacitance_csv: &capacitance_csv,
        cv_csv: &cv_csv,
        outputs: &output_rows,
        plots: &outputs.cv_plots(),
        verify,
        script: Path::new("sta/pin_load.tcl"),
        work: &work,
        made_by,
    };
    let result = findings(&inputs);
    let _ = std::fs::remove_dir_all(&work);
    let mut found = result?;

    check_stop()?;
    crate::plot::histogram_svg(&outputs.shipped_histogram(), &format!("shipped against C_ramp over the whole ramp at {corner}"), "error (percent)", &bin_labels(&SHIPPED_EDGES), &histogram(&SHIPPED_EDGES, &found.shipped_errors))?;
    crate::plot::histogram_svg(&outputs.model_histogram(), &format!("model against direct runs at {corner}"), "error (percent)", &bin_labels(&MODEL_EDGES), &histogram(&MODEL_EDGES, &found.model_errors))?;
    crate::output::write_file(&outputs.findings_report(), &found.report)?;
    crate::output::write_file(&outputs.findings_left_out(), found.left_out.iter().map(|line| format!("{line}\n")).collect::<String>())?;
    found.files = vec![outputs.findings_report(), outputs.findings_left_out(), outputs.shipped_histogram(), outputs.model_histogram()];
    Ok(found)
}

/// The command and commit that made a report, for its first line.
pub fn made_by(command: &str) -> String {
    let git = |arguments: &[&str]| {
        Command::new("git").args(arguments).output().ok().filter(|output| output.status.success()).map(|output| String::from_utf8_lossy(&output.stdout).trim().to_string())
    };
    match git(&["rev-parse", "--short", "HEAD"]) {
        Some(commit) => {
            let changed = git(&["status", "--porcelain", "--untracked-files=no"]).is_some_and(|status| !status.is_empty());
            format!("made by `{command}` at commit {commit}{}", if changed { " with local changes" } else { "" })
        }
        None => format!("made by `{command}` outside a git work tree, so no commit is known"),
    }
}

/// A folder of its own for the probe designs of one run.
fn tempfile_folder(reports: &Path) -> Result<PathBuf> {
    let folder = reports.join(format!(".sta.{}", std::process::id()));
    std::fs::create_dir_all(&folder).with_context(|| format!("cannot create {}", folder.display()))?;
    Ok(folder)
}

#[cfg(test)]
mod tests {
    use super::*;

    const F: f64 = 1e-15;

    // a pin with little Miller part, equal edges and a flat curve, where no cause applies
    fn plain() -> PinValues {
        PinValues {
            shipped: [3.0 * F, 3.0 * F],
            written: [3.0 * F, 3.0 * F],
            whole: [3.0 * F, 3.0 * F],
            after: [3.0 * F, 3.0 * F],
            held: 2.9 * F,
            total: 3.0 * F,
            ramp_range: [(2.9 * F, 3.1 * F), (2.9 * F, 3.1 * F)],
            cv: [(2.9 * F, 3.1 * F, 3.0 * F), (2.9 * F, 3.1 * F, 3.0 * F)],
        }
    }

    // 4 fF over the whole ramp and to the threshold from a 3 fF held part and a 1.5 fF Miller
    // part, shipped at C_held
    fn miller_pin(shipped: f64) -> PinValues {
        PinValues { shipped: [shipped, shipped], written: [4.0 * F, 4.0 * F], whole: [4.0 * F, 4.0 * F], after: [4.0 * F, 4.0 * F], held: 3.0 * F, total: 4.5 * F, ..plain() }
    }

    #[test]
    fn no_cause_and_the_action_follows_the_error() {
        assert!(causes(&plain()).is_empty());
        assert_eq!(action(&plain(), &[]), "keep the shipped value");
        // 5 percent of 3 fF is 0.15 fF, 25 percent 0.75 fF
        let near = PinValues { shipped: [3.14 * F, 2.86 * F], ..plain() };
        assert_eq!(action(&near, &causes(&near)), "keep the shipped value");
        let off = PinValues { shipped: [3.16 * F, 3.0 * F], ..plain() };
        assert_eq!(action(&off, &causes(&off)), "prefer the measured value");
        let edge = PinValues { shipped: [3.74 * F, 2.26 * F], ..plain() };
        assert_eq!(action(&edge, &causes(&edge)), "prefer the measured value");
        let far = PinValues { shipped: [3.0 * F, 3.76 * F], ..plain() };
        assert_eq!(action(&far, &causes(&far)), "replace with the measured value");
    }

    #[test]
    fn miller_where_shipped_matches_a_settled_value_on_both_sides_of_the_bound() {
        // 5 percent of C_held is 0.15 fF
        assert!(miller(&miller_pin(3.14 * F)));
        assert!(!miller(&miller_pin(3.16 * F)));
        // the shipped value at C_total, 0.225 fF being its bound
        assert!(miller(&miller_pin(4.7 * F)));
        assert!(!miller(&miller_pin(4.75 * F)));
    }

    #[test]
    fn a_grossly_wrong_shipped_value_gives_none_known() {
        for shipped in [1.0 * F, 13.5 * F] {
            let values = miller_pin(shipped);
            assert!(causes(&values).is_empty(), "{shipped:e}");
            assert_eq!(action(&values, &[]), "replace with the measured value");
        }
    }

    #[test]
    fn miller_needs_a_part_above_the_bound_and_a_tenth_of_c_held() {
        // 0.28 fF is a tenth of 2.8 fF less a little, and above the bound of 3.08 fF (0.154)
        let small = PinValues { shipped: [2.8 * F; 2], whole: [3.3 * F; 2], held: 2.8 * F, total: 3.079 * F, ..plain() };
        assert!(!miller(&small));
        let enough = PinValues { total: 3.081 * F, ..small.clone() };
        assert!(miller(&enough));
        // the whole-ramp value matching the same settled value is no finding
        let matched = PinValues { whole: [2.85 * F; 2], ..enough };
        assert!(!miller(&matched));
    }

    #[test]
    fn asymmetry_on_both_sides_and_in_both_orders() {
        // rise 4.4 and fall 4.1 fF over the whole ramp differ by 0.3, the bound of 4.25 fF being
        // 0.2125
        for (rise, fall) in [(4.4, 4.1), (4.1, 4.4)] {
            let base = PinValues { whole: [rise * F, fall * F], ..plain() };
            let same = PinValues { shipped: [4.2 * F, 4.2 * F], ..base.clone() };
            assert!(asymmetry(&same), "{rise} {fall}");
            // the shipped pair differing by just under and just over half as much
            let sign = if rise > fall { 1.0 } else { -1.0 };
            let under = PinValues { shipped: [(4.2 + sign * 0.0745) * F, (4.2 - sign * 0.0745) * F], ..base.clone() };
            let over = PinValues { shipped: [(4.2 + sign * 0.0755) * F, (4.2 - sign * 0.0755) * F], ..base.clone() };
            assert!(asymmetry(&under) && !asymmetry(&over), "{rise} {fall}");
            // the shipped pair the other way round
            let reversed = PinValues { shipped: [(4.2 - sign * 0.2) * F, (4.2 + sign * 0.2) * F], ..base };
            assert!(asymmetry(&reversed));
        }
        // edges within the bound
        let close = PinValues { whole: [4.3 * F, 4.1 * F], ..plain() };
        assert!(!asymmetry(&close));
    }

    #[test]
    fn bias_dependence_on_both_sides_of_its_thresholds() {
        // curve 2.4 to 3.1 fF around 2.5: a span of 28 percent
        let base = PinValues { cv: [(2.4 * F, 3.1 * F, 2.5 * F), (2.9 * F, 3.0 * F, 3.0 * F)], ramp_range: [(2.9 * F, 3.0 * F), (2.9 * F, 3.0 * F)], ..plain() };
        // the widened range starts at 2.9 - 0.145 = 2.755 fF
        let inside_span = PinValues { shipped: [2.74 * F, 3.0 * F], ..base.clone() };
        assert!(bias(&inside_span));
        let in_range = PinValues { shipped: [2.77 * F, 3.0 * F], ..base.clone() };
        assert!(!bias(&in_range));
        let below_span = PinValues { shipped: [2.39 * F, 3.0 * F], ..base.clone() };
        assert!(!bias(&below_span));
        // a span of 19.6 percent of the mean is not enough
        let flat = PinValues { cv: [(2.4 * F, 2.89 * F, 2.5 * F), (2.9 * F, 3.0 * F, 3.0 * F)], ..inside_span };
        assert!(!bias(&flat));
    }

    #[test]
    fn causes_come_in_their_fixed_order() {
        let values = PinValues {
            shipped: [3.0 * F, 3.0 * F],
            written: [4.4 * F, 4.0 * F],
            whole: [4.4 * F, 4.0 * F],
            after: [4.4 * F, 3.0 * F],
            held: 3.0 * F,
            total: 4.5 * F,
            ramp_range: [(4.0 * F, 4.6 * F), (3.8 * F, 4.2 * F)],
            cv: [(2.5 * F, 4.0 * F, 3.2 * F), (2.5 * F, 4.0 * F, 3.2 * F)],
        };
        assert_eq!(causes(&values), vec![Cause::Miller, Cause::Asymmetry, Cause::Bias, Cause::History]);
        assert_eq!(action(&values, &causes(&values)), Cause::Miller.action());
    }

    // 4 fF from DC on one edge, to the threshold and over the whole ramp, whose bound is 0.2 fF;
    // the other edge stays plain
    fn history_pin(edge: usize, after: f64, shipped: f64) -> PinValues {
        let mut values = PinValues { written: [4.0 * F, 4.0 * F], whole: [4.0 * F, 4.0 * F], after: [4.0 * F, 4.0 * F], shipped: [4.0 * F, 4.0 * F], ..plain() };
        values.after[edge] = after * F;
        values.shipped[edge] = shipped * F;
        values
    }

    #[test]
    fn history_on_both_sides_of_the_bound_with_the_shipped_value_nearer_either() {
        for edge in [0, 1] {
            // the after-edge value above and below the value from DC
            for sign in [1.0, -1.0] {
                let (over, under) = (4.0 + sign * 0.21, 4.0 + sign * 0.19);
                // shipped beyond the after-edge value, so nearer it
                let beyond = 4.0 + sign * 0.3;
                assert!(history(&history_pin(edge, over, beyond)), "{edge} {sign}");
                assert!(!history(&history_pin(edge, under, beyond)), "{edge} {sign}");
                // shipped on the other side of the value from DC, so nearer that one
                assert!(!history(&history_pin(edge, over, 4.0 - sign * 0.05)), "{edge} {sign}");
                // shipped between the two: nearer the after-edge value, then nearer the value from DC
                assert!(history(&history_pin(edge, over, 4.0 + sign * 0.11)), "{edge} {sign}");
                assert!(!history(&history_pin(edge, over, 4.0 + sign * 0.10)), "{edge} {sign}");
            }
        }
        let values = history_pin(1, 4.3, 4.3);
        assert_eq!(causes(&values), vec![Cause::History]);
        assert_eq!(action(&values, &causes(&values)), Cause::History.action());
    }

    fn row(pin: &str, ramp: f64, after: f64) -> StateRow {
        StateRow { cell: "c".to_string(), pin: pin.to_string(), edge: Edge::Fall, state: "B=1".to_string(), follows: true, ramp: ramp * F, after: after * F, whole: ramp * F, total: ramp * F, held: ramp * F }
    }

    #[test]
    fn the_largest_history_is_the_greatest_share_in_either_order() {
        // 0.3 of 5 fF is 6 percent, 0.2 of 2 fF is 10 percent: the share, not the difference, decides
        let rows = vec![row("A", 5.0, 5.3), row("B", 2.0, 1.8)];
        assert_eq!(largest_history(&rows, "c").unwrap().pin, "B");
        let reversed: Vec<StateRow> = rows.iter().rev().cloned().collect();
        assert_eq!(largest_history(&reversed, "c").unwrap().pin, "B");
        assert!(largest_history(&rows, "other").is_none());
    }

    #[test]
    fn the_error_follows_the_whole_ramp_whichever_definition_is_larger() {
        // shipped 3.2 fF; over the whole ramp 3.4 and to the threshold 3.0, then the other way round
        for (written, whole) in [(3.0, 3.4), (3.4, 3.0)] {
            let values = PinValues { shipped: [3.2 * F, 3.2 * F], written: [written * F; 2], whole: [whole * F; 2], ..plain() };
            let expected = (3.2 - whole) / whole;
            assert!((errors(&values)[0] - expected).abs() < 1e-12 && (errors(&values)[1] - expected).abs() < 1e-12, "{written} {whole}");
            let other = (3.2 - written) / written;
            assert!((written_errors(&values)[0] - other).abs() < 1e-12, "{written} {whole}");
        }
        // unequal edges, each edge's error its own
        let values = PinValues { shipped: [3.2 * F, 2.0 * F], written: [2.0 * F, 3.2 * F], whole: [4.0 * F, 2.5 * F], ..plain() };
        assert!((errors(&values)[0] + 0.2).abs() < 1e-12 && (errors(&values)[1] + 0.2).abs() < 1e-12);
        assert!((written_errors(&values)[0] - 0.6).abs() < 1e-12 && (written_errors(&values)[1] + 0.375).abs() < 1e-12);
    }

    #[test]
    fn the_action_reads_the_whole_ramp_just_past_each_limit_with_the_written_value_on_either_side() {
        // 5 percent of 3 fF is 0.15 fF, 25 percent 0.75 fF; the written value far below or above
        for written in [2.0, 4.0] {
            let at = |rise: f64, fall: f64| PinValues { shipped: [rise * F, fall * F], written: [written * F; 2], whole: [3.0 * F; 2], ..plain() };
            // within the bound of the whole ramp and far from the written value
            assert_eq!(action(&at(3.14, 2.86), &[]), DEFINITION_ACTION, "{written}");
            assert!(definition(&at(3.14, 2.86)) && definition(&at(2.86, 3.14)));
            for (rise, fall) in [(3.16, 3.0), (3.0, 2.84), (3.74, 3.0), (3.0, 2.26)] {
                assert!(!definition(&at(rise, fall)));
                assert_eq!(action(&at(rise, fall), &[]), "prefer the measured value", "{written} {rise} {fall}");
            }
            for (rise, fall) in [(3.76, 3.0), (3.0, 2.24)] {
                assert_eq!(action(&at(rise, fall), &[]), "replace with the measured value", "{written} {rise} {fall}");
            }
        }
    }

    #[test]
    fn a_difference_of_definition_needs_both_edges_of_the_whole_ramp_and_one_written_edge() {
        let base = PinValues { shipped: [3.0 * F, 3.0 * F], written: [3.0 * F, 3.0 * F], whole: [3.0 * F, 3.0 * F], ..plain() };
        // everything agrees: no difference to explain
        assert!(!definition(&base));
        assert_eq!(action(&base, &[]), "keep the shipped value");
        // the written value past the bound on one edge, either one, and just inside it
        for edge in [0, 1] {
            let mut past = base.clone();
            past.written[edge] = 2.85 * F; // 0.15 fF off, past its bound of 0.1425 fF
            assert!(definition(&past), "{edge}");
            let mut inside = base.clone();
            inside.written[edge] = 2.86 * F; // 0.14 fF off, inside its bound of 0.143 fF
            assert!(!definition(&inside), "{edge}");
            // the whole ramp past its bound on that edge: a difference the action names
            let mut both = past.clone();
            both.whole[edge] = 3.16 * F;
            assert!(!definition(&both), "{edge}");
            assert_eq!(action(&both, &[]), "prefer the measured value");
        }
    }

    fn output_row(edge: Edge, state: &str, ramp: f64, whole: f64) -> OutputRow {
        OutputRow { cell: "c".to_string(), pin: "Z".to_string(), edge, state: state.to_string(), ramp: ramp * F, whole: whole * F }
    }

    #[test]
    fn a_three_state_output_takes_the_mean_over_its_levels_and_no_rule_that_needs_a_settled_charge() {
        // the sg13g2_ebufn_2 Z values of the study decks, A=0 and A=1, and the shipped 4.50 and 7.40 fF
        let rows = vec![
            output_row(Edge::Rise, "A=0 TE_B=1", 5.03, 4.18),
            output_row(Edge::Rise, "A=1 TE_B=1", 2.41, 5.35),
            output_row(Edge::Fall, "A=0 TE_B=1", 2.29, 4.50),
            output_row(Edge::Fall, "A=1 TE_B=1", 5.91, 4.81),
        ];
        let values = output_values(&rows, "c", "Z", [4.50 * F, 7.40 * F]).unwrap();
        assert!((values.written[0] - 3.72 * F).abs() < 1e-20 && (values.written[1] - 4.10 * F).abs() < 1e-20, "{values:?}");
        assert!((values.whole[0] - 4.765 * F).abs() < 1e-20 && (values.whole[1] - 4.655 * F).abs() < 1e-20, "{values:?}");
        assert!(!miller(&values) && !bias(&values) && !history(&values));
        // the shipped fall is 59 percent above the whole ramp, the rise 6 percent under it
        assert_eq!(action(&values, &causes(&values)), "replace with the measured value");
        // the levels in the other order give the same means, and an edge without rows fails
        let reversed: Vec<OutputRow> = rows.iter().rev().cloned().collect();
        let again = output_values(&reversed, "c", "Z", [4.50 * F, 7.40 * F]).unwrap();
        assert_eq!((again.written, again.whole, again.ramp_range), (values.written, values.whole, values.ramp_range));
        assert!(output_values(&rows[..2], "c", "Z", [4.50 * F, 7.40 * F]).unwrap_err().to_string().contains("no fall row"));
    }

    #[test]
    fn histogram_counts_with_a_value_on_an_edge_and_one_past_the_last() {
        let edges = [-5.0, 0.0, 5.0];
        let counts = histogram(&edges, &[-7.0, -5.0, -0.1, 0.0, 4.9, 5.0, 12.0]);
        assert_eq!(counts, vec![1, 2, 2, 2]);
        assert_eq!(bin_labels(&edges), vec!["< -5", "[-5, 0)", "[0, 5)", ">= 5"]);
        assert_eq!(histogram(&SHIPPED_EDGES, &[100.0, -100.0, 25.0]).iter().sum::<usize>(), 3);
    }

    #[test]
    fn sta_lines_parse_and_a_missing_or_garbled_one_fails() {
        let text = "load rise min = 0.003119\nload rise max = 0.003119\nload fall min = 0.002943\nload fall max = 0.002943\n";
        assert_eq!(parse_loads(text).unwrap(), StaLoads([0.003119, 0.003119, 0.002943, 0.002943]));
        assert!(parse_loads(&text.replace("load fall max = 0.002943\n", "")).is_err());
        assert!(parse_loads(&text.replace("0.002943\n", "x\n")).is_err());
    }
}
