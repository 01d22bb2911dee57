use anyhow::{anyhow, bail, Context, Result};

use super::ramp_capacitance_of;
use super::ramp::RampPoint;
use crate::deck::{spice, vars, C_AFTER};
use crate::logic::State;
use crate::measure::timing::reference::ReferencePoint;
use crate::measure::{check_steps, first_point, transient, Bench, CellSpec, Edge, T_START};
use crate::pool::{Job, Pool, Records};

/// Time the input holds its level between the opposite edge and the measured one. The output
/// and every net that the pin reaches through an on transistor settle within it, and a net
/// behind off transistors keeps what the opposite edge left, because leakage takes microseconds
/// to move it (the manual, section Capacitance after the opposite edge, gives the measurements).
pub const HOLD: f64 = 2e-9;

/// Just before the measured edge the output must lie within this share of the supply of the
/// level that the function gives, or the hold has not settled it.
pub const SETTLE_LIMIT: f64 = 0.01;

/// The input's points before the measured edge in the two-edge form: the level at which the
/// measured edge ends from time 0, the opposite edge at the reference slew from T_START, then
/// the measured edge's starting level for `hold`.
#[derive(Debug, Clone, PartialEq)]
pub struct History {
    /// PWL time and level pairs up to the end of the opposite edge.
    pub points: String,
    /// Full time of the opposite edge's ramp.
    pub ramp: f64,
    /// Start of the measured edge.
    pub t_edge: f64,
}

pub fn history(bench: &Bench, reference: &ReferencePoint, hold: f64) -> Result<History> {
    if !(hold > 0.0) {
        bail!("the hold after the opposite edge must be positive, not {hold:e} s");
    }
    let globals = bench.globals()?;
    let level = |name: &str| globals.get(name).cloned().ok_or_else(|| anyhow!("the bench has no {name}"));
    let (v_start, v_end) = (level("v_start")?, level("v_end")?);
    let opposite = bench.input_edge.opposite();
    let ramp = bench.thresholds.ramp(reference.slew(opposite), opposite);
    let points = format!("0 {v_end} {} {v_end} {} {v_start}", spice(T_START), spice(T_START + ramp));
    Ok(History { points, ramp, t_edge: T_START + ramp + hold })
}

/// Whether the output is high before the input makes `edge`, in a side state; None where a
/// three-state driver is off then, so that no level holds the output.
pub fn level_before(cell: &CellSpec, pin: &str, edge: Edge, state: &State) -> Result<Option<bool>> {
    let mut levels = state.clone();
    levels.insert(pin.to_string(), edge == Edge::Fall);
    if !cell.drives(&levels)? {
        return Ok(None);
    }
    Ok(Some(cell.function.eval(&levels)?))
}

/// Fails unless the output lies within SETTLE_LIMIT of the supply of its expected level.
pub fn settled(level: f64, high: bool, vdd: f64) -> Result<()> {
    let target = if high { vdd } else { 0.0 };
    if !((level - target).abs() <= SETTLE_LIMIT * vdd) {
        bail!(
            "the output is at {level:.4} V just before the measured edge, more than {:.0} percent of the supply from {target} V, so the hold after the opposite edge has not settled it",
            SETTLE_LIMIT * 100.0
        );
    }
    Ok(())
}

/// One c_after deck: every point makes the opposite edge at the reference slew, holds for
/// `hold`, then makes the measured edge at its own slew into its own load, with the charge to
/// the delay threshold.
pub fn job(name: &str, bench: &Bench, reference: &ReferencePoint, points: &[RampPoint], hold: f64) -> Result<Job> {
    window_job(name, bench, reference, points, hold, bench.thresholds.threshold_share(bench.input_edge))
}

/// A c_after deck whose charge runs while the measured edge covers `share` of its swing.
pub fn window_job(name: &str, bench: &Bench, reference: &ReferencePoint, points: &[RampPoint], hold: f64, share: f64) -> Result<Job> {
    let history = history(bench, reference, hold)?;
    let mut globals = bench.stepping_globals(points.iter().map(|point| &point.state))?;
    globals.insert("history".to_string(), history.points.clone());
    globals.insert("t_start".to_string(), spice(history.t_edge));
    let mut point_fields = Vec::new();
    let mut records = Vec::new();
    for (index, point) in points.iter().enumerate() {
        let ramp = bench.thresholds.ramp(point.slew, bench.input_edge);
        // the step resolves both edges, the window and the output transition
        let (step, _) = transient((share * ramp).min(history.ramp), point.output_transition.unwrap_or(ramp));
        let t_end = history.t_edge + share * ramp;
        let stop = t_end + 0.05 * ramp;
        check_steps(name, step, stop)?;
        point_fields.push(vars([
            ("index", index.to_string()),
            ("ramp_end", spice(history.t_edge + ramp)),
            ("load", spice(point.load)),
            ("step", spice(step)),
            ("stop", spice(stop)),
            ("t_base", spice(history.t_edge - 0.5 * T_START)),
            ("t_end", spice(t_end)),
            ("side_levels", bench.side_levels(&point.state)?),
        ]));
        for record in ["base", "charge", "settled"] {
            records.push(format!("{record}_{index}"));
        }
    }
    first_point(&mut globals, &point_fields);
    let deck = C_AFTER.render(&globals, &point_fields).with_context(|| name.to_string())?;
    Ok(Job { name: name.to_string(), deck, records, points: points.len(), may_fail: Vec::new() })
}

