use std::collections::BTreeMap;
use std::fmt::Write;
use std::fs;
use std::path::{Path, PathBuf};
use std::process::Command;

use anyhow::{anyhow, bail, Context, Result};
use serde::Deserialize;

use crate::deck::{spice, vars, RING};
use crate::kit::Corner;
use crate::logic::State;
use crate::measure::timing::edge::read_wrdata;
use crate::measure::{instance_nodes, state_label, CellSpec};
use crate::pool::{run_tool, Pool};
use crate::spef::{self, Chain};
use crate::wire::{self, Layer};

/// Largest error of a predicted period against the closed ngspice ring.
pub const PERIOD_LIMIT: f64 = 0.10;

/// The input transition at the break is settled once neither edge's transition at the end of
/// the path moves by this share of the one set at the break, within `SLEW_ROUNDS` timings.
pub const SLEW_SETTLE: f64 = 0.01;
pub const SLEW_ROUNDS: usize = 5;

/// Cycles of the closed ring left out at the start, and the least number measured after them.
pub const SKIPPED_CYCLES: usize = 3;
pub const MEASURED_CYCLES: usize = 6;

/// The closed ring runs for this many periods, at a fixed step of the period over
/// `STEPS_PER_PERIOD`, both from the predicted period and, on a second run, from the first
/// run's own.
const RUN_PERIODS: f64 = 14.0;
const STEPS_PER_PERIOD: f64 = 2000.0;

/// One ring: `stages` copies of `cell` closed through `pin`, every other input tied, and one
/// metal segment on every stage output.
#[derive(Debug, Clone, PartialEq)]
pub struct Ring {
    pub cell: String,
    pub pin: String,
    pub stages: usize,
    pub ties: State,
    pub layer: String,
    pub width: f64,
    pub length: f64,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct RingFile {
    ring: Vec<RingEntry>,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct RingEntry {
    cell: String,
    pin: String,
    stages: usize,
    #[serde(default)]
    ties: BTreeMap<String, u8>,
    layer: String,
    width: f64,
    length: f64,
}

/// Reads a list of rings, each a `[[ring]]` table.
pub fn read_rings(text: &str) -> Result<Vec<Ring>> {
    let file: RingFile = toml::from_str(text).context("cannot read the ring list")?;
    if file.ring.is_empty() {
        bail!("the ring list holds no ring");
    }
    file.ring
        .into_iter()
        .map(|entry| {
            let mut ties = State::new();
            for (pin, level) in entry.ties {
                match level {
                    0 | 1 => ties.insert(pin, level == 1),
                    other => bail!("ring of {} through {}: pin {pin} is tied to {other}, not 0 or 1", entry.cell, entry.pin),
                };
            }
            Ok(Ring { cell: entry.cell, pin: entry.pin, stages: entry.stages, ties, layer: entry.layer, width: entry.width, length: entry.length })
        })
        .collect()
}

/// Tie levels as `--tie` gives them, such as B=1,C=0.
pub fn parse_ties(entries: &[String]) -> Result<State> {
    let mut ties = State::new();
    for entry in entries.iter().map(|entry| entry.trim()).filter(|entry| !entry.is_empty()) {
        let Some((pin, level)) = entry.split_once('=').filter(|(pin, _)| !pin.trim().is_empty()) else { bail!("tie {entry:?} is not PIN=0 or PIN=1") };
        let level = match level.trim() {
            "0" => false,
            "1" => true,
            other => bail!("tie {entry:?}: level {other:?} is not 0 or 1"),
        };
        if ties.insert(pin.trim().to_string(), level).is_some() {
            bail!("pin {} is tied twice", pin.trim());
        }
    }
    Ok(ties)
}

impl Ring {
    /// Fails unless the ring can oscillate: an odd number of at least three stages, every
    /// other input of the cell tied once, and the cell inverting through the pin in that state.
    pub fn check(&self, cell: &CellSpec) -> Result<()> {
        if cell.name() != self.cell {
            bail!("the ring is of {}, not {}", self.cell, cell.name());
        }
        if self.stages < 3 {
            bail!("a ring needs at least three stages, not {}", self.stages);
        }
        if self.stages % 2 == 0 {
            bail!("a ring of {} stages of an inverting cell latches at a stable state and does not oscillate: give an odd number of stages", self.stages);
        }
        if !cell.inputs.contains(&self.pin) {
            bail!("{} has no input {} (inputs {})", self.cell, self.pin, cell.inputs.join(", "));
        }
        let sides: Vec<&String> = cell.inputs.iter().filter(|input| **input != self.pin).collect();
        for pin in self.ties.keys() {
            if !sides.contains(&pin) {
                bail!("{pin} is not a side input of {} through {}", self.cell, self.pin);
            }
        }
        for side in &sides {
            if !self.ties.contains_key(*side) {
                bail!("side input {side} of {} is not tied: give it with --tie {side}=0 or {side}=1", self.cell);
            }
        }
        let mut levels = self.ties.clone();
        let mut output = |level: bool| {
            levels.insert(self.pin.clone(), level);
            cell.function.eval(&levels)
        };
        let (at_low, at_high) = (output(false)?, output(true)?);
        if !(at_low && !at_high) {
            bail!(
                "with {} the output {} of {} is {} with {}=0 and {} with {}=1, so the chain does not invert",
                state_label(&self.ties),
                cell.output,
                self.cell,
                u8::from(at_low),
                self.pin,
                u8::from(at_high),
                self.pin
            );
        }
        Ok(())
    }

    /// The ring as a report names it.
    pub fn label(&self) -> String {
        let ties = if self.ties.is_empty() { String::new() } else { format!(" ({})", state_label(&self.ties)) };
        format!("{} {}{ties}, {} stages, {} um of {} um {}", self.cell, self.pin, self.stages, self.length, self.width, self.layer)
    }

    /// Folder name of the ring's runs.
    pub fn folder_name(&self) -> String {
        format!("{}_{}_{}_{}_{}x{}", self.cell, self.pin, self.stages, self.layer, self.width, self.length)
    }

    /// The opened ring: the stages from the break, and one more copy after the last stage.
    pub fn chain(&self, cell: &CellSpec) -> Chain {
        Chain {
            cell: self.cell.clone(),
            input: self.pin.clone(),
            output: cell.output.clone(),
            stages: self.stages,
            ties: self.ties.iter().map(|(pin, level)| (pin.clone(), *level)).collect(),
            load_copy: true,
        }
    }

    /// Capacitance of one segment, from the kit's layer data.
    pub fn segment(&self, layers: &[Layer]) -> Result<f64> {
        Ok(wire::layer(layers, &self.layer)?.segment(self.width, self.length)?.capacitance())
    }
}

// timing with OpenSTA

/// Input transitions at the break, in ns.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Slews {
    pub rise: f64,
    pub fall: f64,
}

/// Arrival and transition of each edge at the load copy's input, in ns, from one OpenSTA run.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Timing {
    pub arrival_rise: f64,
    pub arrival_fall: f64,
    pub slew_rise: f64,
    pub slew_fall: f64,
}

