use std::str::FromStr;

use anyhow::{anyhow, bail, Result};

use crate::deck::{spice, vars, Template, Vars, REFERENCE, REFERENCE_LIGHT};
use crate::kit::{CellNetlist, Corner, Kit};
use crate::measure::{Edge, Thresholds};
use crate::pool::{Job, Records};
use crate::wire;

pub const REFERENCE_CELL: &str = "sg13g2_inv_1";

const T_RISE: f64 = 50e-12;
const RAMP: f64 = 100e-12;
const T_FALL: f64 = 2.05e-9;
const STOP: f64 = 4.05e-9;
const STEP: f64 = 0.5e-12;

/// The light chain's output settles within 0.3 ns of its input edge, so half a nanosecond
/// a window is enough.
const LIGHT_T_FALL: f64 = 0.55e-9;
const LIGHT_STOP: f64 = 1.05e-9;

/// The wire every stage of the light chain drives besides its receiver.
pub const WIRE_LAYER: &str = "Metal2";
pub const WIRE_WIDTH: f64 = 0.2;
pub const WIRE_LENGTH: f64 = 10.0;

/// The chain an input edge is taken from.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Chain {
    /// Every receiver drives four copies of sg13g2_inv_1. Its edge drives the delay decks.
    Loaded,
    /// Every stage drives one copy of sg13g2_inv_1 and a wire, as a stage of a ring oscillator does.
    Light,
}

impl Chain {
    pub fn source(self) -> &'static str {
        match self {
            Chain::Loaded => "the reference chain",
            Chain::Light => "the light chain",
        }
    }

    /// What the measured inverter drives, for reports and file headers.
    pub fn describe(self) -> String {
        match self {
            Chain::Loaded => format!("{REFERENCE_CELL} driving four copies of itself"),
            Chain::Light => format!("{REFERENCE_CELL} driving one copy of itself and {WIRE_LENGTH} um of {WIRE_WIDTH} um {WIRE_LAYER}"),
        }
    }

    fn template(self) -> Template {
        match self {
            Chain::Loaded => REFERENCE,
            Chain::Light => REFERENCE_LIGHT,
        }
    }

    /// Start of the falling input edge and end of the run.
    fn fall_and_stop(self) -> (f64, f64) {
        match self {
            Chain::Loaded => (T_FALL, STOP),
            Chain::Light => (LIGHT_T_FALL, LIGHT_STOP),
        }
    }
}

impl FromStr for Chain {
    type Err = anyhow::Error;

    fn from_str(name: &str) -> Result<Chain> {
        match name {
            "loaded" => Ok(Chain::Loaded),
            "light" => Ok(Chain::Light),
            other => bail!("there is no chain {other:?}; the chains are loaded and light"),
        }
    }
}

/// Capacitance of the light chain's wire from the kit's extraction rules.
pub fn light_wire(kit: &Kit) -> Result<f64> {
    let layers = wire::read_layers(&kit.extraction_rules(), &kit.tech_lef())?;
    Ok(wire::layer(&layers, WIRE_LAYER)?.segment(WIRE_WIDTH, WIRE_LENGTH)?.capacitance())
}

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
    let fields = fields(Chain::Loaded, corner, thresholds, inverter, STEP, "* the waveform is not written")?;
    let deck = REFERENCE.render(&fields, &[])?;
    let records = ["rise_transition", "fall_transition", "base_rise", "charge_rise", "base_fall", "charge_fall"]
        .iter()
        .map(|name| name.to_string())
        .collect();
    Ok(Job { name: format!("reference_{}", corner.name), deck, records, points: 1, may_fail: Vec::new() })
}

/// A chain's deck with the output of the measured inverter written to `file` (time, volts)
/// at a fixed step, for the input edge. `wire` is the capacitance each stage of the light
/// chain drives besides its receiver (`light_wire`).
pub fn waveform_deck(corner: &Corner, thresholds: &Thresholds, inverter: &CellNetlist, chain: Chain, wire: Option<f64>, step: f64, file: &str) -> Result<String> {
    let mut fields = fields(chain, corner, thresholds, inverter, step, &format!("wrdata {file} v(y)"))?;
    match (chain, wire) {
        (Chain::Loaded, None) => {}
        (Chain::Light, Some(wire)) if wire > 0.0 && wire.is_finite() => {
            fields.insert("wire".to_string(), spice(wire));
        }
        (Chain::Light, Some(wire)) => bail!("the light chain's wire is {wire:e} F, not a capacitance"),
        (Chain::Light, None) => bail!("the light chain needs the capacitance of its wire"),
        (Chain::Loaded, Some(_)) => bail!("the loaded chain has no wire"),
    }
    chain.template().render(&fields, &[])
}

/// The falling output edge of the chain runs from its start to the falling input, and the
/// rising one from there to the end of the run.
pub fn edge_windows(chain: Chain) -> [(Edge, f64, f64); 2] {
    let (fall, stop) = chain.fall_and_stop();
    [(Edge::Fall, 0.0, fall), (Edge::Rise, fall, stop)]
}

