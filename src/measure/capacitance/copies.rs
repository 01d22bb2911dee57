use anyhow::Result;

use crate::deck::{vars, Vars};
use crate::measure::{instance_nodes, CellSpec};

/// A cell with the nets that `pin`'s drains and sources reach brought out as ports, so a deck
/// can hold a free copy beside copies with those nets clamped.
#[derive(Debug, Clone)]
pub struct Copies {
    pub name: String,
    pub subckt: String,
    pub clamped: Vec<String>,
    inner: Vec<String>,
}

impl Copies {
    pub fn new(cell: &CellSpec, pin: &str) -> Result<Copies> {
        let nets = cell.netlist.gated_nets(pin, &cell.inputs)?;
        Copies::with_clamps(cell, nets)
    }

    pub fn with_clamps(cell: &CellSpec, clamped: Vec<String>) -> Result<Copies> {
        let name = format!("{}_nets", cell.name());
        let inner: Vec<String> = cell.netlist.inner(&clamped).into_iter().cloned().collect();
        let subckt = cell.netlist.with_ports(&name, &inner)?;
        Ok(Copies { name, subckt, clamped, inner })
    }

    /// The instance line after its name: nodes in port order and the subcircuit. The free
    /// copy (`copy` None) keeps the bench's pin and output nodes.
    pub fn ports(&self, cell: &CellSpec, pin: &str, copy: Option<&str>) -> String {
        let node = |net: &str| match copy {
            Some(copy) if net == pin || net == cell.output || self.inner.iter().any(|inner| inner == net) => format!("{copy}_{net}"),
            None if self.inner.iter().any(|inner| inner == net) => format!("free_{net}"),
            _ => net.to_string(),
        };
        let mut nodes = instance_nodes(&cell.netlist.ports, node);
        nodes.extend(self.inner.iter().map(|net| node(net)));
        nodes.push(self.name.clone());
        nodes.join(" ")
    }

    /// Clamp sources of one copy, at 0 V until the deck sets their levels.
    pub fn clamps(&self, copy: &str) -> String {
        self.clamped.iter().map(|net| format!("vclamp_{copy}_{net} {copy}_{net} 0 0")).collect::<Vec<_>>().join("\n")
    }

    /// Control lines that set a copy's clamps to the free copy's present operating point.
    pub fn levels(&self, cell: &CellSpec, copy: &str) -> String {
        let mut lines = Vec::new();
        for net in &self.clamped {
            let free = if *net == cell.output { net.clone() } else { format!("free_{net}") };
            lines.push(format!("let {copy}_level_{net} = v({free})"));
            lines.push(format!("alter vclamp_{copy}_{net} dc = {copy}_level_{net}"));
        }
        lines.join("\n")
    }

    /// Deck fields for a free copy and the named clamped copies.
    pub fn fields(&self, cell: &CellSpec, pin: &str, copies: &[&str]) -> Vars {
        let mut fields = vars([("subckt", self.subckt.trim_end().to_string()), ("free_ports", self.ports(cell, pin, None))]);
        for copy in copies {
            fields.insert(format!("{copy}_ports"), self.ports(cell, pin, Some(copy)));
            fields.insert(format!("{copy}_clamps"), self.clamps(copy));
            fields.insert(format!("{copy}_levels"), self.levels(cell, copy));
        }
        fields
    }
}

#[cfg(test)]
pub(crate) mod tests {
    use super::*;
    use crate::kit::CellNetlist;
    use crate::logic::Expr;

    const NOR3: &str = ".subckt sg13g2_nor3_2 Y A B C VDD VSS
XP2 Y C net2 VDD sg13_lv_pmos w=2.24u l=130.00n
XP1 net2 B net3 VDD sg13_lv_pmos w=2.24u l=130.00n
XP0 net3 A VDD VDD sg13_lv_pmos w=2.24u l=130.00n
XN0 Y A VSS VSS sg13_lv_nmos w=1.48u l=130.00n
XN1 Y B VSS VSS sg13_lv_nmos w=1.48u l=130.00n
XN2 Y C VSS VSS sg13_lv_nmos w=1.48u l=130.00n
.ends
";

    pub(crate) fn nor3() -> CellSpec {
        CellSpec {
            netlist: CellNetlist::read(NOR3, "sg13g2_nor3_2").unwrap(),
            area: 16.3296,
            output: "Y".to_string(),
            function: Expr::parse("!(A+B+C)").unwrap(),
            function_text: "!(A+B+C)".to_string(),
            inputs: vec!["A".to_string(), "B".to_string(), "C".to_string()],
            max_capacitance: 0.3,
            three_state: None,
        }
    }

    #[test]
    fn clamps_follow_the_pin_gated_drains_and_sources() {
        let cell = nor3();
        assert_eq!(Copies::new(&cell, "A").unwrap().clamped, ["net3", "Y"]);
        assert_eq!(Copies::new(&cell, "B").unwrap().clamped, ["net2", "net3", "Y"]);
        assert_eq!(Copies::new(&cell, "C").unwrap().clamped, ["Y", "net2"]);
    }

    #[test]
    fn copies_bring_inner_nets_out_and_rename_their_nodes() {
        let cell = nor3();
        let copies = Copies::new(&cell, "A").unwrap();
        assert!(copies.subckt.starts_with(".subckt sg13g2_nor3_2_nets Y A B C VDD VSS net3\n"), "{}", copies.subckt);
        assert_eq!(copies.ports(&cell, "A", None), "Y A B C vdd vss free_net3 sg13g2_nor3_2_nets");
        assert_eq!(copies.ports(&cell, "A", Some("held")), "held_Y held_A B C vdd vss held_net3 sg13g2_nor3_2_nets");
        assert_eq!(copies.clamps("held"), "vclamp_held_net3 held_net3 0 0\nvclamp_held_Y held_Y 0 0");
        let levels = copies.levels(&cell, "held");
        assert!(levels.contains("let held_level_net3 = v(free_net3)"), "{levels}");
        assert!(levels.contains("let held_level_Y = v(Y)"), "{levels}");
    }

    #[test]
    fn a_net_outside_the_netlist_is_refused() {
        let cell = nor3();
        assert!(Copies::with_clamps(&cell, vec!["net9".to_string()]).is_err());
        assert!(cell.netlist.gated_nets("D", &cell.inputs).is_err());
    }
}
