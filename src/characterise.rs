use std::collections::{BTreeMap, BTreeSet};
use std::fmt::Write as _;
use std::fs;
use std::path::PathBuf;
use std::time::Instant;

use anyhow::{anyhow, bail, Context, Result};

use crate::bounds::{capacitance_bound, timing_bound};
use crate::findings;
use crate::kit::{Corner, Kit};
use crate::layout::{chosen_cells, library_name, output_folder, root, Outputs};
use crate::liberty::writer::{self, CellModel, InputPin, LibraryModel, OutputPin, ThreeStatePin, TimingGroup};
use crate::liberty::{parse_liberty, Library};
use crate::logic::{when_cover, Sense, State};
use crate::measure::capacitance::cv::{self, Curve, CvResult};
use crate::measure::capacitance::held::{self, HeldResult};
use crate::measure::capacitance::ramp::{self, RampResult};
use crate::measure::capacitance::states::{self, PinCapacitance, StateValues};
use crate::measure::capacitance::three_state::{self, OutputRampResult};
use crate::measure::grid;
use crate::measure::table::offset_axis;
use crate::measure::timing::nldm::{self, Arc, ArcKind, Characterised, Group};
use crate::measure::timing::reference::{self, ReferencePoint, REFERENCE_CELL};
use crate::measure::{pin_specs, side_states, state_code, CellSpec, Edge, PinSpec, Thresholds};
use crate::output::write_file;
use crate::plot;
use crate::pool::{KindCost, Pool};

/// Cells built at this release, in the order they are written.
pub const CELLS: &[&str] = &[
    "sg13g2_inv_1",
    "sg13g2_nand2_1",
    "sg13g2_nor3_2",
    "sg13g2_a22oi_1",
    "sg13g2_xnor2_1",
    "sg13g2_buf_8",
    "sg13g2_mux4_1",
    "sg13g2_ebufn_2",
];
/// The fixed sample CI characterises. A cell joins it once CI with it, measured on a clean clone
/// on 2 cores, ends inside 50 minutes; sg13g2_mux4_1 does not, so it is built by the full run
/// only and stands in signoff/pending.
pub const CI_SAMPLE: &[&str] = &["sg13g2_inv_1", "sg13g2_nand2_1", "sg13g2_nor3_2", "sg13g2_a22oi_1", "sg13g2_xnor2_1", "sg13g2_buf_8", "sg13g2_ebufn_2"];
pub const CORNER: &str = "typ_1p20V_25C";
/// Smallest slew and load of every table: the shipped least slew and 1 fF.
pub const LEAST_SLEW: f64 = 0.0186e-9;
pub const LEAST_LOAD: f64 = 1e-15;

pub struct Options {
    pub jobs: usize,
    /// Worker folders and the cache.
    pub build: PathBuf,
    /// Library, models and reports: the build folder, or a folder of its own for chosen cells.
    pub output: PathBuf,
    pub corner: String,
    pub cells: Vec<String>,
}

impl Default for Options {
    fn default() -> Options {
        Options {
            jobs: 2,
            build: PathBuf::from("build"),
            output: PathBuf::from("build"),
            corner: CORNER.to_string(),
            cells: CELLS.iter().map(|cell| cell.to_string()).collect(),
        }
    }
}

impl Options {
    /// The cells of a run and where its outputs go: the whole library and the CI sample into the
    /// build folder, where the sign-off reads the library, and chosen cells into a folder of their
    /// own under it. Chosen cells must be named once each and none empty.
    pub fn for_run(jobs: usize, build: PathBuf, corner: String, cells: &[String], sample: bool) -> Result<Options> {
        let (cells, output) = match (sample, cells.is_empty()) {
            (true, _) => (CI_SAMPLE.iter().map(|cell| cell.to_string()).collect(), build.clone()),
            (false, true) => (CELLS.iter().map(|cell| cell.to_string()).collect(), build.clone()),
            (false, false) => {
                let chosen = chosen_cells(cells)?;
                let output = output_folder(&build, Some(&chosen));
                (chosen, output)
            }
        };
        // a folder under BUILD/cells/ shares the lock, cache and workers of BUILD
        let build = root(&output);
        Ok(Options { jobs, build, output, corner, cells })
    }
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
    Ok(offset_axis(LEAST_SLEW, greatest * units.time, grid::SLEW_OFFSET, &grid::AXIS_STEPS))
}

pub fn load_axis(cell: &CellSpec, shipped: &Library) -> Result<Vec<f64>> {
    let units = writer::Units::from_header(shipped)?;
    Ok(offset_axis(LEAST_LOAD, cell.max_capacitance * units.capacitance, grid::LOAD_OFFSET, &grid::AXIS_STEPS))
}

/// The starting axes of every cell given, which refinement grows.
pub fn start_axes(cells: &[CellSpec], shipped: &Library) -> Result<grid::StartAxes> {
    let mut loads = Vec::new();
    for cell in cells {
        loads.push((cell.name().to_string(), load_axis(cell, shipped)?));
    }
    Ok(grid::StartAxes { slews: slew_axis(shipped)?, loads })
}

pub struct Summary {
    pub library: PathBuf,
    pub report: String,
    pub misses: Vec<String>,
    /// Every file the run wrote, in the order written.
    pub files: Vec<PathBuf>,
}

