use std::fs;
use std::io::Write;
use std::path::{Path, PathBuf};
use std::process::ExitCode;

use anyhow::{anyhow, bail, Context, Result};
use clap::{Parser, Subcommand};

use pincap::characterise::{self, cell_specs, shipped_library, start_axes, Options, CORNER};
use pincap::comparison;
use pincap::findings;
use pincap::kit::Kit;
use pincap::layout::{self, Outputs};
use pincap::liberty::parse_liberty;
use pincap::liberty::writer::{without_arcs, without_cells};
use pincap::measure::direct::{self, Models, UnseenPoints};
use pincap::measure::timing::edge;
use pincap::measure::timing::reference::{self, Chain, ReferencePoint, REFERENCE_CELL};
use pincap::measure::Thresholds;
use pincap::output::{check_workers, cores, write_file, BuildLock};
use pincap::pool::{self, check_stop, Pool};
use pincap::ring::{self, Ring, Setup, Slews};
use pincap::wire;

#[derive(Parser)]
#[command(name = "pincap", about = "Pin capacitance and NLDM characterisation of IHP SG13G2 cells with ngspice")]
struct Cli {
    #[command(subcommand)]
    command: Command,
}

#[derive(Subcommand)]
enum Command {
    /// Characterise the built cells and write their Liberty under build/lib/CORNER/
    Characterise {
        /// Workers, each running one single-threaded ngspice; at most the cores this process may use
        #[arg(long, default_value_t = 2)]
        jobs: usize,
        /// Corner, named as the shipped Liberty file is
        #[arg(long, default_value = CORNER)]
        corner: String,
        /// Build folder: worker folders, the simulation cache, the lock and the outputs
        #[arg(long, default_value = "build")]
        build: PathBuf,
        /// Cells to characterise, comma separated; their library, models and reports go to
        /// BUILD/cells/NAMES/ so that they never replace the whole library (default: every built cell)
        #[arg(long, value_delimiter = ',', conflicts_with = "sample")]
        cells: Vec<String>,
        /// Characterise the fixed sample that CI builds instead of every cell
        #[arg(long)]
        sample: bool,
    },
    /// Simulate the reference chain and write the input edge of the delay decks, decks/input_edge.toml,
    /// or with --chain light the light chain's edge for the ring study
    Edge {
        /// Build folder: the chain runs in BUILD/edge
        #[arg(long, default_value = "build")]
        build: PathBuf,
        /// The chain to take the edge from: loaded (every receiver drives four inverters, the edge
        /// of the delay decks) or light (every stage drives one inverter and 10 um of Metal2)
        #[arg(long, default_value = "loaded")]
        chain: Chain,
        /// The shape file to write (default: decks/input_edge.toml, which the delay decks are built
        /// with, or tests/cases/ring/input_edge_light_chain.toml for the light chain)
        #[arg(long)]
        out: Option<PathBuf>,
    },
    /// Print the plate, fringe and total capacitance of a metal segment from the kit's extraction rules
    Wire {
        /// Routing metal by its LEF name (Metal1 to Metal5, TopMetal1, TopMetal2)
        #[arg(long)]
        layer: String,
        /// Drawn width in um
        #[arg(long)]
        width: f64,
        /// Length in um
        #[arg(long)]
        length: f64,
    },
    /// Predict the period of a ring oscillator from OpenSTA with the written and the shipped
    /// library, and hold the written library's prediction to the closed ring in ngspice
    Ring {
        /// Inverting cell of the ring (or give --rings)
        #[arg(long, conflicts_with = "rings", required_unless_present = "rings")]
        cell: Option<String>,
        /// Input pin the ring runs through (default: the cell's only input)
        #[arg(long, requires = "cell")]
        pin: Option<String>,
        /// Stages, an odd number
        #[arg(long, default_value_t = 11)]
        stages: usize,
        /// Levels of the other inputs, such as B=1,C=0; OpenSTA and ngspice use the same
        #[arg(long, value_delimiter = ',', requires = "cell")]
        tie: Vec<String>,
        /// Routing metal of the segment on every stage output, by its LEF name
        #[arg(long, default_value = "Metal2")]
        layer: String,
        /// Drawn width of the segment in um
        #[arg(long, default_value_t = 0.2)]
        width: f64,
        /// Length of the segment in um
        #[arg(long, default_value_t = 50.0)]
        length: f64,
        /// A list of rings, each a [[ring]] table with cell, pin, stages, ties, layer, width and
        /// length; give --rings again for more than one
        #[arg(long)]
        rings: Vec<PathBuf>,
        /// Time every ring again with the written capacitance taken over the whole ramp and after
        /// the opposite edge, and with each --edge-library, and write the study table
        #[arg(long)]
        study: bool,
        /// NAME=PATH: a library of the same cells whose delay tables were made with another input
        /// edge, for --study
        #[arg(long, requires = "study")]
        edge_library: Vec<String>,
        /// Workers, each running one single-threaded ngspice; at most the cores this process may use
        #[arg(long, default_value_t = 2)]
        jobs: usize,
        /// Corner, named as the shipped Liberty file is
        #[arg(long, default_value = CORNER)]
        corner: String,
        /// Build folder that pincap characterise wrote; the rings run in BUILD/rings
        #[arg(long, default_value = "build")]
        build: PathBuf,
        /// Rewrite the library without the arcs that a missed ring runs through, and list them
        /// with the ring's error in misses.txt
        #[arg(long)]
        leave_out: bool,
    },
    /// Report, pin by pin, how the shipped capacitances compare with the measured ones, after pincap verify
    Findings {
        /// Corner, named as the shipped Liberty file is
        #[arg(long, default_value = CORNER)]
        corner: String,
        /// Build folder that pincap characterise and pincap verify wrote
        #[arg(long, default_value = "build")]
        build: PathBuf,
        /// The run of these chosen cells, comma separated, under BUILD/cells/NAMES/ (default: the whole library)
        #[arg(long, value_delimiter = ',')]
        cells: Vec<String>,
    },
    /// Compare the written capacitances with direct ngspice runs and the shipped library
    Verify {
        /// Workers, each running one single-threaded ngspice; at most the cores this process may use
        #[arg(long, default_value_t = 2)]
        jobs: usize,
        /// Corner, named as the shipped Liberty file is
        #[arg(long, default_value = CORNER)]
        corner: String,
        /// Build folder that pincap characterise wrote
        #[arg(long, default_value = "build")]
        build: PathBuf,
        /// The run of these chosen cells, comma separated, under BUILD/cells/NAMES/ (default: the whole library)
        #[arg(long, value_delimiter = ',')]
        cells: Vec<String>,
        /// Files of unseen points; give --points again for more than one. Only the points of the
        /// run's own cells are simulated, and every cell must have one
        #[arg(long, default_values = ["tests/cases/unseen_points.toml", "tests/cases/unseen_points_mux4.toml"])]
        points: Vec<PathBuf>,
        /// Rewrite the library without each cell whose model misses a direct run, and list the
        /// cell with its error in misses.txt
        #[arg(long)]
        leave_out: bool,
    },
}

