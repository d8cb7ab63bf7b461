// ============================================================================
// equations.rs           Hand values of the preamplifier equations
// ============================================================================

use mirrorkit::equations::*;
use mirrorkit::Error;
use std::process::Command;

fn close(value: f64, expected: f64, tolerance: f64) -> bool {
    ((value - expected) / expected).abs() < tolerance
}

fn assert_close(value: f64, expected: f64) {
    assert!(close(value, expected, 1e-6), "{value} is not {expected}");
}

/// The name of the parameter that an error blames
fn blamed<T: std::fmt::Debug>(result: mirrorkit::Result<T>) -> String {
    match result {
        Err(Error::Parameter { name, .. }) => name,
        other => panic!("expected a parameter error, got {other:?}"),
    }
}

const BAD: [f64; 5] = [0.0, -1.0, f64::NAN, f64::INFINITY, f64::NEG_INFINITY];

// ============================================================================
// Eq. 1, 2, 7
// ============================================================================

#[test]
fn current_gain_is_output_over_input_width() {
    // 30 um over 10 um is 3, the other way round 1/3
    assert_close(current_gain(30e-6, 10e-6).unwrap(), 3.0);
    assert_close(current_gain(10e-6, 30e-6).unwrap(), 1.0 / 3.0);
    for bad in BAD {
        assert_eq!(blamed(current_gain(bad, 10e-6)), "w_n4a");
        assert_eq!(blamed(current_gain(30e-6, bad)), "w_n1");
    }
}

#[test]
fn transconductance_from_kp() {
    // 2 sqrt(1e-4 x 10 x 40e-6) = 2 sqrt(4e-8) = 4e-4 S
    assert_close(transconductance(1e-4, 10e-6, 1e-6, 40e-6).unwrap(), 4e-4);

    // W and L swapped: 2 sqrt(1e-4 x 0.1 x 40e-6) = 4e-5 S
    assert_close(transconductance(1e-4, 1e-6, 10e-6, 40e-6).unwrap(), 4e-5);

    // A SPICE KP of 2e-4 is twice the Eq. 2 KP, so it reads sqrt(2) high
    assert_close(
        transconductance(2e-4, 10e-6, 1e-6, 40e-6).unwrap(),
        4e-4 * 2f64.sqrt(),
    );
    for bad in BAD {
        assert_eq!(blamed(transconductance(bad, 10e-6, 1e-6, 40e-6)), "kp");
        assert_eq!(blamed(transconductance(1e-4, bad, 1e-6, 40e-6)), "w");
        assert_eq!(blamed(transconductance(1e-4, 10e-6, bad, 40e-6)), "l");
        assert_eq!(blamed(transconductance(1e-4, 10e-6, 1e-6, bad)), "ids");
    }
}

#[test]
fn input_resistance_given_gm_and_from_kp() {
    // gm given: 1 / 5e-4 S = 2000 Ohm
    assert_close(input_resistance(5e-4).unwrap(), 2000.0);

    // gm computed: 1 / 4e-4 S = 2500 Ohm, and 5000 Ohm if the factor 2 were lost
    assert_close(
        input_resistance_from_kp(1e-4, 10e-6, 1e-6, 40e-6).unwrap(),
        2500.0,
    );
    for bad in BAD {
        assert_eq!(blamed(input_resistance(bad)), "gm");
        assert_eq!(
            blamed(input_resistance_from_kp(1e-4, 10e-6, 1e-6, bad)),
            "ids"
        );
    }
}

#[test]
fn transimpedance_of_the_cascade() {
    // 3^5 x 50 Ohm = 243 x 50 = 12150 Ohm, and 4050 Ohm with one stage fewer
    assert_close(transimpedance(3.0, PAPER_STAGES, 50.0).unwrap(), 12150.0);
    assert_close(transimpedance(3.0, 4, 50.0).unwrap(), 4050.0);
    assert_close(transimpedance(3.0, 1, 50.0).unwrap(), 150.0);
    assert_eq!(blamed(transimpedance(3.0, 0, 50.0)), "stages");
    for bad in BAD {
        assert_eq!(blamed(transimpedance(bad, 5, 50.0)), "current_gain");
        assert_eq!(blamed(transimpedance(3.0, 5, bad)), "rl");
    }

    // 3^1000 overflows and is refused
    assert_eq!(blamed(transimpedance(3.0, 1000, 50.0)), "a_r");
}

