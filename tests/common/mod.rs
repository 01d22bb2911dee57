// each test file compiles this module on its own and uses part of it
#![allow(dead_code)]

use std::fs;
use std::path::{Path, PathBuf};

use pincap::characterise::{cell_specs, shipped_library};
use pincap::kit::{Corner, Kit, KIT_NAME};
use pincap::measure::timing::reference::{self, ReferencePoint, REFERENCE_CELL};
use pincap::measure::{CellSpec, Thresholds};
use pincap::pool::{Job, Pool, SimEnv};

/// Oxide permittivity and toxo of the kit's PSP parameters, for oxide capacitance eps_ox W L / tox.
pub const EPS_OX: f64 = 3.9 * 8.854e-12;
pub const TOX_NMOS: f64 = 2.2404e-9;
pub const TOX_PMOS: f64 = 1.9704e-9;

pub struct Setup {
    pub _build: tempfile::TempDir,
    pub pool: Pool,
    pub corner: Corner,
    pub thresholds: Thresholds,
    pub point: ReferencePoint,
    pub cells: Vec<CellSpec>,
}

/// The kit, a pool in a folder of its own, and the reference point run on it.
pub fn setup(cells: &[&str]) -> Setup {
    let root = PathBuf::from(std::env::var_os("PDK_ROOT").expect("PDK_ROOT must name the folder that holds ihp-sg13g2"));
    let kit = Kit::open(&root, KIT_NAME).unwrap();
    let build = tempfile::tempdir().unwrap();
    let pool = Pool::new(2, build.path(), kit.sim_env()).unwrap();
    let corner = kit.corner("typ_1p20V_25C").unwrap();
    let shipped = shipped_library(&kit, &corner).unwrap();
    let thresholds = Thresholds::from_header(&shipped).unwrap();
    let inverter = kit.cell(REFERENCE_CELL).unwrap();
    let results = pool.run(&[reference::job(&corner, &thresholds, &inverter).unwrap()]).unwrap();
    let point = reference::from_records(&results[0], &thresholds, corner.vdd).unwrap();
    let names: Vec<String> = cells.iter().map(|cell| cell.to_string()).collect();
    let cells = cell_specs(&kit, &shipped, &names).unwrap();
    Setup { _build: build, pool, corner, thresholds, point, cells }
}

pub fn cases() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases")
}

/// The folder that holds ihp-sg13g2: PDK_ROOT, or /opt/pdk where it is unset.
pub fn kit_root() -> PathBuf {
    std::env::var_os("PDK_ROOT").map(PathBuf::from).unwrap_or_else(|| PathBuf::from("/opt/pdk"))
}

/// ngspice set-up of the real kit under a kit folder.
pub fn sim_env(root: &Path) -> SimEnv {
    SimEnv {
        pdk_root: root.to_path_buf(),
        pdk: "ihp-sg13g2".to_string(),
        spiceinit: root.join("ihp-sg13g2/libs.tech/ngspice/.spiceinit"),
    }
}

pub fn sg13g2() -> SimEnv {
    sim_env(&kit_root())
}

/// A job of one deck of tests/cases/pool.
pub fn job(name: &str, deck: &str, records: &[&str]) -> Job {
    let path = cases().join("pool").join(deck);
    Job {
        name: name.to_string(),
        deck: fs::read_to_string(&path).unwrap_or_else(|error| panic!("{}: {error}", path.display())),
        records: records.iter().map(|record| record.to_string()).collect(),
        points: 1,
        may_fail: Vec::new(),
    }
}

/// A job of one of the RC step decks, which print t_half and v_late.
pub fn rc_job(name: &str, deck: &str) -> Job {
    job(name, deck, &["t_half", "v_late"])
}
