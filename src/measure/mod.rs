pub mod capacitance;
pub mod direct;
pub mod grid;
pub mod table;
pub mod timing;

use anyhow::{anyhow, bail, Context, Result};

use crate::deck::{spice, vars, Vars};
use crate::kit::{CellNetlist, Corner};
use crate::liberty::Group;
use crate::logic::{states, three_state_edges, Expr, State, ThreeStateEdges};

/// Every deck starts its edge here, after the operating point.
pub const T_START: f64 = 50e-12;

/// In every deck of a pin that switches a three-state driver, the output is held through this
/// resistor at the rail opposite the level the driver takes when enabled, so that it starts
/// where the enable arc starts it and not at a level set by leakage. At 1 MOhm the enabled
/// driver moves it 2 mV off its rail, and an enable arc reads as it does with no resistor at all,
/// which is how the sign-off times it.
pub const HOLD_RESISTANCE: f64 = 1e6;

#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub enum Edge {
    Rise,
    Fall,
}

impl Edge {
    pub fn name(self) -> &'static str {
        match self {
            Edge::Rise => "rise",
            Edge::Fall => "fall",
        }
    }

    pub fn opposite(self) -> Edge {
        match self {
            Edge::Rise => Edge::Fall,
            Edge::Fall => Edge::Rise,
        }
    }

    pub fn parse(text: &str) -> Result<Edge> {
        match text {
            "rise" => Ok(Edge::Rise),
            "fall" => Ok(Edge::Fall),
            other => bail!("edge {other:?} is neither rise nor fall"),
        }
    }
}

/// Measurement thresholds in percent of the supply, from the shipped header.
#[derive(Debug, Clone, PartialEq)]
pub struct Thresholds {
    pub input_rise: f64,
    pub input_fall: f64,
    pub output_rise: f64,
    pub output_fall: f64,
    pub slew_lower_rise: f64,
    pub slew_upper_rise: f64,
    pub slew_lower_fall: f64,
    pub slew_upper_fall: f64,
    pub slew_derate: f64,
}

impl Thresholds {
    pub fn from_header(library: &Group) -> Result<Thresholds> {
        let number = |name: &str| -> Result<f64> {
            library
                .simple(name)
                .and_then(|value| value.as_f64())
                .ok_or_else(|| anyhow!("the shipped header has no number for {name}"))
        };
        let thresholds = Thresholds {
            input_rise: number("input_threshold_pct_rise")?,
            input_fall: number("input_threshold_pct_fall")?,
            output_rise: number("output_threshold_pct_rise")?,
            output_fall: number("output_threshold_pct_fall")?,
            slew_lower_rise: number("slew_lower_threshold_pct_rise")?,
            slew_upper_rise: number("slew_upper_threshold_pct_rise")?,
            slew_lower_fall: number("slew_lower_threshold_pct_fall")?,
            slew_upper_fall: number("slew_upper_threshold_pct_fall")?,
            slew_derate: number("slew_derate_from_library")?,
        };
        if !(thresholds.slew_upper_rise > thresholds.slew_lower_rise && thresholds.slew_upper_fall > thresholds.slew_lower_fall) {
            bail!("the shipped slew thresholds are not in order");
        }
        if !(thresholds.slew_derate > 0.0) {
            bail!("slew_derate_from_library must be positive");
        }
        Ok(thresholds)
    }

    /// The full rail-to-rail time of an ideal ramp whose table slew is `slew`.
    pub fn ramp(&self, slew: f64, edge: Edge) -> f64 {
        let (lower, upper) = self.slew_band(edge);
        slew / self.slew_derate / ((upper - lower) / 100.0)
    }

    /// The table slew of a measured threshold-to-threshold time.
    pub fn table_slew(&self, measured: f64) -> f64 {
        measured * self.slew_derate
    }

    pub fn slew_band(&self, edge: Edge) -> (f64, f64) {
        match edge {
            Edge::Rise => (self.slew_lower_rise, self.slew_upper_rise),
            Edge::Fall => (self.slew_lower_fall, self.slew_upper_fall),
        }
    }

    pub fn input(&self, edge: Edge) -> f64 {
        match edge {
            Edge::Rise => self.input_rise,
            Edge::Fall => self.input_fall,
        }
    }

