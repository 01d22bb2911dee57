use std::fmt::Write as _;
use std::fs;
use std::path::{Path, PathBuf};
use std::time::Instant;

use anyhow::{anyhow, bail, Context, Result};

use crate::kit::{Corner, Kit};
use crate::liberty::writer::{self, CellModel, InputPin, LibraryModel, OutputPin, TimingGroup};
use crate::liberty::{parse_liberty, Library};
use crate::measure::charge::{self, PinCapacitance, RampResult};
use crate::measure::cv::{self, Curve, CvResult};
use crate::measure::held::{self, HeldResult};
use crate::measure::nldm::{self, Arc, ArcTables};
use crate::measure::reference::{self, ReferencePoint, REFERENCE_CELL};
use crate::measure::table::offset_axis;
use crate::measure::{pin_specs, state_code, CellSpec, Edge, PinSpec, Thresholds};
use crate::plot;
use crate::pool::Pool;

/// Cells built at this release, in the order they are written.
pub const CELLS: &[&str] = &["sg13g2_inv_1", "sg13g2_nand2_1", "sg13g2_nor3_2"];
pub const CORNER: &str = "typ_1p20V_25C";
/// Smallest slew and load of every table: the shipped least slew and 1 fF.
pub const LEAST_SLEW: f64 = 0.0186e-9;
pub const LEAST_LOAD: f64 = 1e-15;

pub struct Options {
    pub jobs: usize,
    pub build: PathBuf,
    pub corner: String,
    pub cells: Vec<String>,
}

impl Default for Options {
    fn default() -> Options {
        Options {
            jobs: 2,
            build: PathBuf::from("build"),
            corner: CORNER.to_string(),
            cells: CELLS.iter().map(|cell| cell.to_string()).collect(),
        }
    }
}

pub fn library_name(corner: &str) -> String {
    format!("zante_pincap_{corner}")
}

pub fn library_path(build: &Path, corner: &str) -> PathBuf {
    build.join("lib").join(corner).join(format!("{}.lib", library_name(corner)))
}

pub fn models_dir(build: &Path, corner: &str) -> PathBuf {
    build.join("models").join(corner)
}

/// The shipped Liberty of a corner, parsed, with its header checked against the corner.
pub fn shipped_library(kit: &Kit, corner: &Corner) -> Result<Library> {
    let path = kit.shipped_liberty(&corner.name);
    let text = fs::read_to_string(&path).with_context(|| format!("cannot read the shipped Liberty {}", path.display()))?;
    let library = parse_liberty(&text).map_err(|error| anyhow!("{}: {error}", path.display()))?;
    let nominal = |name: &str| library.simple(name).and_then(|value| value.as_f64());
    if nominal("nom_voltage") != Some(corner.vdd) || nominal("nom_temperature") != Some(corner.temp) {
        bail!(
            "the shipped header of {} gives {:?} V and {:?} C, not the corner's {} V and {} C",
            corner.name,
            nominal("nom_voltage"),
            nominal("nom_temperature"),
            corner.vdd,
            corner.temp
        );
    }
    Ok(library)
}

pub fn cell_specs(kit: &Kit, shipped: &Library, names: &[String]) -> Result<Vec<CellSpec>> {
    names
        .iter()
        .map(|name| {
            let netlist = kit.cell(name)?;
            let area = kit.area(name)?;
            CellSpec::from_shipped(netlist, area, shipped)
        })
        .collect()
}

pub fn slew_axis(shipped: &Library) -> Result<Vec<f64>> {
    let greatest = shipped
        .simple("default_max_transition")
        .and_then(|value| value.as_f64())
        .ok_or_else(|| anyhow!("the shipped header has no default_max_transition"))?;
    let units = writer::Units::from_header(shipped)?;
    Ok(offset_axis(LEAST_SLEW, greatest * units.time, nldm::SLEW_OFFSET, &nldm::AXIS_STEPS))
}

