pub mod runs;
pub mod unseen;

use std::collections::BTreeMap;
use std::fmt::Write as _;

use anyhow::{anyhow, bail, Context, Result};

use crate::bounds::{capacitance_bound, SHIPPED_MEDIAN, TIMING};
use crate::comparison::{median, worst, Comparison};
use crate::kit::Corner;
use crate::liberty::writer::Units;
use crate::liberty::Group;
use crate::measure::capacitance::after;
use crate::measure::capacitance::cv::{self, Curve};
use crate::measure::capacitance::held;
use crate::measure::capacitance::ramp::{states_in_csv, table_from_csv};
use crate::measure::capacitance::states;
use crate::measure::capacitance::three_state::{self, off_states};
use crate::measure::grid::StartAxes;
use crate::measure::timing::reference::ReferencePoint;
use crate::measure::{has_still_state, parse_state, side_states, state_label, CellSpec, Edge, Thresholds};
use crate::pool::Pool;
use unseen::{off_axis, unseen_bias};

pub use runs::{run_after, run_arcs, run_biases, run_outputs, run_points, run_states, ArcPoint, DirectPoint, DirectValues, OutputPoint};
pub use unseen::UnseenPoints;

pub struct Verdict {
    pub comparisons: Vec<Comparison>,
    pub shipped_median: f64,
    pub report: String,
    pub passed: bool,
    /// Cells whose model missed, when they are to be left out of the library.
    pub left_out: Vec<LeftOut>,
}

/// A cell left out of the written library because its model missed its direct runs.
#[derive(Debug, Clone, PartialEq)]
pub struct LeftOut {
    pub cell: String,
    /// Comparisons of the cell beyond the bound, and capacitance attributes that are not the
    /// mean of their edges.
    pub misses: usize,
    /// The comparison furthest past the bound, where one is.
    pub worst: Option<Comparison>,
    pub attribute: Option<String>,
}

impl LeftOut {
    /// The pending row that names the cell, with its measured error.
    pub fn row(&self, corner: &str) -> String {
        let why = match (&self.worst, &self.attribute) {
            (Some(worst), _) => format!(
                "the worst {} {}: model {:.4} fF, direct {:.4} fF ({:+.2} percent, {:.2} times the bound)",
                worst.quantity,
                worst.item,
                worst.model * 1e15,
                worst.direct * 1e15,
                worst.error_percent(),
                worst.ratio()
            ),
            (None, Some(attribute)) => attribute.clone(),
            (None, None) => "no miss recorded".to_string(),
        };
        format!("pincap:liberty:{}/{corner}/present  left out by pincap verify --leave-out: {} of its comparisons miss their direct runs, {why}", self.cell, self.misses)
    }
}

/// The cell an item names: the text before its first slash.
pub fn cell_of(item: &str) -> &str {
    item.split('/').next().unwrap_or(item)
}

/// The tables pincap characterise wrote for a corner, as text.
pub struct Models {
    pub reference: ReferencePoint,
    pub capacitance_csv: String,
    pub held_csv: String,
    pub cv_csv: String,
    pub states_csv: String,
    pub three_state_csv: String,
}

