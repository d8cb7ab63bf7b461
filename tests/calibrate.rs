// ============================================================================
// calibrate.rs           Offset and gain searches on ideal stand-ins
// ============================================================================

use mirrorkit::bench::preamp::{
    bandwidth, n1_devices, overshoot_settle, peaking_db, worst_input, WORST_RESIDUAL,
};
use mirrorkit::calibrate::{
    self, failure, guard_agrees, nearer, parse_echo, parse_print, Calibration, Calibrator, Codes,
    Session, Spice, Views,
};
use mirrorkit::Result;
use std::path::{Path, PathBuf};

fn cases() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/calibrate")
}

/// Each test runs in a folder of its own, named after the test
fn views(case: &str, test: &str) -> Views {
    let folder = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join(format!("calibrate_{test}"));
    std::fs::create_dir_all(&folder).unwrap();
    Views {
        header: cases().join("header.spice"),
        netlist: cases().join(format!("{case}.spice")),
        folder,
        vdd: 1.8,
        temp: 27.0,
    }
}

fn calibrate(case: &str, test: &str) -> Result<Calibration> {
    let views = views(case, test);
    let mut session = calibrate::start(&views, "calibrate", case)?;
    let mut progress = Vec::new();
    let found = Calibrator::new(&mut session, views.vdd, &mut progress).run();
    let text = String::from_utf8(progress).unwrap();
    if found.is_ok() {
        assert!(
            text.lines().filter(|l| l.contains(" step ")).count() == 15,
            "{text}"
        );
    }
    found
}

// ----------------------------------------------------------------------------
// Searches in ngspice
// ----------------------------------------------------------------------------

#[test]
fn offset_needing_code_0_is_found() {
    let found = calibrate("code0", "offset_needing_code_0_is_found_code0").unwrap();
    assert_eq!(found.codes.offset, 0);
    assert_eq!(found.unmet, None);
    assert!((found.load - (-30e-6)).abs() < 1e-9, "{}", found.load);
}

#[test]
fn offset_needing_code_31_is_found() {
    let found = calibrate("code31", "offset_needing_code_31_is_found_code31").unwrap();
    assert_eq!(found.codes.offset, 31);
    assert_eq!(found.unmet, None);
    assert!((found.load - 30e-6).abs() < 1e-9, "{}", found.load);
}

#[test]
fn offset_past_the_top_of_the_range_is_unmet() {
    let found = calibrate(
        "past_range",
        "offset_past_the_top_of_the_range_is_unmet_past_range",
    )
    .unwrap();
    let reason = found.unmet.expect("a reason");
    assert!(reason.contains("past the DAC's range"), "{reason}");
    assert!(!reason.contains('\n'));
}

#[test]
fn offset_past_the_bottom_of_the_range_is_unmet() {
    let found = calibrate(
        "below_range",
        "offset_past_the_bottom_of_the_range_is_unmet_below_range",
    )
    .unwrap();
    let reason = found.unmet.expect("a reason");
    assert!(reason.starts_with("offset code 0 still leaves"), "{reason}");
}

#[test]
fn rounding_picks_the_nearer_code_either_side() {
    assert_eq!(
        calibrate(
            "round_low",
            "rounding_picks_the_nearer_code_either_side_round_low"
        )
        .unwrap()
        .codes
        .offset,
        10
    );
    assert_eq!(
        calibrate(
            "round_high",
            "rounding_picks_the_nearer_code_either_side_round_high"
        )
        .unwrap()
        .codes
        .offset,
        11
    );
}

#[test]
fn gain_code_is_the_largest_under_the_target() {
    // 44.7 dB + 0.4 dB a code passes 48.1 dB between codes 8 and 9
    let found = calibrate("code0", "gain_code_is_the_largest_under_the_target_code0").unwrap();
    assert_eq!(found.codes.gain, 8);
    assert!((found.gain_db - 47.9).abs() < 1e-3, "{}", found.gain_db);
    assert!(found.gain_real < 0.0);
}

#[test]
fn gain_under_the_row_at_the_top_code_is_unmet() {
    let found = calibrate(
        "low_gain",
        "gain_under_the_row_at_the_top_code_is_unmet_low_gain",
    )
    .unwrap();
    assert_eq!(found.codes.gain, 15);
    let reason = found.unmet.expect("a reason");
    assert!(
        reason.starts_with("gain code 15 leaves 44.000 dB"),
        "{reason}"
    );
}

#[test]
fn input_offset_is_the_load_over_the_signed_gain() {
    let found = calibrate(
        "round_low",
        "input_offset_is_the_load_over_the_signed_gain_round_low",
    )
    .unwrap();
    // load -40 uA at code 10, gain -10^(47.9/20)
    let expected = -40e-6 / -(10f64.powf(47.9 / 20.0));
    assert!(
        (found.input_offset() - expected).abs() < 1e-10,
        "{}",
        found.input_offset()
    );
}

// ----------------------------------------------------------------------------
// Failures
// ----------------------------------------------------------------------------