impl Timing {
    /// The rise-launched path delay plus the fall-launched one, in ns. In a chain of an odd
    /// number of inverting stages the edge that arrives falling was launched rising.
    pub fn period(&self) -> f64 {
        self.arrival_rise + self.arrival_fall
    }

    fn arriving(&self) -> Slews {
        Slews { rise: self.slew_rise, fall: self.slew_fall }
    }
}

/// A settled prediction and the rounds that led to it.
#[derive(Debug, Clone, PartialEq)]
pub struct Prediction {
    pub timing: Timing,
    pub rounds: Vec<(Slews, Timing)>,
}

impl Prediction {
    pub fn period(&self) -> f64 {
        self.timing.period() * 1e-9
    }

    pub fn slews(&self) -> Slews {
        self.rounds.last().map(|(slews, _)| *slews).unwrap_or(Slews { rise: f64::NAN, fall: f64::NAN })
    }
}

/// The largest relative change between the transitions set at the break and those arriving.
pub fn slew_change(set: Slews, arriving: Slews) -> f64 {
    ((arriving.rise - set.rise) / set.rise).abs().max(((arriving.fall - set.fall) / set.fall).abs())
}

/// Times the chain with the transitions at the break set to those arriving at its end, until
/// they change by less than `SLEW_SETTLE`; a chain that has not settled after `SLEW_ROUNDS`
/// timings is an error.
pub fn settle(first: Slews, mut time: impl FnMut(Slews) -> Result<Timing>) -> Result<Prediction> {
    let mut slews = first;
    let mut rounds = Vec::new();
    for round in 1..=SLEW_ROUNDS {
        for value in [slews.rise, slews.fall] {
            if !(value.is_finite() && value > 0.0) {
                bail!("round {round}: the input transition {value} ns at the break is not a positive number");
            }
        }
        let timing = time(slews).with_context(|| format!("round {round} of the transition at the break"))?;
        rounds.push((slews, timing));
        if slew_change(slews, timing.arriving()) < SLEW_SETTLE {
            return Ok(Prediction { timing, rounds });
        }
        slews = timing.arriving();
    }
    let (set, last) = rounds[rounds.len() - 1];
    bail!(
        "the transition at the break had not settled within {SLEW_ROUNDS} rounds: the last set {:.6} ns rising and {:.6} ns falling, and {:.6} and {:.6} ns arrived ({:.2} percent, limit {} percent)",
        set.rise,
        set.fall,
        last.slew_rise,
        last.slew_fall,
        100.0 * slew_change(set, last.arriving()),
        100.0 * SLEW_SETTLE
    )
}

/// Reads the arrival and transition lines of sta/ring.tcl. A value that is not a finite
/// positive number, as OpenSTA's INF where no arc is enabled in the tied state, is an error.
pub fn parse_timing(text: &str) -> Result<Timing> {
    let value = |key: &str| -> Result<f64> {
        let line = text
            .lines()
            .find_map(|line| line.strip_prefix(key).and_then(|rest| rest.strip_prefix(" = ")))
            .ok_or_else(|| anyhow!("no line {key:?}"))?;
        let number: f64 = line.trim().parse().map_err(|_| anyhow!("{key}: {line:?} is not a number"))?;
        if !(number.is_finite() && number > 0.0) {
            bail!("{key} is {}: no path reaches the end of the chain, so no timing arc is enabled in the tied state", line.trim());
        }
        Ok(number)
    };
    Ok(Timing { arrival_rise: value("arrival rise")?, arrival_fall: value("arrival fall")?, slew_rise: value("slew rise")?, slew_fall: value("slew fall")? })
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Analysis {
    Min,
    Max,
}

impl Analysis {
    pub fn name(self) -> &'static str {
        match self {
            Analysis::Min => "min",
            Analysis::Max => "max",
        }
    }
}

/// The files of one opened ring that OpenSTA reads.
pub struct StaDesign {
    pub script: PathBuf,
    pub verilog: PathBuf,
    pub spef: PathBuf,
    pub end_pin: String,
    pub stages: usize,
    pub folder: PathBuf,
}

impl StaDesign {
    /// Writes the chain's Verilog and SPEF into `folder`.
    pub fn write(script: &Path, chain: &Chain, segment: f64, folder: &Path) -> Result<StaDesign> {
        fs::create_dir_all(folder).with_context(|| format!("cannot create {}", folder.display()))?;
        // OpenSTA runs in the folder, so every path it is given is absolute
        let folder = &fs::canonicalize(folder).with_context(|| format!("cannot find {}", folder.display()))?;
        let verilog = folder.join("chain.v");
        let parasitics = folder.join("chain.spef");
        fs::write(&verilog, spef::verilog(chain)?).with_context(|| format!("cannot write {}", verilog.display()))?;
        fs::write(&parasitics, spef::write(chain, segment)?).with_context(|| format!("cannot write {}", parasitics.display()))?;
        let end_pin = chain.end_pin().ok_or_else(|| anyhow!("the chain has no load copy, so no path ends after the last stage"))?;
        Ok(StaDesign { script: script.to_path_buf(), verilog, spef: parasitics, end_pin, stages: chain.stages, folder: folder.to_path_buf() })
    }

    /// One OpenSTA run of the chain with `library`, in one analysis, with the given transitions
    /// at the break.
    pub fn time(&self, library: &Path, analysis: Analysis, slews: Slews, log_name: &str) -> Result<Timing> {
        let mut command = Command::new("sta");
        command
            .args(["-no_init", "-no_splash", "-exit"])
            .arg(&self.script)
            .current_dir(&self.folder)
            .env("LIB", library)
            .env("VERILOG", &self.verilog)
            .env("SPEF", &self.spef)
            .env("END_PIN", &self.end_pin)
            .env("STAGES", self.stages.to_string())
            .env("RISE_SLEW", format!("{}", slews.rise))
            .env("FALL_SLEW", format!("{}", slews.fall))
            .env("ANALYSIS", analysis.name());
        let (status, text) = run_tool(&mut command, "sta (OpenSTA)", &self.folder.join(log_name))?;
        if !status.success() {
            bail!("{} failed with {} ({status}): {}", self.script.display(), library.display(), text.trim());
        }
        parse_timing(&text).with_context(|| format!("{} with {}", self.script.display(), library.display()))
    }

