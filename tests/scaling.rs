//! Prediction against scaling

use vicorner::bracket::{self, AnchorValue};
use vicorner::cache::Cache;
use vicorner::k_factor::{self, Ratio};
use vicorner::progress::Progress;
use vicorner::report::HeldOutEntry;
use vicorner::scaling_study::{self, Method, Row, Wanted};
use vicorner::worker::ArcValues;

fn close(a: f64, b: f64, tol: f64) -> bool {
    (a - b).abs() <= tol
}

#[test]
fn k_factors_at_one_entry_against_a_hand_calculation() {
    // Nominal 100 ps at 1.20 V 25 C. An anchor at 1.20 V 125 C holds 120 ps, a ratio of 1.2 at
    // dT = 100 C, so k_temp = (1.2 - 1) / 100 = 0.002 1/C. An anchor at 1.32 V 25 C holds 90 ps,
    // a ratio of 0.9 at dV = 0.12 V, so k_volt = (0.9 - 1) / 0.12 = -0.8333 1/V. Two ratios fit
    // two factors exactly.
    println!("k-factors: two anchors, one offset each, against the hand calculation");
    let ratios = [Ratio { d_temp_c: 100.0, d_vdd: 0.0, ratio: 1.2 }, Ratio { d_temp_c: 0.0, d_vdd: 0.12, ratio: 0.9 }];
    let k = k_factor::fit(&ratios).unwrap();
    assert!(close(k.k_temp, 0.002, 1e-12), "{k:?}");
    assert!(close(k.k_volt, -0.1 / 0.12, 1e-12), "{k:?}");

    // At 1.20 V 75 C: 100 x (1 + 0.002 x 50) x (1 + k_volt x 0) = 110 ps.
    println!("k-factors: 110 ps at 1.20 V 75 C");
    assert!(close(k.apply(100.0, 50.0, 0.0), 110.0, 1e-9));
    // At 1.26 V 75 C: 100 x 1.1 x (1 - 0.8333 x 0.06) = 100 x 1.1 x 0.95 = 104.5 ps.
    println!("k-factors: 104.5 ps at 1.26 V 75 C");
    assert!(close(k.apply(100.0, 50.0, 0.06), 104.5, 1e-9));
}

#[test]
fn both_factors_recovered_from_values_made_with_them() {
    let (k_temp, k_volt) = (1.5e-3, -0.9);
    let mut ratios = Vec::new();
    for dt in [-95.0, 0.0, 95.0] {
        for dv in [-0.15, 0.0, 0.15] {
            if dt != 0.0 || dv != 0.0 {
                ratios.push(Ratio { d_temp_c: dt, d_vdd: dv, ratio: (1.0 + k_temp * dt) * (1.0 + k_volt * dv) });
            }
        }
    }
    println!("k-factors: {} ratios made from k_temp {k_temp} 1/C and k_volt {k_volt} 1/V, cross terms included", ratios.len());
    let k = k_factor::fit(&ratios).unwrap();
    println!("k-factors: fitted k_temp {:e} 1/C, k_volt {:e} 1/V in {} steps", k.k_temp, k.k_volt, k.iterations);
    assert!(close(k.k_temp, k_temp, 1e-9) && close(k.k_volt, k_volt, 1e-9), "{k:?}");
    assert!(k.rms < 1e-9 && k.iterations <= k_factor::ITERATIONS);
}

#[test]
fn a_fit_without_spread_is_an_error() {
    println!("k-factors: one anchor at 1.20 V 125 C from nominal 1.20 V 25 C has no spread in supply");
    let e = format!("{:#}", k_factor::fit(&[Ratio { d_temp_c: 100.0, d_vdd: 0.0, ratio: 1.2 }]).unwrap_err());
    assert!(e.contains("no spread in supply"), "{e}");

    println!("k-factors: two anchors at the nominal temperature have no spread in temperature");
    let same_t = [Ratio { d_temp_c: 0.0, d_vdd: 0.12, ratio: 0.9 }, Ratio { d_temp_c: 0.0, d_vdd: -0.12, ratio: 1.1 }];
    let e = format!("{:#}", k_factor::fit(&same_t).unwrap_err());
    assert!(e.contains("no spread in temperature"), "{e}");

    println!("k-factors: one anchor off in both axes leaves the step singular");
    let e = format!("{:#}", k_factor::fit(&[Ratio { d_temp_c: 100.0, d_vdd: 0.12, ratio: 1.1 }]).unwrap_err());
    assert!(e.contains("singular"), "{e}");

    println!("k-factors: no ratio at all, and a ratio over a nominal of zero");
    assert!(format!("{:#}", k_factor::fit(&[]).unwrap_err()).contains("no spread"));
    let infinite = [Ratio { d_temp_c: 100.0, d_vdd: 0.0, ratio: f64::INFINITY }, Ratio { d_temp_c: 0.0, d_vdd: 0.12, ratio: 0.9 }];
    let e = format!("{:#}", k_factor::fit(&infinite).unwrap_err());
    assert!(e.contains("ratio 0 is not finite"), "{e}");
}

