use std::fs;
use std::path::Path;

use anyhow::{bail, Context, Result};
use serde::Deserialize;

use crate::measure::capacitance::cv::{self, Curve};
use crate::measure::{parse_state, Edge};

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct UnseenPoints {
    pub c_ramp: Vec<UnseenRamp>,
    pub held: Vec<UnseenRamp>,
    pub cv: Vec<UnseenBias>,
    /// Slews of a three-state output's C_ramp with the driver off, which has no load axis.
    #[serde(default)]
    pub output_ramp: Vec<UnseenOutput>,
}

/// A slew between the axis points of a three-state output's C_ramp table; without a state it is
/// checked on every table of its pin and edge.
#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct UnseenOutput {
    pub cell: String,
    pub pin: String,
    pub edge: String,
    pub state: Option<String>,
    pub slew_ns: f64,
}

/// A slew and load between axis points, for C_ramp or for C_total and C_held. A point without
/// a side state is checked on every table state of its pin and edge, because which states
/// get tables of their own can change with the edge or the reference point.
#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct UnseenRamp {
    pub cell: String,
    pub pin: String,
    pub edge: String,
    pub state: Option<String>,
    pub slew_ns: f64,
    pub load_pf: f64,
}

/// A bias between C-V grid points, as a share of the supply so it serves every corner; without
/// a side state it is checked on every curve of its pin.
#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct UnseenBias {
    pub cell: String,
    pub pin: String,
    pub state: Option<String>,
    pub curve: String,
    pub bias_share: f64,
}

impl UnseenPoints {
    pub fn extend(&mut self, other: UnseenPoints) {
        self.c_ramp.extend(other.c_ramp);
        self.held.extend(other.held);
        self.cv.extend(other.cv);
        self.output_ramp.extend(other.output_ramp);
    }

    pub fn read(path: &Path) -> Result<UnseenPoints> {
        let text = fs::read_to_string(path).with_context(|| format!("cannot read the unseen points {}", path.display()))?;
        let points: UnseenPoints = toml::from_str(&text).with_context(|| format!("{} is garbled", path.display()))?;
        for (name, count) in [("c_ramp", points.c_ramp.len()), ("held", points.held.len()), ("cv", points.cv.len())] {
            if count == 0 {
                bail!("{} lists no {name} points", path.display());
            }
        }
        for point in points.c_ramp.iter().chain(&points.held) {
            Edge::parse(&point.edge)?;
            if let Some(state) = &point.state {
                parse_state(state)?;
            }
            if !(point.slew_ns > 0.0 && point.load_pf > 0.0) {
                bail!("unseen point {point:?} needs a positive slew and load");
            }
        }
        for point in &points.output_ramp {
            Edge::parse(&point.edge)?;
            if let Some(state) = &point.state {
                parse_state(state)?;
            }
            if !(point.slew_ns > 0.0) {
                bail!("unseen point {point:?} needs a positive slew");
            }
        }
        for point in &points.cv {
            Curve::parse(&point.curve)?;
            if let Some(state) = &point.state {
                parse_state(state)?;
            }
            if !(point.bias_share > 0.0 && point.bias_share < 1.0) {
                bail!("unseen point {point:?} needs a bias between 0 and 1 of the supply");
            }
        }
        Ok(points)
    }
}

impl UnseenPoints {
    /// The points of the given cells, and the count of points that name other cells. Every
    /// cell must have at least one point, because a cell with none would pass unchecked.
    pub fn of_cells(&self, cells: &[&str]) -> Result<(UnseenPoints, usize)> {
        let ours = |cell: &String| cells.contains(&cell.as_str());
        let kept = UnseenPoints {
            c_ramp: self.c_ramp.iter().filter(|point| ours(&point.cell)).cloned().collect(),
            held: self.held.iter().filter(|point| ours(&point.cell)).cloned().collect(),
            cv: self.cv.iter().filter(|point| ours(&point.cell)).cloned().collect(),
            output_ramp: self.output_ramp.iter().filter(|point| ours(&point.cell)).cloned().collect(),
        };
        let without: Vec<&str> = cells
            .iter()
            .copied()
            .filter(|cell| {
                let named = |name: &String| name == cell;
                !(kept.c_ramp.iter().any(|point| named(&point.cell)) || kept.held.iter().any(|point| named(&point.cell)) || kept.cv.iter().any(|point| named(&point.cell)))
            })
            .collect();
        if !without.is_empty() {
            bail!("{} {} no unseen point in the points files, so {} model would go unchecked between its table points; add [[c_ramp]], [[held]] and [[cv]] points for it", without.join(", "), if without.len() == 1 { "has" } else { "have" }, if without.len() == 1 { "its" } else { "their" });
        }
        let outside = self.len() - kept.len();
        Ok((kept, outside))
    }

