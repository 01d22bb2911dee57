use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::fs;
use std::path::Path;

use anyhow::{anyhow, bail, Context, Result};
use serde::Deserialize;

use super::charge::{capacitance, table_from_csv};
use super::reference::ReferencePoint;
use super::{state_label, Bench, CellSpec, Edge, Thresholds, T_START};
use crate::deck::{spice, vars, DIRECT_CAP};
use crate::kit::Corner;
use crate::liberty::writer::Units;
use crate::liberty::Group;
use crate::logic::{states, State};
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
}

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

impl UnseenPoints {
    pub fn read(path: &Path) -> Result<UnseenPoints> {
        let text = fs::read_to_string(path).with_context(|| format!("cannot read the unseen points {}", path.display()))?;
        let points: UnseenPoints = toml::from_str(&text).with_context(|| format!("{} is garbled", path.display()))?;
        if points.c_ramp.is_empty() {
            bail!("{} lists no C_ramp points", path.display());
        }
        for point in &points.c_ramp {
            Edge::parse(&point.edge)?;
            if !(point.slew_ns > 0.0 && point.load_pf > 0.0) {
                bail!("unseen point {point:?} needs a positive slew and load");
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

struct DirectPoint {
    bench_cell: usize,
    pin: String,
    edge: Edge,
    state: State,
    slew: f64,
    load: f64,
}

fn job(name: &str, bench: &Bench, slew: f64, load: f64) -> Result<(Job, f64)> {
    let ramp = bench.thresholds.ramp(slew, bench.input_edge);
    let step = direct_step(ramp);
    let t_end = T_START + ramp;
    let mut fields = bench.globals()?;
    fields.extend(vars([
        ("load", spice(load)),
        ("step", spice(step)),
        ("stop", spice(t_end + 0.05 * ramp)),
        ("t_base", spice(0.5 * T_START)),
        ("t_end", spice(t_end)),
    ]));
    let deck = DIRECT_CAP.render(&fields, &[])?;
    Ok((Job { name: name.to_string(), deck, records: vec!["base".to_string(), "charge".to_string()] }, ramp))
}

fn run_direct(pool: &Pool, corner: &Corner, thresholds: &Thresholds, cells: &[CellSpec], points: &[DirectPoint]) -> Result<Vec<f64>> {
    let mut jobs = Vec::new();
    let mut ramps = Vec::new();
    for (index, point) in points.iter().enumerate() {
        let cell = &cells[point.bench_cell];
        let bench = Bench { corner, thresholds, cell, pin: point.pin.clone(), input_edge: point.edge, state: point.state.clone() };
        let (job, ramp) = job(&format!("direct_cap_{}_{}_{}_{index}", cell.name(), point.pin, point.edge.name()), &bench, point.slew, point.load)?;
        jobs.push(job);
        ramps.push(ramp);
    }
    let results = pool.run(&jobs)?;
    results
        .iter()
        .zip(points.iter().zip(&ramps))
        .map(|(records, (point, ramp))| {
            let charge = records.get("charge").copied().ok_or_else(|| anyhow!("record charge is missing"))?;
            let base = records.get("base").copied().ok_or_else(|| anyhow!("record base is missing"))?;
            capacitance(point.edge, charge, base, *ramp, corner.vdd)
        })
        .collect()
}

pub struct Verdict {
    pub comparisons: Vec<Comparison>,
    pub shipped_median: f64,
    pub report: String,
    pub passed: bool,
}

/// Compares the written library and the C_ramp tables with direct runs, and the written
/// capacitances with the shipped ones.
#[allow(clippy::too_many_arguments)]
pub fn verify(
    pool: &Pool,
    corner: &Corner,
    thresholds: &Thresholds,
    cells: &[CellSpec],
    written: &Group,
    shipped: &Group,
    reference: &ReferencePoint,
    capacitance_csv: &str,
    unseen: &UnseenPoints,
) -> Result<Verdict> {
    let units = Units::from_header(written)?;
    let cell_index = |name: &str| cells.iter().position(|cell| cell.name() == name).ok_or_else(|| anyhow!("cell {name} is not characterised"));

    // Liberty rise and fall capacitance at the reference point
    let mut points = Vec::new();
    let mut owners = Vec::new();
    let mut written_values = Vec::new();
    let mut written_cells = 0;
    for cell in written.groups_of("cell") {
        written_cells += 1;
        let name = cell.name().ok_or_else(|| anyhow!("a written cell has no name"))?;
        let index = cell_index(name)?;
        for pin in cell.groups_of("pin") {
            if pin.simple("direction").map(|value| value.as_str()) != Some("input") {
                continue;
            }
            let pin_name = pin.name().ok_or_else(|| anyhow!("{name}: a pin has no name"))?.to_string();
            for (attribute, edge) in [("rise_capacitance", Edge::Rise), ("fall_capacitance", Edge::Fall)] {
                let value = pin
                    .simple(attribute)
                    .and_then(|value| value.as_f64())
                    .ok_or_else(|| anyhow!("{name} {pin_name} has no {attribute}"))?;
                written_values.push((name.to_string(), pin_name.clone(), attribute, value * units.capacitance));
                let sides: Vec<String> = cells[index].inputs.iter().filter(|input| **input != pin_name).cloned().collect();
                let first = points.len();
                for state in states(&sides) {
                    points.push(DirectPoint {
                        bench_cell: index,
                        pin: pin_name.clone(),
                        edge,
                        state,
                        slew: reference.slew(edge),
                        load: reference.load(),
                    });
                }
                owners.push((written_values.len() - 1, first..points.len()));
            }
        }
    }
    if written_cells == 0 {
        bail!("the written library holds no cells");
    }

    // C_ramp tables at unseen points
    let table_start = points.len();
    let mut table_values = Vec::new();
    for point in &unseen.c_ramp {
        let index = cell_index(&point.cell)?;
        let edge = Edge::parse(&point.edge)?;
        let state = parse_state(&point.state)?;
        let table = table_from_csv(capacitance_csv, &point.cell, &point.pin, edge, &state_label(&state))?;
        let (slew, load) = (point.slew_ns * 1e-9, point.load_pf * 1e-12);
        for (axis, value, what) in [(&table.index_1, slew, "slew"), (&table.index_2, load, "load")] {
            if axis.iter().any(|grid| (grid - value).abs() <= 1e-6 * grid.abs()) {
                bail!("unseen point {point:?}: the {what} lies on the table's axis");
            }
            if value > *axis.last().unwrap_or(&0.0) || value < axis[0] {
                bail!("unseen point {point:?}: the {what} lies outside the table");
            }
        }
        table_values.push(table.lookup(slew, load));
        points.push(DirectPoint { bench_cell: index, pin: point.pin.clone(), edge, state, slew, load });
    }

    let direct = run_direct(pool, corner, thresholds, cells, &points)?;

    let mut comparisons = Vec::new();
    for (value_index, range) in owners {
        let (cell, pin, attribute, value) = &written_values[value_index];
        let runs = &direct[range];
        let mean = runs.iter().sum::<f64>() / runs.len() as f64;
        comparisons.push(Comparison { quantity: attribute.to_string(), item: format!("{cell}/{pin}"), model: *value, direct: mean });
    }
    for ((point, value), measured) in unseen.c_ramp.iter().zip(&table_values).zip(&direct[table_start..]) {
        comparisons.push(Comparison {
            quantity: "c_ramp".to_string(),
            item: format!("{}/{}/{}/{} at {} ns, {} pF", point.cell, point.pin, point.edge, point.state, point.slew_ns, point.load_pf),
            model: *value,
            direct: *measured,
        });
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
    writeln!(report)?;
    writeln!(report, "{:<18} {:<56} {:>10} {:>10} {:>8} {:>6}", "quantity", "item", "model fF", "direct fF", "error %", "bound")?;
    for comparison in &comparisons {
        writeln!(
            report,
            "{:<18} {:<56} {:>10.4} {:>10.4} {:>8.2} {:>5.2}x{}",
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
            writeln!(report, "worst {quantity}: {} at {:+.2} % ({:.2} of the bound)", worst.item, worst.error_percent(), worst.ratio())?;
        }
    }
    writeln!(report)?;
    for line in &shipped_lines {
        writeln!(report, "{line}")?;
    }
    writeln!(report, "median error against the shipped capacitances: {:.1} % over {} values", 100.0 * shipped_median, shipped_errors.len())?;

    let misses: Vec<&Comparison> = comparisons.iter().filter(|comparison| comparison.ratio() > 1.0).collect();
    let median_passes = shipped_median <= SHIPPED_MEDIAN;
    let passed = misses.is_empty() && median_passes;
    writeln!(report)?;
    for miss in &misses {
        writeln!(report, "MISS {} {}: model {:.4} fF, direct {:.4} fF ({:+.2} %)", miss.quantity, miss.item, miss.model * 1e15, miss.direct * 1e15, miss.error_percent())?;
    }
    if !median_passes {
        writeln!(report, "MISS shipped median {:.1} % exceeds {} %", 100.0 * shipped_median, SHIPPED_MEDIAN * 100.0)?;
    }
    writeln!(report, "{}", if passed { "verify PASS" } else { "verify FAIL" })?;
    Ok(Verdict { comparisons, shipped_median, report, passed })
}

#[cfg(test)]
mod tests {
    use super::*;

    fn comparison(item: &str, model: f64, direct: f64) -> Comparison {
        Comparison { quantity: "c_ramp".to_string(), item: item.to_string(), model, direct }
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