fn fields(chain: Chain, corner: &Corner, thresholds: &Thresholds, inverter: &CellNetlist, step: f64, waveform: &str) -> Result<Vars> {
    if inverter.name != REFERENCE_CELL {
        bail!("the reference point is taken on {REFERENCE_CELL}, not {}", inverter.name);
    }
    let vdd = corner.vdd;
    let (t_fall, stop) = chain.fall_and_stop();
    let (rise_first, rise_second) = thresholds.slew_crossings(Edge::Rise, vdd);
    let (fall_first, fall_second) = thresholds.slew_crossings(Edge::Fall, vdd);
    Ok(vars([
        ("section", corner.section.clone()),
        ("temp", format!("{}", corner.temp)),
        ("vdd", format!("{vdd}")),
        ("subckt", inverter.text.trim_end().to_string()),
        ("t_rise", spice(T_RISE)),
        ("t_rise_end", spice(T_RISE + RAMP)),
        ("t_fall", spice(t_fall)),
        ("t_fall_end", spice(t_fall + RAMP)),
        ("step", spice(step)),
        ("stop", spice(stop)),
        ("rise_first", format!("{rise_first}")),
        ("rise_second", format!("{rise_second}")),
        ("fall_first", format!("{fall_first}")),
        ("fall_second", format!("{fall_second}")),
        ("waveform", waveform.to_string()),
    ]))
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

#[cfg(test)]
mod tests {
    use super::*;

    fn inverter(name: &str) -> CellNetlist {
        CellNetlist {
            name: name.to_string(),
            ports: ["Y", "A", "VDD", "VSS"].map(String::from).to_vec(),
            text: format!(".subckt {name} Y A VDD VSS\n.ends\n"),
            transistors: Vec::new(),
        }
    }

    fn corner() -> Corner {
        Corner { name: "typ_1p20V_25C".to_string(), section: "mos_tt".to_string(), vdd: 1.2, temp: 25.0 }
    }

    #[test]
    fn a_chain_is_picked_by_its_exact_name() {
        assert_eq!("loaded".parse::<Chain>().unwrap(), Chain::Loaded);
        assert_eq!("light".parse::<Chain>().unwrap(), Chain::Light);
        for name in ["", "Light", "light ", "heavy", "fo4"] {
            let error = name.parse::<Chain>().unwrap_err().to_string();
            assert!(error.contains("loaded and light"), "{name:?}: {error}");
        }
    }

    #[test]
    fn the_windows_abut_at_the_falling_input_and_end_with_the_run() {
        for chain in [Chain::Loaded, Chain::Light] {
            let [(first, start, middle), (second, from, stop)] = edge_windows(chain);
            assert_eq!((first, second), (Edge::Fall, Edge::Rise));
            assert_eq!((start, from), (0.0, middle));
            assert_eq!((middle, stop), chain.fall_and_stop());
            assert!(middle > T_RISE + RAMP && stop > middle + RAMP, "{chain:?}");
        }
        assert_eq!(edge_windows(Chain::Loaded)[1].2, STOP);
        assert!(edge_windows(Chain::Light)[1].2 < STOP);
    }

    #[test]
    fn the_light_deck_puts_its_wire_on_every_stage_and_its_own_windows_in_the_run() {
        let thresholds = crate::measure::test_thresholds();
        let deck = waveform_deck(&corner(), &thresholds, &inverter(REFERENCE_CELL), Chain::Light, Some(0.7323e-15), 0.1e-12, "out.txt").unwrap();
        assert_eq!(deck.matches(" 0 7.323000e-16\n").count(), 6, "{deck}");
        assert_eq!(deck.lines().filter(|line| line.starts_with('x') && line.ends_with(" vdd vss sg13g2_inv_1")).count(), 6, "{deck}");
        assert!(deck.contains("wrdata out.txt v(y)"));
        assert!(deck.contains(&format!("tran 1.000000e-13 {}", spice(LIGHT_STOP))));
        assert!(deck.contains(&format!("{} 1.2 {} 0)", spice(LIGHT_T_FALL), spice(LIGHT_T_FALL + RAMP))));
        assert!(!deck.contains("{{"));
        let loaded = waveform_deck(&corner(), &thresholds, &inverter(REFERENCE_CELL), Chain::Loaded, None, 0.1e-12, "out.txt").unwrap();
        assert!(loaded.contains("vsense") && loaded.contains(&format!("tran 1.000000e-13 {}", spice(STOP))));
    }

    #[test]
    fn a_missing_or_unusable_wire_or_another_cell_is_refused() {
        let thresholds = crate::measure::test_thresholds();
        let deck = |chain, wire, cell| waveform_deck(&corner(), &thresholds, &inverter(cell), chain, wire, 0.1e-12, "out.txt");
        for wire in [None, Some(0.0), Some(-1e-15), Some(f64::NAN), Some(f64::INFINITY)] {
            assert!(deck(Chain::Light, wire, REFERENCE_CELL).is_err(), "{wire:?}");
        }
        assert!(deck(Chain::Loaded, Some(0.7e-15), REFERENCE_CELL).is_err());
        assert!(deck(Chain::Light, Some(0.7e-15), "sg13g2_inv_2").unwrap_err().to_string().contains(REFERENCE_CELL));
    }

    #[test]
    fn the_light_wire_needs_the_kits_extraction_rules_and_lef() {
        let folder = tempfile::tempdir().unwrap();
        let kit = Kit { pdk_root: folder.path().to_path_buf(), dir: folder.path().join("ihp-sg13g2") };
        assert!(light_wire(&kit).is_err());
        for path in [kit.extraction_rules(), kit.tech_lef()] {
            std::fs::create_dir_all(path.parent().unwrap()).unwrap();
            std::fs::write(&path, "garbled\n").unwrap();
        }
        assert!(light_wire(&kit).is_err());
    }
}
