mod common;

use std::path::Path;

use common::kit_root;
use pincap::characterise::{cell_specs, shipped_library, start_axes, CELLS};
use pincap::kit::{Kit, KIT_NAME};
use pincap::measure::capacitance::cv::BiasGrid;
use pincap::measure::direct::unseen::unseen_bias;
use pincap::measure::direct::UnseenPoints;
use pincap::measure::has_still_state;

// every slew, load and bias of the committed point files against every grid that refinement
// can reach from the starting axes a table or curve of the point's pin may use, before any
// direct run
#[test]
fn the_committed_unseen_points_lie_off_every_reachable_grid() {
    let kit = Kit::open(&kit_root(), KIT_NAME).unwrap();
    let corner = kit.corner("typ_1p20V_25C").unwrap();
    let shipped = shipped_library(&kit, &corner).unwrap();
    let names: Vec<String> = CELLS.iter().map(|cell| cell.to_string()).collect();
    let cells = cell_specs(&kit, &shipped, &names).unwrap();
    let start = start_axes(&cells, &shipped).unwrap();

    let mut points = UnseenPoints::read(Path::new("tests/cases/unseen_points.toml")).unwrap();
    points.extend(UnseenPoints::read(Path::new("tests/cases/unseen_points_mux4.toml")).unwrap());
    let mut refused = Vec::new();
    for point in points.c_ramp.iter().chain(&points.held) {
        let cell = cells.iter().find(|cell| cell.name() == point.cell).unwrap_or_else(|| panic!("{point:?} names a cell that is not built"));
        let two_ends = has_still_state(cell, &point.pin).unwrap();
        if let Err(error) = start.check_unseen(&point.cell, point.slew_ns * 1e-9, point.load_pf * 1e-12, two_ends) {
            refused.push(format!("{point:?}: {error}"));
        }
    }
    for point in &points.output_ramp {
        if let Err(error) = start.check_unseen_slew(point.slew_ns * 1e-9) {
            refused.push(format!("{point:?}: {error}"));
        }
    }

    // biases are shares of VDD, so one check holds at every corner
    let start_biases = BiasGrid::new(corner.vdd).grid;
    for point in &points.cv {
        if let Err(error) = unseen_bias(point.bias_share * corner.vdd, corner.vdd, &start_biases) {
            refused.push(format!("{point:?}: {error}"));
        }
    }
    assert!(!points.cv.is_empty() && !points.output_ramp.is_empty(), "a point file lost its C-V or output points");
    assert!(refused.is_empty(), "{}", refused.join("\n"));
}
