/// A bound of the specification: a share of the reference value or an absolute floor, the larger.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Bound {
    pub relative: f64,
    pub absolute: f64,
}

/// Capacitance against a direct run: 5 percent or 0.05 fF.
pub const CAPACITANCE: Bound = Bound { relative: 0.05, absolute: 0.05e-15 };
/// Delay and transition against a direct run: 5 percent or 2 ps.
pub const TIMING: Bound = Bound { relative: 0.05, absolute: 2e-12 };
/// Refinement splits where interpolation misses a simulated point by more than this share of
/// the bound, so that a finished table keeps half the bound for what it was never checked on.
pub const REFINE_SHARE: f64 = 0.5;
/// Median error of the written capacitances against the shipped ones, for netlists without
/// extracted parasitics.
pub const SHIPPED_MEDIAN: f64 = 0.25;

impl Bound {
    /// The bound around a reference value.
    pub fn of(self, reference: f64) -> f64 {
        (self.relative * reference.abs()).max(self.absolute)
    }

    /// The miss of a model against its reference as a multiple of the bound.
    pub fn ratio(self, model: f64, reference: f64) -> f64 {
        (model - reference).abs() / self.of(reference)
    }

    /// The share of the bound that refinement holds a table to.
    pub fn refinement(self) -> Bound {
        Bound { relative: self.relative * REFINE_SHARE, absolute: self.absolute * REFINE_SHARE }
    }
}

/// The capacitance bound in words, for reports.
pub fn capacitance_bound() -> String {
    format!("{:.0} percent or {:.2} fF", CAPACITANCE.relative * 100.0, CAPACITANCE.absolute * 1e15)
}

/// The delay and transition bound in words, for reports.
pub fn timing_bound() -> String {
    format!("{:.0} percent or {:.0} ps", TIMING.relative * 100.0, TIMING.absolute * 1e12)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn timing_bound_on_both_terms() {
        // 5 percent of 100 ps is 5 ps
        assert!(TIMING.ratio(105.1e-12, 100e-12) > 1.0);
        assert!(TIMING.ratio(104.9e-12, 100e-12) < 1.0);
        // 2 ps floor on a 10 ps delay
        assert!(TIMING.ratio(12.1e-12, 10e-12) > 1.0);
        assert!(TIMING.ratio(11.9e-12, 10e-12) < 1.0);
    }

    #[test]
    fn bound_on_the_percentage_term() {
        // 5 percent of 4 fF is 0.2 fF
        assert!(CAPACITANCE.ratio(4.21e-15, 4.0e-15) > 1.0);
        assert!(CAPACITANCE.ratio(4.19e-15, 4.0e-15) < 1.0);
        assert!(CAPACITANCE.ratio(3.79e-15, 4.0e-15) > 1.0);
    }

    #[test]
    fn bound_on_the_absolute_term() {
        // 5 percent of 0.5 fF is 0.025 fF, so the 0.05 fF floor applies
        assert!(CAPACITANCE.ratio(0.551e-15, 0.5e-15) > 1.0);
        assert!(CAPACITANCE.ratio(0.549e-15, 0.5e-15) < 1.0);
    }

    #[test]
    fn bounds_in_words() {
        assert_eq!(capacitance_bound(), "5 percent or 0.05 fF");
        assert_eq!(timing_bound(), "5 percent or 2 ps");
    }

    #[test]
    fn timing_and_refinement_bounds() {
        // 5 percent of 30 ps is 1.5 ps, so the 2 ps floor applies; half of it is 1 ps
        assert_eq!(TIMING.of(30e-12), 2e-12);
        assert!(TIMING.refinement().ratio(31.1e-12, 30e-12) > 1.0);
        assert!(TIMING.refinement().ratio(30.9e-12, 30e-12) < 1.0);
        // half of 5 percent of 4 fF is 0.1 fF
        assert!(CAPACITANCE.refinement().ratio(4.11e-15, 4.0e-15) > 1.0);
        assert!(CAPACITANCE.refinement().ratio(3.91e-15, 4.0e-15) < 1.0);
    }
}