/// C_ramp after the opposite edge of each point of a c_after deck, each point's output checked
/// against its level before the measured edge (`highs`, one a point).
/// C_ramp of each point after the opposite edge, each point's output first checked against its
/// level (`highs`); a point whose output no driver holds (None) is not checked.
pub fn values_from(records: &Records, ramps: &[f64], share: f64, highs: &[Option<bool>], edge: Edge, vdd: f64) -> Result<Vec<f64>> {
    if ramps.len() != highs.len() {
        bail!("{} ramps against {} output levels", ramps.len(), highs.len());
    }
    ramps
        .iter()
        .zip(highs)
        .enumerate()
        .map(|(index, (ramp, high))| {
            let name = format!("settled_{index}");
            let level = records.get(&name).copied().ok_or_else(|| anyhow!("record {name} is missing"))?;
            if let Some(high) = high {
                settled(level, *high, vdd).with_context(|| format!("point {index}"))?;
            }
            ramp_capacitance_of(records, &format!("charge_{index}"), &format!("base_{index}"), *ramp, share, edge, vdd)
        })
        .collect()
}

/// Runs one c_after deck for the points of one pin and edge and returns C_ramp after the
/// opposite edge at each.
pub fn run(pool: &Pool, name: &str, bench: &Bench, reference: &ReferencePoint, points: &[RampPoint], hold: f64) -> Result<Vec<f64>> {
    window_run(pool, name, bench, reference, points, hold, bench.thresholds.threshold_share(bench.input_edge))
}

/// As `run`, with the charge taken while the measured edge covers `share` of its swing.
pub fn window_run(pool: &Pool, name: &str, bench: &Bench, reference: &ReferencePoint, points: &[RampPoint], hold: f64, share: f64) -> Result<Vec<f64>> {
    let job = window_job(name, bench, reference, points, hold, share)?;
    let records = pool.run(&[job])?.into_iter().next().ok_or_else(|| anyhow!("{name}: no records"))?;
    let ramps: Vec<f64> = points.iter().map(|point| bench.thresholds.ramp(point.slew, bench.input_edge)).collect();
    let highs = points.iter().map(|point| level_before(bench.cell, &bench.pin, bench.input_edge, &point.state)).collect::<Result<Vec<Option<bool>>>>()?;
    values_from(&records, &ramps, share, &highs, bench.input_edge, bench.corner.vdd).with_context(|| name.to_string())
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn the_output_must_settle_within_the_limit_at_either_level() {
        // 1 percent of 1.2 V is 12 mV
        assert!(settled(0.0119, false, 1.2).is_ok());
        assert!(settled(0.0121, false, 1.2).is_err());
        assert!(settled(1.1881, true, 1.2).is_ok());
        assert!(settled(1.1879, true, 1.2).is_err());
        // the wrong rail, and a level that is not a number
        assert!(settled(1.2, false, 1.2).is_err());
        assert!(settled(0.0, true, 1.2).is_err());
        assert!(settled(f64::NAN, true, 1.2).unwrap_err().to_string().contains("has not settled"));
    }

    #[test]
    fn each_point_is_read_with_its_own_level_and_a_missing_record_fails() {
        // a falling input: the charge flows into the source, 2 fF over a 100 ps ramp at 1.2 V
        let mut records = Records::new();
        for (index, level) in [(0, 1.2), (1, 0.0)] {
            records.insert(format!("base_{index}"), 0.0);
            records.insert(format!("charge_{index}"), 2.4e-15);
            records.insert(format!("settled_{index}"), level);
        }
        let values = values_from(&records, &[100e-12, 100e-12], 1.0, &[Some(true), Some(false)], Edge::Fall, 1.2).unwrap();
        assert!(values.iter().all(|value| (value - 2e-15).abs() < 1e-24), "{values:?}");
        // the levels the other way round
        let message = format!("{:#}", values_from(&records, &[100e-12, 100e-12], 1.0, &[Some(false), Some(true)], Edge::Fall, 1.2).unwrap_err());
        assert!(message.contains("point 0") && message.contains("has not settled"), "{message}");
        // an output that no driver holds is read at any level, but its record must still be there
        assert!(values_from(&records, &[100e-12, 100e-12], 1.0, &[None, None], Edge::Fall, 1.2).is_ok());
        let mut missing = records.clone();
        missing.remove("settled_1");
        assert!(values_from(&missing, &[100e-12, 100e-12], 1.0, &[Some(true), Some(false)], Edge::Fall, 1.2).unwrap_err().to_string().contains("settled_1"));
        assert!(values_from(&missing, &[100e-12, 100e-12], 1.0, &[None, None], Edge::Fall, 1.2).unwrap_err().to_string().contains("settled_1"));
        assert!(values_from(&records, &[100e-12], 1.0, &[Some(true), Some(false)], Edge::Fall, 1.2).is_err());
    }
}