    /// The settled prediction with one library and analysis.
    pub fn predict(&self, library: &Path, analysis: Analysis, first: Slews, label: &str) -> Result<Prediction> {
        let mut round = 0;
        settle(first, |slews| {
            round += 1;
            self.time(library, analysis, slews, &format!("sta_{label}_{}_{round}.log", analysis.name()))
        })
    }
}

// the closed ring in ngspice

/// The closed ring's deck: stage k takes n{k} and drives n{k+1}, the last drives n0, every
/// stage output carries one segment, and the nodes start from alternating rails.
pub fn deck(ring: &Ring, cell: &CellSpec, corner: &Corner, segment: f64, step: f64, stop: f64, waveform: &str) -> Result<String> {
    if !(step.is_finite() && step > 0.0 && stop.is_finite() && stop > step) {
        bail!("the ring's run needs a positive step and a longer stop, not {step:e} and {stop:e} s");
    }
    let vdd = corner.vdd;
    let net = |index: usize| format!("n{}", index % ring.stages);
    let mut instances = Vec::new();
    for stage in 0..ring.stages {
        let nodes = instance_nodes(&cell.netlist.ports, |port| {
            if port == ring.pin {
                net(stage)
            } else if port == cell.output {
                net(stage + 1)
            } else {
                match ring.ties.get(port) {
                    Some(true) => "tie1".to_string(),
                    Some(false) => "tie0".to_string(),
                    None => format!("open_{port}"),
                }
            }
        });
        if let Some(open) = nodes.iter().find(|node| node.starts_with("open_")) {
            bail!("{} port {} is neither the ring's pin, its output nor tied", ring.cell, &open[5..]);
        }
        instances.push(format!("x{stage} {} {}", nodes.join(" "), ring.cell));
        instances.push(format!("cseg{stage} {} 0 {}", net(stage + 1), spice(segment)));
    }
    let start: Vec<String> = (0..ring.stages).map(|index| format!("v(n{index})={}", if index % 2 == 0 { 0.0 } else { vdd })).collect();
    let mut ties = Vec::new();
    for (level, node) in [(false, "tie0"), (true, "tie1")] {
        if ring.ties.values().any(|tied| *tied == level) {
            ties.push(format!("v{node} {node} 0 {}", if level { vdd } else { 0.0 }));
        }
    }
    let tied = if ring.ties.is_empty() { String::new() } else { format!(" with {}", state_label(&ring.ties)) };
    let fields = vars([
        ("stages", ring.stages.to_string()),
        ("cell", ring.cell.clone()),
        ("pin", ring.pin.clone()),
        ("tied", tied),
        ("segment", spice(segment)),
        ("section", corner.section.clone()),
        ("temp", format!("{}", corner.temp)),
        ("vdd", format!("{vdd}")),
        ("subckt", cell.netlist.text.trim_end().to_string()),
        ("ties", if ties.is_empty() { "* no side inputs".to_string() } else { ties.join("\n") }),
        ("instances", instances.join("\n")),
        ("start", start.join(" ")),
        ("step", spice(step)),
        ("stop", spice(stop)),
        ("waveform", waveform.to_string()),
    ]);
    RING.render(&fields, &[])
}

/// Times at which `volts` crosses `level` going up, by linear interpolation between samples.
pub fn rising_crossings(times: &[f64], volts: &[f64], level: f64) -> Vec<f64> {
    let mut crossings = Vec::new();
    for index in 1..times.len().min(volts.len()) {
        let (before, after) = (volts[index - 1], volts[index]);
        if before < level && after >= level {
            let share = (level - before) / (after - before);
            crossings.push(times[index - 1] + share * (times[index] - times[index - 1]));
        }
    }
    crossings
}

/// The ring's period as ngspice gives it.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Oscillation {
    pub period: f64,
    pub cycles: usize,
    pub step: f64,
}

/// The mean period over every whole cycle after the first `SKIPPED_CYCLES`, at least
/// `MEASURED_CYCLES` of them, from the rising crossings of one node at half the supply.
pub fn period_of(times: &[f64], volts: &[f64], vdd: f64) -> Result<(f64, usize)> {
    let crossings = rising_crossings(times, volts, 0.5 * vdd);
    let end = times.last().copied().unwrap_or(0.0);
    if crossings.len() < 2 {
        let (low, high) = volts.iter().fold((f64::INFINITY, f64::NEG_INFINITY), |(low, high), value| (low.min(*value), high.max(*value)));
        bail!(
            "the ring does not oscillate: its node rose through {} V {} times in {:.3} ns, between {low:.3} and {high:.3} V",
            0.5 * vdd,
            crossings.len(),
            end * 1e9
        );
    }
    let cycles = crossings.len() - 1;
    if cycles < SKIPPED_CYCLES + MEASURED_CYCLES {
        bail!(
            "the run holds {cycles} whole cycles in {:.3} ns, fewer than the {SKIPPED_CYCLES} left out and {MEASURED_CYCLES} measured",
            end * 1e9
        );
    }
    let measured = cycles - SKIPPED_CYCLES;
    Ok(((crossings[cycles] - crossings[SKIPPED_CYCLES]) / measured as f64, measured))
}

/// One run of the closed ring in `folder` at a fixed step, and the waveform of its node n0.
#[allow(clippy::too_many_arguments)]
pub fn run_closed(pool: &Pool, ring: &Ring, cell: &CellSpec, corner: &Corner, segment: f64, step: f64, stop: f64, folder: &Path) -> Result<(Vec<f64>, Vec<f64>)> {
    let waveform = "ring_n0.txt";
    let deck = deck(ring, cell, corner, segment, step, stop, waveform)?;
    let path = folder.join(waveform);
    match fs::remove_file(&path) {
        Err(error) if error.kind() != std::io::ErrorKind::NotFound => return Err(error).with_context(|| format!("cannot remove {}", path.display())),
        _ => {}
    }
    pool.run_in("ring", &deck, folder)?;
    let text = fs::read_to_string(&path).with_context(|| format!("the ring run wrote no waveform {}", path.display()))?;
    let waveform = read_wrdata(&text).with_context(|| path.display().to_string())?;
    fs::remove_file(&path).with_context(|| format!("cannot remove {}", path.display()))?;
    Ok(waveform)
}