/// The side states an unseen point is checked on: its own, or each state that the models in
/// `file` hold for its pin, once each and in their order.
fn point_states(named: &Option<String>, found: impl IntoIterator<Item = String>, file: &str) -> Result<Vec<String>> {
    if let Some(state) = named {
        return Ok(vec![state_label(&parse_state(state)?)]);
    }
    let mut states: Vec<String> = Vec::new();
    for state in found {
        if !states.contains(&state) {
            states.push(state);
        }
    }
    if states.is_empty() {
        bail!("{file} has no table or curve for the point's pin");
    }
    Ok(states)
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
    leave_out: bool,
) -> Result<Verdict> {
    let names: Vec<&str> = cells.iter().map(CellSpec::name).collect();
    let (unseen, outside) = unseen.of_cells(&names)?;
    let unseen = &unseen;
    let reference = &models.reference;
    let units = Units::from_header(written)?;
    let held_rows = held::rows_from_csv(&models.held_csv)?;
    let cell_index = |name: &str| cells.iter().position(|cell| cell.name() == name).ok_or_else(|| anyhow!("cell {name} is not characterised"));

    // Liberty rise and fall capacitance against the mean over every side state
    let (written_values, mut attribute_misses) = written_capacitances(written, &units)?;
    let mut state_pins = Vec::new();
    for (cell, pin, attribute, _) in &written_values {
        let edge = if *attribute == "rise_capacitance" { Edge::Rise } else { Edge::Fall };
        state_pins.push((cell_index(cell)?, pin.clone(), edge));
    }
    let state_rows = states::rows_from_csv(&models.states_csv)?;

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
    let mut ramp_items = Vec::new();
    for point in &unseen.c_ramp {
        let index = cell_index(&point.cell)?;
        let edge = Edge::parse(&point.edge)?;
        let (slew, load) = (point.slew_ns * 1e-9, point.load_pf * 1e-12);
        start.check_unseen(&point.cell, slew, load, has_still_state(&cells[index], &point.pin)?).with_context(|| format!("unseen point {point:?}"))?;
        let found = states_in_csv(&models.capacitance_csv, &point.cell, &point.pin, edge).with_context(|| format!("unseen point {point:?}"))?;
        let labels = point_states(&point.state, found, "capacitance.csv").with_context(|| format!("unseen point {point:?}"))?;
        for label in labels {
            let table = table_from_csv(&models.capacitance_csv, &point.cell, &point.pin, edge, &label)?;
            for (axis, value, what) in [(&table.index_1, slew, "slew"), (&table.index_2, load, "load")] {
                off_axis(axis, value).map_err(|why| anyhow!("unseen point {point:?} on {label}: the {what} {why}"))?;
            }
            table_values.push(table.lookup(slew, load));
            points.push(DirectPoint { cell: index, pin: point.pin.clone(), edge, state: parse_state(&label)?, slew, load });
            ramp_items.push((point, label));
        }
    }

    // C_total and C_held tables at unseen points
    let held_start = points.len();
    let mut held_values = Vec::new();
    let mut held_point_items = Vec::new();
    for point in &unseen.held {
        let index = cell_index(&point.cell)?;
        let edge = Edge::parse(&point.edge)?;
        let (slew, load) = (point.slew_ns * 1e-9, point.load_pf * 1e-12);
        start.check_unseen(&point.cell, slew, load, has_still_state(&cells[index], &point.pin)?).with_context(|| format!("unseen point {point:?}"))?;
        let found = held_rows.iter().filter(|row| row.cell == point.cell && row.pin == point.pin && row.edge == edge).map(|row| row.state.clone());
        let labels = point_states(&point.state, found, "held.csv").with_context(|| format!("unseen point {point:?}"))?;
        for label in labels {
            let (totals, helds) = held::tables_of(&held_rows, &point.cell, &point.pin, edge, &label)?;
            for (axis, value, what) in [(&totals.index_1, slew, "slew"), (&totals.index_2, load, "load")] {
                off_axis(axis, value).map_err(|why| anyhow!("unseen point {point:?} on {label}: the {what} {why}"))?;
            }
            held_values.push((totals.lookup(slew, load), helds.lookup(slew, load)));
            points.push(DirectPoint { cell: index, pin: point.pin.clone(), edge, state: parse_state(&label)?, slew, load });
            held_point_items.push((point, label));
        }
    }

    // C-V curves at unseen biases
    let mut bias_points = Vec::new();
    let mut bias_values = Vec::new();
    let mut bias_items = Vec::new();
    let curves = cv::curves_in_csv(&models.cv_csv)?;
    for point in &unseen.cv {
        let index = cell_index(&point.cell)?;
        let curve = Curve::parse(&point.curve)?;
        let found = curves.iter().filter(|(cell, pin, _)| *cell == point.cell && *pin == point.pin).map(|(_, _, label)| label.clone());
        let labels = point_states(&point.state, found, "cv.csv").with_context(|| format!("unseen point {point:?}"))?;
        let bias = point.bias_share * corner.vdd;
        for label in labels {
            let (biases, values) = cv::curve_from_csv(&models.cv_csv, &point.cell, &point.pin, &label, curve)?;
            unseen_bias(bias, corner.vdd, &biases).map_err(|why| anyhow!("unseen point {point:?} on {label}: the bias {why}"))?;
            bias_values.push(cv::value_at(&biases, &values, bias));
            bias_points.push((index, point.pin.clone(), parse_state(&label)?, bias));
            bias_items.push((point, label));
        }
    }

    // three-state outputs with the driver off: every state at the reference slew, and the
    // tables over slew at unseen slews
    let output_rows = three_state::rows_from_csv(&models.three_state_csv)?;
    let (output_values, output_points, output_items) = three_state_points(cells, written, &units, &models.capacitance_csv, &output_rows, unseen, start, reference)?;

    pool.stage("direct runs at unseen points");
    let direct = run_points(pool, corner, thresholds, cells, reference, &points)?;
    pool.stage("direct runs of three-state outputs");
    let direct_outputs = run_outputs(pool, corner, thresholds, cells, &output_points)?;
    let (arc_points, arc_values, mut arc_lines) = three_state_arc_points(cells, written, &units)?;
    pool.stage("direct runs of enable and disable arcs");
    let direct_arcs = run_arcs(pool, corner, thresholds, cells, &arc_points)?;
    for ((point, value), measured) in arc_points.iter().zip(&arc_values).zip(&direct_arcs) {
        let ratio = TIMING.ratio(*value, *measured);
        let line = format!(
            "{}/{} {} {} at {:.5} ns, {:.5} pF: table {:.2} ps, direct {:.2} ps ({:+.2} %, {:.2} of the bound)",
            cells[point.arc.cell].name(),
            point.arc.pin,
            point.arc.kind.timing_type(),
            if point.arc.output_edge == Edge::Rise { "cell_rise" } else { "cell_fall" },
            point.slew * 1e9,
            point.load * 1e12,
            value * 1e12,
            measured * 1e12,
            100.0 * (value - measured) / measured,
            ratio
        );
        if ratio > 1.0 {
            attribute_misses.push(line.clone());
        }
        arc_lines.push(line);
    }
    pool.stage("direct runs at unseen biases");
    let direct_biases = run_biases(pool, corner, thresholds, cells, reference.load(), &bias_points)?;
    pool.stage("direct runs of every side state");
    let direct_states = run_states(pool, corner, thresholds, cells, reference, &state_pins)?;
    // every side state of every written pin and edge again, after the opposite edge
    let mut after_points = Vec::new();
    for (cell, pin, edge) in &state_pins {
        for state in side_states(&cells[*cell], pin) {
            after_points.push(DirectPoint { cell: *cell, pin: pin.clone(), edge: *edge, state, slew: reference.slew(*edge), load: reference.load() });
        }
    }
    pool.stage("direct runs after the opposite edge");
    let direct_after = run_after(pool, corner, thresholds, cells, reference, &after_points)?;
    pool.end_stage();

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
    for (point, measured) in after_points.iter().zip(&direct_after) {
        let (cell, label) = (cells[point.cell].name(), state_label(&point.state));
        let row = state_rows
            .iter()
            .find(|row| row.cell == cell && row.pin == point.pin && row.edge == point.edge && row.state == label)
            .ok_or_else(|| anyhow!("states.csv has no row for {cell} {} {} {label}", point.pin, point.edge.name()))?;
        comparisons.push(Comparison { quantity: "c_ramp_after_state".to_string(), item: format!("{cell}/{}/{}/{label}", point.pin, point.edge.name()), model: row.after, direct: *measured });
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
    for (((point, label), value), measured) in ramp_items.iter().zip(&table_values).zip(&direct[table_start..held_start]) {
        comparisons.push(Comparison {
            quantity: "c_ramp".to_string(),
            item: format!("{}/{}/{}/{label} at {} ns, {} pF", point.cell, point.pin, point.edge, point.slew_ns, point.load_pf),
            model: *value,
            direct: measured.ramp,
        });
    }
    for (((point, label), (total, held)), measured) in held_point_items.iter().zip(&held_values).zip(&direct[held_start..]) {
        let item = format!("{}/{}/{}/{label} at {} ns, {} pF", point.cell, point.pin, point.edge, point.slew_ns, point.load_pf);
        comparisons.push(Comparison { quantity: "c_total".to_string(), item: item.clone(), model: *total, direct: measured.total });
        comparisons.push(Comparison { quantity: "c_held".to_string(), item: item.clone(), model: *held, direct: measured.held });
        comparisons.push(Comparison { quantity: "miller".to_string(), item, model: total - held, direct: measured.miller() });
    }
    for (((point, label), value), measured) in bias_items.iter().zip(&bias_values).zip(&direct_biases) {
        comparisons.push(Comparison {
            quantity: format!("cv_{}", point.curve),
            item: format!("{}/{}/{label} at {:.4} V", point.cell, point.pin, point.bias_share * corner.vdd),
            model: *value,
            direct: measured.get(Curve::parse(&point.curve)?),
        });
    }

    comparisons.extend(three_state_comparisons(cells, &output_values, &output_points, &output_items, &output_rows, &direct_outputs)?);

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
    let mut shipped_errors: Vec<(&str, f64)> = Vec::new();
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
        shipped_errors.push((cell.as_str(), error.abs()));
        shipped_lines.push(format!("{cell}/{pin} {attribute}: shipped {:.4} fF, written {:.4} fF, {:+.1} %", shipped_value * 1e15, value * 1e15, 100.0 * error));
    }

    // cells whose model misses, left out where asked
    let mut left_out: Vec<LeftOut> = Vec::new();
    if leave_out {
        for name in &names {
            let missed: Vec<Comparison> = comparisons.iter().filter(|comparison| cell_of(&comparison.item) == *name && comparison.ratio() > 1.0).cloned().collect();
            let attributes: Vec<&String> = attribute_misses.iter().filter(|line| cell_of(line) == *name).collect();
            if !missed.is_empty() || !attributes.is_empty() {
                left_out.push(LeftOut { cell: name.to_string(), misses: missed.len() + attributes.len(), worst: worst(&missed).cloned(), attribute: attributes.first().map(|line| line.to_string()) });
            }
        }
    }
    let kept = |cell: &str| !left_out.iter().any(|gone| gone.cell == cell);
    let kept_errors: Vec<f64> = shipped_errors.iter().filter(|(cell, _)| kept(cell)).map(|(_, error)| *error).collect();
    let shipped_median = if kept_errors.is_empty() { f64::NAN } else { median(&kept_errors).ok_or_else(|| anyhow!("no capacitance to compare with the shipped library"))? };

    let mut report = String::new();
    writeln!(report, "pincap verify at {}", corner.name)?;
    writeln!(report, "cells: {}", names.join(", "))?;
    writeln!(report, "unseen points: {} of these cells; {outside} points of the points files name other cells and were not run", unseen.len())?;
    writeln!(report, "checked on {} tables and curves: a point without a side state is checked on every table state of its pin", ramp_items.len() + held_point_items.len() + bias_items.len())?;
    writeln!(report, "bound: {}, the larger; shipped median at most {:.0} percent", capacitance_bound(), SHIPPED_MEDIAN * 100.0)?;
    writeln!(report, "cv_integral is the clamped C-V curve's mean over 0 to VDD against C_held at the reference point, both from the models")?;
    writeln!(report, "c_ramp_after_state is C_ramp after the opposite edge and a hold of {:.1} ns, against direct_cap.sp in its two-edge form", after::HOLD * 1e9)?;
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
    if !arc_lines.is_empty() {
        writeln!(report, "enable and disable delays at one table point against direct_three_state_arc.sp, bound {}", crate::bounds::timing_bound())?;
        for line in &arc_lines {
            writeln!(report, "  {line}")?;
        }
        writeln!(report)?;
    }
    for line in &shipped_lines {
        writeln!(report, "{line}")?;
    }
    writeln!(report, "median error against the shipped capacitances: {:.1} % over {} values{}", 100.0 * shipped_median, kept_errors.len(), if left_out.is_empty() { "" } else { " of the cells kept" })?;

    let misses: Vec<&Comparison> = comparisons.iter().filter(|comparison| comparison.ratio() > 1.0).collect();
    let median_passes = shipped_median <= SHIPPED_MEDIAN;
    let kept_misses = misses.iter().filter(|miss| kept(cell_of(&miss.item))).count() + attribute_misses.iter().filter(|line| kept(cell_of(line))).count();
    let passed = kept_misses == 0 && median_passes && left_out.len() < names.len();
    writeln!(report)?;
    writeln!(report, "capacitance against the mean of rise_capacitance and fall_capacitance, and enable and disable delays: {} pins, {} arcs, {} off", written_values.len() / 2, arc_values.len(), attribute_misses.len())?;
    for miss in &attribute_misses {
        writeln!(report, "MISS {miss}")?;
    }
    for miss in &misses {
        writeln!(report, "MISS {} {}: model {:.4} fF, direct {:.4} fF ({:+.2} %)", miss.quantity, miss.item, miss.model * 1e15, miss.direct * 1e15, miss.error_percent())?;
    }
    if !median_passes && !kept_errors.is_empty() {
        writeln!(report, "MISS shipped median {:.1} % exceeds {} %", 100.0 * shipped_median, SHIPPED_MEDIAN * 100.0)?;
    }
    for gone in &left_out {
        writeln!(report, "LEFT OUT {}", gone.row(&corner.name))?;
    }
    if left_out.len() == names.len() {
        writeln!(report, "every cell missed, so no library is left to write")?;
    }
    let verdict = match (passed, left_out.is_empty()) {
        (true, true) => "verify PASS".to_string(),
        (true, false) => format!("verify PASS for the cells kept, with {} left out of the library", left_out.iter().map(|gone| gone.cell.as_str()).collect::<Vec<_>>().join(", ")),
        (false, _) => "verify FAIL".to_string(),
    };
    writeln!(report, "{verdict}")?;
    Ok(Verdict { comparisons, shipped_median, report, passed, left_out })
}

