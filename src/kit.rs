use std::env;
use std::fs;
use std::path::{Path, PathBuf};

use anyhow::{anyhow, bail, Context, Result};

use crate::pool::SimEnv;

pub const KIT_NAME: &str = "ihp-sg13g2";

#[derive(Debug, Clone)]
pub struct Kit {
    pub pdk_root: PathBuf,
    pub dir: PathBuf,
}

impl Kit {
    pub fn from_env() -> Result<Kit> {
        let root = env::var_os("PDK_ROOT")
            .filter(|value| !value.is_empty())
            .ok_or_else(|| anyhow!("PDK_ROOT is not set; it must name the folder that holds {KIT_NAME}"))?;
        Kit::open(Path::new(&root), KIT_NAME)
    }

    pub fn open(pdk_root: &Path, name: &str) -> Result<Kit> {
        if name != KIT_NAME {
            bail!("kit {name:?} is not supported; pincap characterises {KIT_NAME} only");
        }
        if !pdk_root.is_absolute() {
            bail!("PDK_ROOT {} is not an absolute path; give the absolute path of the folder that holds {KIT_NAME}", pdk_root.display());
        }
        if !pdk_root.is_dir() {
            bail!("PDK_ROOT {} is not a folder", pdk_root.display());
        }
        let dir = pdk_root.join(name);
        if !dir.is_dir() {
            bail!("kit folder {} does not exist", dir.display());
        }
        let kit = Kit { pdk_root: pdk_root.to_path_buf(), dir };
        for path in [kit.spiceinit(), kit.corner_lib(), kit.stdcell_spice(), kit.stdcell_lef()] {
            if !path.is_file() {
                bail!("kit file {} is missing", path.display());
            }
        }
        Ok(kit)
    }

    pub fn spiceinit(&self) -> PathBuf {
        self.dir.join("libs.tech/ngspice/.spiceinit")
    }

    pub fn corner_lib(&self) -> PathBuf {
        self.dir.join("libs.tech/ngspice/models/cornerMOSlv.lib")
    }