/// Runs the closed ring in `folder`, first for the predicted period and, where that run holds
/// too few cycles, once more for the period it showed.
pub fn simulate(pool: &Pool, ring: &Ring, cell: &CellSpec, corner: &Corner, segment: f64, predicted: f64, folder: &Path) -> Result<Oscillation> {
    if !(predicted.is_finite() && predicted > 0.0) {
        bail!("the ring's run needs a positive period to set its step and length, not {predicted:e} s");
    }
    let mut period = predicted;
    for attempt in 1..=2 {
        let (times, volts) = run_closed(pool, ring, cell, corner, segment, period / STEPS_PER_PERIOD, period * RUN_PERIODS, folder)?;
        match period_of(&times, &volts, corner.vdd) {
            Ok((measured, cycles)) => return Ok(Oscillation { period: measured, cycles, step: period / STEPS_PER_PERIOD }),
            Err(error) if attempt == 1 => {
                let crossings = rising_crossings(&times, &volts, 0.5 * corner.vdd);
                if crossings.len() < 2 {
                    return Err(error);
                }
                period = (crossings[crossings.len() - 1] - crossings[0]) / (crossings.len() - 1) as f64;
            }
            Err(error) => return Err(error),
        }
    }
    unreachable!("the second run returns")
}

// a run of rings

/// What every ring of a run shares.
pub struct Setup<'a> {
    pub corner: &'a Corner,
    pub cells: &'a [CellSpec],
    pub layers: &'a [Layer],
    /// The library whose prediction is held to the limit, and the shipped one.
    pub library: &'a Path,
    pub shipped: &'a Path,
    /// Transitions at the break for the first timing of every prediction.
    pub first: Slews,
    pub script: &'a Path,
    /// Each ring runs in a folder of its own under this one.
    pub folder: &'a Path,
}

/// Predicts one ring with both libraries and runs it closed in ngspice.
pub fn run_ring(pool: &Pool, setup: &Setup, ring: &Ring) -> Result<RingResult> {
    let cell = setup.cells.iter().find(|cell| cell.name() == ring.cell).ok_or_else(|| anyhow!("{} is not among the built cells", ring.cell))?;
    ring.check(cell)?;
    let segment = ring.segment(setup.layers)?;
    let folder = setup.folder.join(ring.folder_name());
    let design = StaDesign::write(setup.script, &ring.chain(cell), segment, &folder)?;
    let ours = design.predict(setup.library, Analysis::Max, setup.first, "ours").with_context(|| format!("{} with {}", ring.label(), setup.library.display()))?;
    // the report gives the cause alone, without the script's and the library's paths
    let shipped = [Analysis::Min, Analysis::Max].map(|analysis| design.predict(setup.shipped, analysis, setup.first, "shipped").map_err(|error| error.root_cause().to_string()));
    let ngspice = simulate(pool, ring, cell, setup.corner, segment, ours.period(), &folder).with_context(|| ring.label())?;
    Ok(RingResult { ring: ring.clone(), segment, ngspice, ours, shipped })
}

/// Every ring of a list, on as many threads as the pool has workers, in list order.
pub fn run_rings(pool: &Pool, setup: &Setup, rings: &[Ring]) -> Result<Vec<RingResult>> {
    let next = std::sync::atomic::AtomicUsize::new(0);
    let results: Vec<std::sync::Mutex<Option<Result<RingResult>>>> = rings.iter().map(|_| std::sync::Mutex::new(None)).collect();
    std::thread::scope(|scope| {
        for _ in 0..pool.workers().min(rings.len()) {
            scope.spawn(|| loop {
                let index = next.fetch_add(1, std::sync::atomic::Ordering::SeqCst);
                let Some(ring) = rings.get(index) else { break };
                let result = run_ring(pool, setup, ring);
                *results[index].lock().unwrap() = Some(result);
            });
        }
    });
    results
        .into_iter()
        .zip(rings)
        .map(|(slot, ring)| slot.into_inner().unwrap().unwrap_or_else(|| Err(anyhow!("{} was not run", ring.label()))))
        .collect()
}

// the study of the written capacitance and the input edge

/// Rise and fall capacitance of one pin, in farads.
#[derive(Debug, Clone, PartialEq)]
pub struct PinValues {
    pub cell: String,
    pub pin: String,
    pub rise: f64,
    pub fall: f64,
}

/// The library text with the `capacitance`, `rise_capacitance` and `fall_capacitance` of the
/// given pins replaced, the first the mean of the other two, in the library's unit `unit` (F).
pub fn with_capacitances(text: &str, values: &[PinValues], unit: f64) -> Result<String> {
    let mut lines: Vec<String> = text.lines().map(str::to_string).collect();
    for value in values {
        let cell_start = lines.iter().position(|line| *line == format!("  cell ({}) {{", value.cell)).ok_or_else(|| anyhow!("the library has no cell {}", value.cell))?;
        let cell_end = (cell_start..lines.len()).find(|index| lines[*index] == "  }").ok_or_else(|| anyhow!("cell {} is not closed", value.cell))?;
        let pin_start = (cell_start..cell_end).find(|index| lines[*index] == format!("    pin ({}) {{", value.pin)).ok_or_else(|| anyhow!("{} has no pin {}", value.cell, value.pin))?;
        let pin_end = (pin_start..cell_end).find(|index| lines[*index] == "    }").ok_or_else(|| anyhow!("pin {} of {} is not closed", value.pin, value.cell))?;
        for (name, farads) in [("capacitance", 0.5 * (value.rise + value.fall)), ("rise_capacitance", value.rise), ("fall_capacitance", value.fall)] {
            if !(farads.is_finite() && farads > 0.0) {
                bail!("{} {} {name} {farads:e} F is not a positive capacitance", value.cell, value.pin);
            }
            let prefix = format!("      {name} : ");
            let found: Vec<usize> = (pin_start..pin_end).filter(|index| lines[*index].starts_with(&prefix)).collect();
            let [index] = found.as_slice() else { bail!("pin {} of {} holds {} lines {name}, not one", value.pin, value.cell, found.len()) };
            lines[*index] = format!("{prefix}{} ;", crate::liberty::writer::number(farads / unit));
        }
    }
    Ok(lines.join("\n") + "\n")
}