pub fn run(kit: &Kit, options: &Options) -> Result<Summary> {
    let started = Instant::now();

    // every tool the run calls, before anything is simulated
    fs::create_dir_all(&options.build).with_context(|| format!("cannot create the build folder {}", options.build.display()))?;
    findings::check_sta(&options.build).context("pincap characterise ends with the findings report, which needs OpenSTA, so nothing was simulated")?;
    let pool = Pool::new(options.jobs, &options.build, kit.sim_env())?;

    let corner = kit.corner(&options.corner)?;
    let shipped = shipped_library(kit, &corner)?;
    let thresholds = Thresholds::from_header(&shipped)?;
    let units = writer::Units::from_header(&shipped)?;
    let cells = cell_specs(kit, &shipped, &options.cells)?;
    let outputs = Outputs::new(&options.output, &corner.name);
    let mut files = Vec::new();

    // reference point
    pool.stage("reference point");
    let inverter = kit.cell(REFERENCE_CELL)?;
    let results = pool.run(&[reference::job(&corner, &thresholds, &inverter)?])?;
    let reference = reference::from_records(&results[0], &thresholds, corner.vdd)?;
    write_file(&outputs.reference_csv(), reference.to_csv())?;
    files.push(outputs.reference_csv());

    // axes
    let start = start_axes(&cells, &shipped)?;
    let slews = start.slews.clone();
    let loads_of = |cell: &CellSpec| -> Vec<f64> { start.loads(cell.name()).map(<[f64]>::to_vec).unwrap_or_default() };

    // delay and transition tables
    pool.stage("delay screening and tables");
    let nldm = nldm::characterise(&pool, &corner, &thresholds, &cells, &reference, &slews, &loads_of)?;
    let output_transition = |spec: &PinSpec, slew: f64, load: f64| -> Option<f64> {
        nldm.arc_for(spec.cell, &spec.pin, spec.edge, &spec.state)
            .and_then(|index| nldm::expected_transition(&nldm.tables[index], slew, load))
    };

    // C_ramp, C_total and C_held tables of the states whose delay tables are written
    let specs = table_specs(&cells, &nldm.arcs);
    pool.stage("C_ramp tables");
    let ramps = ramp::characterise(&pool, &corner, &thresholds, &cells, &specs, &slews, &loads_of, &reference, &output_transition)?;
    // three-state outputs with the driver off, tabulated over slew alone
    pool.stage("three-state outputs");
    let outputs_off = three_state::characterise(&pool, &corner, &thresholds, &cells, &slews, &reference)?;
    write_file(&outputs.capacitance_csv(), ramp::to_csv(&ramps, &cells) + &three_state::table_rows(&outputs_off, &cells))?;
    files.push(outputs.capacitance_csv());
    write_file(&outputs.three_state_csv(), three_state::reference_csv(&outputs_off, &cells))?;
    files.push(outputs.three_state_csv());
    pool.stage("C_total and C_held tables");
    let held = held::characterise(&pool, &corner, &thresholds, &cells, &specs, &slews, &loads_of, &reference, &output_transition)?;
    write_file(&outputs.held_csv(), held::to_csv(&held, &cells))?;
    files.push(outputs.held_csv());

    // every side state at the reference point, from the table decks where a state has tables,
    // and every state after the opposite edge
    pool.stage("side states without tables, and every state after the opposite edge");
    let states = states::characterise(&pool, &corner, &thresholds, &cells, &reference, &output_transition, &ramps, &held)?;
    write_file(&outputs.states_csv(), states::to_csv(&states, &cells))?;
    files.push(outputs.states_csv());

    // C-V curves
    let mut targets: Vec<(usize, String, State)> = Vec::new();
    for spec in &specs {
        let target = (spec.cell, spec.pin.clone(), spec.state.clone());
        if !targets.contains(&target) {
            targets.push(target);
        }
    }
    pool.stage("C-V curves");
    let curves = cv::characterise(&pool, &corner, &thresholds, &cells, reference.load(), &targets)?;
    write_file(&outputs.cv_csv(), cv::to_csv(&curves, &cells)?)?;
    files.push(outputs.cv_csv());
    let plots = outputs.cv_plots();
    for result in &curves {
        let name = format!("{}_{}_{}.svg", cells[result.cell].name(), result.pin, state_code(&result.state));
        let series: Vec<(&str, Vec<f64>)> = Curve::ALL.iter().map(|curve| Ok((curve.name(), result.grid.curve(*curve)?))).collect::<Result<_>>()?;
        plot::curves_svg(&plots.join(&name), &format!("{} at {}", result.label(&cells), corner.name), "bias (V)", &result.grid.grid, &series)?;
        files.push(plots.join(name));
    }

    pool.end_stage();

    // library
    let mut misses = Vec::new();
    for result in &ramps {
        if let Some(miss) = &result.miss {
            let spec = &result.spec;
            misses.push(format!("c_ramp:{}/{}/{}/{}  {miss}", cells[spec.cell].name(), spec.pin, spec.edge.name(), state_code(&spec.state)));
        }
    }
    for result in &curves {
        if let Some(miss) = &result.grid.miss {
            misses.push(format!("{}  {miss}", result.key(&cells)));
        }
    }
    for result in &outputs_off {
        if let Some(miss) = &result.miss {
            misses.push(format!("c_ramp:{}/{}/{}/{}  {miss}", cells[result.cell].name(), result.pin, result.edge.name(), state_code(&result.state)));
        }
    }
    let model = library_model(&corner, &cells, &nldm, &states, &ramps, &outputs_off, &slews, units, &mut misses)?;
    let text = writer::write(&model, &shipped)?;
    let library = outputs.library();
    write_file(&library, &text)?;
    write_file(&outputs.misses(), misses.iter().map(|miss| format!("{miss}\n")).collect::<String>())?;
    files.extend([library.clone(), outputs.misses()]);

    let measured = Measured { nldm: &nldm, states: &states, ramps: &ramps, held: &held, curves: &curves };
    let report = report(&corner, &reference, &cells, &measured, &model, units, &pool, started.elapsed().as_secs_f64(), &misses)?;
    write_file(&outputs.characterise_report(), &report)?;
    files.push(outputs.characterise_report());

    // findings before any direct run
    let found = findings::run(&outputs, &kit.shipped_liberty(&corner.name), None, &findings::made_by("pincap characterise"))?;
    files.extend(found.files);
    Ok(Summary { library, report, misses, files })
}

/// Pins with at most this many side states get capacitance tables in every state.
pub const EVERY_STATE_UP_TO: usize = 4;