    /// The share of its swing that an input edge has covered at its delay threshold: the end
    /// of the C_ramp window.
    pub fn threshold_share(&self, edge: Edge) -> f64 {
        match edge {
            Edge::Rise => self.input_rise / 100.0,
            Edge::Fall => 1.0 - self.input_fall / 100.0,
        }
    }

    pub fn output(&self, edge: Edge) -> f64 {
        match edge {
            Edge::Rise => self.output_rise,
            Edge::Fall => self.output_fall,
        }
    }

    /// The two slew crossings in the order the edge meets them.
    pub fn slew_crossings(&self, edge: Edge, vdd: f64) -> (f64, f64) {
        let (lower, upper) = self.slew_band(edge);
        match edge {
            Edge::Rise => (lower / 100.0 * vdd, upper / 100.0 * vdd),
            Edge::Fall => (upper / 100.0 * vdd, lower / 100.0 * vdd),
        }
    }
}

/// Delay thresholds at 50 percent, slew thresholds at 20 and 80 percent and no derate, as the
/// kit's header gives them, for unit tests.
#[cfg(test)]
pub(crate) fn test_thresholds() -> Thresholds {
    Thresholds {
        input_rise: 50.0,
        input_fall: 50.0,
        output_rise: 50.0,
        output_fall: 50.0,
        slew_lower_rise: 20.0,
        slew_upper_rise: 80.0,
        slew_lower_fall: 20.0,
        slew_upper_fall: 80.0,
        slew_derate: 1.0,
    }
}

/// A combinational cell as the characteriser sees it.
#[derive(Debug, Clone)]
pub struct CellSpec {
    pub netlist: CellNetlist,
    pub area: f64,
    pub output: String,
    pub function: Expr,
    pub function_text: String,
    pub inputs: Vec<String>,
    pub max_capacitance: f64,
    /// The output's `three_state` expression, true while the driver is off.
    pub three_state: Option<ThreeState>,
}

/// A three-state output's `three_state` expression as the shipped Liberty writes it.
#[derive(Debug, Clone, PartialEq)]
pub struct ThreeState {
    pub text: String,
    pub expr: Expr,
}

impl ThreeState {
    /// Reads the expression, which must name inputs of the cell only.
    pub fn parse(text: &str, inputs: &[String]) -> Result<ThreeState> {
        if text.trim().is_empty() {
            bail!("the three_state expression is empty");
        }
        let expr = Expr::parse(text).map_err(|error| anyhow!("the three_state expression {text:?} does not parse: {error}"))?;
        for pin in expr.pins() {
            if !inputs.contains(&pin) {
                bail!("the three_state expression {text:?} names {pin}, which is not an input");
            }
        }
        Ok(ThreeState { text: text.to_string(), expr })
    }
}

impl CellSpec {
    pub fn name(&self) -> &str {
        &self.netlist.name
    }

    /// Whether the output is driven at these input levels: always, unless the `three_state`
    /// expression holds.
    pub fn drives(&self, levels: &State) -> Result<bool> {
        match &self.three_state {
            Some(three_state) => Ok(!three_state.expr.eval(levels)?),
            None => Ok(true),
        }
    }

    /// The enable and disable edges of a pin in a side state, from the `three_state`
    /// expression; a cell without one fails.
    pub fn three_state_edges(&self, pin: &str, side: &State) -> Result<Option<ThreeStateEdges>> {
        let three_state = self.three_state.as_ref().ok_or_else(|| anyhow!("cell {} has no three_state expression, so {pin} has no enable or disable arc", self.name()))?;
        three_state_edges(&three_state.expr, pin, side)
    }