/// Anchors on supplies 1.08, 1.215 and 1.35 V and temperatures -40, 55 and 150 C, every value
/// different (ns).
fn lattice() -> Vec<AnchorValue> {
    let values = [
        (1.08, -40.0, 0.150),
        (1.08, 55.0, 0.170),
        (1.08, 150.0, 0.190),
        (1.215, -40.0, 0.090),
        (1.215, 55.0, 0.100),
        (1.215, 150.0, 0.140),
        (1.35, -40.0, 0.070),
        (1.35, 55.0, 0.080),
        (1.35, 150.0, 0.112),
    ];
    values.iter().map(|&(vdd, temp_c, v)| AnchorValue { vdd, temp_c, value: Some(v) }).collect()
}

#[test]
fn bracketing_off_the_anchors_in_the_last_interval_of_both_axes() {
    // 1.2825 V 126.25 C lies in the last interval of both axes: u = (1.2825 - 1.215) / 0.135 =
    // 0.5, w = (126.25 - 55) / 95 = 0.75. Along temperature at 1.215 V: 0.100 + 0.75 x 0.040 =
    // 0.130; at 1.35 V: 0.080 + 0.75 x 0.032 = 0.104. Along supply: 0.130 + 0.5 x (0.104 -
    // 0.130) = 0.117 ns.
    println!("bracketing: 1.2825 V 126.25 C between 1.215..1.35 V and 55..150 C");
    let got = bracket::interpolate(&lattice(), 1.2825, 126.25).expect("covered");
    assert!(close(got, 0.117, 1e-12), "{got}");

    // At 150 C, an anchor's temperature: linear in supply between 0.140 and 0.112, half way.
    println!("bracketing: 1.2825 V 150 C, the degenerate bracket in temperature");
    let got = bracket::interpolate(&lattice(), 1.2825, 150.0).expect("covered");
    assert!(close(got, 0.126, 1e-12), "{got}");

    // At 1.215 V, an anchor's supply: linear in temperature, 0.090 + (0 + 40) / 95 x 0.010.
    println!("bracketing: 1.215 V 0 C, the degenerate bracket in supply");
    let got = bracket::interpolate(&lattice(), 1.215, 0.0).expect("covered");
    assert!(close(got, 0.090 + 40.0 / 95.0 * 0.010, 1e-12), "{got}");

    println!("bracketing: on an anchor itself, its own value");
    assert_eq!(bracket::interpolate(&lattice(), 1.35, 150.0), Some(0.112));
}

#[test]
fn bracketing_without_a_bracket_covers_nothing() {
    println!("bracketing: outside the anchors' span in supply and in temperature");
    assert_eq!(bracket::interpolate(&lattice(), 1.40, 60.0), None);
    assert_eq!(bracket::interpolate(&lattice(), 1.20, -50.0), None);
    assert_eq!(bracket::interpolate(&lattice(), 1.20, 150.5), None);

    println!("bracketing: the only anchor above in both axes holds no simulated value");
    let mut a = lattice();
    a[8].value = None;
    assert_eq!(bracket::interpolate(&a, 1.2825, 126.25), None);
    println!("bracketing: the anchor of the degenerate axis holds no simulated value");
    let mut a = lattice();
    a[5].value = None;
    assert_eq!(bracket::interpolate(&a, 1.215, 100.0), None);
    println!("bracketing: the nominal anchor alone, as outside the subgrids");
    let alone: Vec<AnchorValue> = lattice().into_iter().map(|x| AnchorValue { value: (x.vdd == 1.215 && x.temp_c == 55.0).then_some(0.1), ..x }).collect();
    assert_eq!(bracket::interpolate(&alone, 1.26, 85.0), None);
    assert_eq!(bracket::interpolate(&alone, 1.14, 0.0), None);
}

fn row(method: Method, cell: &str, predicted: f64, simulated: f64, covered: bool) -> Row {
    Row {
        process: "ss".into(),
        method,
        covered,
        entry: HeldOutEntry {
            corner: "heldout_ss_1p26V_85C".into(),
            cell: cell.into(),
            arc: "A->Y".into(),
            kind: "cell_rise".into(),
            slew_ns: 0.1,
            load_pf: 0.01,
            predicted,
            simulated,
        },
    }
}

