// ============================================================================
// equations_ngspice.rs   Preamplifier equations held to ngspice
// ============================================================================

use mirrorkit::equations::*;
use std::path::PathBuf;
use std::process::Command;

/// Every deck runs at 27 C
const DECK_TEMPERATURE: f64 = 300.15;

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

/// A run folder with one ngspice thread and the typical-corner header for kit decks
fn run_dir(name: &str) -> PathBuf {
    let dir = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join(name);
    let _ = std::fs::remove_dir_all(&dir);
    std::fs::create_dir_all(&dir).unwrap();
    std::fs::write(dir.join(".spiceinit"), "set num_threads=1\n").unwrap();
    if let Ok(pdk) = std::env::var("PDK_ROOT") {
        let header =
            format!(".lib \"{pdk}/sky130A/libs.tech/combined/sky130.lib.spice\" tt\n.temp 27\n");
        std::fs::write(dir.join("header.spice"), header).unwrap();
    }
    dir
}

/// Runs one deck of tests/cases in its own folder and returns the log
///
/// ngspice exits with 0 after most errors inside .control, so the log is
/// searched for them as well.
fn simulate(case: &str) -> Result<String, String> {
    simulate_in(case, case)
}

/// Runs the deck of `case` in a folder of its own name
fn simulate_in(case: &str, folder: &str) -> Result<String, String> {
    let dir = run_dir(folder);
    let deck = format!("{case}.sp");
    std::fs::copy(root().join("tests/cases").join(&deck), dir.join(&deck))
        .map_err(|e| format!("{deck}: {e}"))?;
    let status = Command::new("ngspice")
        .args(["-b", "-o", "run.log", &deck])
        .current_dir(&dir)
        .output()
        .map_err(|e| format!("ngspice did not start: {e}"))?
        .status;
    let log = std::fs::read_to_string(dir.join("run.log")).unwrap_or_default();
    if !status.success() {
        return Err(format!("ngspice failed ({status}) on {deck}:\n{log}"));
    }
    let refused = ["error", "fatal", "failed", "no such vector", "singular"];
    for line in log.lines() {
        let lower = line.to_ascii_lowercase();
        if refused.iter().any(|word| lower.contains(word)) {
            return Err(format!("{deck}: {}", line.trim()));
        }
    }
    Ok(log)
}

fn figure(log: &str, name: &str) -> Result<f64, String> {
    mirrorkit::bench::figure(log, name).map_err(|e| e.to_string())
}

fn figures<const N: usize>(log: &str, names: [&str; N]) -> [f64; N] {
    names.map(|name| figure(log, name).unwrap_or_else(|e| panic!("{e}\n{log}")))
}

/// hand / simulation, checked against a window around 1
fn ratio(what: &str, hand: f64, simulated: f64, low: f64, high: f64) -> f64 {
    let ratio = hand / simulated;
    eprintln!("{what}: hand {hand:.6e}, ngspice {simulated:.6e}, ratio {ratio:.4}");
    assert!(
        (low..=high).contains(&ratio),
        "{what}: hand / ngspice = {ratio:.4}, outside {low} to {high}"
    );
    ratio
}

// ============================================================================
// Kit devices
// ============================================================================

#[test]
fn r_in_and_gain_nfet_01v8_lvt_ngspice() {
    let log = simulate("equations_rin_nfet_01v8_lvt").unwrap();
    let [gm, gds, ids, w_n1, w_n4a, gain, z_in] = figures(
        &log,
        [
            "gm_s", "gds_s", "ids_a", "w_n1_m", "w_n4a_m", "gain", "z_in_ohm",
        ],
    );
    assert!((ids - 50e-6).abs() < 1e-9, "ids_a = {ids}");

    // The diode's gds sits in parallel with 1/gm, so Eq. 2 reads about 1 % high
    ratio("eq2 r_in", input_resistance(gm).unwrap(), z_in, 0.97, 1.03);
    ratio("r_in with gds", 1.0 / (gm + gds), z_in, 0.99, 1.01);

    // Eq. 1 from the widths that ngspice used, against the mirror with matched drains
    ratio(
        "eq1 a_i",
        current_gain(w_n4a, w_n1).unwrap(),
        gain,
        0.99,
        1.01,
    );
}

#[test]
fn thermal_noise_nfet_01v8_lvt_ngspice() {
    let log = simulate("equations_noise_nfet_01v8_lvt").unwrap();
    let [gm, ids, frequency, density, flicker] = figures(
        &log,
        [
            "gm_s",
            "ids_a",
            "frequency_hz",
            "density_a2_hz",
            "flicker_share",
        ],
    );
    assert!((ids / 50e-6 - 1.0).abs() < 0.05, "ids_a = {ids}");
    assert!(
        flicker < 0.01,
        "flicker is {flicker} of the noise at {frequency} Hz"
    );

    // The kit's BSIM4 noise model (tnoimod = 1) gives this device about 2.8 times
    // (8/3) k T gm, a gamma near 1.9 rather than 2/3. The window is set around that
    // excess and still refuses a hand term off by a factor of 2 either way.
    let hand = thermal_noise(gm, 1.0, DECK_TEMPERATURE).unwrap() / NRZ_I2;
    let excess = 1.0 / ratio("eq8 thermal, kit", hand, density, 1.0 / 3.6, 1.0 / 2.0);
    eprintln!("kit channel noise is {excess:.3} times (8/3) k T gm");
}

