use std::fmt::Write;

use anyhow::{bail, Result};

/// Copies of one cell in series, from port `in` to port `out`, through one input pin.
///
/// Instance `x{k}` takes its input from net `n{k}` and drives `n{k+1}`. The first and last
/// nets are the ports themselves, so `n0` is written as `in` and `n{stages}` as `out`. Side
/// inputs are tied to ports `tie0` and `tie1`. With `load_copy`, one more copy `x{stages}`
/// hangs on `out` with its output left open, so the last stage drives a gate as the others do.
#[derive(Debug, Clone, PartialEq)]
pub struct Chain {
    pub cell: String,
    pub input: String,
    pub output: String,
    pub stages: usize,
    pub ties: Vec<(String, bool)>,
    pub load_copy: bool,
}

impl Chain {
    fn check(&self) -> Result<()> {
        if self.stages == 0 {
            bail!("a chain of {} needs at least one stage", self.cell);
        }
        for (role, name) in [("cell", &self.cell), ("input pin", &self.input), ("output pin", &self.output)] {
            if !is_identifier(name) {
                bail!("{role} name {name:?} is not a plain identifier");
            }
        }
        if self.input == self.output {
            bail!("{} has the same input and output pin {}", self.cell, self.input);
        }
        for (index, (pin, _)) in self.ties.iter().enumerate() {
            if !is_identifier(pin) {
                bail!("tied pin name {pin:?} is not a plain identifier");
            }
            if *pin == self.input || *pin == self.output || self.ties[..index].iter().any(|(other, _)| other == pin) {
                bail!("{} pin {pin} cannot be tied: it is the chain's own pin or tied twice", self.cell);
            }
        }
        Ok(())
    }

    /// The tie ports in use, `tie0` before `tie1`.
    pub fn tie_ports(&self) -> Vec<&'static str> {
        [(false, "tie0"), (true, "tie1")].into_iter().filter(|(level, _)| self.ties.iter().any(|(_, tied)| tied == level)).map(|(_, port)| port).collect()
    }

    /// The input pin of the load copy, where a timed path through the chain ends.
    pub fn end_pin(&self) -> Option<String> {
        self.load_copy.then(|| format!("x{}/{}", self.stages, self.input))
    }

    fn instance(&self, index: usize, input: &str, output: &str) -> String {
        let mut connections = vec![format!(".{}({input})", self.input)];
        for (pin, level) in &self.ties {
            connections.push(format!(".{pin}({})", if *level { "tie1" } else { "tie0" }));
        }
        connections.push(format!(".{}({output})", self.output));
        format!("  {} x{index} ({});", self.cell, connections.join(", "))
    }

    pub fn net(&self, index: usize) -> String {
        if index == 0 {
            "in".to_string()
        } else if index == self.stages {
            "out".to_string()
        } else {
            format!("n{index}")
        }
    }
}

fn is_identifier(name: &str) -> bool {
    let mut characters = name.chars();
    match characters.next() {
        Some(first) if first.is_ascii_alphabetic() || first == '_' => {}
        _ => return false,
    }
    characters.all(|character| character.is_ascii_alphanumeric() || character == '_')
}

pub fn verilog(chain: &Chain) -> Result<String> {
    chain.check()?;
    let ties = chain.tie_ports();
    let mut ports = vec!["in", "out"];
    ports.extend(&ties);
    let mut text = String::new();
    writeln!(text, "module chain ({});", ports.join(", "))?;
    writeln!(text, "  input in;")?;
    writeln!(text, "  output out;")?;
    for port in &ties {
        writeln!(text, "  input {port};")?;
    }
    for index in 1..chain.stages {
        writeln!(text, "  wire {};", chain.net(index))?;
    }
    for stage in 0..chain.stages {
        writeln!(text, "{}", chain.instance(stage, &chain.net(stage), &chain.net(stage + 1)))?;
    }
    if chain.load_copy {
        writeln!(text, "{}", chain.instance(chain.stages, "out", ""))?;
    }
    writeln!(text, "endmodule")?;
    Ok(text)
}