pub fn load_axis(cell: &CellSpec, shipped: &Library) -> Result<Vec<f64>> {
    let units = writer::Units::from_header(shipped)?;
    Ok(offset_axis(LEAST_LOAD, cell.max_capacitance * units.capacitance, nldm::LOAD_OFFSET, &nldm::AXIS_STEPS))
}

pub struct Summary {
    pub library: PathBuf,
    pub report: String,
    pub misses: Vec<String>,
}

pub fn run(kit: &Kit, options: &Options) -> Result<Summary> {
    let started = Instant::now();
    let corner = kit.corner(&options.corner)?;
    let shipped = shipped_library(kit, &corner)?;
    let thresholds = Thresholds::from_header(&shipped)?;
    let units = writer::Units::from_header(&shipped)?;
    let cells = cell_specs(kit, &shipped, &options.cells)?;
    let pool = Pool::new(options.jobs, &options.build, kit.sim_env())?;
    let models = models_dir(&options.build, &corner.name);
    fs::create_dir_all(&models)?;

    // reference point
    let inverter = kit.cell(REFERENCE_CELL)?;
    let results = pool.run(&[reference::job(&corner, &thresholds, &inverter)?])?;
    let reference = reference::from_records(&results[0], &thresholds, corner.vdd)?;
    fs::write(models.join("reference.csv"), reference.to_csv())?;

    // axes
    let slews = slew_axis(&shipped)?;
    let mut loads = Vec::new();
    for cell in &cells {
        loads.push((cell.name().to_string(), load_axis(cell, &shipped)?));
    }
    let loads_of = |cell: &CellSpec| -> Vec<f64> {
        loads.iter().find(|(name, _)| name == cell.name()).map(|(_, axis)| axis.clone()).unwrap_or_default()
    };

    // delay and transition tables
    let mut arcs = Vec::new();
    for index in 0..cells.len() {
        arcs.extend(nldm::arcs_of(&cells, index)?);
    }
    let tables = nldm::characterise(&pool, &corner, &thresholds, &cells, &arcs, &slews, &loads_of)?;

    // C_ramp
    let mut specs = Vec::new();
    for index in 0..cells.len() {
        specs.extend(pin_specs(&cells, index));
    }
    let output_transition = |spec: &PinSpec, slew: f64, load: f64| -> Option<f64> {
        arcs.iter()
            .zip(&tables)
            .find(|(arc, _)| arc.cell == spec.cell && arc.pin == spec.pin && arc.input_edge == spec.edge && arc.state == spec.state)
            .and_then(|(_, arc_tables)| nldm::expected_transition(arc_tables, slew, load))
    };
    let ramps = charge::characterise(&pool, &corner, &thresholds, &cells, &specs, &slews, &loads_of, &reference, &output_transition)?;
    fs::write(models.join("capacitance.csv"), charge::to_csv(&ramps, &cells))?;

    // C_total and C_held
    let held = held::characterise(&pool, &corner, &thresholds, &cells, &specs, &slews, &loads_of, &reference, &output_transition)?;
    fs::write(models.join("held.csv"), held::to_csv(&held, &cells))?;

    // C-V curves
    let curves = cv::characterise(&pool, &corner, &thresholds, &cells, reference.load())?;
    fs::write(models.join("cv.csv"), cv::to_csv(&curves, &cells)?)?;
    let plots = models.join("cv");
    fs::create_dir_all(&plots)?;
    for result in &curves {
        let name = format!("{}_{}_{}.svg", cells[result.cell].name(), result.pin, state_code(&result.state));
        let series: Vec<(&str, Vec<f64>)> = Curve::ALL.iter().map(|curve| Ok((curve.name(), result.grid.curve(*curve)?))).collect::<Result<_>>()?;
        plot::curves_svg(&plots.join(name), &format!("{} at {}", result.label(&cells), corner.name), "bias (V)", &result.grid.grid, &series)?;
    }

    // library
    let mut misses = Vec::new();
    for result in &curves {
        if let Some(miss) = &result.grid.miss {
            misses.push(format!("{}  {miss}", result.key(&cells)));
        }
    }
    let model = library_model(&corner, &cells, &arcs, &tables, &ramps, &slews, units, &mut misses)?;
    let text = writer::write(&model, &shipped)?;
    let library = library_path(&options.build, &corner.name);
    fs::create_dir_all(library.parent().unwrap_or(Path::new(".")))?;
    fs::write(&library, &text)?;
    fs::write(library.with_file_name("misses.txt"), misses.iter().map(|miss| format!("{miss}\n")).collect::<String>())?;

    let measured = Measured { arcs: &arcs, tables: &tables, ramps: &ramps, held: &held, curves: &curves };
    let report = report(&corner, &reference, &cells, &measured, &model, units, &pool, started.elapsed().as_secs_f64(), &misses)?;
    let reports = options.build.join("reports");
    fs::create_dir_all(&reports)?;
    fs::write(reports.join(format!("characterise_{}.txt", corner.name)), &report)?;
    Ok(Summary { library, report, misses })
}