// ============================================================================
// Eq. 5, 9
// ============================================================================

#[test]
fn stage_bandwidth_counts_eight_drain_capacitances() {
    // 1 mS / (100 fF + 8 x 25 fF) = 1e-3 / 300e-15 = 3.3333e9 rad/s = 530.52 MHz
    assert_close(
        stage_bandwidth(1e-3, 100e-15, 25e-15).unwrap(),
        3.333_333_333e9,
    );
    assert_close(
        stage_bandwidth_hz(1e-3, 100e-15, 25e-15).unwrap(),
        530.516_477e6,
    );

    // Cgs and Cdb swapped: 1e-3 / (25 fF + 800 fF) = 1.2121e9 rad/s
    assert_close(
        stage_bandwidth(1e-3, 25e-15, 100e-15).unwrap(),
        1.212_121_212e9,
    );
    for bad in BAD {
        assert_eq!(blamed(stage_bandwidth(bad, 100e-15, 25e-15)), "gm");
        assert_eq!(blamed(stage_bandwidth(1e-3, bad, 25e-15)), "cgs");
        assert_eq!(blamed(stage_bandwidth(1e-3, 100e-15, bad)), "cdb");
        assert_eq!(blamed(hertz(bad)), "omega");
    }
}

#[test]
fn hertz_divides_by_two_pi() {
    assert_close(hertz(2.0 * std::f64::consts::PI * 100e6).unwrap(), 100e6);
}

#[test]
fn shrink_of_identical_stages() {
    // sqrt(2 - 1) = 1, sqrt(sqrt(2) - 1) = 0.6436, sqrt(2^0.2 - 1) = 0.3856
    assert_close(shrink(1).unwrap(), 1.0);
    assert!((shrink(2).unwrap() - 0.6436).abs() < 5e-5);
    assert!((shrink(PAPER_STAGES).unwrap() - 0.3856).abs() < 5e-5);
    assert_close(shrink(5).unwrap(), 0.385_614_257);
    assert_eq!(blamed(shrink(0)), "stages");

    // More stages always shrink further
    for n in 1..40 {
        assert!(shrink(n + 1).unwrap() < shrink(n).unwrap());
    }
}

#[test]
fn cascade_bandwidth_scales_one_stage() {
    // 100 MHz x 0.385614 = 38.5614 MHz
    assert_close(cascade_bandwidth(100e6, 5).unwrap(), 38.561_425_7e6);
    assert_eq!(blamed(cascade_bandwidth(100e6, 0)), "stages");
    for bad in BAD {
        assert_eq!(blamed(cascade_bandwidth(bad, 5)), "bandwidth");
    }
}

// ============================================================================
// Eq. 8
// ============================================================================

/// 1 nA dark current, 1 pA gate leakage, 0.5 mS, 0.5 pF, 100 MHz, 300 K
fn noise_point() -> NoiseInputs {
    NoiseInputs {
        dark_current: 1e-9,
        gate_current: 1e-12,
        gm: 5e-4,
        total_capacitance: 0.5e-12,
        bandwidth: 100e6,
        temperature: 300.0,
    }
}