/// Moves G of stage 1 once the search is under way, as a circuit read again
/// with another mismatch draw would
struct Drifting<'a> {
    inner: &'a mut Session,
    commands: usize,
}

impl Spice for Drifting<'_> {
    fn command(&mut self, line: &str) -> Result<Vec<String>> {
        self.commands += 1;
        if self.commands == 40 {
            self.inner.command("alter v.xdut.vg1 dc=0.61")?;
        }
        self.inner.command(line)
    }
}

#[test]
fn guard_that_moves_fails() {
    let views = views("round_low", "guard_that_moves_fails");
    let mut session = calibrate::start(&views, "calibrate_drift", "drift").unwrap();
    let mut drifting = Drifting {
        inner: &mut session,
        commands: 0,
    };
    let mut progress = Vec::new();
    let error = Calibrator::new(&mut drifting, 1.8, &mut progress)
        .run()
        .unwrap_err()
        .to_string();
    assert!(
        error.contains("guard: G of stage 1 at fixed codes moved"),
        "{error}"
    );
}

#[test]
fn guard_compares_in_both_orders() {
    assert!(guard_agrees(0.6, 0.6).is_ok());
    assert!(guard_agrees(0.6, 0.6 + 2e-6).is_err());
    assert!(guard_agrees(0.6 + 2e-6, 0.6).is_err());
    assert!(guard_agrees(0.6, 0.6 + 0.5e-6).is_ok());
}

#[test]
fn missing_netlist_fails() {
    let views = views("no_such_case", "missing_netlist_fails");
    let error = calibrate::start(&views, "calibrate", "missing")
        .and_then(|mut s| Calibrator::new(&mut s, 1.8, &mut Vec::new()).run())
        .unwrap_err()
        .to_string();
    assert!(error.starts_with("simulation:"), "{error}");
}

#[test]
fn unknown_vector_fails() {
    let views = views("code0", "unknown_vector_fails");
    let mut session = calibrate::start(&views, "calibrate_vector", "vector").unwrap();
    session.command("op").unwrap();
    let error = session
        .value("v(xdut.no_such_net)")
        .unwrap_err()
        .to_string();
    assert!(error.starts_with("simulation:"), "{error}");
}

#[test]
fn nearer_code_in_both_orders() {
    assert_eq!(nearer((10, -0.4), (11, 0.6)), 10);
    assert_eq!(nearer((10, -0.6), (11, 0.4)), 11);
    assert_eq!(nearer((10, -0.5), (11, 0.5)), 10);
}

#[test]
fn garbled_or_missing_output_fails() {
    let lines = |t: &[&str]| t.iter().map(|s| s.to_string()).collect::<Vec<_>>();
    assert_eq!(
        parse_print(&lines(&["mk_value = 1.5e-06"]), "mk_value").unwrap(),
        1.5e-6
    );
    assert!(parse_print(&lines(&["mk_value = 1.5e-0x"]), "mk_value").is_err());
    assert!(parse_print(&lines(&["mk_value = nan"]), "mk_value").is_err());
    assert!(parse_print(&lines(&["other = 1"]), "mk_value").is_err());
    assert!(parse_print(&[], "mk_value").is_err());
    assert_eq!(
        parse_echo(&lines(&["@@vector 1 2E+06"]), "@@vector").unwrap(),
        vec![1.0, 2e6]
    );
    assert!(parse_echo(&lines(&["@@vector 1 two"]), "@@vector").is_err());
    assert!(parse_echo(&lines(&["@@vector"]), "@@vector").is_err());
    assert!(failure(&lines(&["Error: no such vector v(x)"])).is_some());
    assert!(failure(&lines(&["doAnalyses: iteration limit reached"])).is_some());
    assert!(failure(&lines(&["ngspice 4 -> print v(error_net)"])).is_none());
    assert!(failure(&lines(&["No. of Data Rows : 1"])).is_none());
}

#[test]
fn code_past_its_width_is_refused() {
    let views = views("code0", "code_past_its_width_is_refused");
    let mut session = calibrate::start(&views, "calibrate_width", "width").unwrap();
    let mut progress = Vec::new();
    let mut calibrator = Calibrator::new(&mut session, 1.8, &mut progress);
    assert!(calibrator
        .set(Codes {
            offset: 32,
            gain: 0
        })
        .is_err());
    assert!(calibrator
        .set(Codes {
            offset: 0,
            gain: 16
        })
        .is_err());
}

// ----------------------------------------------------------------------------
// Figures from vectors
// ----------------------------------------------------------------------------

fn one_pole(corner: f64) -> (Vec<f64>, Vec<f64>) {
    let freqs: Vec<f64> = (0..=200)
        .map(|k| 1e5 * 10f64.powf(k as f64 / 40.0))
        .collect();
    let mags = freqs
        .iter()
        .map(|f| 100.0 / (1.0 + (f / corner).powi(2)).sqrt())
        .collect();
    (freqs, mags)
}