/// The pins, input edges and side states that get C_ramp, C_total and C_held tables and C-V
/// curves: every state of a pin with few side states, else the states whose delay tables are
/// written, each with the input edge of its arc.
pub fn table_specs(cells: &[CellSpec], arcs: &[Arc]) -> Vec<PinSpec> {
    let mut specs: Vec<PinSpec> = Vec::new();
    for (index, cell) in cells.iter().enumerate() {
        for pin in &cell.inputs {
            if side_states(cell, pin).len() <= EVERY_STATE_UP_TO {
                specs.extend(pin_specs(cells, index).into_iter().filter(|spec| spec.pin == *pin));
                continue;
            }
            for arc in arcs.iter().filter(|arc| arc.cell == index && arc.pin == *pin) {
                let spec = PinSpec { cell: index, pin: pin.clone(), edge: arc.input_edge, state: arc.state.clone() };
                if !specs.contains(&spec) {
                    specs.push(spec);
                }
            }
        }
    }
    specs
}

#[allow(clippy::too_many_arguments)]
fn library_model(
    corner: &Corner,
    cells: &[CellSpec],
    nldm: &Characterised,
    states: &[StateValues],
    ramps: &[RampResult],
    outputs_off: &[OutputRampResult],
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
            let capacitance = pin_capacitance(index, pin, states, ramps).with_context(|| format!("{} {pin}", cell.name()))?;
            inputs.push(InputPin {
                name: pin.clone(),
                rise_capacitance: capacitance.rise,
                fall_capacitance: capacitance.fall,
                max_transition: *slews.last().unwrap_or(&0.0),
            });
        }

        let mut timing = Vec::new();
        for pin in &cell.inputs {
            let groups = nldm.groups_of(index, pin);
            let switches = nldm.arcs.iter().any(|arc| arc.cell == index && arc.pin == *pin && arc.kind != ArcKind::Combinational);
            let sides: Vec<String> = cell.inputs.iter().filter(|name| *name != pin).cloned().collect();
            let mut with_tables = |group: &mut TimingGroup, edge: Edge, arc_index: usize| -> Result<()> {
                let (arc, arc_tables) = (&nldm.arcs[arc_index], &nldm.tables[arc_index]);
                if let Some(miss) = &arc_tables.miss {
                    let line = format!("tables:{}  {miss}", arc.label(cells));
                    if !misses.contains(&line) {
                        misses.push(line);
                    }
                    return Ok(());
                }
                let (delay, transition) = arc_tables.tables()?;
                match edge {
                    Edge::Rise => {
                        group.cell_rise = Some(delay);
                        group.rise_transition = Some(transition);
                    }
                    Edge::Fall => {
                        group.cell_fall = Some(delay);
                        group.fall_transition = Some(transition);
                    }
                }
                Ok(())
            };
            let empty = |sense: Sense, when: Option<String>| TimingGroup {
                related_pin: pin.clone(),
                timing_sense: sense,
                timing_type: "combinational".to_string(),
                when,
                cell_rise: None,
                rise_transition: None,
                cell_fall: None,
                fall_transition: None,
            };

            // enable and disable arcs, one group of each kind without `when`
            for kind in [ArcKind::Enable, ArcKind::Disable] {
                let arcs: Vec<usize> = (0..nldm.arcs.len()).filter(|&arc| nldm.arcs[arc].cell == index && nldm.arcs[arc].pin == *pin && nldm.arcs[arc].kind == kind).collect();
                let Some(&first) = arcs.first() else { continue };
                if arcs.iter().any(|&arc| nldm.arcs[arc].sense != nldm.arcs[first].sense) {
                    bail!("{} pin {pin}: the {} arcs differ in sense", cell.name(), kind.timing_type());
                }
                let mut entry = TimingGroup { timing_type: kind.timing_type().to_string(), ..empty(nldm.arcs[first].sense, None) };
                for arc in arcs {
                    if entry_has(&entry, nldm.arcs[arc].output_edge) {
                        bail!("{} pin {pin}: two {} arcs of one output edge", cell.name(), kind.timing_type());
                    }
                    with_tables(&mut entry, nldm.arcs[arc].output_edge, arc)?;
                }
                if entry.cell_rise.is_some() || entry.cell_fall.is_some() {
                    timing.push(entry);
                }
            }
            if groups.is_empty() && switches {
                continue;
            }

            // one group per `when`, and the slowest of all without one
            let mut written = Vec::new();
            if groups.len() > 1 {
                for group in &groups {
                    let mut entry = empty(group.sense, Some(when_cover(&group.states, &sides)?));
                    for (edge, arc_index) in &group.tables {
                        with_tables(&mut entry, *edge, *arc_index)?;
                    }
                    written.push(entry);
                }
            }
            let Some(first) = groups.first() else { bail!("{} pin {pin} has no arc groups", cell.name()) };
            let sense = if groups.iter().all(|group| group.sense == first.sense) { first.sense } else { Sense::NonUnate };
            let mut default = empty(sense, None);
            for edge in [Edge::Rise, Edge::Fall] {
                let mut slowest: Option<&Group> = None;
                for group in &groups {
                    if slowest.map_or(true, |best| group.delays[&edge] > best.delays[&edge]) {
                        slowest = Some(group);
                    }
                }
                if let Some(group) = slowest {
                    with_tables(&mut default, edge, group.tables[&edge])?;
                }
            }
            if groups.len() > 1 {
                envelope(&mut default, &groups, nldm)?;
            }
            written.push(default);
            timing.extend(written.into_iter().filter(|group| group.cell_rise.is_some() || group.cell_fall.is_some()));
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
                three_state: match &cell.three_state {
                    Some(three_state) => {
                        let (rise, fall) = three_state::pin_capacitance(outputs_off, index).with_context(|| format!("{} {}", cell.name(), cell.output))?;
                        Some(ThreeStatePin { expression: three_state.text.clone(), rise_capacitance: rise, fall_capacitance: fall })
                    }
                    None => None,
                },
                timing,
            },
        });
    }
    Ok(LibraryModel { name: library_name(&corner.name), vdd: corner.vdd, cells: models })
}