#[test]
fn noise_terms_at_one_point() {
    // k T = 1.380649e-23 x 300 = 4.141947e-21 J
    let noise = input_noise(&noise_point()).unwrap();

    // 2 q I B I2 = 2 x 1.602177e-19 x 1e-9 x 1e8 x 0.55 = 1.762394e-20 A^2
    assert_close(noise.dark, 1.762_394_3e-20);
    assert_close(dark_current_noise(1e-9, 100e6).unwrap(), noise.dark);

    // the same with 1 pA, 1.762394e-23 A^2
    assert_close(noise.gate, 1.762_394_3e-23);
    assert_close(gate_leakage_noise(1e-12, 100e6).unwrap(), noise.gate);

    // (8/3) k T gm B I2 = 1.104519e-20 x 5e-4 x 1e8 x 0.55 = 3.037428e-16 A^2
    // (4 k T gm would read 1.5 times this, 2 k T gm 0.75 times)
    assert_close(noise.thermal, 3.037_427_8e-16);
    assert_close(thermal_noise(5e-4, 100e6, 300.0).unwrap(), noise.thermal);

    // 8kT/(3gm) = 2.209038e-17, (2 pi 0.5 pF)^2 = 9.869604e-24, x 0.085 x 1e24 = 1.853198e-17 A^2
    assert_close(noise.capacitance, 1.853_198_5e-17);
    assert_close(
        capacitance_noise(5e-4, 0.5e-12, 100e6, 300.0).unwrap(),
        noise.capacitance,
    );

    // sum 3.222924e-16 A^2, 17.95 nA rms
    assert_close(noise.total(), 3.222_924_1e-16);
    assert_close(noise.rms(), 17.952_504e-9);
}

#[test]
fn noise_terms_follow_their_powers_of_bandwidth() {
    let at = |bandwidth: f64| {
        input_noise(&NoiseInputs {
            bandwidth,
            ..noise_point()
        })
        .unwrap()
    };
    let (low, high) = (at(100e6), at(200e6));
    assert_close(high.dark / low.dark, 2.0);
    assert_close(high.thermal / low.thermal, 2.0);
    assert_close(high.capacitance / low.capacitance, 8.0);
}

#[test]
fn noise_refuses_each_bad_input() {
    for bad in BAD {
        let cases: [(&str, NoiseInputs); 6] = [
            (
                "idark",
                NoiseInputs {
                    dark_current: bad,
                    ..noise_point()
                },
            ),
            (
                "igate",
                NoiseInputs {
                    gate_current: bad,
                    ..noise_point()
                },
            ),
            (
                "gm",
                NoiseInputs {
                    gm: bad,
                    ..noise_point()
                },
            ),
            (
                "ct",
                NoiseInputs {
                    total_capacitance: bad,
                    ..noise_point()
                },
            ),
            (
                "bandwidth",
                NoiseInputs {
                    bandwidth: bad,
                    ..noise_point()
                },
            ),
            (
                "temperature",
                NoiseInputs {
                    temperature: bad,
                    ..noise_point()
                },
            ),
        ];
        for (name, inputs) in cases {
            assert_eq!(blamed(input_noise(&inputs)), name, "{bad}");
        }
    }
}

// ============================================================================
// Command line
// ============================================================================

fn equations(args: &[&str]) -> (bool, String, String) {
    let output = Command::new(env!("CARGO_BIN_EXE_mirrorkit"))
        .arg("equations")
        .args(args)
        .output()
        .expect("mirrorkit runs");
    (
        output.status.success(),
        String::from_utf8_lossy(&output.stdout).to_string(),
        String::from_utf8_lossy(&output.stderr).to_string(),
    )
}

/// The number and unit of one "name = number unit" line
fn printed(stdout: &str, name: &str) -> (f64, String) {
    let line = stdout
        .lines()
        .find_map(|l| l.strip_prefix(&format!("{name} = ")))
        .unwrap_or_else(|| panic!("{name} missing in {stdout}"));
    let (number, unit) = line.split_once(' ').expect("number and unit");
    (number.parse().expect("a number"), unit.to_string())
}