/// The mean over the side states of every pin of `cells` of one value of the rows of
/// states.csv, such as C_ramp after the opposite edge.
pub fn state_means(rows: &[crate::measure::capacitance::states::StateRow], cells: &[String], value: fn(&crate::measure::capacitance::states::StateRow) -> f64) -> Result<Vec<PinValues>> {
    let mut sums: BTreeMap<(String, String), [(f64, usize); 2]> = BTreeMap::new();
    for row in rows.iter().filter(|row| cells.contains(&row.cell)) {
        let entry = sums.entry((row.cell.clone(), row.pin.clone())).or_insert([(0.0, 0); 2]);
        let slot = &mut entry[usize::from(row.edge == crate::measure::Edge::Fall)];
        slot.0 += value(row);
        slot.1 += 1;
    }
    for cell in cells {
        if !sums.keys().any(|(name, _)| name == cell) {
            bail!("states.csv has no row of {cell}");
        }
    }
    sums.into_iter()
        .map(|((cell, pin), [(rise, rises), (fall, falls)])| {
            if rises == 0 || falls == 0 {
                bail!("states.csv has no {} row of {cell} {pin}", if rises == 0 { "rising" } else { "falling" });
            }
            Ok(PinValues { cell, pin, rise: rise / rises as f64, fall: fall / falls as f64 })
        })
        .collect()
}

/// One library the study times every ring with.
#[derive(Debug, Clone)]
pub struct Variant {
    pub name: String,
    pub library: PathBuf,
}

/// The error of every ring with every variant, and the worst of each variant.
pub fn study(setup: &Setup, results: &[RingResult], variants: &[Variant]) -> Result<Vec<Vec<f64>>> {
    let mut errors = Vec::new();
    for result in results {
        let cell = setup.cells.iter().find(|cell| cell.name() == result.ring.cell).ok_or_else(|| anyhow!("{} is not among the built cells", result.ring.cell))?;
        let folder = setup.folder.join(result.ring.folder_name());
        let design = StaDesign::write(setup.script, &result.ring.chain(cell), result.segment, &folder)?;
        let mut row = Vec::new();
        for (index, variant) in variants.iter().enumerate() {
            let prediction = design.predict(&variant.library, Analysis::Max, setup.first, &format!("study{index}")).with_context(|| format!("{} with {}", result.ring.label(), variant.name))?;
            row.push(error(prediction.period(), result.ngspice.period));
        }
        errors.push(row);
    }
    Ok(errors)
}

/// The study table: each ring's error with each variant, and each variant's worst.
pub fn study_report(results: &[RingResult], variants: &[Variant], errors: &[Vec<f64>], made_by: &str) -> Result<String> {
    let mut text = String::new();
    writeln!(text, "ring study, {made_by}")?;
    writeln!(text, "error of the predicted period against the closed ngspice ring, in percent, for each library")?;
    writeln!(text)?;
    for (index, variant) in variants.iter().enumerate() {
        writeln!(text, "  {}: {}", index + 1, variant.name)?;
    }
    writeln!(text)?;
    let mut header = format!("{:<70} {:>9}", "ring", "ngspice");
    for index in 0..variants.len() {
        header.push_str(&format!(" {:>7}", index + 1));
    }
    writeln!(text, "{header}")?;
    for (result, row) in results.iter().zip(errors) {
        let mut line = format!("{:<70} {:>9.1}", result.ring.label(), result.ngspice.period * 1e12);
        for value in row {
            line.push_str(&format!(" {:>+7.2}", 100.0 * value));
        }
        writeln!(text, "{line}")?;
    }
    let mut worst = format!("{:<70} {:>9}", "worst", "");
    let mut best: Option<(usize, f64)> = None;
    for index in 0..variants.len() {
        let value = errors.iter().map(|row| row[index]).fold(0.0_f64, |worst, value| if value.abs() > worst.abs() { value } else { worst });
        worst.push_str(&format!(" {:>+7.2}", 100.0 * value));
        if best.is_none_or(|(_, least)| value.abs() < least) {
            best = Some((index, value.abs()));
        }
    }
    writeln!(text, "{worst}")?;
    if let Some((index, value)) = best {
        writeln!(text)?;
        writeln!(text, "least worst error: {} ({:.2} percent)", variants[index].name, 100.0 * value)?;
    }
    Ok(text)
}

// results

/// One ring's ngspice period and its predictions.
#[derive(Debug, Clone)]
pub struct RingResult {
    pub ring: Ring,
    pub segment: f64,
    pub ngspice: Oscillation,
    pub ours: Prediction,
    /// The shipped library in min and max analysis, or why it gave no period.
    pub shipped: [std::result::Result<Prediction, String>; 2],
}

pub fn error(predicted: f64, reference: f64) -> f64 {
    (predicted - reference) / reference
}

impl RingResult {
    pub fn error(&self) -> f64 {
        error(self.ours.period(), self.ngspice.period)
    }

    pub fn passed(&self) -> bool {
        self.error().abs() <= PERIOD_LIMIT
    }

    /// The row of signoff/pending for the arcs a missed ring runs through.
    pub fn row(&self) -> String {
        format!(
            "ring:{}/{}  the ring {} predicts {:.1} ps against {:.1} ps in ngspice ({:+.2} percent, limit {} percent), so the arcs from {} are left out of the written library",
            self.ring.cell,
            self.ring.pin,
            self.ring.label(),
            self.ours.period() * 1e12,
            self.ngspice.period * 1e12,
            100.0 * self.error(),
            100.0 * PERIOD_LIMIT,
            self.ring.pin
        )
    }
}

