use anyhow::{anyhow, bail, Result};

use crate::deck::{spice, vars, REFERENCE};
use crate::kit::{CellNetlist, Corner};
use crate::measure::{Edge, Thresholds};
use crate::pool::{Job, Records};

pub const REFERENCE_CELL: &str = "sg13g2_inv_1";

const T_RISE: f64 = 50e-12;
const RAMP: f64 = 100e-12;
const T_FALL: f64 = 2.05e-9;
const STOP: f64 = 4.05e-9;
const STEP: f64 = 0.5e-12;

/// The output transition and load of sg13g2_inv_1 driving four copies of itself. Capacitance
/// in the Liberty is taken here: rising input pins at the rising transition, falling at the
/// falling one, both into the mean load.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct ReferencePoint {
    pub rise_transition: f64,
    pub fall_transition: f64,
    pub load_rise: f64,
    pub load_fall: f64,
}

impl ReferencePoint {
    pub fn load(&self) -> f64 {
        0.5 * (self.load_rise + self.load_fall)
    }

    pub fn slew(&self, edge: Edge) -> f64 {
        match edge {
            Edge::Rise => self.rise_transition,
            Edge::Fall => self.fall_transition,
        }
    }

    pub fn to_csv(&self) -> String {
        format!(
            "quantity,value,unit\nrise_transition,{:.6},ns\nfall_transition,{:.6},ns\nload_rise,{:.6},fF\nload_fall,{:.6},fF\nload,{:.6},fF\n",
            self.rise_transition * 1e9,
            self.fall_transition * 1e9,
            self.load_rise * 1e15,
            self.load_fall * 1e15,
            self.load() * 1e15
        )
    }

    pub fn from_csv(text: &str) -> Result<ReferencePoint> {
        let mut lines = text.lines();
        if lines.next() != Some("quantity,value,unit") {
            bail!("reference point file has no header line");
        }
        let mut values = std::collections::BTreeMap::new();
        for line in lines {
            let fields: Vec<&str> = line.split(',').collect();
            let [name, value, unit] = fields.as_slice() else { bail!("reference point line {line:?} is not name,value,unit") };
            let value: f64 = value.parse().map_err(|_| anyhow!("reference point {name}: {value:?} is not a number"))?;
            let scale = match *unit {
                "ns" => 1e-9,
                "fF" => 1e-15,
                other => bail!("reference point {name}: unit {other:?}"),
            };
            values.insert(name.to_string(), value * scale);
        }
        let get = |name: &str| values.get(name).copied().ok_or_else(|| anyhow!("reference point file has no {name}"));
        Ok(ReferencePoint {
            rise_transition: get("rise_transition")?,
            fall_transition: get("fall_transition")?,
            load_rise: get("load_rise")?,
            load_fall: get("load_fall")?,
        })
    }
}

pub fn job(corner: &Corner, thresholds: &Thresholds, inverter: &CellNetlist) -> Result<Job> {
    let deck = deck(corner, thresholds, inverter, STEP, "* the waveform is not written")?;
    let records = ["rise_transition", "fall_transition", "base_rise", "charge_rise", "base_fall", "charge_fall"]
        .iter()
        .map(|name| name.to_string())
        .collect();
    Ok(Job { name: format!("reference_{}", corner.name), deck, records, points: 1, may_fail: Vec::new() })
}

/// The chain's deck with the output of the measured inverter written to `file` (time, volts)
/// at a fixed step, for the input edge.
pub fn waveform_deck(corner: &Corner, thresholds: &Thresholds, inverter: &CellNetlist, step: f64, file: &str) -> Result<String> {
    deck(corner, thresholds, inverter, step, &format!("wrdata {file} v(y)"))
}

/// The falling output edge of the chain runs from its start to the falling input, and the
/// rising one from there to the end of the run.
pub fn edge_windows() -> [(Edge, f64, f64); 2] {
    [(Edge::Fall, 0.0, T_FALL), (Edge::Rise, T_FALL, STOP)]
}

fn deck(corner: &Corner, thresholds: &Thresholds, inverter: &CellNetlist, step: f64, waveform: &str) -> Result<String> {
    if inverter.name != REFERENCE_CELL {
        bail!("the reference point is taken on {REFERENCE_CELL}, not {}", inverter.name);
    }
    let vdd = corner.vdd;
    let (rise_first, rise_second) = thresholds.slew_crossings(Edge::Rise, vdd);
    let (fall_first, fall_second) = thresholds.slew_crossings(Edge::Fall, vdd);
    let fields = vars([
        ("section", corner.section.clone()),
        ("temp", format!("{}", corner.temp)),
        ("vdd", format!("{vdd}")),
        ("subckt", inverter.text.trim_end().to_string()),
        ("t_rise", spice(T_RISE)),
        ("t_rise_end", spice(T_RISE + RAMP)),
        ("t_fall", spice(T_FALL)),
        ("t_fall_end", spice(T_FALL + RAMP)),
        ("step", spice(step)),
        ("stop", spice(STOP)),
        ("rise_first", format!("{rise_first}")),
        ("rise_second", format!("{rise_second}")),
        ("fall_first", format!("{fall_first}")),
        ("fall_second", format!("{fall_second}")),
        ("waveform", waveform.to_string()),
    ]);
    REFERENCE.render(&fields, &[])
}

pub fn from_records(records: &Records, thresholds: &Thresholds, vdd: f64) -> Result<ReferencePoint> {
    let get = |name: &str| records.get(name).copied().ok_or_else(|| anyhow!("reference record {name} is missing"));
    // the rise window runs to the end of the run, the fall window to the falling input edge
    let load_rise = (get("charge_rise")? - get("base_rise")? * (STOP - T_FALL)) / vdd;
    let load_fall = -(get("charge_fall")? - get("base_fall")? * (T_FALL - T_RISE)) / vdd;
    let point = ReferencePoint {
        rise_transition: thresholds.table_slew(get("rise_transition")?),
        fall_transition: thresholds.table_slew(get("fall_transition")?),
        load_rise,
        load_fall,
    };
    for (name, value) in [
        ("rise_transition", point.rise_transition),
        ("fall_transition", point.fall_transition),
        ("load_rise", point.load_rise),
        ("load_fall", point.load_fall),
    ] {
        if !(value > 0.0) {
            bail!("reference point {name} is {value:e}, not positive");
        }
    }
    Ok(point)
}