fn entry_has(group: &TimingGroup, edge: Edge) -> bool {
    match edge {
        Edge::Rise => group.cell_rise.is_some(),
        Edge::Fall => group.cell_fall.is_some(),
    }
}

/// Raises each value of the arc without `when` to the greatest any group's tables give at that
/// slew and load, because the slowest group at the reference point is not the slowest
/// everywhere (sg13g2_xnor2_1 A rising at 0.98 ns and 1 fF: 184.5 ps with B=1, 240.6 ps with
/// B=0). An edge whose tables are missing from any group is left out.
fn envelope(default: &mut TimingGroup, groups: &[&Group], nldm: &Characterised) -> Result<()> {
    for edge in [Edge::Rise, Edge::Fall] {
        let (delay, transition) = match edge {
            Edge::Rise => (&mut default.cell_rise, &mut default.rise_transition),
            Edge::Fall => (&mut default.cell_fall, &mut default.fall_transition),
        };
        if delay.is_none() || transition.is_none() {
            continue;
        }
        let mut others = Vec::new();
        for group in groups {
            let tables = &nldm.tables[group.tables[&edge]];
            if tables.miss.is_some() {
                *delay = None;
                *transition = None;
                break;
            }
            others.push(tables.tables()?);
        }
        let (Some(delay_table), Some(transition_table)) = (delay.as_mut(), transition.as_mut()) else { continue };
        for (i, slew) in delay_table.index_1.clone().iter().enumerate() {
            for (j, load) in delay_table.index_2.clone().iter().enumerate() {
                for (other_delay, other_transition) in &others {
                    delay_table.values[i][j] = delay_table.values[i][j].max(other_delay.lookup(*slew, *load));
                    transition_table.values[i][j] = transition_table.values[i][j].max(other_transition.lookup(*slew, *load));
                }
            }
        }
    }
    Ok(())
}

fn pin_capacitance(cell: usize, pin: &str, states: &[StateValues], ramps: &[RampResult]) -> Result<PinCapacitance> {
    let values: Vec<&StateValues> = states.iter().filter(|value| value.spec.cell == cell && value.spec.pin == pin).collect();
    let tables: Vec<&RampResult> = ramps.iter().filter(|result| result.spec.cell == cell && result.spec.pin == pin).collect();
    states::pin_capacitance(&values, &tables)
}

