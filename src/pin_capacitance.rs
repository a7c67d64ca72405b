//! Pin capacitance from the charge into an input

use crate::worker::ArcValues;

/// Signoff compares each pin capacitance with its own charge over the swing within this factor.
pub const SIGNOFF_FACTOR: f64 = 1.35;

/// The least share of the full-swing charge that the floored measures write. 1 / 1.35 is 0.741;
/// the rest is room for the measurement budget of 0.5 % on the charge and for signoff's own
/// charge over the swing, which came out up to 2.2 % above this project's in a signoff run
/// before commit b9ae091 set this floor, where the share was 0.76 (no committed report keeps
/// that figure).
pub const FLOOR_SHARE: f64 = 0.78;

/// Ways to turn the charges of a capacitance point into a Liberty pin capacitance.
#[derive(Debug, Clone, Copy, PartialEq)]
pub enum Measure {
    /// Charge of the whole swing over the supply.
    Swing,
    /// Charge from the start of the input ramp to the delay threshold, over the voltage swung.
    ToThreshold,
    /// ToThreshold, but never below FLOOR_SHARE of the full-swing charge.
    ToThresholdFloored,
    /// ToThreshold plus a share of the way to Swing, a share for each edge of the input, and
    /// never below FLOOR_SHARE of the full-swing charge. A real input takes most of its Miller
    /// charge after its delay threshold: that charge hardly moves the driver's delay but slows
    /// the transition it hands on, and one Liberty number must stand for both.
    Between { rise: f64, fall: f64 },
}

/// The measure every written library uses. `vicorner study-pin-capacitance` (report "Pin
/// capacitance study") chose it at typ_1p20V_25C and study_ss_1p08V_10C while the timed paths
/// went no further than two sg13g2_buf_8 inputs a net: of the candidates inside signoff's factor
/// at every pin, edge and study corner, the one of least worst error over the driver delays of
/// the load cases and the timed paths together, within 10 %. With receivers-3 among the paths
/// no candidate is within 10 % on both, the rule chooses none, and this measure stays.
pub const WRITTEN: Measure = Measure::Between { rise: 0.44, fall: 0.32 };

impl Measure {
    /// Rise and fall capacitance (pF) of a capacitance point's values.
    pub fn of(self, v: &ArcValues) -> (f64, f64) {
        // the share of the way from the threshold value to the swing, and whether it is floored
        let (rise, fall, floored) = match self {
            Measure::Swing => (1.0, 1.0, false),
            Measure::ToThreshold => (0.0, 0.0, false),
            Measure::ToThresholdFloored => (0.0, 0.0, true),
            Measure::Between { rise, fall } => (rise, fall, true),
        };
        let pick = |swing: f64, threshold: f64, share: f64| {
            let c = if share == 1.0 { swing } else { threshold + share * (swing - threshold) };
            if floored { c.max(FLOOR_SHARE * swing) } else { c }
        };
        (pick(v.rise_capacitance, v.rise_capacitance_to_threshold, rise), pick(v.fall_capacitance, v.fall_capacitance_to_threshold, fall))
    }

    /// As in reports: between_r0.45_f0.30
    pub fn name(self) -> String {
        match self {
            Measure::Swing => "swing".into(),
            Measure::ToThreshold => "to_threshold".into(),
            Measure::ToThresholdFloored => "to_threshold_floored".into(),
            Measure::Between { rise, fall } => format!("between_r{rise:.2}_f{fall:.2}"),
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
    fn between_takes_each_edge_its_own_share_of_the_way_to_the_swing() {
        // rise 9.0 fF to threshold, 10.0 fF swing; fall 18.0 and 20.0 fF: both above the floor
        let v = values(0.0100, 0.0090);
        let (r, f) = Measure::Between { rise: 0.45, fall: 0.30 }.of(&v);
        assert!((r - 0.009_45).abs() < 1e-15, "{r}");
        assert!((f - 0.018_60).abs() < 1e-15, "{f}");
        // the shares swapped give other values on both edges
        let (r2, f2) = Measure::Between { rise: 0.30, fall: 0.45 }.of(&v);
        assert!((r2 - 0.009_30).abs() < 1e-15 && (f2 - 0.018_90).abs() < 1e-15, "{r2} {f2}");
        // share 0 is to_threshold and share 1 is the swing
        assert_eq!(Measure::Between { rise: 0.0, fall: 0.0 }.of(&v), Measure::ToThreshold.of(&v));
        assert_eq!(Measure::Between { rise: 1.0, fall: 1.0 }.of(&v), Measure::Swing.of(&v));
    }

    #[test]
    fn between_keeps_the_floor_just_below_and_gives_way_just_above() {
        // 0.70 of the swing to threshold: 0.70 + 0.25 x 0.30 = 0.775, held at 0.78
        let (r, _) = Measure::Between { rise: 0.25, fall: 0.0 }.of(&values(0.01, 0.0070));
        assert!((r - 0.0078).abs() < 1e-15, "{r}");
        // 0.70 + 0.27 x 0.30 = 0.781, above the floor
        let (r, _) = Measure::Between { rise: 0.27, fall: 0.0 }.of(&values(0.01, 0.0070));
        assert!((r - 0.00781).abs() < 1e-15, "{r}");
        assert_eq!(Measure::Between { rise: 0.45, fall: 0.3 }.name(), "between_r0.45_f0.30");
    }

    #[test]
    fn margin_is_zero_at_the_factor() {
        assert!(margin_to_signoff(1.0 / 1.35, 1.0).abs() < 1e-12);
        assert!(margin_to_signoff(0.74, 1.0) < 0.0 && margin_to_signoff(0.742, 1.0) > 0.0);
        assert!((margin_to_signoff(FLOOR_SHARE, 1.0) - 0.053).abs() < 1e-12);
    }
}