    pub fn len(&self) -> usize {
        self.c_ramp.len() + self.held.len() + self.cv.len() + self.output_ramp.len()
    }

    pub fn is_empty(&self) -> bool {
        self.len() == 0
    }
}

/// An unseen bias must lie inside the curve, on none of its points and on no point that
/// refinement or its checks could add.
pub fn unseen_bias(bias: f64, vdd: f64, biases: &[f64]) -> std::result::Result<(), String> {
    if cv::on_reachable_grid(bias, vdd) {
        return Err("lies on a point that C-V refinement can reach".to_string());
    }
    off_axis(biases, bias)
}

/// An unseen value must lie inside an axis and on none of its points.
pub fn off_axis(axis: &[f64], value: f64) -> std::result::Result<(), String> {
    if axis.iter().any(|grid| (grid - value).abs() <= 1e-6 * grid.abs().max(1e-3 * value.abs())) {
        return Err("lies on the table's axis".to_string());
    }
    if axis.is_empty() || value > axis[axis.len() - 1] || value < axis[0] {
        return Err("lies outside the table".to_string());
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn unseen_values_off_and_on_the_axis() {
        let axis = [0.1, 0.2, 0.4];
        assert!(off_axis(&axis, 0.3).is_ok());
        assert!(off_axis(&axis, 0.399).is_ok());
        assert!(off_axis(&axis, 0.2).is_err());
        assert!(off_axis(&axis, 0.41).is_err());
        assert!(off_axis(&axis, 0.05).is_err());
        assert!(off_axis(&[], 0.3).is_err());
    }

    #[test]
    fn an_unseen_bias_on_a_reachable_point_is_refused() {
        let grid: Vec<f64> = (0..=12).map(|step| 0.1 * step as f64).collect();
        assert!(unseen_bias(0.43408, 1.2, &grid).is_ok());
        // 0.4340 V lies 0.08 of the finest step from a point that eight splits add
        assert!(unseen_bias(0.4340, 1.2, &grid).is_err());
        // 0.45 V is a midpoint that one split adds, and 0.4375 V one that four splits add
        assert!(unseen_bias(0.45, 1.2, &grid).unwrap_err().contains("refinement"));
        assert!(unseen_bias(0.4375, 1.2, &grid).is_err());
        assert!(unseen_bias(1.20029, 1.2, &grid).unwrap_err().contains("outside"));
    }

    const POINTS: &str = "[[c_ramp]]\ncell = \"c\"\npin = \"A\"\nedge = \"rise\"\nstate = \"B=1\"\nslew_ns = 0.1\nload_pf = 0.01\n\n\
        [[held]]\ncell = \"c\"\npin = \"A\"\nedge = \"fall\"\nstate = \"B=1\"\nslew_ns = 0.1\nload_pf = 0.01\n\n\
        [[cv]]\ncell = \"c\"\npin = \"A\"\nstate = \"B=1\"\ncurve = \"free\"\nbias_share = 0.3613\n";

    #[test]
    fn a_point_file_with_every_section_reads() {
        let folder = tempfile::tempdir().unwrap();
        let path = folder.path().join("points.toml");
        fs::write(&path, POINTS).unwrap();
        let points = UnseenPoints::read(&path).unwrap();
        assert_eq!((points.c_ramp.len(), points.held.len(), points.cv.len()), (1, 1, 1));
        assert_eq!(points.c_ramp[0].state.as_deref(), Some("B=1"));

        // a point without a side state is checked on every table state of its pin
        fs::write(&path, POINTS.replace("state = \"B=1\"\n", "")).unwrap();
        let points = UnseenPoints::read(&path).unwrap();
        assert!(points.c_ramp[0].state.is_none() && points.held[0].state.is_none() && points.cv[0].state.is_none());
    }

    #[test]
    fn a_point_file_short_of_a_section_or_with_a_bad_value_fails() {
        let folder = tempfile::tempdir().unwrap();
        let path = folder.path().join("points.toml");
        for broken in [
            POINTS.replace("[[cv]]", "[[unknown]]"),
            POINTS[..POINTS.find("[[cv]]").unwrap()].to_string(),
            POINTS.replace("curve = \"free\"", "curve = \"held\""),
            POINTS.replace("edge = \"fall\"", "edge = \"down\""),
            POINTS.replace("state = \"B=1\"\ncurve", "state = \"B\"\ncurve"),
            POINTS.replace("state = \"B=1\"\nslew_ns", "state = \"B=2\"\nslew_ns"),
            POINTS.replace("state = \"B=1\"\nslew_ns", "state = 1\nslew_ns"),
            POINTS.replace("bias_share = 0.3613", "bias_share = \"high\""),
            POINTS.replace("bias_share = 0.3613", "bias_share = 1.3613"),
        ] {
            fs::write(&path, &broken).unwrap();
            assert!(UnseenPoints::read(&path).is_err(), "{broken}");
        }
    }

    fn two_cells() -> UnseenPoints {
        let mut points: UnseenPoints = toml::from_str(POINTS).unwrap();
        let other: UnseenPoints = toml::from_str(&POINTS.replace("cell = \"c\"", "cell = \"d\"")).unwrap();
        points.extend(other);
        points.cv[1].cell = "e".to_string();
        points
    }

    #[test]
    fn a_run_keeps_the_points_of_its_own_cells_and_counts_the_rest() {
        let points = two_cells();
        let (kept, outside) = points.of_cells(&["c"]).unwrap();
        assert_eq!((kept.c_ramp.len(), kept.held.len(), kept.cv.len(), outside), (1, 1, 1, 3));
        assert!(kept.c_ramp.iter().chain(&kept.held).all(|point| point.cell == "c"));

        // d has points of two kinds only, and e one C-V point, which is enough
        let (kept, outside) = points.of_cells(&["e", "d"]).unwrap();
        assert_eq!((kept.len(), outside), (3, 3));
        let (_, outside) = points.of_cells(&["c", "d", "e"]).unwrap();
        assert_eq!(outside, 0);
    }

    #[test]
    fn a_cell_with_no_unseen_point_fails_by_name() {
        let points = two_cells();
        let message = points.of_cells(&["c", "f"]).unwrap_err().to_string();
        assert!(message.starts_with("f has no unseen point"), "{message}");
        let message = points.of_cells(&["g", "c", "f"]).unwrap_err().to_string();
        assert!(message.starts_with("g, f have no unseen point"), "{message}");
    }

    #[test]
    fn missing_and_garbled_point_files_fail() {
        let folder = tempfile::tempdir().unwrap();
        assert!(UnseenPoints::read(&folder.path().join("absent.toml")).is_err());
        let garbled = folder.path().join("garbled.toml");
        fs::write(&garbled, "[[c_ramp]]\ncell = \"sg13g2_nor3_2\"\npin = \n").unwrap();
        assert!(UnseenPoints::read(&garbled).is_err());
        let unknown = folder.path().join("unknown.toml");
        fs::write(&unknown, "[[c_ramp]]\ncell = \"a\"\npin = \"A\"\nedge = \"up\"\nstate = \"\"\nslew_ns = 0.1\nload_pf = 0.01\n").unwrap();
        assert!(UnseenPoints::read(&unknown).is_err());
        let empty = folder.path().join("empty.toml");
        fs::write(&empty, "c_ramp = []\n").unwrap();
        assert!(UnseenPoints::read(&empty).is_err());
    }
}
