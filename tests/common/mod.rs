// each test file compiles this module on its own and uses part of it
#![allow(dead_code)]

use std::path::PathBuf;

use pincap::characterise::{cell_specs, shipped_library};
use pincap::kit::{Corner, Kit, KIT_NAME};
use pincap::measure::reference::{self, ReferencePoint, REFERENCE_CELL};
use pincap::measure::{CellSpec, Thresholds};
use pincap::pool::Pool;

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