#[test]
fn the_worst_entry_is_the_same_in_both_orders() {
    // 3 % and 7 % of 0.1 ns, 5.2 % of 0.1 ns (5.2 ps, past) and 5.2 % of 0.03 ns (1.56 ps,
    // within 2 ps), one entry not covered.
    let rows = vec![
        row(Method::KFactors, "a", 0.103, 0.100, true),
        row(Method::KFactors, "b", 0.107, 0.100, true),
        row(Method::KFactors, "c", 0.0948, 0.100, true),
        row(Method::KFactors, "d", 0.03156, 0.030, true),
        row(Method::KFactors, "e", f64::NAN, 0.100, false),
    ];
    for order in ["given", "reversed"] {
        let mut r = rows.clone();
        if order == "reversed" {
            r.reverse();
        }
        println!("summary: five entries in the {order} order");
        let s = scaling_study::summarise(&r);
        assert_eq!(s.len(), 1);
        let s = &s[0];
        assert_eq!(s.worst.as_ref().map(|w| w.cell.as_str()), Some("b"), "{order}");
        assert_eq!((s.covered, s.entries, s.past), (4, 5, 2), "{order}");
        assert!(close(s.median_pct, 5.2, 1e-9), "{order}: {}", s.median_pct);
    }

    println!("summary: the methods stay apart, and the totals group by process and method");
    let mut r = rows.clone();
    r.push(row(Method::Fit, "a", 0.1001, 0.100, true));
    let s = scaling_study::summarise(&r);
    assert_eq!(s.iter().map(|x| x.method).collect::<Vec<_>>(), [Method::Fit, Method::KFactors]);
    let t = scaling_study::totals(&r);
    assert_eq!(t.iter().map(|x| (x.method, x.entries)).collect::<Vec<_>>(), [(Method::Fit, 1), (Method::KFactors, 5)]);
}

fn values(x: f64) -> ArcValues {
    ArcValues {
        cell_rise: x,
        rise_transition: x,
        cell_fall: x,
        fall_transition: x,
        rise_capacitance: 0.002,
        fall_capacitance: 0.002,
        rise_capacitance_to_threshold: 0.0015,
        fall_capacitance_to_threshold: 0.0015,
        rise_energy: 1.0,
        fall_energy: 1.0,
    }
}

#[test]
fn a_missing_cache_point_fails_naming_its_corner_and_command() {
    let d = tempfile::tempdir().unwrap();
    let cache = Cache::open(d.path()).unwrap();
    let keys: Vec<String> = (0..4).map(|n| format!("{n}").repeat(64)).collect();
    cache.put(&keys[0], &values(0.1), 100).unwrap();
    cache.put(&keys[1], &values(0.2), 100).unwrap();
    let want = |k: &[usize]| -> Vec<Wanted> {
        k.iter()
            .map(|&n| {
                let (corner, made_by) = if n < 2 { ("anchor_ss_1p215V_55C", "vicorner run") } else { ("heldout_ss_1p14V_0C", "vicorner study-heldout") };
                Wanted { key: &keys[n], corner, made_by }
            })
            .collect()
    };

    println!("cache: two points present, read in order");
    let p = Progress::start("cache test", 2, "points");
    let got = scaling_study::look_up(&cache, "ss", &want(&[1, 0]), &p).unwrap();
    p.finish();
    assert_eq!(got, vec![values(0.2), values(0.1)]);

    println!("cache: two held-out points missing");
    let p = Progress::start("cache test", 4, "points");
    let e = format!("{:#}", scaling_study::look_up(&cache, "ss", &want(&[0, 1, 2, 3]), &p).unwrap_err());
    p.finish();
    assert!(e.contains("2 of 2 points of ss at heldout_ss_1p14V_0C are missing; `vicorner study-heldout` makes them"), "{e}");
    assert!(!e.contains("anchor_ss_1p215V_55C"), "{e}");

    println!("cache: a garbled anchor point counts as missing");
    std::fs::write(d.path().join(format!("{}.json", keys[1])), "{\"key\":").unwrap();
    let p = Progress::start("cache test", 2, "points");
    let e = format!("{:#}", scaling_study::look_up(&cache, "ss", &want(&[0, 1]), &p).unwrap_err());
    p.finish();
    assert!(e.contains("1 of 2 points of ss at anchor_ss_1p215V_55C are missing (1 of them garbled); `vicorner run` makes them"), "{e}");
    assert!(e.contains(&d.path().display().to_string()), "{e}");
}
