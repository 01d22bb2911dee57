use std::fs;
use std::path::PathBuf;
use std::process::ExitCode;

use anyhow::{anyhow, Context, Result};
use clap::{Parser, Subcommand};

use pincap::characterise::{self, cell_specs, library_path, models_dir, shipped_library, start_axes, Options, CELLS, CI_SAMPLE, CORNER};
use pincap::kit::Kit;
use pincap::liberty::parse_liberty;
use pincap::measure::direct::{self, Models, UnseenPoints};
use pincap::measure::reference::ReferencePoint;
use pincap::measure::Thresholds;
use pincap::pool::Pool;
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
        /// Cells to characterise, comma separated (default: every built cell)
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

fn run(cli: Cli) -> Result<bool> {
    let kit = Kit::from_env()?;
    match cli.command {
        Command::Characterise { jobs, corner, build, cells, sample } => {
            let chosen = match (sample, cells.is_empty()) {
                (true, _) => CI_SAMPLE.iter().map(|cell| cell.to_string()).collect(),
                (false, true) => CELLS.iter().map(|cell| cell.to_string()).collect(),
                (false, false) => cells,
            };
            let options = Options { jobs, build, corner, cells: chosen };
            let summary = characterise::run(&kit, &options)?;
            print!("{}", summary.report);
            println!("wrote {}", summary.library.display());
            Ok(true)
        }
        Command::Wire { layer, width, length } => {
            let layers = wire::read_layers(&kit.extraction_rules(), &kit.tech_lef())?;
            let chosen = wire::layer(&layers, &layer)?;
            let segment = chosen.segment(width, length)?;
            println!("{layer}, {width} um by {length} um");
            println!("plate  {:.4} fF ({:.3} aF/um^2)", segment.plate * 1e15, chosen.area * 1e18);
            println!("fringe {:.4} fF (2 edges, {:.3} aF/um)", segment.fringe * 1e15, chosen.fringe * 1e18);
            println!("total  {:.4} fF", segment.capacitance() * 1e15);
            match (segment.resistance, chosen.sheet) {
                (Some(resistance), Some(sheet)) => println!("resistance {resistance:.2} ohm ({:.0} squares at {sheet} ohm)", length / width),
                _ => println!("resistance: the extraction rules give no sheet resistance for {layer}"),
            }
            Ok(true)
        }
        Command::Verify { jobs, corner, build, points } => {
            let corner = kit.corner(&corner)?;
            let shipped = shipped_library(&kit, &corner)?;
            let thresholds = Thresholds::from_header(&shipped)?;
            let path = library_path(&build, &corner.name);
            let text = fs::read_to_string(&path).with_context(|| format!("cannot read the written library {}", path.display()))?;
            let written = parse_liberty(&text).map_err(|error| anyhow!("{}: {error}", path.display()))?;
            let models = models_dir(&build, &corner.name);
            let read = |name: &str| -> Result<String> {
                let path = models.join(name);
                fs::read_to_string(&path).with_context(|| format!("cannot read {}", path.display()))
            };
            let models = Models {
                reference: ReferencePoint::from_csv(&read("reference.csv")?)?,
                capacitance_csv: read("capacitance.csv")?,
                held_csv: read("held.csv")?,
                cv_csv: read("cv.csv")?,
                states_csv: read("states.csv")?,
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
            let reports = build.join("reports");
            fs::create_dir_all(&reports)?;
            fs::write(reports.join(format!("verify_{}.txt", corner.name)), &verdict.report)?;
            print!("{}", verdict.report);
            Ok(verdict.passed)
        }
    }
}