fn main() -> ExitCode {
    match run(Cli::parse()) {
        Ok(true) => ExitCode::SUCCESS,
        Ok(false) => ExitCode::FAILURE,
        Err(error) => {
            eprintln!("pincap: {error:#}");
            ExitCode::FAILURE
        }
    }
}

/// Prints to standard output; a closed or full output is an error rather than a panic.
fn say(text: &str) -> Result<()> {
    let mut stdout = std::io::stdout().lock();
    stdout.write_all(text.as_bytes()).and_then(|()| stdout.flush()).context("cannot write to standard output")
}

/// One run per build folder, with workers no more than cores. A chosen-cell folder
/// BUILD/cells/NAMES is held by the lock of BUILD.
fn start(jobs: usize, folder: &Path) -> Result<BuildLock> {
    check_workers(jobs, cores())?;
    let (lock, note) = BuildLock::acquire(&layout::root(folder))?;
    if let Some(note) = note {
        eprintln!("pincap: {note}");
    }
    Ok(lock)
}

/// The outputs folder of a run: BUILD, or BUILD/cells/NAMES for chosen cells.
fn run_folder(build: &Path, cells: &[String]) -> Result<PathBuf> {
    if cells.is_empty() {
        return Ok(build.to_path_buf());
    }
    Ok(layout::output_folder(build, Some(&layout::chosen_cells(cells)?)))
}