#[allow(clippy::too_many_arguments)]
fn library_model(
    corner: &Corner,
    cells: &[CellSpec],
    arcs: &[Arc],
    tables: &[ArcTables],
    ramps: &[RampResult],
    slews: &[f64],
    units: writer::Units,
    misses: &mut Vec<String>,
) -> Result<LibraryModel> {
    let mut models = Vec::new();
    for (index, cell) in cells.iter().enumerate() {
        let (power, ground) = cell.netlist.supplies();
        let ([power], [ground]) = (power.as_slice(), ground.as_slice()) else {
            bail!("cell {}: one power and one ground port are needed, found {power:?} and {ground:?}", cell.name());
        };

        let mut inputs = Vec::new();
        for pin in &cell.inputs {
            let results: Vec<&RampResult> = ramps.iter().filter(|result| result.spec.cell == index && result.spec.pin == *pin).collect();
            let capacitance: PinCapacitance = charge::pin_capacitance(&results).with_context(|| format!("{} {pin}", cell.name()))?;
            inputs.push(InputPin {
                name: pin.clone(),
                rise_capacitance: capacitance.rise,
                fall_capacitance: capacitance.fall,
                max_transition: *slews.last().unwrap_or(&0.0),
            });
        }

        let mut timing = Vec::new();
        for pin in &cell.inputs {
            let mut group: Option<TimingGroup> = None;
            for (arc, arc_tables) in arcs.iter().zip(tables) {
                if arc.cell != index || arc.pin != *pin {
                    continue;
                }
                let entry = group.get_or_insert_with(|| TimingGroup {
                    related_pin: pin.clone(),
                    timing_sense: arc.sense,
                    timing_type: "combinational".to_string(),
                    when: None,
                    cell_rise: None,
                    rise_transition: None,
                    cell_fall: None,
                    fall_transition: None,
                });
                if let Some(miss) = &arc_tables.miss {
                    misses.push(format!("tables:{}  {miss}", arc.label(cells)));
                    continue;
                }
                let (delay, transition) = arc_tables.tables()?;
                match arc.output_edge {
                    Edge::Rise => {
                        entry.cell_rise = Some(delay);
                        entry.rise_transition = Some(transition);
                    }
                    Edge::Fall => {
                        entry.cell_fall = Some(delay);
                        entry.fall_transition = Some(transition);
                    }
                }
            }
            if let Some(group) = group {
                if group.cell_rise.is_some() || group.cell_fall.is_some() {
                    timing.push(group);
                }
            }
        }

        models.push(CellModel {
            name: cell.name().to_string(),
            area: cell.area,
            power: power.clone(),
            ground: ground.clone(),
            inputs,
            output: OutputPin {
                name: cell.output.clone(),
                function: cell.function_text.clone(),
                max_capacitance: cell.max_capacitance * units.capacitance,
                timing,
            },
        });
    }
    Ok(LibraryModel { name: library_name(&corner.name), vdd: corner.vdd, cells: models })
}

struct Measured<'a> {
    arcs: &'a [Arc],
    tables: &'a [ArcTables],
    ramps: &'a [RampResult],
    held: &'a [HeldResult],
    curves: &'a [CvResult],
}

