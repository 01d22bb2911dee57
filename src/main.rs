use std::fs;
use std::io::Write;
use std::path::PathBuf;
use std::process::ExitCode;

use anyhow::{anyhow, Context, Result};
use clap::{Parser, Subcommand};

use pincap::characterise::{self, cell_specs, shipped_library, start_axes, Options, CORNER};
use pincap::comparison;
use pincap::findings;
use pincap::kit::Kit;
use pincap::layout::Outputs;
use pincap::liberty::parse_liberty;
use pincap::measure::direct::{self, Models, UnseenPoints};
use pincap::measure::timing::reference::ReferencePoint;
use pincap::measure::Thresholds;
use pincap::output::{check_workers, cores, write_file, BuildLock};
use pincap::pool::{self, Pool};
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
        #[arg(long, default_value_t = 2)]
        jobs: usize,
        #[arg(long, default_value = CORNER)]
        corner: String,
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
    /// Report, pin by pin, how the shipped capacitances compare with the measured ones, after pincap verify
    Findings {
        #[arg(long, default_value = CORNER)]
        corner: String,
        #[arg(long, default_value = "build")]
        build: PathBuf,
    },
    /// Compare the written capacitances with direct ngspice runs and the shipped library
    Verify {
        #[arg(long, default_value_t = 2)]
        jobs: usize,
        #[arg(long, default_value = CORNER)]
        corner: String,
        #[arg(long, default_value = "build")]
        build: PathBuf,
        /// Files of unseen points; give --points again for more than one
        #[arg(long, default_values = ["tests/cases/unseen_points.toml"])]
        points: Vec<PathBuf>,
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

/// One run per build folder, with workers no more than cores.
fn start(jobs: usize, build: &std::path::Path) -> Result<BuildLock> {
    check_workers(jobs, cores())?;
    let (lock, note) = BuildLock::acquire(build)?;
    if let Some(note) = note {
        eprintln!("pincap: {note}");
    }
    Ok(lock)
}

fn run(cli: Cli) -> Result<bool> {
    pool::install_stop_handlers()?;
    let kit = Kit::from_env()?;
    match cli.command {
        Command::Characterise { jobs, corner, build, cells, sample } => {
            let options = Options::for_run(jobs, build, corner, &cells, sample)?;
            let _lock = start(jobs, &options.build)?;
            let summary = characterise::run(&kit, &options)?;
            say(&summary.report)?;
            say(&format!("wrote {}\n", summary.library.display()))?;
            Ok(true)
        }
        Command::Wire { layer, width, length } => {
            let layers = wire::read_layers(&kit.extraction_rules(), &kit.tech_lef())?;
            let chosen = wire::layer(&layers, &layer)?;
            let segment = chosen.segment(width, length)?;
            let mut text = format!("{layer}, {width} um by {length} um\n");
            text.push_str(&format!("plate  {:.4} fF ({:.3} aF/um^2)\n", segment.plate * 1e15, chosen.area * 1e18));
            text.push_str(&format!("fringe {:.4} fF (2 edges, {:.3} aF/um)\n", segment.fringe * 1e15, chosen.fringe * 1e18));
            text.push_str(&format!("total  {:.4} fF\n", segment.capacitance() * 1e15));
            match (segment.resistance, chosen.sheet) {
                (Some(resistance), Some(sheet)) => text.push_str(&format!("resistance {resistance:.2} ohm ({:.0} squares at {sheet} ohm)\n", length / width)),
                _ => text.push_str(&format!("resistance: the extraction rules give no sheet resistance for {layer}\n")),
            }
            say(&text)?;
            Ok(true)
        }
        Command::Findings { corner, build } => {
            let _lock = start(1, &build)?;
            let corner = kit.corner(&corner)?;
            let outputs = Outputs::new(&build, &corner.name);
            let library = outputs.library();
            let comparisons_path = outputs.verify_comparisons();
            let modified = |path: &std::path::Path| fs::metadata(path).and_then(|metadata| metadata.modified()).with_context(|| format!("cannot read {}", path.display()));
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
            Ok(true)
        }
        Command::Verify { jobs, corner, build, points } => {
            let _lock = start(jobs, &build)?;
            let corner = kit.corner(&corner)?;
            let shipped = shipped_library(&kit, &corner)?;
            let thresholds = Thresholds::from_header(&shipped)?;
            let outputs = Outputs::new(&build, &corner.name);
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
            };
            let mut unseen = UnseenPoints::read(&points[0])?;
            for path in &points[1..] {
                unseen.extend(UnseenPoints::read(path)?);
            }
            let names: Vec<String> = written.groups_of("cell").filter_map(|cell| cell.name().map(str::to_string)).collect();
            let cells = cell_specs(&kit, &shipped, &names)?;
            let pool = Pool::new(jobs, &build, kit.sim_env())?;
            let start = start_axes(&cells, &shipped)?;
            let verdict = direct::verify(&pool, &corner, &thresholds, &cells, &written, &shipped, &models, &unseen, &start)?;
            write_file(&outputs.verify_report(), &verdict.report)?;
            write_file(&outputs.verify_comparisons(), comparison::comparisons_csv(&verdict.comparisons))?;
            say(&verdict.report)?;
            Ok(verdict.passed)
        }
    }
}