fn files_written(files: &[PathBuf]) -> String {
    let mut text = format!("wrote {} file{}:\n", files.len(), if files.len() == 1 { "" } else { "s" });
    for file in files {
        text.push_str(&format!("  {}\n", file.display()));
    }
    text
}

fn run(cli: Cli) -> Result<bool> {
    pool::install_stop_handlers()?;
    let kit = Kit::from_env()?;
    match cli.command {
        Command::Characterise { jobs, corner, build, cells, sample } => {
            let options = Options::for_run(jobs, build, corner, &cells, sample)?;
            let _lock = start(jobs, &options.output)?;
            let summary = characterise::run(&kit, &options)?;
            say(&summary.report)?;
            say(&files_written(&summary.files))?;
            Ok(true)
        }
        Command::Edge { build, chain, out } => {
            let _lock = start(1, &build)?;
            let corner = kit.corner(edge::EDGE_CORNER)?;
            let inverter = kit.cell(REFERENCE_CELL)?;
            let thresholds = Thresholds::from_header(&shipped_library(&kit, &corner)?)?;
            let wire = match chain {
                Chain::Loaded => None,
                Chain::Light => Some(reference::light_wire(&kit)?),
            };
            let out = out.unwrap_or_else(|| PathBuf::from(edge::shape_path(chain)));
            let pool = Pool::new(1, &build, kit.sim_env())?;
            let derived = edge::run(&pool, &corner, &thresholds, &inverter, chain, wire, &layout::edge(&build))?;
            check_stop()?;
            write_file(&out, derived.to_toml(chain))?;
            say(&edge::report(&derived, chain))?;
            say(&files_written(&[out]))?;
            Ok(true)
        }
        Command::Wire { layer, width, length } => {
            let layers = wire::read_layers(&kit.extraction_rules(), &kit.tech_lef())?;
            let chosen = wire::layer(&layers, &layer)?;
            say(&wire::report(chosen, width, length)?)?;
            Ok(true)
        }
        Command::Ring { cell, pin, stages, tie, layer, width, length, rings, study, edge_library, jobs, corner, build, leave_out } => {
            let _lock = start(jobs, &build)?;
            let corner = kit.corner(&corner)?;
            let shipped = shipped_library(&kit, &corner)?;
            let outputs = Outputs::new(&build, &corner.name);
            let rings = match (rings.is_empty(), cell) {
                (false, _) => {
                    let mut all = Vec::new();
                    for path in &rings {
                        all.extend(ring::read_rings(&fs::read_to_string(path).with_context(|| format!("cannot read {}", path.display()))?).with_context(|| path.display().to_string())?);
                    }
                    all
                }
                (true, Some(cell)) => {
                    let pin = match pin {
                        Some(pin) => pin,
                        None => {
                            let spec = cell_specs(&kit, &shipped, std::slice::from_ref(&cell))?;
                            match spec[0].inputs.as_slice() {
                                [only] => only.clone(),
                                inputs => bail!("{cell} has the inputs {}: name the ring's with --pin", inputs.join(", ")),
                            }
                        }
                    };
                    vec![Ring { cell, pin, stages, ties: ring::parse_ties(&tie)?, layer, width, length }]
                }
                (true, None) => bail!("give --cell or --rings"),
            };
            let mut names: Vec<String> = rings.iter().map(|ring| ring.cell.clone()).collect();
            names.sort();
            names.dedup();
            let cells = cell_specs(&kit, &shipped, &names)?;
            for ring in &rings {
                let cell = cells.iter().find(|cell| cell.name() == ring.cell).ok_or_else(|| anyhow!("{} is not among the built cells", ring.cell))?;
                ring.check(cell).with_context(|| ring.label())?;
            }
            let layers = wire::read_layers(&kit.extraction_rules(), &kit.tech_lef())?;
            let library = outputs.library();
            if !library.is_file() {
                bail!("{} is missing: run pincap characterise first", library.display());
            }
            let reference = ReferencePoint::from_csv(&fs::read_to_string(outputs.reference_csv()).with_context(|| format!("cannot read {}", outputs.reference_csv().display()))?)?;
            let shipped_path = kit.shipped_liberty(&corner.name);
            let folder = layout::rings(&build);
            let setup = Setup {
                corner: &corner,
                cells: &cells,
                layers: &layers,
                library: &fs::canonicalize(&library)?,
                shipped: &fs::canonicalize(&shipped_path)?,
                first: Slews { rise: reference.rise_transition * 1e9, fall: reference.fall_transition * 1e9 },
                script: &fs::canonicalize("sta/ring.tcl").context("sta/ring.tcl is missing: run pincap ring from the project's root")?,
                folder: &folder,
            };
            let pool = Pool::new(jobs, &build, kit.sim_env())?;
            let results = ring::run_rings(&pool, &setup, &rings)?;
            check_stop()?;

            let command: Vec<String> = std::iter::once("pincap".to_string()).chain(std::env::args().skip(1)).collect();
            let report = ring::report(&results, &corner.name, &findings::made_by(&command.join(" ")))?;
            let mut files = Vec::new();
            let missed: Vec<&ring::RingResult> = results.iter().filter(|result| !result.passed()).collect();
            if leave_out && !missed.is_empty() {
                let mut text = fs::read_to_string(&library).with_context(|| format!("cannot read {}", library.display()))?;
                for result in &missed {
                    text = without_arcs(&text, &result.ring.cell, &result.ring.pin)?;
                }
                write_file(&library, text)?;
                let rows: Vec<String> = missed.iter().map(|result| result.row()).collect();
                add_misses(&outputs.misses(), &rows)?;
                files.extend([library.clone(), outputs.misses()]);
            }
            write_file(&outputs.ring_report(), &report)?;
            files.push(outputs.ring_report());
            say(&report)?;
            if study {
                let text = ring_study(&shipped, &outputs, &setup, &names, &results, &edge_library, &command.join(" "))?;
                write_file(&outputs.ring_study_report(), &text)?;
                files.push(outputs.ring_study_report());
                say(&text)?;
            }
            say(&files_written(&files))?;
            Ok(missed.is_empty() || leave_out)
        }
        Command::Findings { corner, build, cells } => {
            let folder = run_folder(&build, &cells)?;
            let _lock = start(1, &folder)?;
            let corner = kit.corner(&corner)?;
            let outputs = Outputs::new(&folder, &corner.name);
            let library = outputs.library();
            let comparisons_path = outputs.verify_comparisons();
            let modified = |path: &Path| fs::metadata(path).and_then(|metadata| metadata.modified()).with_context(|| format!("cannot read {}", path.display()));
            if !comparisons_path.is_file() {
                return Err(anyhow!("{} is missing: run pincap verify on this build first", comparisons_path.display()));
            }
            if modified(&comparisons_path)? < modified(&library)? {
                return Err(anyhow!("{} is older than {}: run pincap verify on this build first", comparisons_path.display(), library.display()));
            }
            let text = fs::read_to_string(&comparisons_path).with_context(|| format!("cannot read {}", comparisons_path.display()))?;
            let comparisons = comparison::comparisons_from_csv(&text).with_context(|| format!("{}", comparisons_path.display()))?;
            let found = findings::run(&outputs, &kit.shipped_liberty(&corner.name), Some(&comparisons), &findings::made_by("pincap findings"))?;
            say(&found.report)?;
            say(&files_written(&found.files))?;
            Ok(true)
        }
        Command::Verify { jobs, corner, build, cells, points, leave_out } => {
            let folder = run_folder(&build, &cells)?;
            let _lock = start(jobs, &folder)?;
            let corner = kit.corner(&corner)?;
            let shipped = shipped_library(&kit, &corner)?;
            let thresholds = Thresholds::from_header(&shipped)?;
            let outputs = Outputs::new(&folder, &corner.name);
            let path = outputs.library();
            let text = fs::read_to_string(&path).with_context(|| format!("cannot read the written library {}", path.display()))?;
            let written = parse_liberty(&text).map_err(|error| anyhow!("{}: {error}", path.display()))?;
            let read = |path: PathBuf| -> Result<String> { fs::read_to_string(&path).with_context(|| format!("cannot read {}", path.display())) };
            let models = Models {
                reference: ReferencePoint::from_csv(&read(outputs.reference_csv())?)?,
                capacitance_csv: read(outputs.capacitance_csv())?,
                held_csv: read(outputs.held_csv())?,
                cv_csv: read(outputs.cv_csv())?,
                states_csv: read(outputs.states_csv())?,
                three_state_csv: read(outputs.three_state_csv())?,
            };
            let mut unseen = UnseenPoints::read(&points[0])?;
            for path in &points[1..] {
                unseen.extend(UnseenPoints::read(path)?);
            }
            let names: Vec<String> = written.groups_of("cell").filter_map(|cell| cell.name().map(str::to_string)).collect();
            if !cells.is_empty() {
                let asked: Vec<&str> = cells.iter().map(|name| name.trim()).collect();
                if names.iter().any(|name| !asked.contains(&name.as_str())) || asked.iter().any(|name| !names.iter().any(|known| known == name)) {
                    bail!("{} holds the cells {}, not the {} that --cells names", path.display(), names.join(", "), asked.join(", "));
                }
            }
            let cell_specs = cell_specs(&kit, &shipped, &names)?;
            let pool = Pool::new(jobs, &layout::root(&folder), kit.sim_env())?;
            let start = start_axes(&cell_specs, &shipped)?;
            let verdict = direct::verify(&pool, &corner, &thresholds, &cell_specs, &written, &shipped, &models, &unseen, &start, leave_out)?;

            // cells left out go before the report, so that the comparisons stay newer than the library
            check_stop()?;
            let mut files = Vec::new();
            if !verdict.left_out.is_empty() && verdict.passed {
                let gone: Vec<&str> = verdict.left_out.iter().map(|cell| cell.cell.as_str()).collect();
                write_file(&path, without_cells(&text, &gone)?)?;
                let rows: Vec<String> = verdict.left_out.iter().map(|cell| cell.row(&corner.name)).collect();
                add_misses(&outputs.misses(), &rows)?;
                files.extend([path.clone(), outputs.misses()]);
            }
            write_file(&outputs.verify_report(), &verdict.report)?;
            write_file(&outputs.verify_comparisons(), comparison::comparisons_csv(&verdict.comparisons))?;
            files.extend([outputs.verify_report(), outputs.verify_comparisons()]);
            say(&verdict.report)?;
            say(&files_written(&files))?;
            Ok(verdict.passed)
        }
    }
}