/// The ring table of `pincap ring`.
pub fn report(results: &[RingResult], corner: &str, made_by: &str) -> Result<String> {
    let mut text = String::new();
    writeln!(text, "ring oscillator periods at {corner}, {made_by}")?;
    writeln!(
        text,
        "the prediction is the rise-launched plus the fall-launched path delay from OpenSTA, with the transition at the break settled; the limit on our library is {} percent of the closed ngspice ring",
        100.0 * PERIOD_LIMIT
    )?;
    writeln!(text)?;
    let shipped_cell = |shipped: &std::result::Result<Prediction, String>, reference: f64| match shipped {
        Ok(prediction) => format!("{:>9.1} {:>+7.2}", prediction.period() * 1e12, 100.0 * error(prediction.period(), reference)),
        Err(_) => format!("{:>9} {:>7}", "no path", ""),
    };
    writeln!(text, "{:<70} {:>9} {:>6} {:>9} {:>17} {:>17} {:>17}  {}", "ring", "segment", "cycles", "ngspice", "ours", "shipped min", "shipped max", "verdict")?;
    writeln!(text, "{:<70} {:>9} {:>6} {:>9} {:>9} {:>7} {:>9} {:>7} {:>9} {:>7}", "", "fF", "", "ps", "ps", "error %", "ps", "error %", "ps", "error %")?;
    for result in results {
        writeln!(
            text,
            "{:<70} {:>9.4} {:>6} {:>9.1} {:>9.1} {:>+7.2} {} {}  {}",
            result.ring.label(),
            result.segment * 1e15,
            result.ngspice.cycles,
            result.ngspice.period * 1e12,
            result.ours.period() * 1e12,
            100.0 * result.error(),
            shipped_cell(&result.shipped[0], result.ngspice.period),
            shipped_cell(&result.shipped[1], result.ngspice.period),
            if result.passed() { "pass" } else { "MISS" }
        )?;
    }
    for result in results {
        for (analysis, shipped) in ["min", "max"].iter().zip(&result.shipped) {
            if let Err(reason) = shipped {
                writeln!(text, "no shipped {analysis} period for {}: {reason}", result.ring.label())?;
            }
        }
    }
    let worst = results.iter().map(|result| result.error()).fold(0.0_f64, |worst, value| if value.abs() > worst.abs() { value } else { worst });
    let missed = results.iter().filter(|result| !result.passed()).count();
    writeln!(text)?;
    writeln!(text, "{} of {} rings within {} percent, worst {:+.2} percent", results.len() - missed, results.len(), 100.0 * PERIOD_LIMIT, 100.0 * worst)?;
    Ok(text)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn timing(slew_rise: f64, slew_fall: f64) -> Timing {
        Timing { arrival_rise: 0.4, arrival_fall: 0.5, slew_rise, slew_fall }
    }

    #[test]
    fn a_change_just_under_the_limit_settles_and_one_just_over_continues() {
        let first = Slews { rise: 0.05, fall: 0.04 };
        let settled = settle(first, |slews| Ok(timing(slews.rise * 1.0099, slews.fall))).unwrap();
        assert_eq!(settled.rounds.len(), 1);

        let mut calls = 0;
        let moving = settle(first, |slews| {
            calls += 1;
            Ok(if calls < 3 { timing(slews.rise, slews.fall * 0.9899) } else { timing(slews.rise, slews.fall) })
        })
        .unwrap();
        assert_eq!(moving.rounds.len(), 3);
        assert!((moving.slews().fall - 0.04 * 0.9899 * 0.9899).abs() < 1e-12);
    }

    #[test]
    fn a_sixth_round_is_refused() {
        let mut calls = 0;
        let error = settle(Slews { rise: 0.05, fall: 0.04 }, |slews| {
            calls += 1;
            Ok(timing(slews.rise * 1.0101, slews.fall))
        })
        .unwrap_err();
        assert_eq!(calls, SLEW_ROUNDS);
        assert!(format!("{error:#}").contains("had not settled within 5 rounds"), "{error:#}");

        // settling on the fifth round is still accepted
        let mut calls = 0;
        let fifth = settle(Slews { rise: 0.05, fall: 0.04 }, |slews| {
            calls += 1;
            Ok(timing(slews.rise, if calls < 5 { slews.fall * 1.02 } else { slews.fall }))
        })
        .unwrap();
        assert_eq!(fifth.rounds.len(), 5);
    }

    #[test]
    fn the_larger_change_of_either_edge_decides() {
        let set = Slews { rise: 0.1, fall: 0.2 };
        assert!((slew_change(set, Slews { rise: 0.102, fall: 0.2 }) - 0.02).abs() < 1e-12);
        assert!((slew_change(set, Slews { rise: 0.1, fall: 0.196 }) - 0.02).abs() < 1e-12);
        assert!((slew_change(set, Slews { rise: 0.101, fall: 0.194 }) - 0.03).abs() < 1e-12);
        assert!((slew_change(set, Slews { rise: 0.097, fall: 0.202 }) - 0.03).abs() < 1e-12);
    }

    #[test]
    fn a_timing_error_or_a_bad_first_slew_fails() {
        assert!(settle(Slews { rise: 0.05, fall: 0.04 }, |_| bail!("sta failed")).is_err());
        for bad in [0.0, -0.01, f64::NAN, f64::INFINITY] {
            assert!(settle(Slews { rise: bad, fall: 0.04 }, |slews| Ok(timing(slews.rise, slews.fall))).is_err(), "{bad}");
        }
    }

    #[test]
    fn the_period_adds_both_launches() {
        assert!((timing(0.1, 0.1).period() - 0.9).abs() < 1e-15);
    }

    #[test]
    fn timing_lines_parse_and_inf_or_garbled_values_fail() {
        let text = "arrival rise = 0.235755\nslew rise = 0.065236\narrival fall = 0.236590\nslew fall = 0.067622\n";
        let timing = parse_timing(text).unwrap();
        assert_eq!(timing, Timing { arrival_rise: 0.235755, arrival_fall: 0.236590, slew_rise: 0.065236, slew_fall: 0.067622 });
        for (from, to) in [("0.235755", "-INF"), ("0.236590", "INF"), ("0.065236", "0.06x"), ("0.067622", "0")] {
            assert!(parse_timing(&text.replace(from, to)).is_err(), "{to}");
        }
        assert!(parse_timing(&text.replace("slew fall", "slope fall")).is_err());
        assert!(parse_timing("").is_err());
    }

    #[test]
    fn the_period_of_a_known_waveform() {
        // a sine of 437 ps, sampled every 0.7 ps over 15 periods
        let period = 437e-12;
        let times: Vec<f64> = (0..(15.0 * period / 0.7e-12) as usize).map(|index| index as f64 * 0.7e-12).collect();
        let volts: Vec<f64> = times.iter().map(|time| 0.6 + 0.6 * (2.0 * std::f64::consts::PI * time / period + 0.3).sin()).collect();
        let (measured, cycles) = period_of(&times, &volts, 1.2).unwrap();
        assert!(((measured - period) / period).abs() < 1e-5, "{measured:e}");
        assert_eq!(cycles, 14 - SKIPPED_CYCLES);

        let crossings = rising_crossings(&[0.0, 1.0, 2.0, 3.0], &[0.0, 1.0, 0.0, 0.6], 0.5);
        assert_eq!(crossings.len(), 2);
        assert!((crossings[0] - 0.5).abs() < 1e-12 && (crossings[1] - (2.0 + 0.5 / 0.6)).abs() < 1e-12, "{crossings:?}");
    }

    #[test]
    fn a_flat_or_short_waveform_fails() {
        let times: Vec<f64> = (0..1000).map(|index| index as f64 * 1e-12).collect();
        let flat = vec![0.6001; 1000];
        let error = period_of(&times, &flat, 1.2).unwrap_err();
        assert!(format!("{error}").contains("does not oscillate"), "{error}");

        // nine whole cycles are the least: three left out and six measured
        for (periods, passes) in [(9.5, true), (8.5, false)] {
            let period = 1000e-12 / periods;
            let volts: Vec<f64> = times.iter().map(|time| 0.6 - 0.6 * (2.0 * std::f64::consts::PI * time / period).cos()).collect();
            assert_eq!(period_of(&times, &volts, 1.2).is_ok(), passes, "{periods} periods");
        }
    }

    #[test]
    fn ties_parse_and_garbled_ones_fail() {
        let ties = parse_ties(&["B=1".to_string(), " C=0 ".to_string()]).unwrap();
        assert_eq!(ties, State::from([("B".to_string(), true), ("C".to_string(), false)]));
        for bad in ["B", "B=2", "B=high", "=1", "B=1=0"] {
            assert!(parse_ties(&[bad.to_string()]).is_err(), "{bad}");
        }
        assert!(parse_ties(&["B=1".to_string(), "B=0".to_string()]).is_err());
        assert!(parse_ties(&[]).unwrap().is_empty());
    }

    fn cell(name: &str, inputs: &[&str], function: &str) -> CellSpec {
        let ports: Vec<&str> = std::iter::once("Y").chain(inputs.iter().copied()).chain(["VDD", "VSS"]).collect();
        let text = format!(".subckt {name} {}\n.ends\n", ports.join(" "));
        CellSpec {
            netlist: crate::kit::CellNetlist::read(&text, name).unwrap(),
            area: 1.0,
            output: "Y".to_string(),
            function: crate::logic::Expr::parse(function).unwrap(),
            function_text: function.to_string(),
            inputs: inputs.iter().map(|input| input.to_string()).collect(),
            max_capacitance: 0.3,
            three_state: None,
        }
    }

    fn ring(cell: &str, pin: &str, stages: usize, ties: &[(&str, bool)]) -> Ring {
        Ring {
            cell: cell.to_string(),
            pin: pin.to_string(),
            stages,
            ties: ties.iter().map(|(pin, level)| (pin.to_string(), *level)).collect(),
            layer: "Metal2".to_string(),
            width: 0.2,
            length: 50.0,
        }
    }

    #[test]
    fn only_an_odd_inverting_ring_is_accepted() {
        let inverter = cell("sg13g2_inv_1", &["A"], "!A");
        ring("sg13g2_inv_1", "A", 11, &[]).check(&inverter).unwrap();
        ring("sg13g2_inv_1", "A", 3, &[]).check(&inverter).unwrap();
        for stages in [10, 2, 1, 0] {
            assert!(ring("sg13g2_inv_1", "A", stages, &[]).check(&inverter).is_err(), "{stages}");
        }
        let error = ring("sg13g2_inv_1", "A", 12, &[]).check(&inverter).unwrap_err();
        assert!(format!("{error}").contains("does not oscillate"), "{error}");
        assert!(ring("sg13g2_inv_1", "B", 11, &[]).check(&inverter).is_err());
        assert!(ring("sg13g2_inv_2", "A", 11, &[]).check(&inverter).is_err());
        assert!(ring("sg13g2_inv_1", "A", 11, &[("B", true)]).check(&inverter).is_err());
    }

    #[test]
    fn the_ties_must_cover_the_side_inputs_and_make_the_cell_invert() {
        let aoi = cell("sg13g2_a22oi_1", &["A1", "A2", "B1", "B2"], "!((A1&A2)|(B1&B2))");
        ring("sg13g2_a22oi_1", "A1", 7, &[("A2", true), ("B1", true), ("B2", false)]).check(&aoi).unwrap();
        ring("sg13g2_a22oi_1", "B2", 7, &[("A1", true), ("A2", false), ("B1", true)]).check(&aoi).unwrap();
        // A2 low blocks A1, and B1 and B2 high hold the output low
        assert!(ring("sg13g2_a22oi_1", "A1", 7, &[("A2", false), ("B1", true), ("B2", false)]).check(&aoi).is_err());
        assert!(ring("sg13g2_a22oi_1", "A1", 7, &[("A2", true), ("B1", true), ("B2", true)]).check(&aoi).is_err());
        // a side input left open or the ring's own pin tied
        assert!(ring("sg13g2_a22oi_1", "A1", 7, &[("A2", true), ("B1", true)]).check(&aoi).is_err());
        assert!(ring("sg13g2_a22oi_1", "A1", 7, &[("A1", true), ("A2", true), ("B1", true), ("B2", false)]).check(&aoi).is_err());

        // a buffer through its input does not invert
        let buffer = cell("sg13g2_buf_1", &["A"], "A");
        let error = ring("sg13g2_buf_1", "A", 7, &[]).check(&buffer).unwrap_err();
        assert!(format!("{error}").contains("does not invert"), "{error}");
    }

    #[test]
    fn the_deck_closes_the_ring_and_starts_from_alternating_rails() {
        let nor = cell("sg13g2_nor3_2", &["A", "B", "C"], "!(A|B|C)");
        let corner = Corner { name: "typ_1p20V_25C".into(), section: "mos_tt".into(), vdd: 1.2, temp: 25.0 };
        let ring = ring("sg13g2_nor3_2", "B", 3, &[("A", false), ("C", false)]);
        let text = deck(&ring, &nor, &corner, 2e-15, 0.15e-12, 4.2e-9, "out.txt").unwrap();
        assert!(text.contains("x0 n1 tie0 n0 tie0 vdd vss sg13g2_nor3_2\ncseg0 n1 0 2.000000e-15\n"), "{text}");
        assert!(text.contains("x2 n0 tie0 n2 tie0 vdd vss sg13g2_nor3_2\ncseg2 n0 0 2.000000e-15\n"), "{text}");
        assert!(text.contains(".ic v(n0)=0 v(n1)=1.2 v(n2)=0\n"));
        assert!(text.contains("vtie0 tie0 0 0\n") && !text.contains("vtie1"));
        assert!(text.contains("tran 1.500000e-13 4.200000e-9 0 1.500000e-13"));
        assert!(deck(&ring, &nor, &corner, 2e-15, 0.0, 4.2e-9, "out.txt").is_err());
        assert!(deck(&ring, &nor, &corner, 2e-15, 0.15e-12, 0.1e-12, "out.txt").is_err());
    }

    #[test]
    fn capacitances_are_replaced_on_the_named_pins_only() {
        let text = include_str!("../liberty/zante_pincap_typ_1p20V_25C.lib");
        let values = [PinValues { cell: "sg13g2_inv_1".into(), pin: "A".into(), rise: 2.5e-15, fall: 2.7e-15 }];
        let changed = with_capacitances(text, &values, 1e-12).unwrap();
        let library = crate::liberty::parse_liberty(&changed).unwrap();
        let pin = library.group("cell", "sg13g2_inv_1").unwrap().group("pin", "A").unwrap();
        let value = |name: &str| pin.simple(name).unwrap().as_f64().unwrap();
        assert_eq!((value("rise_capacitance"), value("fall_capacitance"), value("capacitance")), (0.0025, 0.0027, 0.0026));
        let before = crate::liberty::parse_liberty(text).unwrap();
        let other = |library: &crate::liberty::ast::Library| library.group("cell", "sg13g2_nand2_1").unwrap().group("pin", "A").unwrap().simple("rise_capacitance").unwrap().as_f64();
        assert_eq!(other(&library), other(&before));
        assert_eq!(changed.lines().count(), text.lines().count());

        for (cell, pin, rise) in [("sg13g2_inv_2", "A", 2.5e-15), ("sg13g2_inv_1", "B", 2.5e-15), ("sg13g2_inv_1", "A", 0.0), ("sg13g2_inv_1", "A", f64::NAN)] {
            let values = [PinValues { cell: cell.into(), pin: pin.into(), rise, fall: 2.7e-15 }];
            assert!(with_capacitances(text, &values, 1e-12).is_err(), "{cell} {pin} {rise}");
        }
        let start = text.find("  cell (sg13g2_inv_1) {").unwrap();
        let line = start + text[start..].find("      rise_capacitance : ").unwrap();
        let doubled = format!("{}      rise_capacitance : 0.003 ;\n{}", &text[..line], &text[line..]);
        assert!(with_capacitances(&doubled, &values, 1e-12).is_err());
    }

    #[test]
    fn state_means_are_means_over_the_states_of_each_edge() {
        use crate::measure::capacitance::states::StateRow;
        use crate::measure::Edge;
        let row = |pin: &str, edge: Edge, after: f64| StateRow {
            cell: "sg13g2_nor3_2".into(),
            pin: pin.into(),
            edge,
            state: "B=0 C=0".into(),
            follows: true,
            ramp: 1e-15,
            after,
            whole: 2e-15,
            total: 1e-15,
            held: 1e-15,
        };
        let rows = [row("A", Edge::Rise, 4e-15), row("A", Edge::Rise, 6e-15), row("A", Edge::Fall, 3e-15), row("B", Edge::Rise, 1e-15)];
        let cells = ["sg13g2_nor3_2".to_string()];
        let after = |row: &StateRow| row.after;
        assert!(state_means(&rows, &cells, after).is_err(), "B has no falling row");
        let values = state_means(&rows[..3], &cells, after).unwrap();
        assert_eq!(values.len(), 1);
        assert!((values[0].rise - 5e-15).abs() < 1e-24 && (values[0].fall - 3e-15).abs() < 1e-24);
        assert!(state_means(&rows[..3], &["sg13g2_inv_1".to_string()], after).is_err());
        let ramp = state_means(&rows[..3], &cells, |row| row.ramp).unwrap();
        assert!((ramp[0].rise - 1e-15).abs() < 1e-24);
    }

    #[test]
    fn the_study_names_the_variant_with_the_least_worst_error_in_either_order() {
        let result = RingResult {
            ring: ring("sg13g2_inv_1", "A", 11, &[]),
            segment: 3.66e-15,
            ngspice: Oscillation { period: 1e-9, cycles: 8, step: 0.5e-12 },
            ours: Prediction { timing: timing(0.05, 0.05), rounds: Vec::new() },
            shipped: [Err("none".into()), Err("none".into())],
        };
        let variants = [Variant { name: "first".into(), library: PathBuf::new() }, Variant { name: "second".into(), library: PathBuf::new() }];
        let results = [result.clone(), result];
        for (errors, best) in [(vec![vec![0.08, -0.03], vec![-0.02, 0.05]], "second"), (vec![vec![0.03, -0.08], vec![-0.02, 0.05]], "first")] {
            let text = study_report(&results, &variants, &errors, "made by a test").unwrap();
            assert!(text.contains(&format!("least worst error: {best}")), "{text}");
        }
    }

    #[test]
    fn a_period_just_past_the_limit_misses_on_either_side() {
        let result = |ours_ns: f64| RingResult {
            ring: ring("sg13g2_inv_1", "A", 11, &[]),
            segment: 3.66e-15,
            ngspice: Oscillation { period: 1e-9, cycles: 8, step: 0.5e-12 },
            ours: Prediction { timing: Timing { arrival_rise: 0.5 * ours_ns, arrival_fall: 0.5 * ours_ns, slew_rise: 0.05, slew_fall: 0.05 }, rounds: Vec::new() },
            shipped: [Err("none".into()), Err("none".into())],
        };
        for (ours, passes) in [(1.0999, true), (1.1001, false), (0.9001, true), (0.8999, false)] {
            assert_eq!(result(ours).passed(), passes, "{ours} ns against 1 ns");
        }
        let row = result(1.1001).row();
        assert!(row.starts_with("ring:sg13g2_inv_1/A  ") && row.contains("+10.01 percent"), "{row}");
    }

    #[test]
    fn ring_lists_are_read_and_bad_entries_fail() {
        let text = "[[ring]]\ncell = \"sg13g2_nor3_2\"\npin = \"B\"\nstages = 7\nties = { A = 0, C = 0 }\nlayer = \"Metal3\"\nwidth = 0.2\nlength = 30\n";
        let rings = read_rings(text).unwrap();
        assert_eq!(rings[0].ties, State::from([("A".to_string(), false), ("C".to_string(), false)]));
        assert_eq!(rings[0].label(), "sg13g2_nor3_2 B (A=0 C=0), 7 stages, 30 um of 0.2 um Metal3");
        assert!(read_rings(&text.replace("C = 0", "C = 2")).is_err());
        assert!(read_rings(&text.replace("stages = 7\n", "")).is_err());
        assert!(read_rings(&text.replace("length = 30", "length = 30\nlevel = 1")).is_err());
        assert!(read_rings("").is_err());
    }
}