    /// Reads pins and function from the shipped Liberty and checks them against the netlist.
    pub fn from_shipped(netlist: CellNetlist, area: f64, shipped: &Group) -> Result<CellSpec> {
        let name = netlist.name.clone();
        let cell = shipped
            .group("cell", &name)
            .ok_or_else(|| anyhow!("cell {name} is not in the shipped Liberty"))?;
        let mut inputs = Vec::new();
        let mut outputs = Vec::new();
        for pin in cell.groups_of("pin") {
            let pin_name = pin.name().ok_or_else(|| anyhow!("cell {name}: a pin has no name"))?.to_string();
            match pin.simple("direction").map(|value| value.as_str()) {
                Some("input") => inputs.push(pin_name),
                Some("output") => outputs.push((pin_name, pin)),
                other => bail!("cell {name} pin {pin_name}: direction {other:?} is not built"),
            }
        }
        let [(output, output_pin)] = outputs.as_slice() else {
            bail!("cell {name}: only cells with one output are built");
        };
        let function_text = output_pin
            .simple("function")
            .map(|value| value.as_str().to_string())
            .ok_or_else(|| anyhow!("cell {name} pin {output}: no function"))?;
        let function = Expr::parse(&function_text)?;
        let max_capacitance = output_pin
            .simple("max_capacitance")
            .and_then(|value| value.as_f64())
            .ok_or_else(|| anyhow!("cell {name} pin {output}: no max_capacitance"))?;

        let ports = netlist.signal_ports();
        for pin in inputs.iter().chain(std::iter::once(output)) {
            if !ports.contains(pin) {
                bail!("cell {name}: Liberty pin {pin} is not a port of the netlist");
            }
        }
        if ports.len() != inputs.len() + 1 {
            bail!("cell {name}: netlist ports {ports:?} do not match the Liberty pins");
        }
        for pin in function.pins() {
            if !inputs.contains(&pin) {
                bail!("cell {name}: function names {pin}, which is not an input");
            }
        }
        inputs.sort();
        let three_state = match output_pin.simple("three_state") {
            Some(value) => Some(ThreeState::parse(value.as_str(), &inputs).with_context(|| format!("cell {name} pin {output}"))?),
            None => None,
        };
        Ok(CellSpec {
            netlist,
            area,
            output: output.clone(),
            function,
            function_text,
            inputs,
            max_capacitance,
            three_state,
        })
    }
}

/// One pin of a cell driven by an input edge (the shaped edge in a delay deck, a ramp in a
/// capacitance deck), with the other inputs held at a side state.
#[derive(Debug, Clone)]
pub struct Bench<'a> {
    pub corner: &'a Corner,
    pub thresholds: &'a Thresholds,
    pub cell: &'a CellSpec,
    pub pin: String,
    pub input_edge: Edge,
    pub state: State,
}