/// The ring study: every ring timed with the written capacitance defined three ways, on the
/// written library and on each library of another input edge.
fn ring_study(
    shipped: &pincap::liberty::ast::Library,
    outputs: &Outputs,
    setup: &Setup,
    names: &[String],
    results: &[ring::RingResult],
    edge_libraries: &[String],
    command: &str,
) -> Result<String> {
    let rows = pincap::measure::capacitance::states::rows_from_csv(&fs::read_to_string(outputs.states_csv()).with_context(|| format!("cannot read {}", outputs.states_csv().display()))?)?;
    let threshold = ring::state_means(&rows, names, |row| row.ramp)?;
    let after = ring::state_means(&rows, names, |row| row.after)?;
    let whole = ring::state_means(&rows, names, |row| row.whole)?;

    let mut bases = vec![("FO4 edge".to_string(), setup.library.to_path_buf())];
    for entry in edge_libraries {
        let (name, path) = entry.split_once('=').ok_or_else(|| anyhow!("--edge-library {entry:?} is not NAME=PATH"))?;
        bases.push((name.to_string(), fs::canonicalize(path).with_context(|| format!("cannot find {path}"))?));
    }
    let folder = layout::rings(outputs.folder()).join("study");
    fs::create_dir_all(&folder).with_context(|| format!("cannot create {}", folder.display()))?;
    let mut variants = Vec::new();
    for (index, (name, path)) in bases.iter().enumerate() {
        let text = fs::read_to_string(path).with_context(|| format!("cannot read {}", path.display()))?;
        if !text.contains("capacitive_load_unit (1, pf)") {
            bail!("{} does not give its capacitance in pF", path.display());
        }
        for (label, file_name, values) in [("C_ramp to the threshold (written)", "threshold", &threshold), ("C_ramp over the whole ramp", "whole", &whole), ("C_ramp after the opposite edge", "after", &after)] {
            let file = folder.join(format!("variant{index}_{file_name}.lib"));
            write_file(&file, ring::with_capacitances(&text, values, 1e-12)?)?;
            variants.push(ring::Variant { name: format!("{name}, {label}"), library: fs::canonicalize(&file)? });
        }
    }
    let errors = ring::study(setup, results, &variants)?;
    let mut text = ring::study_report(results, &variants, &errors, &findings::made_by(command))?;

    // the capacitances behind the variants
    let written = parse_liberty(&fs::read_to_string(setup.library)?).map_err(|error| anyhow!("{}: {error}", setup.library.display()))?;
    text.push_str(&format!("\n{:<16} {:<4} {:>15} {:>15} {:>15} {:>15}   (fF, rise and fall)\n", "cell", "pin", "written", "whole ramp", "after", "shipped"));
    for (whole, after) in whole.iter().zip(&after) {
        let pin_value = |library: &pincap::liberty::ast::Library, name: &str| -> f64 {
            library.group("cell", &whole.cell).and_then(|cell| cell.group("pin", &whole.pin)).and_then(|pin| pin.simple(name)).and_then(|value| value.as_f64()).unwrap_or(f64::NAN) * 1e3
        };
        text.push_str(&format!(
            "{:<16} {:<4} {:>7.3} {:>7.3} {:>7.3} {:>7.3} {:>7.3} {:>7.3} {:>7.3} {:>7.3}\n",
            whole.cell,
            whole.pin,
            pin_value(&written, "rise_capacitance"),
            pin_value(&written, "fall_capacitance"),
            whole.rise * 1e15,
            whole.fall * 1e15,
            after.rise * 1e15,
            after.fall * 1e15,
            pin_value(shipped, "rise_capacitance"),
            pin_value(shipped, "fall_capacitance")
        ));
    }
    Ok(text)
}

