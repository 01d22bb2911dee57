pub mod after;
pub mod copies;
pub mod cv;
pub mod held;
pub mod ramp;
pub mod states;
pub mod three_state;

use anyhow::{anyhow, bail, Context, Result};

use super::Edge;
use crate::pool::Records;

/// The capacitance from the charge drawn over a window of `window` seconds, with the gate's
/// DC current before the edge taken out. A rising input draws current out of the source.
pub fn capacitance(edge: Edge, charge: f64, base: f64, window: f64, vdd: f64) -> Result<f64> {
    let sign = match edge {
        Edge::Rise => -1.0,
        Edge::Fall => 1.0,
    };
    let value = sign * (charge - base * window) / vdd;
    if !(value > 0.0) {
        bail!("the charge {charge:e} C with base {base:e} A gives {value:e} F, not a positive capacitance");
    }
    Ok(value)
}

/// The capacitance from a charge record and its base record over a window.
pub fn capacitance_of(records: &Records, charge: &str, base: &str, window: f64, edge: Edge, vdd: f64) -> Result<f64> {
    let get = |name: &str| records.get(name).copied().ok_or_else(|| anyhow!("record {name} is missing"));
    capacitance(edge, get(charge)?, get(base)?, window, vdd).with_context(|| format!("record {charge}"))
}

/// C_ramp from a charge record and its base record: the charge drawn while the input covers
/// `share` of its swing, from the start of its ramp of `ramp` seconds to its delay threshold,
/// over the voltage it moved (2 Q50 / VDD with the threshold at half the swing).
pub fn ramp_capacitance_of(records: &Records, charge: &str, base: &str, ramp: f64, share: f64, edge: Edge, vdd: f64) -> Result<f64> {
    if !(share > 0.0 && share <= 1.0) {
        bail!("the C_ramp window covers {share} of the swing, not a share between 0 and 1");
    }
    capacitance_of(records, charge, base, share * ramp, edge, share * vdd)
}

pub fn capacitances_from(records: &Records, ramps: &[f64], share: f64, edge: Edge, vdd: f64) -> Result<Vec<f64>> {
    ramps
        .iter()
        .enumerate()
        .map(|(index, ramp)| ramp_capacitance_of(records, &format!("charge_{index}"), &format!("base_{index}"), *ramp, share, edge, vdd))
        .collect()
}