    pub fn stdcell_spice(&self) -> PathBuf {
        self.dir.join("libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
    }

    pub fn stdcell_lef(&self) -> PathBuf {
        self.dir.join("libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef")
    }

    pub fn tech_lef(&self) -> PathBuf {
        self.dir.join("libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef")
    }

    pub fn extraction_rules(&self) -> PathBuf {
        self.dir.join("libs.tech/magic/ihp-sg13g2-extract.tech")
    }

    pub fn shipped_liberty(&self, corner: &str) -> PathBuf {
        self.dir
            .join("libs.ref/sg13g2_stdcell/lib")
            .join(format!("sg13g2_stdcell_{corner}.lib"))
    }

    pub fn sim_env(&self) -> SimEnv {
        SimEnv {
            pdk_root: self.pdk_root.clone(),
            pdk: KIT_NAME.to_string(),
            spiceinit: self.spiceinit(),
        }
    }

    pub fn corner(&self, name: &str) -> Result<Corner> {
        let text = read(&self.corner_lib())?;
        Corner::from_name(name, &text)
    }

    pub fn cell(&self, name: &str) -> Result<CellNetlist> {
        let text = read(&self.stdcell_spice())?;
        CellNetlist::read(&text, name)
    }

    pub fn area(&self, cell: &str) -> Result<f64> {
        let text = read(&self.stdcell_lef())?;
        lef_area(&text, cell)
    }
}

fn read(path: &Path) -> Result<String> {
    fs::read_to_string(path).with_context(|| format!("cannot read {}", path.display()))
}

// corners

#[derive(Debug, Clone, PartialEq)]
pub struct Corner {
    pub name: String,
    pub section: String,
    pub vdd: f64,
    pub temp: f64,
}

impl Corner {
    /// Reads process, supply and temperature from a shipped corner name such as
    /// typ_1p20V_25C or fast_1p32V_m40C, and checks that the model section exists.
    pub fn from_name(name: &str, corner_lib: &str) -> Result<Corner> {
        let parts: Vec<&str> = name.split('_').collect();
        let [process, supply, temperature] = parts.as_slice() else {
            bail!("corner {name:?} is not of the form PROCESS_VDD_TEMP (typ_1p20V_25C)");
        };
        let section = match *process {
            "typ" => "mos_tt",
            "slow" => "mos_ss",
            "fast" => "mos_ff",
            other => bail!("corner {name:?} has unknown process {other:?}"),
        };
        let vdd = supply
            .strip_suffix('V')
            .map(|value| value.replace('p', "."))
            .and_then(|value| value.parse::<f64>().ok())
            .ok_or_else(|| anyhow!("corner {name:?} has no supply such as 1p20V"))?;
        let temp = temperature
            .strip_suffix('C')
            .map(|value| value.replacen('m', "-", 1))
            .and_then(|value| value.parse::<f64>().ok())
            .ok_or_else(|| anyhow!("corner {name:?} has no temperature such as 25C or m40C"))?;
        if !has_section(corner_lib, section) {
            bail!("cornerMOSlv.lib has no section {section} for corner {name}");
        }
        Ok(Corner { name: name.to_string(), section: section.to_string(), vdd, temp })
    }
}

/// True where a `.lib NAME` line opens the section; the kit writes `.LIB mos_tt`.
pub fn has_section(text: &str, section: &str) -> bool {
    text.lines().any(|line| {
        let mut words = line.split_whitespace();
        matches!(
            (words.next(), words.next(), words.next()),
            (Some(keyword), Some(name), None)
                if keyword.eq_ignore_ascii_case(".lib") && name.eq_ignore_ascii_case(section)
        )
    })
}

// cell netlists

#[derive(Debug, Clone, PartialEq)]
pub struct Transistor {
    pub name: String,
    pub drain: String,
    pub gate: String,
    pub source: String,
    pub bulk: String,
    pub model: String,
    /// Drawn width in metres, where the line gives one.
    pub width: Option<f64>,
}

/// A SPICE value such as 740.00n or 1.12u.
pub fn spice_value(text: &str) -> Option<f64> {
    let lower = text.to_ascii_lowercase();
    let split = lower.find(|c: char| c.is_ascii_alphabetic()).unwrap_or(lower.len());
    let number: f64 = lower[..split].parse().ok()?;
    let scale = match &lower[split..] {
        "" => 1.0,
        "meg" => 1e6,
        "k" => 1e3,
        "m" => 1e-3,
        "u" => 1e-6,
        "n" => 1e-9,
        "p" => 1e-12,
        "f" => 1e-15,
        _ => return None,
    };
    Some(number * scale)
}

#[derive(Debug, Clone)]
pub struct CellNetlist {
    pub name: String,
    pub ports: Vec<String>,
    pub text: String,
    pub transistors: Vec<Transistor>,
}

impl CellNetlist {
    pub fn read(spice: &str, cell: &str) -> Result<CellNetlist> {
        let mut lines = Vec::new();
        let mut inside = false;
        for line in spice.lines() {
            let mut words = line.split_whitespace();
            let first = words.next().unwrap_or("");
            if !inside && first.eq_ignore_ascii_case(".subckt") && words.next() == Some(cell) {
                inside = true;
            }
            if inside {
                lines.push(line.trim_end());
                if first.eq_ignore_ascii_case(".ends") {
                    break;
                }
            }
        }
        if lines.is_empty() {
            bail!("cell {cell:?} is not in the kit's SPICE netlist");
        }
        if !lines.last().is_some_and(|line| line.to_ascii_lowercase().starts_with(".ends")) {
            bail!("cell {cell:?} has no .ends in the kit's SPICE netlist");
        }

        let ports: Vec<String> = lines[0].split_whitespace().skip(2).map(str::to_string).collect();
        let mut transistors = Vec::new();
        for line in &lines[1..lines.len() - 1] {
            let words: Vec<&str> = line.split_whitespace().collect();
            let Some(first) = words.first() else { continue };
            if first.starts_with('*') {
                continue;
            }
            if !first.to_ascii_uppercase().starts_with('X') || words.len() < 6 {
                bail!("cell {cell}: cannot read device line {line:?}");
            }
            transistors.push(Transistor {
                name: first.to_string(),
                drain: words[1].to_string(),
                gate: words[2].to_string(),
                source: words[3].to_string(),
                bulk: words[4].to_string(),
                model: words[5].to_string(),
                width: words[6..]
                    .iter()
                    .find_map(|word| word.to_ascii_lowercase().strip_prefix("w=").map(str::to_string))
                    .map(|value| spice_value(&value).ok_or_else(|| anyhow!("cell {cell}: cannot read the width in {line:?}")))
                    .transpose()?,
            });
        }
        Ok(CellNetlist { name: cell.to_string(), ports, text: lines.join("\n") + "\n", transistors })
    }