/// Adds rows to a misses list, which may not exist yet.
fn add_misses(path: &Path, rows: &[String]) -> Result<()> {
    let earlier = match fs::read_to_string(path) {
        Ok(text) => text,
        Err(error) if error.kind() == std::io::ErrorKind::NotFound => String::new(),
        Err(error) => return Err(error).with_context(|| format!("cannot read {}", path.display())),
    };
    write_file(path, with_rows(&earlier, rows))
}

/// A misses list with rows added, each replacing an earlier row of the same key.
fn with_rows(earlier: &str, rows: &[String]) -> String {
    let key = |line: &str| line.split_whitespace().next().unwrap_or_default().to_string();
    let added: Vec<String> = rows.iter().map(|row| key(row)).collect();
    let mut text: String = earlier.lines().filter(|line| !added.contains(&key(line))).map(|line| format!("{line}\n")).collect();
    for row in rows {
        text.push_str(&format!("{row}\n"));
    }
    text
}

#[cfg(test)]
mod tests {
    use super::*;
    use clap::CommandFactory;

    #[test]
    fn every_option_of_every_command_has_help() {
        let command = Cli::command();
        let mut options = 0;
        for subcommand in command.get_subcommands() {
            assert!(subcommand.get_about().is_some(), "{}", subcommand.get_name());
            for argument in subcommand.get_arguments().filter(|argument| argument.get_id() != "help") {
                options += 1;
                assert!(argument.get_help().is_some_and(|help| !help.to_string().is_empty()), "pincap {} --{} has no help", subcommand.get_name(), argument.get_id());
            }
        }
        assert_eq!(options, 34);
    }