struct Measured<'a> {
    nldm: &'a Characterised,
    states: &'a [StateValues],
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
    writeln!(out, "cells: {}", cells.iter().map(|cell| cell.name()).collect::<Vec<_>>().join(", "))?;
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
    let Measured { nldm, states, ramps, held, curves } = measured;
    writeln!(out, "side-state groups (one `when` arc each where a pin has more than one)")?;
    writeln!(out, "{:<16} {:<4} {:<15} {:>6}  {}", "cell", "pin", "sense", "states", "when")?;
    for group in &nldm.groups {
        let cell = &cells[group.cell];
        let sides: Vec<String> = cell.inputs.iter().filter(|name| **name != group.pin).cloned().collect();
        let when = if sides.is_empty() { "-".to_string() } else { when_cover(&group.states, &sides)? };
        writeln!(out, "{:<16} {:<4} {:<15} {:>6}  {when}", cell.name(), group.pin, group.sense.liberty(), group.states.len())?;
    }
    writeln!(out)?;
    writeln!(out, "{:<38} {:>6} {:>12} {:>10} {:>10}", "arc with tables", "size", "worst centre", "at ns", "at pF")?;
    for (arc, arc_tables) in nldm.arcs.iter().zip(nldm.tables.iter()) {
        writeln!(
            out,
            "{:<38} {:>6} {:>11.2}x {:>10.4} {:>10.4}",
            arc.label(cells),
            format!("{}x{}", arc_tables.slews.len(), arc_tables.loads.len()),
            arc_tables.worst_centre,
            arc_tables.worst_at.0 * 1e9,
            arc_tables.worst_at.1 * 1e12
        )?;
    }
    writeln!(out, "(worst centre: bilinear miss at a cell centre as a multiple of half of {})", timing_bound())?;
    writeln!(out)?;
    writeln!(out, "{:<16} {:<4} {:>10} {:>10} {:>10} {:>22} {:>22}", "cell", "pin", "rise fF", "fall fF", "cap fF", "rise range fF", "fall range fF")?;
    for (index, cell) in cells.iter().enumerate() {
        for pin in &cell.inputs {
            let capacitance = pin_capacitance(index, pin, states, ramps)?;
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
    writeln!(out, "C_total and C_held at the reference point, mean over every side state")?;
    writeln!(out, "{:<16} {:<4} {:<5} {:>7} {:>10} {:>10} {:>10}", "cell", "pin", "edge", "states", "total fF", "held fF", "Miller fF")?;
    for (index, cell) in cells.iter().enumerate() {
        for pin in &cell.inputs {
            for edge in [Edge::Rise, Edge::Fall] {
                let (_, total, held) = states::means(states, index, pin, edge)?;
                let count = states.iter().filter(|value| value.spec.cell == index && value.spec.pin == *pin && value.spec.edge == edge).count();
                writeln!(out, "{:<16} {:<4} {:<5} {:>7} {:>10.4} {:>10.4} {:>10.4}", cell.name(), pin, edge.name(), count, total * 1e15, held * 1e15, (total - held) * 1e15)?;
            }
        }
    }
    writeln!(out, "C_ramp tables: {}, C_total and C_held tables: {}", ramps.len(), held.len())?;
    writeln!(out)?;
    writeln!(out, "{:<44} {:>6} {:>12} {:>10} {:>10}", "C_ramp table", "size", "worst check", "at ns", "at pF")?;
    for result in ramps.iter() {
        writeln!(
            out,
            "{:<44} {:>6} {:>11.2}x {:>10.4} {:>10.4}{}",
            result.spec.label(cells),
            format!("{}x{}", result.table.index_1.len(), result.table.index_2.len()),
            result.worst_centre,
            result.worst_at.0 * 1e9,
            result.worst_at.1 * 1e12,
            if result.miss.is_some() { "  left out" } else { "" }
        )?;
    }
    writeln!(out, "(worst check: bilinear miss of C_ramp at a cell centre or mid-edge point as a multiple of half of {})", capacitance_bound())?;
    writeln!(out)?;
    writeln!(out, "C-V bias grids (free and clamped curves share one grid per pin and side state)")?;
    writeln!(out, "{:<34} {:>6} {:>7} {:>12}", "pin and side state", "points", "rounds", "worst check")?;
    for result in curves.iter() {
        writeln!(out, "{:<34} {:>6} {:>7} {:>11.2}x", result.label(cells), result.grid.grid.len(), result.grid.rounds, result.grid.worst)?;
    }
    writeln!(out, "(worst check: linear interpolation at an accepted midpoint as a multiple of half of {})", capacitance_bound())?;
    writeln!(out)?;
    writeln!(out, "cells written: {}", model.cells.len())?;
    writeln!(out, "time units of the library: {:e} s, capacitance units: {:e} F", units.time, units.capacitance)?;
    if misses.is_empty() {
        writeln!(out, "tables left out and curves listed: none")?;
    } else {
        writeln!(out, "tables left out and curves listed:")?;
        for miss in misses {
            writeln!(out, "  {miss}")?;
        }
    }
    writeln!(out)?;
    let stats = pool.stats();
    writeln!(out, "decks: {} simulated, {} from the cache, {} garbled cache entries simulated again", stats.simulated, stats.hits, stats.garbled)?;
    cost_lines(&mut out, &pool.costs(), &points_written(measured)?, seconds, pool.workers())?;
    Ok(out)
}

/// Points each deck kind put into a written table, CSV row or curve: the grid points of the
/// written delay, C_ramp and held tables, the states run outside any table, and the C-V grids.
fn points_written(measured: &Measured) -> Result<BTreeMap<String, usize>> {
    let size = |table: &crate::measure::table::Table2| table.index_1.len() * table.index_2.len();
    let mut written = BTreeMap::new();
    written.insert("reference".to_string(), 1);
    let mut delay = 0;
    for tables in measured.nldm.tables.iter().filter(|tables| tables.miss.is_none()) {
        delay += size(&tables.tables()?.0);
    }
    written.insert("nldm".to_string(), delay);
    written.insert("c_ramp".to_string(), measured.ramps.iter().filter(|result| result.miss.is_none()).map(|result| size(&result.table)).sum());
    written.insert("c_held".to_string(), measured.held.iter().map(|result| size(&result.total)).sum());
    let from_tables = |value: &&StateValues| measured.ramps.iter().any(|result| result.spec == value.spec);
    let alone = measured.states.iter().filter(|value| !from_tables(value)).count();
    written.insert("c_ramp_states".to_string(), alone);
    written.insert("c_held_states".to_string(), alone);
    written.insert("cv".to_string(), measured.curves.iter().map(|result| result.grid.grid.len()).sum());
    Ok(written)
}

/// The cost table of a run, ending with the wall time, the summed ngspice time and their ratio
/// on each worker.
pub fn cost_lines(out: &mut String, costs: &BTreeMap<String, KindCost>, written: &BTreeMap<String, usize>, wall: f64, workers: usize) -> Result<()> {
    writeln!(out, "{:<16} {:>7} {:>7} {:>17} {:>15} {:>10}", "deck kind", "decks", "cached", "points simulated", "points written", "ngspice s")?;
    let mut total = KindCost::default();
    let mut total_written = 0;
    let kinds: BTreeSet<&String> = costs.keys().chain(written.keys()).collect();
    for kind in kinds {
        let cost = costs.get(kind).copied().unwrap_or_default();
        let points = written.get(kind).copied();
        writeln!(
            out,
            "{:<16} {:>7} {:>7} {:>17} {:>15} {:>10.1}",
            kind,
            cost.simulated,
            cost.cached,
            cost.points_simulated,
            points.map_or("-".to_string(), |points| points.to_string()),
            cost.seconds
        )?;
        total.simulated += cost.simulated;
        total.cached += cost.cached;
        total.points_simulated += cost.points_simulated;
        total.seconds += cost.seconds;
        total_written += points.unwrap_or(0);
    }
    writeln!(out, "{:<16} {:>7} {:>7} {:>17} {:>15} {:>10.1}", "all", total.simulated, total.cached, total.points_simulated, total_written, total.seconds)?;
    let share = if wall > 0.0 { total.seconds / (wall * workers as f64) } else { 0.0 };
    writeln!(out, "wall time {wall:.1} s; ngspice time {:.1} s summed over {workers} workers, {share:.2} of the wall time on each", total.seconds)?;
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::path::Path;
    use crate::kit::CellNetlist;
    use crate::liberty::parse_liberty;
    use crate::logic::{states, Expr};
    use std::collections::BTreeMap;

    use crate::measure::table::Table2;
    use crate::measure::timing::nldm::{ArcTables, Sample};

    #[test]
    fn the_cost_table_sums_every_kind_and_gives_the_share_of_each_worker() {
        let costs: BTreeMap<String, KindCost> = [
            ("nldm".to_string(), KindCost { simulated: 3, cached: 1, points_simulated: 120, points_cached: 40, seconds: 30.0 }),
            ("c_ramp".to_string(), KindCost { simulated: 2, cached: 0, points_simulated: 300, points_cached: 0, seconds: 10.0 }),
        ]
        .into_iter()
        .collect();
        let written: BTreeMap<String, usize> = [("nldm".to_string(), 49), ("c_ramp".to_string(), 98), ("cv".to_string(), 0)].into_iter().collect();
        let mut out = String::new();
        cost_lines(&mut out, &costs, &written, 25.0, 2).unwrap();
        let row = |kind: &str| out.lines().find(|line| line.split_whitespace().next() == Some(kind)).unwrap().split_whitespace().skip(1).collect::<Vec<_>>().join(" ");
        assert_eq!(row("nldm"), "3 1 120 49 30.0");
        assert_eq!(row("c_ramp"), "2 0 300 98 10.0");
        // a kind that wrote points but ran no deck, and the sums
        assert_eq!(row("cv"), "0 0 0 0 0.0");
        assert_eq!(row("all"), "5 1 420 147 40.0");
        // 40 s of ngspice over 25 s on each of 2 workers
        assert!(out.ends_with("wall time 25.0 s; ngspice time 40.0 s summed over 2 workers, 0.80 of the wall time on each\n"), "{out}");

        // a kind with no written count shows none
        let mut out = String::new();
        cost_lines(&mut out, &costs, &BTreeMap::new(), 25.0, 1).unwrap();
        assert!(out.lines().any(|line| line.starts_with("nldm") && line.contains(" - ")), "{out}");
        assert!(out.contains("1.60 of the wall time"), "{out}");
    }

    #[test]
    fn a_run_of_chosen_cells_never_writes_over_the_whole_library() {
        let library_path = |output: &Path, corner: &str| Outputs::new(output, corner).library();
        let build = PathBuf::from("build");
        let whole = Options::for_run(2, build.clone(), CORNER.to_string(), &[], false).unwrap();
        let sample = Options::for_run(2, build.clone(), CORNER.to_string(), &[], true).unwrap();
        let chosen = Options::for_run(2, build.clone(), CORNER.to_string(), &["sg13g2_inv_1".to_string()], false).unwrap();
        assert_eq!(whole.cells.len(), CELLS.len());
        assert_eq!(sample.cells.len(), CI_SAMPLE.len());
        assert_eq!(library_path(&whole.output, CORNER), PathBuf::from("build/lib/typ_1p20V_25C/zante_pincap_typ_1p20V_25C.lib"));
        assert_eq!(library_path(&sample.output, CORNER), library_path(&whole.output, CORNER));
        assert_eq!(library_path(&chosen.output, CORNER), PathBuf::from("build/cells/sg13g2_inv_1/lib/typ_1p20V_25C/zante_pincap_typ_1p20V_25C.lib"));
        assert_eq!(chosen.build, build);

        let names = |list: &[&str]| list.iter().map(|name| name.to_string()).collect::<Vec<_>>();
        let message = Options::for_run(2, build.clone(), CORNER.to_string(), &names(&["sg13g2_inv_1", " "]), false).err().unwrap().to_string();
        assert!(message.contains("empty entry"), "{message}");
        let message = Options::for_run(2, build, CORNER.to_string(), &names(&["sg13g2_inv_1", "sg13g2_inv_1"]), false).err().unwrap().to_string();
        assert!(message.contains("\"sg13g2_inv_1\" twice"), "{message}");
    }

    fn cell(name: &str, function: &str, inputs: &[&str], output: &str) -> CellSpec {
        let ports: Vec<&str> = std::iter::once(output).chain(inputs.iter().copied()).collect();
        let netlist = format!(".subckt {name} {} VDD VSS\nXN0 {output} {} VSS VSS sg13_lv_nmos w=740.00n l=130.00n\n.ends\n", ports.join(" "), inputs[0]);
        CellSpec {
            netlist: CellNetlist::read(&netlist, name).unwrap(),
            area: 10.0,
            output: output.to_string(),
            function: Expr::parse(function).unwrap(),
            function_text: function.to_string(),
            inputs: inputs.iter().map(|pin| pin.to_string()).collect(),
            max_capacitance: 0.3,
            three_state: None,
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

    /// The library model of one cell whose screened delays come from `delay_of`, with every
    /// table filled and the arcs named in `misses` left out.
    fn model_of(cell: CellSpec, delay_of: &dyn Fn(&Arc) -> f64, missing: &[&str]) -> (LibraryModel, Characterised, Vec<String>) {
        let cells = vec![cell];
        let every = nldm::arcs_of(&cells, 0).unwrap();
        let samples_of = |index: usize| -> Result<Vec<Sample>> { Ok(vec![Sample { delay: delay_of(&every[index]), transition: 40e-12 }; 5]) };
        let (chosen, groups) = nldm::plan(&cells, &every, &samples_of).unwrap();
        let arcs: Vec<Arc> = chosen.iter().map(|&index| every[index].clone()).collect();
        let tables = arcs
            .iter()
            .map(|arc| {
                let label = arc.label(&cells);
                filled(missing.contains(&label.as_str()).then_some("misses"))
            })
            .collect();
        let nldm = Characterised { arcs, tables, groups };

        let mut values = Vec::new();
        let mut ramps = Vec::new();
        for pin in &cells[0].inputs {
            for edge in [Edge::Rise, Edge::Fall] {
                for state in crate::measure::side_states(&cells[0], pin) {
                    let spec = PinSpec { cell: 0, pin: pin.clone(), edge, state };
                    values.push(StateValues { spec: spec.clone(), follows: true, ramp: 3e-15, after: 3e-15, whole: 3.5e-15, total: 4e-15, held: 3.5e-15 });
                    ramps.push(RampResult { spec, table: Table2::new(vec![1e-11, 1e-10], vec![1e-15, 1e-13], vec![vec![3e-15; 2]; 2]).unwrap(), reference: 3e-15, worst_centre: 0.0, worst_at: (0.0, 0.0), miss: None });
                }
            }
        }
        let corner = Corner { name: CORNER.to_string(), section: "mos_tt".to_string(), vdd: 1.2, temp: 25.0 };
        let units = writer::Units { time: 1e-9, capacitance: 1e-12 };
        let mut misses = Vec::new();
        let model = library_model(&corner, &cells, &nldm, &values, &ramps, &[], &[1e-11, 2.5e-9], units, &mut misses).unwrap();
        (model, nldm, misses)
    }

    fn level(arc: &Arc, pin: &str) -> bool {
        arc.state.get(pin).copied().unwrap_or(false)
    }

    #[test]
    fn a_table_that_misses_is_listed_and_not_written() {
        let inverter = cell("sg13g2_inv_1", "!(A)", &["A"], "Y");
        let (model, _, misses) = model_of(inverter, &|_| 30e-12, &["sg13g2_inv_1/A/Y/rise/x"]);
        assert_eq!(misses.len(), 1);
        assert!(misses[0].starts_with("tables:sg13g2_inv_1/A/Y/rise/x"), "{}", misses[0]);
        let timing = &model.cells[0].output.timing;
        assert_eq!(timing.len(), 1);
        assert!(timing[0].when.is_none());
        assert!(timing[0].cell_rise.is_none() && timing[0].rise_transition.is_none());
        assert!(timing[0].cell_fall.is_some() && timing[0].fall_transition.is_some());
    }

    #[test]
    fn the_ci_sample_is_a_fixed_part_of_the_built_cells() {
        assert!(CI_SAMPLE.iter().all(|cell| CELLS.contains(cell)));
        assert!(!CI_SAMPLE.contains(&"sg13g2_mux4_1"));
        assert_eq!(CI_SAMPLE.len() + 1, CELLS.len());
    }

    #[test]
    fn pins_with_few_side_states_get_tables_in_every_state() {
        let nor3 = cell("sg13g2_nor3_2", "!(A+B+C)", &["A", "B", "C"], "Y");
        let (_, nldm, _) = model_of(nor3.clone(), &|_| 50e-12, &[]);
        let specs = table_specs(&[nor3], &nldm.arcs);
        assert_eq!(specs.len(), 3 * 2 * 4);

        // five side states: only the states with delay tables, each with its arc's input edge
        let a22oi = cell("sg13g2_a22oi_1", "!(A1&A2|B1&B2)", &["A1", "A2", "B1", "B2"], "Y");
        let (_, nldm, _) = model_of(a22oi.clone(), &|arc| if level(arc, "B1") { 55e-12 } else { 50e-12 }, &[]);
        let specs = table_specs(&[a22oi], &nldm.arcs);
        let a1: Vec<&PinSpec> = specs.iter().filter(|spec| spec.pin == "A1").collect();
        assert!(!a1.is_empty() && a1.len() < 2 * 8);
        for spec in a1 {
            assert!(nldm.arcs.iter().any(|arc| arc.pin == "A1" && arc.state == spec.state && arc.input_edge == spec.edge));
        }
    }

    #[test]
    fn each_state_finds_the_tables_of_its_group_and_output_edge() {
        let xnor = cell("sg13g2_xnor2_1", "!(A^B)", &["A", "B"], "Y");
        let (_, nldm, _) = model_of(xnor, &|arc| if level(arc, "B") { 55e-12 } else { 50e-12 }, &[]);
        let high: State = [("B".to_string(), true)].into_iter().collect();
        let low: State = [("B".to_string(), false)].into_iter().collect();
        let rising_high = &nldm.arcs[nldm.arc_for(0, "A", Edge::Rise, &high).unwrap()];
        assert_eq!((rising_high.output_edge, &rising_high.state), (Edge::Rise, &high));
        let rising_low = &nldm.arcs[nldm.arc_for(0, "A", Edge::Rise, &low).unwrap()];
        assert_eq!((rising_low.output_edge, &rising_low.state), (Edge::Fall, &low));

        // a state in which the output does not follow the pin has no tables
        let nand = cell("sg13g2_nand2_1", "!(A&B)", &["A", "B"], "Y");
        let (_, nldm, _) = model_of(nand, &|_| 50e-12, &[]);
        assert!(nldm.arc_for(0, "A", Edge::Rise, &low).is_none());
        assert!(nldm.arc_for(0, "A", Edge::Fall, &high).is_some());
    }

    #[test]
    fn a22oi_a1_is_negative_unate_in_one_arc() {
        let a22oi = cell("sg13g2_a22oi_1", "!(A1&A2|B1&B2)", &["A1", "A2", "B1", "B2"], "Y");
        let (model, nldm, _) = model_of(a22oi, &|_| 50e-12, &[]);
        let a1: Vec<&TimingGroup> = model.cells[0].output.timing.iter().filter(|group| group.related_pin == "A1").collect();
        assert_eq!(a1.len(), 1);
        assert_eq!(a1[0].timing_sense, Sense::NegativeUnate);
        assert!(a1[0].when.is_none());
        assert_eq!(nldm.groups_of(0, "A1")[0].states.len(), 3);
    }

    #[test]
    fn xnor2_a_is_unate_within_each_when_and_non_unate_without() {
        let xnor = cell("sg13g2_xnor2_1", "!(A^B)", &["A", "B"], "Y");
        // the B=1 state is 10 percent slower, so the two states do not group
        let (model, _, _) = model_of(xnor, &|arc| if level(arc, "B") { 55e-12 } else { 50e-12 }, &[]);
        let a: Vec<&TimingGroup> = model.cells[0].output.timing.iter().filter(|group| group.related_pin == "A").collect();
        let senses: Vec<(Option<&str>, Sense)> = a.iter().map(|group| (group.when.as_deref(), group.timing_sense)).collect();
        assert_eq!(senses, vec![(Some("B"), Sense::PositiveUnate), (Some("!B"), Sense::NegativeUnate), (None, Sense::NonUnate)]);
    }

    #[test]
    fn the_arc_without_when_holds_the_slowest_group_on_each_edge() {
        let mux = cell("sg13g2_mux4_1", "(!S0&!S1&A0)|(S0&!S1&A1)|(!S0&S1&A2)|(S0&S1&A3)", &["A0", "A1", "A2", "A3", "S0", "S1"], "X");
        // rising outputs are slowest with S1 high, falling ones with S1 low
        let delay = |arc: &Arc| match (arc.output_edge, level(arc, "S1")) {
            (Edge::Rise, true) | (Edge::Fall, false) => 80e-12,
            _ => 60e-12,
        };
        let (model, nldm, _) = model_of(mux, &delay, &[]);
        let groups = nldm.groups_of(0, "S0");
        assert!(groups.len() >= 2);
        let default = model.cells[0].output.timing.iter().find(|group| group.related_pin == "S0" && group.when.is_none()).unwrap();
        assert_eq!(default.timing_sense, Sense::NonUnate);
        for edge in [Edge::Rise, Edge::Fall] {
            let slowest = groups.iter().map(|group| group.delays[&edge]).fold(0.0, f64::max);
            assert_eq!(slowest, 80e-12);
            let chosen = groups.iter().find(|group| group.delays[&edge] == slowest).unwrap();
            assert_eq!(nldm.arcs[chosen.tables[&edge]].state.get("S1"), Some(&(edge == Edge::Rise)));
        }
        // the data inputs keep one arc
        assert_eq!(model.cells[0].output.timing.iter().filter(|group| group.related_pin == "A0").count(), 1);
    }

    fn crossing(delays: [[f64; 2]; 2]) -> ArcTables {
        let (slews, loads) = (vec![1e-11, 1e-9], vec![1e-15, 1e-13]);
        let mut tables = ArcTables::new(slews.clone(), loads.clone());
        for (i, slew) in slews.iter().enumerate() {
            for (j, load) in loads.iter().enumerate() {
                tables.samples.insert((slew.to_bits(), load.to_bits()), Sample { delay: delays[i][j], transition: 0.5 * delays[i][j] });
            }
        }
        tables
    }

    #[test]
    fn the_arc_without_when_takes_the_greatest_value_of_any_group() {
        // the first group is slower at the small slew, the second at the large one
        let first = crossing([[50e-12, 90e-12], [200e-12, 260e-12]]);
        let second = crossing([[40e-12, 95e-12], [230e-12, 250e-12]]);
        for order in [[0, 1], [1, 0]] {
            let work = [first.clone(), second.clone()];
            let arc = |edge: Edge| Arc { cell: 0, pin: "A".to_string(), kind: ArcKind::Combinational, output_edge: edge, input_edge: edge, state: State::new(), sense: Sense::PositiveUnate };
            let mut arcs = Vec::new();
            let mut tables = Vec::new();
            let mut groups = Vec::new();
            for index in order {
                let mut group_tables = BTreeMap::new();
                for edge in [Edge::Rise, Edge::Fall] {
                    group_tables.insert(edge, arcs.len());
                    arcs.push(arc(edge));
                    tables.push(work[index].clone());
                }
                let delays = [(Edge::Rise, 1e-10), (Edge::Fall, 1e-10)].into_iter().collect();
                groups.push(Group { cell: 0, pin: "A".to_string(), sense: Sense::PositiveUnate, states: vec![State::new()], tables: group_tables, delays });
            }
            let nldm = Characterised { arcs, tables, groups };
            let (delay, transition) = nldm.tables[0].tables().unwrap();
            let mut default = TimingGroup {
                related_pin: "A".to_string(),
                timing_sense: Sense::PositiveUnate,
                timing_type: "combinational".to_string(),
                when: None,
                cell_rise: Some(delay.clone()),
                rise_transition: Some(transition.clone()),
                cell_fall: Some(delay),
                fall_transition: Some(transition),
            };
            envelope(&mut default, &nldm.groups.iter().collect::<Vec<_>>(), &nldm).unwrap();
            let values = &default.cell_rise.as_ref().unwrap().values;
            assert_eq!(values, &vec![vec![50e-12, 95e-12], vec![230e-12, 260e-12]], "order {order:?}");
            assert_eq!(default.fall_transition.as_ref().unwrap().values[1][0], 115e-12);
        }
    }

    #[test]
    fn written_when_strings_parse_back_and_name_only_the_cells_pins() {
        let mux = cell("sg13g2_mux4_1", "(!S0&!S1&A0)|(S0&!S1&A1)|(!S0&S1&A2)|(S0&S1&A3)", &["A0", "A1", "A2", "A3", "S0", "S1"], "X");
        let inputs = mux.inputs.clone();
        let delay = |arc: &Arc| 60e-12 + if level(arc, "S1") { 5e-12 } else { 0.0 } + if level(arc, "A2") { 10e-12 } else { 0.0 };
        let (model, nldm, _) = model_of(mux, &delay, &[]);
        let mut checked = 0;
        for (group, timing) in nldm.groups_of(0, "S0").iter().zip(model.cells[0].output.timing.iter().filter(|timing| timing.related_pin == "S0")) {
            let when = timing.when.as_ref().unwrap();
            let text = format!("library (l) {{ cell (c) {{ pin (X) {{ timing () {{ when : \"{when}\" ; }} }} }} }}");
            let library = parse_liberty(&text).unwrap();
            let read = library.group("cell", "c").unwrap().group("pin", "X").unwrap().groups_of("timing").next().unwrap().simple("when").unwrap().as_str().to_string();
            assert_eq!(&read, when);
            let expr = Expr::parse(&read).unwrap();
            assert!(expr.pins().iter().all(|pin| inputs.contains(pin) && pin != "S0"), "{read}");
            let sides: Vec<String> = inputs.iter().filter(|pin| *pin != "S0").cloned().collect();
            for side in states(&sides) {
                assert_eq!(expr.eval(&side).unwrap(), group.states.contains(&side), "{read} at {side:?}");
            }
            checked += 1;
        }
        assert!(checked >= 2);
    }
}