impl Bench<'_> {
    /// The output edge where the output follows the pin in this state, else None.
    pub fn output_edge(&self) -> Result<Option<Edge>> {
        if !output_follows(self.cell, &self.pin, &self.state)? {
            return Ok(None);
        }
        let mut state = self.state.clone();
        state.insert(self.pin.clone(), self.input_edge == Edge::Rise);
        Ok(Some(if self.cell.function.eval(&state)? { Edge::Rise } else { Edge::Fall }))
    }

    /// Fields shared by every deck of one pin and input edge.
    pub fn globals(&self) -> Result<Vars> {
        self.globals_with_hold(HOLD_RESISTANCE)
    }

    /// The fields of `globals` with the three-state output held through `resistance`, as the
    /// disable arc pulls it.
    pub fn globals_with_hold(&self, resistance: f64) -> Result<Vars> {
        let vdd = self.corner.vdd;
        let level = |high: bool| if high { format!("{vdd}") } else { "0".to_string() };
        self.check_state(&self.state)?;
        let mut sides = Vec::new();
        for (pin, high) in &self.state {
            sides.push(format!("vside_{pin} {pin} 0 dc {}", level(*high)));
        }
        if let Some(high) = self.hold_rail(&self.state)? {
            sides.push(format!("vhold hold 0 dc {}", level(high)));
            sides.push(format!("rhold {} hold {}", self.cell.output, spice(resistance)));
        }
        let connections = instance_nodes(&self.cell.netlist.ports, |port| port.to_string());
        let rising = self.input_edge == Edge::Rise;

        let fields = vars([
            ("cell", self.cell.name().to_string()),
            ("pin", self.pin.clone()),
            ("output", self.cell.output.clone()),
            ("edge", self.input_edge.name().to_string()),
            ("state", state_label(&self.state)),
            ("section", self.corner.section.clone()),
            ("temp", format!("{}", self.corner.temp)),
            ("vdd", format!("{vdd}")),
            ("subckt", self.cell.netlist.text.trim_end().to_string()),
            ("sides", sides.join("\n")),
            ("connections", connections.join(" ")),
            ("v_start", level(!rising)),
            ("v_end", level(rising)),
            ("t_start", spice(T_START)),
        ]);
        Ok(fields)
    }

    /// Fields of a deck whose points may step through side states: the state of the title line
    /// reads "each side state in turn" where a point's state differs from the bench's.
    pub fn stepping_globals<'s>(&self, states: impl IntoIterator<Item = &'s State>) -> Result<Vars> {
        let mut globals = self.globals()?;
        if states.into_iter().any(|state| *state != self.state) {
            globals.insert("state".to_string(), "each side state in turn".to_string());
        }
        Ok(globals)
    }

    /// The same bench with another side state, for decks that step through states.
    pub fn with_state(&self, state: &State) -> Result<Self> {
        self.check_state(state)?;
        Ok(Bench { state: state.clone(), ..self.clone() })
    }

    /// The rail (true for VDD) at which a three-state output is held through HOLD_RESISTANCE
    /// in a side state: the one opposite the level the driver takes once the pin enables it.
    /// None where the pin does not switch a three-state driver in that state.
    pub fn hold_rail(&self, state: &State) -> Result<Option<bool>> {
        if self.cell.three_state.is_none() || self.drives_output() {
            return Ok(None);
        }
        let Some(edges) = self.cell.three_state_edges(&self.pin, state)? else { return Ok(None) };
        let mut enabled = state.clone();
        enabled.insert(self.pin.clone(), !edges.disable_rises);
        Ok(Some(!self.cell.function.eval(&enabled)?))
    }

    /// The hold resistor of a copy of the cell whose output node is `{copy}_{output}`, on the
    /// hold source of the bench.
    pub fn copy_fields(&self, copies: &capacitance::copies::Copies, names: &[&str]) -> Result<Vars> {
        let mut fields = copies.fields(self.cell, &self.pin, names);
        if self.hold_rail(&self.state)?.is_some() {
            for copy in names {
                let key = format!("{copy}_clamps");
                let clamps = fields.get(&key).cloned().unwrap_or_default();
                let line = format!("rhold_{copy} {copy}_{} hold {}", self.cell.output, spice(HOLD_RESISTANCE));
                fields.insert(key, if clamps.is_empty() { line } else { format!("{clamps}\n{line}") });
            }
        }
        Ok(fields)
    }

    /// Whether the driven pin is the cell's output, as for a three-state output with its
    /// driver off; its side state then sets every input.
    pub fn drives_output(&self) -> bool {
        self.pin == self.cell.output
    }

    fn check_state(&self, state: &State) -> Result<()> {
        for pin in state.keys() {
            if *pin == self.pin || !self.cell.inputs.contains(pin) {
                bail!("side state names pin {pin}, which is not a side input of {}", self.cell.name());
            }
        }
        let sides = self.cell.inputs.len() - usize::from(!self.drives_output());
        if state.len() != sides {
            bail!("side state {state:?} does not cover every side input of {}", self.cell.name());
        }
        Ok(())
    }

    /// Control lines that set the side inputs to a state for the next analysis.
    pub fn side_levels(&self, state: &State) -> Result<String> {
        self.check_state(state)?;
        let vdd = self.corner.vdd;
        let mut lines: Vec<String> = state.iter().map(|(pin, high)| format!("alter vside_{pin} dc = {}", if *high { vdd } else { 0.0 })).collect();
        match (self.hold_rail(&self.state)?, self.hold_rail(state)?) {
            (Some(_), Some(high)) => lines.push(format!("alter vhold dc = {}", if high { vdd } else { 0.0 })),
            (None, None) => {}
            _ => bail!("{} {}: a deck cannot step between states with and without the hold resistor", self.cell.name(), self.pin),
        }
        Ok(if lines.is_empty() { "* no side inputs".to_string() } else { lines.join("\n") })
    }
}

/// The netlist of a multi-point deck holds the first point's ramp end and load, which every
/// point then sets again with `alter`.
pub fn first_point(globals: &mut Vars, points: &[Vars]) {
    if let Some(first) = points.first() {
        for field in ["ramp_end", "load", "scale"] {
            if let Some(value) = first.get(field) {
                globals.insert(field.to_string(), value.clone());
            }
        }
    }
}

/// One pin of a cell, one input edge and one side state.
#[derive(Debug, Clone, PartialEq)]
pub struct PinSpec {
    pub cell: usize,
    pub pin: String,
    pub edge: Edge,
    pub state: State,
}