    #[test]
    fn a_chosen_cell_run_folder_and_its_lock_belong_to_the_build_folder() {
        let cells = vec!["sg13g2_inv_1".to_string(), "sg13g2_nand2_1".to_string()];
        let folder = run_folder(Path::new("build"), &cells).unwrap();
        assert_eq!(folder, PathBuf::from("build/cells/sg13g2_inv_1+sg13g2_nand2_1"));
        assert_eq!(layout::root(&folder), PathBuf::from("build"));
        assert_eq!(run_folder(Path::new("build"), &[]).unwrap(), PathBuf::from("build"));
        assert!(run_folder(Path::new("build"), &["sg13g2_inv_1".to_string(), " ".to_string()]).is_err());
    }

    #[test]
    fn a_row_added_twice_stands_once_and_others_stay() {
        let earlier = "tables:sg13g2_nor3_2/A  missed\npincap:liberty:sg13g2_nand2_1/typ/present  left out, first run\n";
        let text = with_rows(earlier, &["pincap:liberty:sg13g2_nand2_1/typ/present  left out, second run".to_string()]);
        assert_eq!(text, "tables:sg13g2_nor3_2/A  missed\npincap:liberty:sg13g2_nand2_1/typ/present  left out, second run\n");
        assert_eq!(with_rows("", &["a  b".to_string()]), "a  b\n");
    }
}