#[test]
#[ignore = "listed miss mirrorkit:miss:eq8-thermal-kit: the kit's channel noise is about 2.8 times the Eq. 8 term"]
fn thermal_noise_of_the_paper_holds_for_the_kit_ngspice() {
    // Eq. 8 with the long-channel 2/3 against the kit, in a window that refuses a
    // factor of 2 either way. The kit gives about 2.8 times, so this case misses.
    let log = simulate_in("equations_noise_nfet_01v8_lvt", "equations_noise_paper").unwrap();
    let [gm, density] = figures(&log, ["gm_s", "density_a2_hz"]);
    let hand = thermal_noise(gm, 1.0, DECK_TEMPERATURE).unwrap() / NRZ_I2;
    ratio("eq8 thermal, paper against kit", hand, density, 0.6, 1.6);
}

// ============================================================================
// Square-law device
// ============================================================================

#[test]
fn square_law_gm_and_noise_ngspice() {
    let log = simulate("equations_square_law").unwrap();
    let [gm, ids, width, length, kp_spice, ct, frequency, drain, input] = figures(
        &log,
        [
            "gm_s",
            "ids_a",
            "w_m",
            "l_m",
            "kp_spice",
            "ct_f",
            "frequency_hz",
            "drain_a2_hz",
            "input_a2_hz",
        ],
    );

    // Only a level 1 device has a KP to read, the kit's BSIM4 cards have none
    let kp = kp_spice / 2.0;
    ratio(
        "eq2 gm from kp",
        transconductance(kp, width, length, ids).unwrap(),
        gm,
        0.999,
        1.001,
    );
    let spice_kp = transconductance(kp_spice, width, length, ids).unwrap() / gm;
    assert!(
        (spice_kp - 2f64.sqrt()).abs() < 1e-3,
        "SPICE KP reads {spice_kp}"
    );

    // Densities per hertz: divide out the weighting and the powers of B
    let thermal = thermal_noise(gm, 1.0, DECK_TEMPERATURE).unwrap() / NRZ_I2;
    ratio("eq8 thermal, level 1", thermal, drain, 0.99, 1.01);
    let capacitance =
        capacitance_noise(gm, ct, frequency, DECK_TEMPERATURE).unwrap() / (NRZ_I3 * frequency);
    ratio("eq8 capacitance, level 1", capacitance, input, 0.99, 1.01);
}

// ============================================================================
// Ideal elements
// ============================================================================

#[test]
fn shot_noise_ngspice() {
    let log = simulate("equations_shot").unwrap();
    let [current, input] = figures(&log, ["current_a", "input_a2_hz"]);
    let dark = dark_current_noise(current, 1.0).unwrap() / NRZ_I2;
    ratio("eq8 dark current", dark, input, 0.99, 1.01);
    let gate = gate_leakage_noise(current, 1.0).unwrap() / NRZ_I2;
    ratio("eq8 gate leakage", gate, input, 0.99, 1.01);
}

#[test]
fn stage_bandwidth_ngspice() {
    let log = simulate("equations_stage_pole").unwrap();
    let [gm, cgs, cdb, f3db] = figures(&log, ["gm_s", "cgs_f", "cdb_f", "f3db_hz"]);
    ratio(
        "eq5 bandwidth",
        stage_bandwidth_hz(gm, cgs, cdb).unwrap(),
        f3db,
        0.99,
        1.01,
    );
}

#[test]
fn cascade_shrink_and_transimpedance_ngspice() {
    let log = simulate("equations_cascade").unwrap();
    let [pole, stage_gain, mirror_gain, load, a_r, gain_5, f1, f2, f5] = figures(
        &log,
        [
            "pole_hz",
            "stage_gain",
            "mirror_gain",
            "load_ohm",
            "a_r_ohm",
            "gain_5",
            "f1_hz",
            "f2_hz",
            "f5_hz",
        ],
    );
    ratio("single pole", pole, f1, 0.99, 1.01);
    ratio(
        "eq9 two stages",
        cascade_bandwidth(f1, 2).unwrap(),
        f2,
        0.99,
        1.01,
    );
    ratio(
        "eq9 five stages",
        cascade_bandwidth(f1, 5).unwrap(),
        f5,
        0.99,
        1.01,
    );
    ratio(
        "five voltage stages",
        stage_gain.powi(5),
        gain_5,
        0.99,
        1.01,
    );
    ratio(
        "eq7 a_r",
        transimpedance(mirror_gain, 5, load).unwrap(),
        a_r,
        0.99,
        1.01,
    );
}

// ============================================================================
// Helper
// ============================================================================

#[test]
fn garbled_deck_fails_ngspice() {
    let error = simulate("equations_garbled").unwrap_err();
    assert!(error.contains("banana"), "{error}");
    assert!(simulate("equations_absent").is_err());
}

#[test]
fn measurement_without_crossing_fails_ngspice() {
    // ngspice exits with 0 here and prints an empty figure
    let error = simulate("equations_no_crossing").unwrap_err();
    assert!(error.contains("f3db"), "{error}");
}

#[test]
fn missing_or_empty_figure_fails_to_parse() {
    let log = "gm_s = 4.86e-4\nf3db_hz = \nz_in_ohm = 2.04e3\nz_in_ohm = 2.05e3\n";
    assert!((figure(log, "gm_s").unwrap() - 4.86e-4).abs() < 1e-12);
    assert!(figure(log, "f3db_hz").is_err());
    assert!(figure(log, "z_in_ohm").is_err());
    assert!(figure(log, "gds_s").is_err());
}
