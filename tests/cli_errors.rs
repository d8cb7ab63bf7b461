// ============================================================================
// cli_errors.rs          Bad mirror parameters give one error, no files
// ============================================================================

use std::path::PathBuf;
use std::process::Command;

fn scratch(name: &str) -> PathBuf {
    let dir = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join(name);
    let _ = std::fs::remove_dir_all(&dir);
    dir
}

/// Runs `mirrorkit mirror` and returns its exit status, its error line and whether it wrote anything
fn mirror(case: &str, args: &[&str]) -> (bool, String, bool) {
    let out = scratch(case);
    let output = Command::new(env!("CARGO_BIN_EXE_mirrorkit"))
        .arg("mirror")
        .arg(case)
        .args(args)
        .arg("--out")
        .arg(&out)
        .output()
        .expect("mirrorkit runs");
    let stderr = String::from_utf8_lossy(&output.stderr).to_string();
    (output.status.success(), stderr, out.exists())
}

fn refused(case: &str, args: &[&str], says: &str) {
    let (success, stderr, wrote) = mirror(case, args);
    assert!(!success, "{case}: exit status 0");
    assert_eq!(
        stderr.lines().count(),
        1,
        "{case}: error is not one line: {stderr}"
    );
    assert!(
        stderr.contains(says),
        "{case}: '{stderr}' does not name {says}"
    );
    assert!(!wrote, "{case}: files were written");
}

#[test]
fn good_parameters_write_both_views() {
    let (success, stderr, wrote) = mirror(
        "good",
        &[
            "--device",
            "nfet_01v8",
            "--w",
            "2",
            "--l",
            "1",
            "--fingers",
            "2",
            "--ratio",
            "1:3",
        ],
    );
    assert!(success, "{stderr}");
    assert!(wrote);
    let out = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("good");
    assert!(out.join("spice/good.spice").exists());
    assert!(out.join("gds/good.gds").exists());
}

#[test]
fn ratio_of_zero() {
    refused(
        "ratio_zero",
        &[
            "--device",
            "nfet_01v8",
            "--w",
            "2",
            "--l",
            "1",
            "--ratio",
            "0:3",
        ],
        "ratio",
    );
    refused(
        "ratio_zero_out",
        &[
            "--device",
            "nfet_01v8",
            "--w",
            "2",
            "--l",
            "1",
            "--ratio",
            "1:0",
        ],
        "ratio",
    );
}

#[test]
fn width_under_the_minimum() {
    // 0.415 um is one grid step under the kit's 0.42 um
    refused(
        "narrow",
        &[
            "--device",
            "nfet_01v8",
            "--w",
            "0.415",
            "--l",
            "1",
            "--ratio",
            "1:3",
        ],
        "parameter w",
    );
    refused(
        "narrow_fingers",
        &[
            "--device",
            "pfet_01v8",
            "--w",
            "0.8",
            "--l",
            "1",
            "--fingers",
            "2",
            "--ratio",
            "1:3",
        ],
        "parameter w",
    );
}

#[test]
fn length_under_the_minimum() {
    refused(
        "short",
        &[
            "--device",
            "nfet_01v8",
            "--w",
            "2",
            "--l",
            "0.145",
            "--ratio",
            "1:3",
        ],
        "parameter l",
    );
}

#[test]
fn value_off_the_grid() {
    refused(
        "off_grid_w",
        &[
            "--device",
            "nfet_01v8",
            "--w",
            "2.002",
            "--l",
            "1",
            "--ratio",
            "1:3",
        ],
        "grid",
    );
    refused(
        "off_grid_l",
        &[
            "--device",
            "nfet_01v8",
            "--w",
            "2",
            "--l",
            "0.151",
            "--ratio",
            "1:3",
        ],
        "grid",
    );
}

#[test]
fn zero_fingers() {
    refused(
        "no_fingers",
        &[
            "--device",
            "nfet_01v8",
            "--w",
            "2",
            "--l",
            "1",
            "--fingers",
            "0",
            "--ratio",
            "1:3",
        ],
        "fingers",
    );
}

#[test]
fn unknown_device() {
    refused(
        "nokit",
        &[
            "--device", "nokit", "--w", "2", "--l", "1", "--ratio", "1:3",
        ],
        "nokit",
    );
}

#[test]
fn fingers_that_overflow_the_row() {
    // 1 + 62 units and two dummies make 65 fingers, one more than a row holds
    refused(
        "overflow",
        &[
            "--device",
            "nfet_01v8",
            "--w",
            "1",
            "--l",
            "1",
            "--ratio",
            "1:62",
        ],
        "overflow",
    );
    let (success, stderr, _) = mirror(
        "fits",
        &[
            "--device",
            "nfet_01v8",
            "--w",
            "1",
            "--l",
            "1",
            "--ratio",
            "1:61",
        ],
    );
    assert!(success, "{stderr}");
}

#[test]
fn garbled_arguments() {
    refused(
        "garbled_w",
        &[
            "--device",
            "nfet_01v8",
            "--w",
            "two",
            "--l",
            "1",
            "--ratio",
            "1:3",
        ],
        "not a number",
    );
    refused(
        "garbled_ratio",
        &[
            "--device",
            "nfet_01v8",
            "--w",
            "2",
            "--l",
            "1",
            "--ratio",
            "1-3",
        ],
        "ratio",
    );
    refused(
        "missing_l",
        &["--device", "nfet_01v8", "--w", "2", "--ratio", "1:3"],
        "parameter l",
    );
}