/// The written rise and fall capacitance of every input pin (cell, pin, attribute, farads), and
/// the pins whose `capacitance` is not the mean of the two.
/// What a three-state output is checked on: its written rise and fall capacitance (cell, edge,
/// value), the direct points (every state at the reference slew, then each unseen slew on each
/// table state) and, for each unseen one, its item name and table value.
type OutputPlan = (Vec<(usize, Edge, f64)>, Vec<OutputPoint>, Vec<(String, f64)>);

#[allow(clippy::too_many_arguments)]
fn three_state_points(
    cells: &[CellSpec],
    written: &Group,
    units: &Units,
    capacitance_csv: &str,
    rows: &[three_state::OutputRow],
    unseen: &UnseenPoints,
    start: &StartAxes,
    reference: &ReferencePoint,
) -> Result<OutputPlan> {
    let mut values = Vec::new();
    let mut points = Vec::new();
    for (index, pin) in written_three_state_outputs(cells, written) {
        let cell = &cells[index];
        if pin.simple("three_state").is_none() {
            bail!("{} {} is written without its three_state expression", cell.name(), cell.output);
        }
        for (edge, attribute) in [(Edge::Rise, "rise_capacitance"), (Edge::Fall, "fall_capacitance")] {
            let value = pin.simple(attribute).and_then(|value| value.as_f64()).ok_or_else(|| anyhow!("{} {} has no {attribute}", cell.name(), cell.output))?;
            values.push((index, edge, value * units.capacitance));
            for state in off_states(cell)? {
                points.push(OutputPoint { cell: index, edge, state, slew: reference.slew(edge) });
            }
        }
        if !unseen.output_ramp.iter().any(|point| point.cell == cell.name()) {
            bail!("{} has no [[output_ramp]] point in the points files, so its output's C_ramp table would go unchecked between its slews", cell.name());
        }
    }
    let mut items = Vec::new();
    for point in &unseen.output_ramp {
        let index = cells.iter().position(|cell| cell.name() == point.cell).ok_or_else(|| anyhow!("cell {} is not characterised", point.cell))?;
        let edge = Edge::parse(&point.edge)?;
        let slew = point.slew_ns * 1e-9;
        start.check_unseen_slew(slew).with_context(|| format!("unseen point {point:?}"))?;
        let found = rows.iter().filter(|row| row.cell == point.cell && row.pin == point.pin && row.edge == edge).map(|row| row.state.clone());
        let labels = point_states(&point.state, found, "three_state.csv").with_context(|| format!("unseen point {point:?}"))?;
        for label in labels {
            let table = three_state::table_from_csv(capacitance_csv, &point.cell, &point.pin, edge, &label)?;
            off_axis(&table.slews, slew).map_err(|why| anyhow!("unseen point {point:?} on {label}: the slew {why}"))?;
            points.push(OutputPoint { cell: index, edge, state: parse_state(&label)?, slew });
            items.push((format!("{}/{}/{}/{label} at {} ns", point.cell, point.pin, point.edge, point.slew_ns), table.lookup(slew)));
        }
    }
    Ok((values, points, items))
}