impl PinSpec {
    pub fn label(&self, cells: &[CellSpec]) -> String {
        format!("{}/{}/{}/{}", cells[self.cell].name(), self.pin, self.edge.name(), state_label(&self.state))
    }

    /// A job name part such as sg13g2_nor3_2_C_rise_01.
    pub fn job_name(&self, cells: &[CellSpec]) -> String {
        format!("{}_{}_{}_{}", cells[self.cell].name(), self.pin, self.edge.name(), state_code(&self.state))
    }
}

/// Every pin of a cell, both input edges and every side state.
pub fn pin_specs(cells: &[CellSpec], index: usize) -> Vec<PinSpec> {
    let cell = &cells[index];
    let mut specs = Vec::new();
    for pin in &cell.inputs {
        for edge in [Edge::Rise, Edge::Fall] {
            for state in side_states(cell, pin) {
                specs.push(PinSpec { cell: index, pin: pin.clone(), edge, state });
            }
        }
    }
    specs
}

/// Every level of the other inputs of `pin`.
pub fn side_states(cell: &CellSpec, pin: &str) -> Vec<State> {
    let sides: Vec<String> = cell.inputs.iter().filter(|name| *name != pin).cloned().collect();
    states(&sides)
}

/// Whether the output follows the pin in a side state, driven at both of its levels; where it
/// does not, the pin's charge barely depends on the load.
pub fn output_follows(cell: &CellSpec, pin: &str, state: &State) -> Result<bool> {
    let level = |high: bool| -> Result<(bool, bool)> {
        let mut levels = state.clone();
        levels.insert(pin.to_string(), high);
        Ok((cell.function.eval(&levels)?, cell.drives(&levels)?))
    };
    let ((low, driven_low), (high, driven_high)) = (level(false)?, level(true)?);
    Ok(driven_low && driven_high && low != high)
}

/// Whether some side state of a pin leaves the output still, so that a table of the pin may
/// start on the two ends of the load axis.
pub fn has_still_state(cell: &CellSpec, pin: &str) -> Result<bool> {
    for state in side_states(cell, pin) {
        if !output_follows(cell, pin, &state)? {
            return Ok(true);
        }
    }
    Ok(false)
}

/// Side levels as bits in pin order, or x for a cell with one input.
pub fn state_code(state: &State) -> String {
    if state.is_empty() {
        return "x".to_string();
    }
    state.values().map(|high| if *high { '1' } else { '0' }).collect()
}

/// Nodes of a cell instance in port order: the supplies on the bench rails, other ports renamed.
pub fn instance_nodes(ports: &[String], rename: impl Fn(&str) -> String) -> Vec<String> {
    ports
        .iter()
        .map(|port| match port.as_str() {
            "VDD" => "vdd".to_string(),
            "VSS" => "vss".to_string(),
            other => rename(other),
        })
        .collect()
}