/// Capacitance in femtofarads, rounded to 12 significant digits to drop the noise of the
/// scaling and printed without an exponent.
fn femtofarads(farads: f64) -> Result<String> {
    let scaled: f64 = format!("{:.11e}", farads * 1e15).parse()?;
    Ok(format!("{}", scaled + 0.0))
}

pub fn write(chain: &Chain, wire_capacitance: f64) -> Result<String> {
    chain.check()?;
    if !wire_capacitance.is_finite() || wire_capacitance < 0.0 {
        bail!("wire capacitance {wire_capacitance} F is not a finite, non-negative value");
    }
    let capacitance = femtofarads(wire_capacitance)?;

    // header
    let mut text = String::new();
    writeln!(text, "*SPEF \"IEEE 1481-1998\"")?;
    writeln!(text, "*DESIGN \"chain\"")?;
    writeln!(text, "*DATE \"not recorded\"")?;
    writeln!(text, "*VENDOR \"zante-pincap\"")?;
    writeln!(text, "*PROGRAM \"zante-pincap\"")?;
    writeln!(text, "*VERSION \"{}\"", env!("CARGO_PKG_VERSION"))?;
    writeln!(text, "*DESIGN_FLOW \"PIN_CAP NONE\" \"MISSING_NETS\" \"NETLIST_TYPE_VERILOG\"")?;
    writeln!(text, "*DIVIDER /")?;
    writeln!(text, "*DELIMITER :")?;
    writeln!(text, "*BUS_DELIMITER [ ]")?;
    writeln!(text, "*T_UNIT 1 NS")?;
    writeln!(text, "*C_UNIT 1 FF")?;
    writeln!(text, "*R_UNIT 1 OHM")?;
    writeln!(text, "*L_UNIT 1 HENRY")?;

    writeln!(text)?;
    writeln!(text, "*PORTS")?;
    writeln!(text, "in I")?;
    writeln!(text, "out O")?;

    // stage output nets
    for stage in 0..chain.stages {
        let driver = format!("x{stage}:{}", chain.output);
        let mut loads = Vec::new();
        if stage + 1 == chain.stages {
            loads.push(("*P", "out".to_string(), "O"));
            if chain.load_copy {
                loads.push(("*I", format!("x{}:{}", chain.stages, chain.input), "I"));
            }
        } else {
            loads.push(("*I", format!("x{}:{}", stage + 1, chain.input), "I"));
        }
        writeln!(text)?;
        writeln!(text, "*D_NET {} {capacitance}", chain.net(stage + 1))?;
        writeln!(text, "*CONN")?;
        writeln!(text, "*I {driver} O")?;
        for (kind, name, direction) in &loads {
            writeln!(text, "{kind} {name} {direction}")?;
        }
        writeln!(text, "*CAP")?;
        writeln!(text, "1 {driver} {capacitance}")?;
        // A zero-ohm resistor ties each load to the driver node. Without it OpenSTA leaves the
        // load outside the parasitic network and reports the net as partially annotated, with
        // a wire capacitance short by the load pin capacitance.
        writeln!(text, "*RES")?;
        for (index, (_, name, _)) in loads.iter().enumerate() {
            writeln!(text, "{} {driver} {name} 0", index + 1)?;
        }
        writeln!(text, "*END")?;
    }
    Ok(text)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn inverters(stages: usize) -> Chain {
        Chain { cell: "sg13g2_inv_1".into(), input: "A".into(), output: "Y".into(), stages, ties: Vec::new(), load_copy: false }
    }

    fn nor3(stages: usize) -> Chain {
        Chain { cell: "sg13g2_nor3_2".into(), input: "B".into(), output: "Y".into(), stages, ties: vec![("A".into(), false), ("C".into(), false)], load_copy: true }
    }

    #[test]
    fn tied_pins_and_the_load_copy() {
        let text = verilog(&nor3(3)).unwrap();
        assert!(text.starts_with("module chain (in, out, tie0);\n"), "{text}");
        assert!(text.contains("  sg13g2_nor3_2 x0 (.B(in), .A(tie0), .C(tie0), .Y(n1));\n"));
        assert!(text.contains("  sg13g2_nor3_2 x3 (.B(out), .A(tie0), .C(tie0), .Y());\n"));
        assert_eq!(nor3(3).end_pin().as_deref(), Some("x3/B"));
        assert_eq!(inverters(3).end_pin(), None);

        let mut both = nor3(3);
        both.ties[1].1 = true;
        assert_eq!(both.tie_ports(), ["tie0", "tie1"]);
        assert!(verilog(&both).unwrap().starts_with("module chain (in, out, tie0, tie1);\n"));

        let parasitics = write(&nor3(3), 1e-15).unwrap();
        assert!(parasitics.contains("*D_NET out 1\n*CONN\n*I x2:Y O\n*P out O\n*I x3:B I\n*CAP\n1 x2:Y 1\n*RES\n1 x2:Y out 0\n2 x2:Y x3:B 0\n*END"), "{parasitics}");
        assert!(!parasitics.contains("tie0"));
    }

    #[test]
    fn a_tie_on_the_chain_pin_or_twice_is_refused() {
        for ties in [vec![("B".to_string(), true)], vec![("Y".to_string(), true)], vec![("A".to_string(), true), ("A".to_string(), false)], vec![("A C".to_string(), true)]] {
            let chain = Chain { ties: ties.clone(), ..nor3(3) };
            assert!(verilog(&chain).is_err(), "{ties:?}");
            assert!(write(&chain, 1e-15).is_err(), "{ties:?}");
        }
    }

    #[test]
    fn no_stages_is_refused() {
        assert!(verilog(&inverters(0)).is_err());
        assert!(write(&inverters(0), 1e-15).is_err());
    }

    #[test]
    fn empty_or_odd_names_are_refused() {
        let mut chain = inverters(2);
        chain.cell.clear();
        assert!(verilog(&chain).is_err());
        let mut chain = inverters(2);
        chain.output = "Y Z".into();
        assert!(write(&chain, 1e-15).is_err());
        let mut chain = inverters(2);
        chain.output = "A".into();
        assert!(verilog(&chain).is_err());
    }

    #[test]
    fn bad_capacitance_is_refused() {
        for value in [-1e-15, f64::NAN, f64::INFINITY, f64::NEG_INFINITY] {
            assert!(write(&inverters(3), value).is_err(), "{value}");
        }
        assert!(write(&inverters(3), 0.0).is_ok());
        assert!(write(&inverters(3), -0.0).unwrap().contains("*D_NET n1 0\n"));
    }

    #[test]
    fn one_net_per_stage_in_femtofarads() {
        let text = write(&inverters(4), 217.6e-15).unwrap();
        let nets: Vec<&str> = text.lines().filter(|line| line.starts_with("*D_NET")).collect();
        assert_eq!(nets, ["*D_NET n1 217.6", "*D_NET n2 217.6", "*D_NET n3 217.6", "*D_NET out 217.6"]);
        assert_eq!(text.lines().filter(|line| line.ends_with(":Y 217.6")).count(), 4);
        assert!(text.contains("*CONN\n*I x3:Y O\n*P out O\n"));
        assert!(text.contains("*CONN\n*I x0:Y O\n*I x1:A I\n"));
    }

    #[test]
    fn small_and_large_values_have_no_exponent() {
        assert_eq!(femtofarads(217.6e-15).unwrap(), "217.6");
        assert_eq!(femtofarads(20.5e-15).unwrap(), "20.5");
        assert_eq!(femtofarads(1e-21).unwrap(), "0.000001");
        assert_eq!(femtofarads(3e-9).unwrap(), "3000000");
    }

    #[test]
    fn verilog_uses_the_ports_as_end_nets() {
        let text = verilog(&inverters(3)).unwrap();
        assert!(text.contains("  sg13g2_inv_1 x0 (.A(in), .Y(n1));\n"));
        assert!(text.contains("  sg13g2_inv_1 x2 (.A(n2), .Y(out));\n"));
        assert!(!text.contains("assign"));
        let single = verilog(&inverters(1)).unwrap();
        assert!(single.contains("x0 (.A(in), .Y(out));") && !single.contains("wire"));
    }
}
