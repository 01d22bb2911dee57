use anyhow::{bail, Result};

/// A two-axis lookup table in Liberty order: index_1 is the input slew, index_2 the load.
#[derive(Debug, Clone, PartialEq)]
pub struct Table2 {
    pub index_1: Vec<f64>,
    pub index_2: Vec<f64>,
    pub values: Vec<Vec<f64>>,
}

impl Table2 {
    pub fn new(index_1: Vec<f64>, index_2: Vec<f64>, values: Vec<Vec<f64>>) -> Result<Table2> {
        if index_1.len() < 2 || index_2.len() < 2 {
            bail!("a table needs at least two points on each axis");
        }
        for axis in [&index_1, &index_2] {
            if axis.windows(2).any(|pair| !(pair[1] > pair[0])) {
                bail!("table axis {axis:?} does not rise");
            }
        }
        if values.len() != index_1.len() || values.iter().any(|row| row.len() != index_2.len()) {
            bail!("table values are not {} by {}", index_1.len(), index_2.len());
        }
        if values.iter().flatten().any(|value| !value.is_finite()) {
            bail!("table holds a value that is not a number");
        }
        Ok(Table2 { index_1, index_2, values })
    }

    /// A table from (index_1, index_2, value) points that must fill the grid once each.
    pub fn from_points(points: &[(f64, f64, f64)]) -> Result<Table2> {
        let axis = |pick: fn(&(f64, f64, f64)) -> f64| -> Vec<f64> {
            let mut values: Vec<f64> = points.iter().map(pick).collect();
            values.sort_by(f64::total_cmp);
            values.dedup();
            values
        };
        let (index_1, index_2) = (axis(|point| point.0), axis(|point| point.1));
        if points.len() != index_1.len() * index_2.len() {
            bail!("{} points do not fill {} by {} once each", points.len(), index_1.len(), index_2.len());
        }
        let mut values = vec![vec![f64::NAN; index_2.len()]; index_1.len()];
        for &(x, y, value) in points {
            let i = index_1.iter().position(|axis_value| *axis_value == x).unwrap_or(0);
            let j = index_2.iter().position(|axis_value| *axis_value == y).unwrap_or(0);
            values[i][j] = value;
        }
        Table2::new(index_1, index_2, values)
    }

    /// Bilinear interpolation, extrapolating linearly beyond the last interval as OpenSTA does.
    pub fn lookup(&self, x: f64, y: f64) -> f64 {
        let (i, tx) = locate(&self.index_1, x);
        let (j, ty) = locate(&self.index_2, y);
        let v00 = self.values[i][j];
        let v01 = self.values[i][j + 1];
        let v10 = self.values[i + 1][j];
        let v11 = self.values[i + 1][j + 1];
        v00 * (1.0 - tx) * (1.0 - ty) + v10 * tx * (1.0 - ty) + v01 * (1.0 - tx) * ty + v11 * tx * ty
    }

    pub fn least(&self) -> f64 {
        self.values.iter().flatten().copied().fold(f64::INFINITY, f64::min)
    }

    pub fn greatest(&self) -> f64 {
        self.values.iter().flatten().copied().fold(f64::NEG_INFINITY, f64::max)
    }
}

/// Linear interpolation along one axis, extrapolating from the first or last interval.
pub fn interpolate(axis: &[f64], values: &[f64], x: f64) -> f64 {
    let (i, t) = locate(axis, x);
    values[i] * (1.0 - t) + values[i + 1] * t
}

/// The interval that holds `value` (the first or last one outside the axis) and the
/// fraction across it.
pub fn locate(axis: &[f64], value: f64) -> (usize, f64) {
    let last = axis.len() - 2;
    let index = axis.windows(2).position(|pair| value <= pair[1]).unwrap_or(last).min(last);
    let fraction = (value - axis[index]) / (axis[index + 1] - axis[index]);
    (index, fraction)
}

/// An axis from `first` to `last` whose points are even in log(x + offset). `steps` gives
/// each interval in units of that spacing, so [2, 1, 2, 1, 2, 1] is the ten-point axis with
/// three points left out for refinement to put back where the table needs them.
pub fn offset_axis(first: f64, last: f64, offset: f64, steps: &[u32]) -> Vec<f64> {
    let total: u32 = steps.iter().sum();
    let ratio = ((last + offset) / (first + offset)).powf(1.0 / total as f64);
    let mut axis = vec![first];
    let mut units = 0;
    for step in steps {
        units += step;
        axis.push(round_sig((first + offset) * ratio.powi(units as i32) - offset, 5));
    }
    if let Some(end) = axis.last_mut() {
        *end = last;
    }
    axis
}

/// The point that halves an interval in log(x + offset), rounded to five figures.
pub fn offset_middle(low: f64, high: f64, offset: f64) -> f64 {
    round_sig(((low + offset) * (high + offset)).sqrt() - offset, 5)
}

/// Rounds to `digits` significant figures.
pub fn round_sig(value: f64, digits: i32) -> f64 {
    if value == 0.0 || !value.is_finite() {
        return value;
    }
    let scale = 10f64.powi(digits - 1 - value.abs().log10().floor() as i32);
    (value * scale).round() / scale
}