pub fn state_label(state: &State) -> String {
    if state.is_empty() {
        return "no side inputs".to_string();
    }
    state
        .iter()
        .map(|(pin, high)| format!("{pin}={}", u8::from(*high)))
        .collect::<Vec<_>>()
        .join(" ")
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

/// Step and stop time of one transient point. The step resolves the faster of the input
/// ramp and the expected output transition, and the window covers ten output transitions.
pub fn transient(ramp: f64, expected_transition: f64) -> (f64, f64) {
    let step = ramp.min(expected_transition) / 20.0;
    let stop = T_START + ramp + 10.0 * expected_transition;
    (step, stop)
}

/// Most steps one transient point may take.
pub const MAX_STEPS: f64 = 40_000.0;

pub fn check_steps(name: &str, step: f64, stop: f64) -> Result<()> {
    if stop / step > MAX_STEPS {
        bail!("{name}: {:.0} steps exceed the limit of {MAX_STEPS}", stop / step);
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    fn ebufn(three_state: &str) -> Result<CellSpec> {
        let netlist = ".subckt sg13g2_ebufn_2 Z A TE_B VDD VSS\nXN0 net1 A VSS VSS sg13_lv_nmos w=640.00n l=130.00n\n.ends\n";
        let inputs = vec!["A".to_string(), "TE_B".to_string()];
        Ok(CellSpec {
            netlist: crate::kit::CellNetlist::read(netlist, "sg13g2_ebufn_2").unwrap(),
            area: 18.144,
            output: "Z".to_string(),
            function: Expr::parse("A").unwrap(),
            function_text: "A".to_string(),
            three_state: Some(ThreeState::parse(three_state, &inputs)?),
            inputs,
            max_capacitance: 0.6,
        })
    }

    fn levels(pairs: &[(&str, bool)]) -> State {
        pairs.iter().map(|(pin, level)| (pin.to_string(), *level)).collect()
    }

    #[test]
    fn a_three_state_output_follows_its_data_pin_only_while_driven() {
        let cell = ebufn("TE_B").unwrap();
        assert!(output_follows(&cell, "A", &levels(&[("TE_B", false)])).unwrap());
        assert!(!output_follows(&cell, "A", &levels(&[("TE_B", true)])).unwrap());
        for a in [false, true] {
            assert!(!output_follows(&cell, "TE_B", &levels(&[("A", a)])).unwrap());
            let edges = cell.three_state_edges("TE_B", &levels(&[("A", a)])).unwrap().unwrap();
            assert!(edges.disable_rises);
        }
        assert!(cell.drives(&levels(&[("A", true), ("TE_B", false)])).unwrap());
        assert!(!cell.drives(&levels(&[("A", true), ("TE_B", true)])).unwrap());
        // the same cell with its enable active high
        let high = ebufn("!TE_B").unwrap();
        assert!(output_follows(&high, "A", &levels(&[("TE_B", true)])).unwrap());
        assert!(!high.three_state_edges("TE_B", &levels(&[("A", true)])).unwrap().unwrap().disable_rises);
    }

    #[test]
    fn the_enable_pin_holds_the_output_at_the_rail_opposite_its_driven_level() {
        let cell = ebufn("TE_B").unwrap();
        let corner = Corner { name: "typ_1p20V_25C".to_string(), section: "mos_tt".to_string(), vdd: 1.2, temp: 25.0 };
        let thresholds = test_thresholds();
        let bench = Bench { corner: &corner, thresholds: &thresholds, cell: &cell, pin: "TE_B".to_string(), input_edge: Edge::Fall, state: levels(&[("A", true)]) };
        // the driver takes A's level, so A=1 holds Z at 0 V and A=0 at VDD
        assert_eq!(bench.hold_rail(&levels(&[("A", true)])).unwrap(), Some(false));
        assert_eq!(bench.hold_rail(&levels(&[("A", false)])).unwrap(), Some(true));
        let sides = bench.globals().unwrap()["sides"].clone();
        assert!(sides.contains("vhold hold 0 dc 0") && sides.contains(&format!("rhold Z hold {}", spice(HOLD_RESISTANCE))), "{sides}");
        assert!(bench.side_levels(&levels(&[("A", false)])).unwrap().contains("alter vhold dc = 1.2"));
        // with the enable active high the driver still takes A's level
        let high = ebufn("!TE_B").unwrap();
        let bench_high = Bench { cell: &high, ..bench.clone() };
        assert_eq!(bench_high.hold_rail(&levels(&[("A", true)])).unwrap(), Some(false));
        // the data pin and a plain cell have no hold
        let data = Bench { pin: "A".to_string(), state: levels(&[("TE_B", true)]), ..bench.clone() };
        assert_eq!(data.hold_rail(&levels(&[("TE_B", true)])).unwrap(), None);
        assert!(!data.globals().unwrap()["sides"].contains("rhold"));
        assert!(!data.side_levels(&levels(&[("TE_B", false)])).unwrap().contains("vhold"));
    }

    #[test]
    fn a_garbled_or_missing_three_state_expression_fails_with_a_message() {
        for (text, message) in [("", "is empty"), ("  ", "is empty"), ("TE_B &", "does not parse"), ("(TE_B", "does not parse"), ("EN", "names EN, which is not an input")] {
            let error = ebufn(text).unwrap_err().to_string();
            assert!(error.contains(message), "{text:?}: {error}");
        }
        let mut plain = ebufn("TE_B").unwrap();
        plain.three_state = None;
        let error = plain.three_state_edges("TE_B", &levels(&[("A", true)])).unwrap_err().to_string();
        assert!(error.contains("has no three_state expression"), "{error}");
        assert!(plain.drives(&levels(&[("A", true), ("TE_B", true)])).unwrap());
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
}