/// The written capacitance of each three-state output against the mean of its direct runs over
/// the states with the driver off, each state against three_state.csv, and the tables at
/// unseen slews.
fn three_state_comparisons(
    cells: &[CellSpec],
    values: &[(usize, Edge, f64)],
    points: &[OutputPoint],
    items: &[(String, f64)],
    rows: &[three_state::OutputRow],
    direct: &[f64],
) -> Result<Vec<Comparison>> {
    if points.len() != direct.len() {
        bail!("{} direct runs of three-state outputs for {} points", direct.len(), points.len());
    }
    let mut comparisons = Vec::new();
    let states = points.len() - items.len();
    for (cell, edge, value) in values {
        let name = cells[*cell].name();
        let pin = &cells[*cell].output;
        let mut runs = Vec::new();
        for (point, measured) in points[..states].iter().zip(direct).filter(|(point, _)| point.cell == *cell && point.edge == *edge) {
            let label = state_label(&point.state);
            let row = rows
                .iter()
                .find(|row| row.cell == name && row.pin == *pin && row.edge == *edge && row.state == label)
                .ok_or_else(|| anyhow!("three_state.csv has no row for {name} {pin} {} {label}", edge.name()))?;
            comparisons.push(Comparison { quantity: "c_ramp_output_state".to_string(), item: format!("{name}/{pin}/{}/{label}", edge.name()), model: row.ramp, direct: *measured });
            runs.push(*measured);
        }
        if runs.is_empty() {
            bail!("{name} {pin}: no direct run on the {} edge", edge.name());
        }
        let attribute = if *edge == Edge::Rise { "rise_capacitance" } else { "fall_capacitance" };
        comparisons.push(Comparison { quantity: attribute.to_string(), item: format!("{name}/{pin}"), model: *value, direct: runs.iter().sum::<f64>() / runs.len() as f64 });
    }
    for ((item, value), measured) in items.iter().zip(&direct[states..]) {
        comparisons.push(Comparison { quantity: "c_ramp".to_string(), item: item.clone(), model: *value, direct: *measured });
    }
    Ok(comparisons)
}