    pub fn supplies(&self) -> (Vec<String>, Vec<String>) {
        let power = self.ports.iter().filter(|port| port.starts_with("VDD")).cloned().collect();
        let ground = self.ports.iter().filter(|port| port.starts_with("VSS")).cloned().collect();
        (power, ground)
    }

    pub fn signal_ports(&self) -> Vec<String> {
        self.ports
            .iter()
            .filter(|port| !port.starts_with("VDD") && !port.starts_with("VSS"))
            .cloned()
            .collect()
    }

    /// Nets that a drain or source of a transistor gated by `pin` reaches, in netlist order,
    /// leaving out the supplies and the cell's inputs, which the bench drives anyway.
    pub fn gated_nets(&self, pin: &str, inputs: &[String]) -> Result<Vec<String>> {
        if !self.ports.iter().any(|port| port == pin) {
            bail!("cell {}: {pin} is not a port", self.name);
        }
        let mut nets: Vec<String> = Vec::new();
        for device in self.transistors.iter().filter(|device| device.gate == pin) {
            let model = device.model.to_ascii_lowercase();
            if !(model.ends_with("nmos") || model.ends_with("pmos")) {
                bail!("cell {}: {} is not a transistor, so the netlist is not flat", self.name, device.name);
            }
            for net in [&device.drain, &device.source] {
                let supply = net.starts_with("VDD") || net.starts_with("VSS");
                if !supply && !inputs.contains(net) && !nets.contains(net) {
                    nets.push(net.clone());
                }
            }
        }
        if nets.is_empty() {
            bail!("cell {}: no transistor gated by {pin} reaches a net to clamp", self.name);
        }
        Ok(nets)
    }

    /// The subcircuit under a new name with inner nets brought out as extra ports, after the
    /// kit's own ports.
    pub fn with_ports(&self, name: &str, nets: &[String]) -> Result<String> {
        let mut lines = self.text.lines();
        lines.next();
        let mut extra = Vec::new();
        for net in nets {
            if !self.ports.contains(net) {
                let used = self.transistors.iter().any(|device| [&device.drain, &device.gate, &device.source].contains(&net));
                if !used {
                    bail!("cell {}: net {net} is not in the netlist", self.name);
                }
                extra.push(net.as_str());
            }
        }
        let mut text = format!(".subckt {name} {}", self.ports.join(" "));
        for net in extra {
            text.push(' ');
            text.push_str(net);
        }
        text.push('\n');
        for line in lines {
            text.push_str(line);
            text.push('\n');
        }
        Ok(text)
    }

    /// Inner nets of `nets`, those that are not ports, in the order given.
    pub fn inner<'a>(&self, nets: &'a [String]) -> Vec<&'a String> {
        nets.iter().filter(|net| !self.ports.contains(net)).collect()
    }
}

// LEF

pub fn lef_area(lef: &str, cell: &str) -> Result<f64> {
    let mut inside = false;
    for line in lef.lines() {
        let words: Vec<&str> = line.split_whitespace().collect();
        match words.as_slice() {
            ["MACRO", name, ..] => inside = *name == cell,
            ["SIZE", width, "BY", height, ..] if inside => {
                let width: f64 = width.parse().with_context(|| format!("LEF {cell}: width {width:?}"))?;
                let height: f64 = height.parse().with_context(|| format!("LEF {cell}: height {height:?}"))?;
                return Ok(width * height);
            }
            _ => {}
        }
    }
    bail!("cell {cell:?} has no SIZE in the kit's LEF")
}