#[cfg(test)]
mod tests {
    use super::*;

    // every corner differs, so a swapped axis or a wrong interval shows
    fn table() -> Table2 {
        Table2::new(
            vec![1.0, 2.0, 4.0],
            vec![10.0, 20.0, 50.0],
            vec![vec![1.0, 3.0, 7.0], vec![2.0, 5.0, 11.0], vec![4.0, 9.0, 20.0]],
        )
        .unwrap()
    }

    #[test]
    fn grid_points_return_their_values() {
        let table = table();
        assert_eq!(table.lookup(2.0, 20.0), 5.0);
        assert_eq!(table.lookup(4.0, 50.0), 20.0);
        assert_eq!(table.lookup(1.0, 50.0), 7.0);
    }

    #[test]
    fn off_grid_in_both_axes_first_interval() {
        // x = 1.5 (half way), y = 12.5 (a quarter): corners 1, 3, 2, 5
        let expected = 1.0 * 0.5 * 0.75 + 2.0 * 0.5 * 0.75 + 3.0 * 0.5 * 0.25 + 5.0 * 0.5 * 0.25;
        assert!((table().lookup(1.5, 12.5) - expected).abs() < 1e-12);
    }

    #[test]
    fn off_grid_in_the_last_interval_of_both_axes() {
        // x = 3.0 (half of 2..4), y = 44.0 (0.8 of 20..50): corners 5, 11, 9, 20
        let expected = 5.0 * 0.5 * 0.2 + 9.0 * 0.5 * 0.2 + 11.0 * 0.5 * 0.8 + 20.0 * 0.5 * 0.8;
        assert!((table().lookup(3.0, 44.0) - expected).abs() < 1e-12);
    }

    #[test]
    fn axes_are_not_swapped() {
        // slew off grid with load on grid, and the reverse, give different answers here
        let table = table();
        assert!((table.lookup(3.0, 10.0) - 3.0).abs() < 1e-12);
        assert!((table.lookup(1.0, 15.0) - 2.0).abs() < 1e-12);
    }

    #[test]
    fn one_axis_interpolation_off_the_grid_and_in_the_last_interval() {
        let axis = [0.0, 0.1, 0.3];
        let values = [2.0, 5.0, 4.0];
        assert!((interpolate(&axis, &values, 0.025) - 2.75).abs() < 1e-12);
        assert!((interpolate(&axis, &values, 0.25) - 4.25).abs() < 1e-12);
        assert_eq!(interpolate(&axis, &values, 0.1), 5.0);
    }

    #[test]
    fn beyond_the_axis_extrapolates_from_the_last_interval() {
        assert!((table().lookup(5.0, 50.0) - 24.5).abs() < 1e-12);
    }

    #[test]
    fn tables_from_points_fill_the_grid_once() {
        let points = [(2.0, 10.0, 3.0), (1.0, 10.0, 1.0), (1.0, 20.0, 2.0), (2.0, 20.0, 4.0)];
        let table = Table2::from_points(&points).unwrap();
        assert_eq!(table.values, [[1.0, 2.0], [3.0, 4.0]]);
        assert!(Table2::from_points(&points[..3]).is_err());
        assert!(Table2::from_points(&[(1.0, 10.0, 1.0), (1.0, 10.0, 2.0), (2.0, 20.0, 3.0), (2.0, 20.0, 4.0)]).is_err());
    }

    #[test]
    fn bad_tables_fail() {
        assert!(Table2::new(vec![1.0, 1.0], vec![1.0, 2.0], vec![vec![0.0; 2]; 2]).is_err());
        assert!(Table2::new(vec![1.0, 2.0], vec![1.0, 2.0], vec![vec![0.0; 2]]).is_err());
        assert!(Table2::new(vec![1.0, 2.0], vec![1.0, 2.0], vec![vec![0.0, f64::NAN]; 2]).is_err());
    }

    #[test]
    fn offset_axis_steps_are_even_in_log_of_the_offset_value() {
        let axis = offset_axis(0.0186, 2.5074, 0.02, &[2, 1, 2, 1, 2, 1]);
        assert_eq!(axis.len(), 7);
        assert_eq!(axis[0], 0.0186);
        assert_eq!(axis[6], 2.5074);
        let unit = ((2.5074f64 + 0.02) / (0.0186 + 0.02)).ln() / 9.0;
        let first = ((axis[1] + 0.02) / (0.0186 + 0.02)).ln();
        let second = ((axis[2] + 0.02) / (axis[1] + 0.02)).ln();
        assert!((first - 2.0 * unit).abs() < 1e-3 * unit);
        assert!((second - unit).abs() < 1e-3 * unit);
    }

    #[test]
    fn offset_middle_halves_the_log_interval() {
        let middle = offset_middle(1.0, 7.0, 1.0);
        assert!((middle - 3.0).abs() < 1e-12);
        assert!((offset_middle(1.0, 7.0, 0.0) - 7f64.sqrt()).abs() < 1e-4);
    }
}