#[test]
fn bandwidth_of_one_pole() {
    let (freqs, mags) = one_pole(150e6);
    let reference = 100.0 / (1.0 + (1e6f64 / 150e6).powi(2)).sqrt();
    let bw = bandwidth(&freqs, &mags, reference, 1e6).unwrap();
    assert!((bw / 150e6 - 1.0).abs() < 0.01, "{bw}");
    assert!(peaking_db(&freqs, &mags, reference, 1e6) == 0.0);
    assert!(bandwidth(&freqs, &mags, reference * 1e-3, 1e6).is_none());
}

#[test]
fn peaking_is_the_highest_point_above_the_reference() {
    let freqs = vec![1e6, 1e7, 1e8, 2e8];
    let mags = vec![10.0, 10.0, 20.0, 5.0];
    assert!((peaking_db(&freqs, &mags, 10.0, 1e6) - 6.0206).abs() < 1e-3);
    let mags = vec![10.0, 20.0, 10.0, 5.0];
    assert!((peaking_db(&freqs, &mags, 10.0, 1e6) - 6.0206).abs() < 1e-3);
}

#[test]
fn overshoot_and_settling_of_a_ringing_step() {
    // second order, zeta 0.5, 100 MHz natural frequency: 16.3 % overshoot
    let (zeta, wn) = (0.5f64, 2.0 * std::f64::consts::PI * 100e6);
    let wd = wn * (1.0 - zeta * zeta).sqrt();
    let times: Vec<f64> = (0..4000).map(|k| k as f64 * 10e-12).collect();
    let values: Vec<f64> = times
        .iter()
        .map(|t| {
            let t = t - 2e-9;
            if t <= 0.0 {
                5.0
            } else {
                let phi = (zeta / (1.0 - zeta * zeta).sqrt()).atan();
                5.0 - 3.0
                    * (1.0
                        - (-zeta * wn * t).exp() * (wd * t - phi).cos()
                            / (1.0 - zeta * zeta).sqrt())
            }
        })
        .collect();
    let (overshoot, settle) = overshoot_settle(&times, &values, 2e-9).unwrap();
    assert!((overshoot - 16.30).abs() < 0.1, "{overshoot}");
    // envelope e^(-zeta wn t) / sqrt(1 - zeta^2) under 1 % after about 15.1 ns
    assert!(settle > 12e-9 && settle < 15.2e-9, "{settle}");
    assert!(overshoot_settle(&times[..2], &values[..2], 2e-9).is_none());
}

#[test]
fn n1_devices_are_found_for_every_stage_or_fail() {
    let mut text = String::from(".subckt preamp IN OUT VSSA VSSO\n");
    for stage in 1..=5 {
        let ground = if stage > 3 { "VSSO" } else { "VSSA" };
        text += &format!(
            "X{stage}0 xstage{stage}_d1 g{stage} {ground} {ground} sky130_fd_pr__nfet_01v8_lvt w=10 l=1.5\n"
        );
        text += &format!(
            "X{stage}1 {ground} g{stage} xstage{stage}_d1 {ground} sky130_fd_pr__nfet_01v8_lvt w=10 l=1.5\n"
        );
        text += &format!(
            "X{stage}2 x{stage} vcas xstage{stage}_d1 {ground} sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15\n"
        );
    }
    text += ".ends\n";
    let stages = n1_devices(&text).unwrap();
    assert_eq!(stages[0], vec!["x10", "x11"]);
    assert_eq!(stages[4], vec!["x50", "x51"]);
    let without = text.replace("X40 ", "* X40 ").replace("X41 ", "* X41 ");
    let error = n1_devices(&without).unwrap_err().to_string();
    assert!(error.contains("no N1 device of stage 4"), "{error}");
}

fn found_with(load: f64, gain_real: f64) -> Calibration {
    Calibration {
        codes: Codes { offset: 15, gain: 7 },
        load,
        gain_db: 47.6,
        gain_real,
        guard: (0.665, 0.665),
        unmet: None,
        steps: 0,
    }
}

#[test]
fn worst_input_cancels_the_residual_then_draws_half_a_step() {
    // 2.43 uA at the load through -243 is -0.01 uA at IN, which +0.01 uA cancels
    let drawn = worst_input(&found_with(2.43e-6, -243.0));
    assert!((drawn - (0.01e-6 - WORST_RESIDUAL)).abs() < 1e-12, "{drawn}");

    // the other sense of residual, and of gain
    let drawn = worst_input(&found_with(-2.43e-6, -243.0));
    assert!((drawn - (-0.01e-6 - WORST_RESIDUAL)).abs() < 1e-12, "{drawn}");
    let drawn = worst_input(&found_with(2.43e-6, 243.0));
    assert!((drawn - (-0.01e-6 - WORST_RESIDUAL)).abs() < 1e-12, "{drawn}");

    // with no residual the bench draws exactly half the largest step from IN
    assert_eq!(worst_input(&found_with(0.0, -243.0)), -WORST_RESIDUAL);
    assert!(WORST_RESIDUAL > 0.0);
}