#[test]
fn cli_prints_every_equation_with_defaults() {
    let (success, stdout, stderr) =
        equations(&["--gm", "5e-4", "--cgs", "100e-15", "--cdb", "25e-15"]);
    assert!(success, "{stderr}");
    for line in stdout.lines() {
        let (_, rest) = line.split_once(" = ").expect("name = number unit");
        assert_eq!(rest.split(' ').count(), 2, "{line}");
    }

    // defaults: 30/10 um, 5 stages, 50 Ohm, 0.5 pF, 100 MHz, 300.15 K, 1 nA, 1 pA
    let expect = [
        ("a_i", 3.0, "A/A"),
        ("gm", 5e-4, "S"),
        ("r_in", 2000.0, "Ohm"),
        ("bw_stage", 1.6667e9, "rad/s"),
        ("bw_stage_hz", 2.6526e8, "Hz"),
        ("shrink", 0.3856, "1"),
        ("bw_cascade_hz", 1.0229e8, "Hz"),
        ("a_r", 12150.0, "Ohm"),
        ("noise_dark", 1.7624e-20, "A^2"),
        ("noise_gate", 1.7624e-23, "A^2"),
        // (8/3) k 300.15 K gm B I2, 300.15 / 300 of the library case
        ("noise_thermal", 3.0389e-16, "A^2"),
        ("noise_capacitance", 1.8541e-17, "A^2"),
        ("noise_total", 3.2245e-16, "A^2"),
        ("noise_rms", 1.7957e-8, "A"),
    ];
    for (name, value, unit) in expect {
        let (number, printed_unit) = printed(&stdout, name);
        assert!(
            close(number, value, 2e-4),
            "{name} = {number}, expected {value}"
        );
        assert_eq!(printed_unit, unit, "{name}");
    }
    assert_eq!(stdout.lines().count(), expect.len());
}

#[test]
fn cli_computes_gm_from_kp() {
    let (success, stdout, stderr) = equations(&[
        "--kp", "1e-4", "--w", "10", "--l", "1", "--ids", "40e-6", "--cgs", "1e-13", "--cdb",
        "1e-14",
    ]);
    assert!(success, "{stderr}");
    assert!(close(printed(&stdout, "gm").0, 4e-4, 1e-4));
    assert!(close(printed(&stdout, "r_in").0, 2500.0, 1e-4));
}

#[test]
fn cli_follows_the_stage_count_and_widths() {
    let (success, stdout, stderr) = equations(&[
        "--gm", "1e-3", "--cgs", "1e-13", "--cdb", "1e-14", "--stages", "2", "--w-n4a", "20",
        "--w-n1", "10",
    ]);
    assert!(success, "{stderr}");

    // 2^2 x 50 Ohm = 200 Ohm
    assert!(close(printed(&stdout, "a_i").0, 2.0, 1e-4));
    assert!(close(printed(&stdout, "shrink").0, 0.6436, 1e-4));
    assert!(close(printed(&stdout, "a_r").0, 200.0, 1e-4));
}

#[test]
fn cli_refuses_bad_values_in_one_line() {
    let point = ["--gm", "1e-3", "--cgs", "1e-13", "--cdb", "1e-14"];
    let with = |extra: &[&'static str]| -> Vec<&'static str> {
        point.iter().copied().chain(extra.iter().copied()).collect()
    };
    let cases: Vec<(Vec<&str>, &str)> = vec![
        (vec!["--cgs", "1e-13", "--cdb", "1e-14"], "gm"),
        (with(&["--kp", "1e-4"]), "gm"),
        (vec!["--gm", "1e-3", "--cdb", "1e-14"], "cgs"),
        (with(&["--w-n1", "0"]), "w_n1"),
        (with(&["--w-n4a", "-30"]), "w_n4a"),
        (with(&["--ct", "nan"]), "ct"),
        (with(&["--rl", "inf"]), "rl"),
        (with(&["--temp", "-1"]), "temperature"),
        (with(&["--bandwidth", "0"]), "bandwidth"),
        (with(&["--idark", "-1e-9"]), "idark"),
        (with(&["--igate", "abc"]), "igate"),
        (with(&["--stages", "0"]), "stages"),
        (with(&["--stages", "2.5"]), "stages"),
        (with(&["--stages"]), "--stages"),
        (with(&["--volts", "1"]), "--volts"),
        (
            vec![
                "--kp", "1e-4", "--ids", "0", "--cgs", "1e-13", "--cdb", "1e-14",
            ],
            "ids",
        ),
        (
            vec!["--gm", "-1e-3", "--cgs", "1e-13", "--cdb", "1e-14"],
            "gm",
        ),
    ];
    for (args, says) in cases {
        let (success, stdout, stderr) = equations(&args);
        assert!(!success, "{args:?}: exit status 0");
        assert!(stdout.is_empty(), "{args:?}: printed {stdout}");
        assert_eq!(stderr.lines().count(), 1, "{args:?}: {stderr}");
        assert!(
            stderr.contains(says),
            "{args:?}: '{stderr}' does not name {says}"
        );
    }
}
