//! Pin capacitance from the charge into an input

use crate::worker::ArcValues;

/// Signoff compares each pin capacitance with its own charge over the swing within this factor.
pub const SIGNOFF_FACTOR: f64 = 1.35;

/// The least share of the full-swing charge that the floored measure writes. 1 / 1.35 is 0.741;
/// the rest is room for the measurement budget of 0.5 % on the charge and for signoff's own
/// charge over the swing, which came out up to 2.2 % above this project's where the share was
/// 0.76 (the report "Pin capacitance study").
pub const FLOOR_SHARE: f64 = 0.78;

/// Ways to turn the charges of a capacitance point into a Liberty pin capacitance.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Measure {
    /// Charge of the whole swing over the supply.
    Swing,
    /// Charge from the start of the input ramp to the delay threshold, over the voltage swung.
    ToThreshold,
    /// ToThreshold, but never below FLOOR_SHARE of the full-swing charge.
    ToThresholdFloored,
}

/// The measure every written library uses, chosen by `vicorner study-pin-capacitance` (report
/// "Pin capacitance study") at typ_1p20V_25C and study_ss_1p08V_10C: of the candidates that stay
/// inside signoff's factor at every pin, edge and study corner, the one of least worst delay
/// error on the load cases. It was the only such candidate.
pub const WRITTEN: Measure = Measure::ToThresholdFloored;

impl Measure {
    /// Rise and fall capacitance (pF) of a capacitance point's values.
    pub fn of(self, v: &ArcValues) -> (f64, f64) {
        let pick = |swing: f64, threshold: f64| match self {
            Measure::Swing => swing,
            Measure::ToThreshold => threshold,
            Measure::ToThresholdFloored => threshold.max(FLOOR_SHARE * swing),
        };
        (pick(v.rise_capacitance, v.rise_capacitance_to_threshold), pick(v.fall_capacitance, v.fall_capacitance_to_threshold))
    }

    pub fn name(self) -> &'static str {
        match self {
            Measure::Swing => "swing",
            Measure::ToThreshold => "to_threshold",
            Measure::ToThresholdFloored => "to_threshold_floored",
        }
    }
}

/// The written rise and fall capacitance (pF) of a capacitance point.
pub fn written(v: &ArcValues) -> (f64, f64) {
    WRITTEN.of(v)
}

/// A capacitance's margin to signoff's lower bound: its share of the full-swing charge over
/// 1 / SIGNOFF_FACTOR, less one. Negative where signoff would find it too small.
pub fn margin_to_signoff(capacitance: f64, swing: f64) -> f64 {
    capacitance / swing * SIGNOFF_FACTOR - 1.0
}

#[cfg(test)]
mod tests {
    use super::*;

    fn values(swing: f64, threshold: f64) -> ArcValues {
        ArcValues {
            cell_rise: 0.1,
            rise_transition: 0.05,
            cell_fall: 0.1,
            fall_transition: 0.05,
            rise_capacitance: swing,
            fall_capacitance: 2.0 * swing,
            rise_capacitance_to_threshold: threshold,
            fall_capacitance_to_threshold: 2.0 * threshold,
            rise_energy: 2.0,
            fall_energy: 1.0,
        }
    }

    #[test]
    fn each_measure_keeps_rise_and_fall_apart() {
        let v = values(0.0097, 0.0072);
        assert_eq!(Measure::Swing.of(&v), (0.0097, 0.0194));
        assert_eq!(Measure::ToThreshold.of(&v), (0.0072, 0.0144));
    }

    #[test]
    fn the_floor_holds_just_below_and_gives_way_just_above() {
        let below = values(0.01, 0.0077);
        let (r, f) = Measure::ToThresholdFloored.of(&below);
        assert!((r - 0.0078).abs() < 1e-15 && (f - 0.0156).abs() < 1e-15);
        let above = values(0.01, 0.0079);
        assert_eq!(Measure::ToThresholdFloored.of(&above), (0.0079, 0.0158));
    }

    #[test]
    fn margin_is_zero_at_the_factor() {
        assert!(margin_to_signoff(1.0 / 1.35, 1.0).abs() < 1e-12);
        assert!(margin_to_signoff(0.74, 1.0) < 0.0 && margin_to_signoff(0.742, 1.0) > 0.0);
        assert!((margin_to_signoff(FLOOR_SHARE, 1.0) - 0.053).abs() < 1e-12);
    }
}