/// The output pin group of every cell with a `three_state` expression that the written
/// library holds, with the cell's index.
fn written_three_state_outputs<'a>(cells: &[CellSpec], written: &'a Group) -> Vec<(usize, &'a Group)> {
    cells
        .iter()
        .enumerate()
        .filter(|(_, cell)| cell.three_state.is_some())
        .filter_map(|(index, cell)| written.group("cell", cell.name()).and_then(|group| group.group("pin", &cell.output)).map(|pin| (index, pin)))
        .collect()
}

/// Every enable and disable arc of the written three-state outputs at one point of its table,
/// the second slew and the second load of its axes, with the table's value there; an arc left
/// out of the library is named in the lines and not run.
fn three_state_arc_points(cells: &[CellSpec], written: &Group, units: &Units) -> Result<(Vec<ArcPoint>, Vec<f64>, Vec<String>)> {
    use crate::measure::timing::nldm::three_state_arcs;

    let mut points = Vec::new();
    let mut values = Vec::new();
    let mut lines = Vec::new();
    for (index, output) in written_three_state_outputs(cells, written) {
        let cell = &cells[index];
        for arc in three_state_arcs(cell, index)? {
            let table_name = if arc.output_edge == Edge::Rise { "cell_rise" } else { "cell_fall" };
            let table = output
                .groups_of("timing")
                .filter(|timing| timing.simple("related_pin").map(|value| value.as_str()) == Some(arc.pin.as_str()))
                .filter(|timing| timing.simple("timing_type").map(|value| value.as_str()) == Some(arc.kind.timing_type()))
                .find_map(|timing| timing.groups_of(table_name).next());
            let Some(table) = table else {
                lines.push(format!("{}/{} {} {table_name}: not written (left out of the library), not run", cell.name(), arc.pin, arc.kind.timing_type()));
                continue;
            };
            let axis = |name: &str| -> Result<Vec<f64>> {
                let values = table.complex(name).and_then(|values| values.first()).map(|value| value.as_str().to_string()).ok_or_else(|| anyhow!("{} {table_name} of {} has no {name}", arc.kind.timing_type(), cell.name()))?;
                values.split(',').map(|item| item.trim().parse::<f64>().map_err(|_| anyhow!("{} {table_name} {name}: {item:?} is not a number", cell.name()))).collect()
            };
            let (slews, loads) = (axis("index_1")?, axis("index_2")?);
            let rows = table.complex("values").ok_or_else(|| anyhow!("{} {table_name} of {} has no values", arc.kind.timing_type(), cell.name()))?;
            if slews.len() < 2 || loads.len() < 2 || rows.len() != slews.len() {
                bail!("{} {} {table_name} is not a table of at least 2 by 2", cell.name(), arc.kind.timing_type());
            }
            let row: Vec<f64> = rows[1].as_str().split(',').map(|item| item.trim().parse::<f64>().map_err(|_| anyhow!("{} {table_name}: {item:?} is not a number", cell.name()))).collect::<Result<_>>()?;
            if row.len() != loads.len() {
                bail!("{} {} {table_name}: a row of {} values for {} loads", cell.name(), arc.kind.timing_type(), row.len(), loads.len());
            }
            values.push(row[1] * units.time);
            points.push(ArcPoint { arc, slew: slews[1] * units.time, load: loads[1] * units.capacitance });
        }
    }
    Ok((points, values, lines))
}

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

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn a_point_takes_its_own_state_or_every_table_state_once_in_order() {
        let found = || ["B=1", "B=0", "B=1"].map(String::from);
        assert_eq!(point_states(&None, found(), "t").unwrap(), vec!["B=1", "B=0"]);
        assert_eq!(point_states(&Some("B=0".to_string()), found(), "t").unwrap(), vec!["B=0"]);
        assert!(point_states(&Some("B=2".to_string()), found(), "t").is_err());
        assert!(point_states(&None, Vec::new(), "held.csv").unwrap_err().to_string().contains("held.csv"));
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
        let text = include_str!("../../../liberty/zante_pincap_typ_1p20V_25C.lib");
        let read = |text: &str| {
            let library = crate::liberty::parse_liberty(text).unwrap();
            let units = Units::from_header(&library).unwrap();
            written_capacitances(&library, &units)
        };
        let (values, misses) = read(text).unwrap();
        assert!(values.len() >= 2 && misses.is_empty(), "{misses:?}");

        // the first capacitance line of the library is that of sg13g2_inv_1 A
        let line = text.lines().find(|line| line.trim_start().starts_with("capacitance : ")).unwrap();
        let value: f64 = line.trim().trim_start_matches("capacitance : ").trim_end_matches(" ;").parse().unwrap();
        let tenfold = text.replacen(line, &format!("      capacitance : {} ;", value * 10.0), 1);
        assert_ne!(tenfold, text);
        let (_, misses) = read(&tenfold).unwrap();
        assert_eq!(misses.len(), 1);
        assert!(misses[0].starts_with("sg13g2_inv_1/A capacitance"), "{misses:?}");

        let missing = text.replacen(&format!("{line}\n"), "", 1);
        assert_ne!(missing, text);
        let message = read(&missing).unwrap_err().to_string();
        assert!(message.contains("\"sg13g2_inv_1\" pin A has no capacitance"), "{message}");
    }
}