#[allow(clippy::too_many_arguments)]
fn report(
    corner: &Corner,
    reference: &ReferencePoint,
    cells: &[CellSpec],
    measured: &Measured,
    model: &LibraryModel,
    units: writer::Units,
    pool: &Pool,
    seconds: f64,
    misses: &[String],
) -> Result<String> {
    let mut out = String::new();
    writeln!(out, "pincap characterise at {}", corner.name)?;
    writeln!(
        out,
        "reference point ({REFERENCE_CELL} driving four copies): rise transition {:.4} ns, fall transition {:.4} ns, load {:.3} fF (rise {:.3}, fall {:.3})",
        reference.rise_transition * 1e9,
        reference.fall_transition * 1e9,
        reference.load() * 1e15,
        reference.load_rise * 1e15,
        reference.load_fall * 1e15
    )?;
    writeln!(out)?;
    writeln!(out, "{:<34} {:>6} {:>12} {:>10} {:>10}", "arc", "size", "worst centre", "at ns", "at pF")?;
    let Measured { arcs, tables, ramps, held, curves } = measured;
    for (arc, arc_tables) in arcs.iter().zip(tables.iter()) {
        writeln!(
            out,
            "{:<34} {:>6} {:>11.2}x {:>10.4} {:>10.4}",
            arc.label(cells),
            format!("{}x{}", arc_tables.slews.len(), arc_tables.loads.len()),
            arc_tables.worst_centre,
            arc_tables.worst_at.0 * 1e9,
            arc_tables.worst_at.1 * 1e12
        )?;
    }
    writeln!(out, "(worst centre: bilinear miss at a cell centre as a multiple of half of 5 percent or 2 ps)")?;
    writeln!(out)?;
    writeln!(out, "{:<16} {:<4} {:>10} {:>10} {:>10} {:>22} {:>22}", "cell", "pin", "rise fF", "fall fF", "cap fF", "rise range fF", "fall range fF")?;
    for (index, cell) in cells.iter().enumerate() {
        for pin in &cell.inputs {
            let results: Vec<&RampResult> = ramps.iter().filter(|result| result.spec.cell == index && result.spec.pin == *pin).collect();
            let capacitance = charge::pin_capacitance(&results)?;
            writeln!(
                out,
                "{:<16} {:<4} {:>10.4} {:>10.4} {:>10.4} {:>10.4} .. {:<9.4} {:>10.4} .. {:<9.4}",
                cell.name(),
                pin,
                capacitance.rise * 1e15,
                capacitance.fall * 1e15,
                capacitance.capacitance() * 1e15,
                capacitance.rise_range.0 * 1e15,
                capacitance.rise_range.1 * 1e15,
                capacitance.fall_range.0 * 1e15,
                capacitance.fall_range.1 * 1e15
            )?;
        }
    }
    writeln!(out)?;
    writeln!(out, "C_total and C_held at the reference point, mean over side states")?;
    writeln!(out, "{:<16} {:<4} {:<5} {:>10} {:>10} {:>10}", "cell", "pin", "edge", "total fF", "held fF", "Miller fF")?;
    for (index, cell) in cells.iter().enumerate() {
        for pin in &cell.inputs {
            for edge in [Edge::Rise, Edge::Fall] {
                let (total, held) = held::pin_means(held, index, pin, edge)?;
                writeln!(out, "{:<16} {:<4} {:<5} {:>10.4} {:>10.4} {:>10.4}", cell.name(), pin, edge.name(), total * 1e15, held * 1e15, (total - held) * 1e15)?;
            }
        }
    }
    writeln!(out)?;
    writeln!(out, "C-V bias grids (free and clamped curves share one grid per pin and side state)")?;
    writeln!(out, "{:<34} {:>6} {:>7} {:>12}", "pin and side state", "points", "rounds", "worst check")?;
    for result in curves.iter() {
        writeln!(out, "{:<34} {:>6} {:>7} {:>11.2}x", result.label(cells), result.grid.grid.len(), result.grid.rounds, result.grid.worst)?;
    }
    writeln!(out, "(worst check: linear interpolation at an accepted midpoint as a multiple of half of 5 percent or 0.05 fF)")?;
    writeln!(out)?;
    let stats = pool.stats();
    writeln!(
        out,
        "decks: {} simulated, {} from the cache, {} garbled cache entries simulated again",
        stats.simulated, stats.hits, stats.garbled
    )?;
    writeln!(out, "cells written: {}", model.cells.len())?;
    writeln!(out, "time units of the library: {:e} s, capacitance units: {:e} F", units.time, units.capacitance)?;
    writeln!(out, "wall time: {seconds:.1} s")?;
    if misses.is_empty() {
        writeln!(out, "tables left out and curves listed: none")?;
    } else {
        writeln!(out, "tables left out and curves listed:")?;
        for miss in misses {
            writeln!(out, "  {miss}")?;
        }
    }
    Ok(out)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::kit::CellNetlist;
    use crate::logic::{Expr, Sense, State};
    use crate::measure::nldm::Sample;
    use crate::measure::table::Table2;

    const INVERTER: &str = ".subckt sg13g2_inv_1 Y A VDD VSS\nXN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n\nXP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n\n.ends\n";

    fn inverter() -> CellSpec {
        CellSpec {
            netlist: CellNetlist::read(INVERTER, "sg13g2_inv_1").unwrap(),
            area: 5.4432,
            output: "Y".to_string(),
            function: Expr::parse("!(A)").unwrap(),
            function_text: "!(A)".to_string(),
            inputs: vec!["A".to_string()],
            max_capacitance: 0.3,
        }
    }

    fn filled(miss: Option<&str>) -> ArcTables {
        let axis_slews = vec![1e-11, 1e-10];
        let axis_loads = vec![1e-15, 1e-13];
        let mut tables = ArcTables::new(axis_slews.clone(), axis_loads.clone());
        for slew in &axis_slews {
            for load in &axis_loads {
                tables.samples.insert((slew.to_bits(), load.to_bits()), Sample { delay: 3e-11, transition: 2e-11 });
            }
        }
        tables.miss = miss.map(str::to_string);
        tables
    }

    #[test]
    fn a_table_that_misses_is_listed_and_not_written() {
        let cells = vec![inverter()];
        let corner = Corner { name: CORNER.to_string(), section: "mos_tt".to_string(), vdd: 1.2, temp: 25.0 };
        let arc = |edge: Edge| Arc { cell: 0, pin: "A".to_string(), output_edge: edge, input_edge: edge.opposite(), state: State::new(), sense: Sense::NegativeUnate };
        let arcs = vec![arc(Edge::Rise), arc(Edge::Fall)];
        let tables = vec![filled(Some("sg13g2_inv_1/A/Y/rise: misses")), filled(None)];
        let ramp = |edge: Edge| RampResult {
            spec: PinSpec { cell: 0, pin: "A".to_string(), edge, state: State::new() },
            table: Table2::new(vec![1e-11, 1e-10], vec![1e-15, 1e-13], vec![vec![3e-15; 2]; 2]).unwrap(),
            reference: 3e-15,
        };
        let ramps = vec![ramp(Edge::Rise), ramp(Edge::Fall)];
        let units = writer::Units { time: 1e-9, capacitance: 1e-12 };
        let mut misses = Vec::new();
        let model = library_model(&corner, &cells, &arcs, &tables, &ramps, &[1e-11, 2.5e-9], units, &mut misses).unwrap();

        assert_eq!(misses.len(), 1);
        assert!(misses[0].starts_with("tables:sg13g2_inv_1/A/Y/rise"), "{}", misses[0]);
        let timing = &model.cells[0].output.timing;
        assert_eq!(timing.len(), 1);
        assert!(timing[0].cell_rise.is_none() && timing[0].rise_transition.is_none());
        assert!(timing[0].cell_fall.is_some() && timing[0].fall_transition.is_some());
    }
}
