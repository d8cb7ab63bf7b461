// ============================================================================
// cli_cascode_pair.rs    Bad cascode and pair parameters, no files
// ============================================================================

mod common;

use common::{accepted, refused};

const CASCODE: [&str; 10] = [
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
];

fn cascode_with(extra: &[&'static str]) -> Vec<&'static str> {
    [&CASCODE[..], extra].concat()
}

// ----------------------------------------------------------------------------
// Cascode mirror
// ----------------------------------------------------------------------------

#[test]
fn cascode_good_parameters_write_three_views() {
    accepted("cascode", "cascode_good", &CASCODE);
    accepted(
        "cascode",
        "cascode_own_unit",
        &cascode_with(&["--cw", "1", "--cl", "0.5"]),
    );
}

#[test]
fn cascode_width_under_the_minimum() {
    // two fingers of 0.415 um, one grid step under 0.42 um, against two of 0.42 um
    refused(
        "cascode",
        "cascode_narrow",
        &cascode_with(&["--cw", "0.83"]),
        "cascode w",
    );
    accepted(
        "cascode",
        "cascode_narrowest",
        &cascode_with(&["--cw", "0.84"]),
    );
}

#[test]
fn cascode_length_under_the_minimum() {
    refused(
        "cascode",
        "cascode_short",
        &cascode_with(&["--cl", "0.145"]),
        "cascode l",
    );
    accepted(
        "cascode",
        "cascode_shortest",
        &cascode_with(&["--cl", "0.15"]),
    );
}

#[test]
fn cascode_width_off_the_grid() {
    refused(
        "cascode",
        "cascode_off_grid",
        &cascode_with(&["--cw", "2.002"]),
        "grid",
    );
}

#[test]
fn cascode_width_that_does_not_split_into_fingers() {
    refused(
        "cascode",
        "cascode_split",
        &cascode_with(&["--cw", "2.005"]),
        "cascode fingers",
    );
}

#[test]
fn cascode_ratio_of_zero() {
    refused(
        "cascode",
        "cascode_zero",
        &[
            "--device",
            "pfet_01v8",
            "--w",
            "8",
            "--l",
            "1",
            "--ratio",
            "3:0",
        ],
        "ratio",
    );
}

#[test]
fn cascode_unknown_device() {
    refused(
        "cascode",
        "cascode_nokit",
        &[
            "--device", "nokit", "--w", "2", "--l", "1", "--ratio", "1:3",
        ],
        "nokit",
    );
}

// ----------------------------------------------------------------------------
// Matched pair
// ----------------------------------------------------------------------------

#[test]
fn pair_good_parameters_write_three_views() {
    accepted(
        "pair",
        "pair_good",
        &[
            "--device",
            "pfet_01v8",
            "--w",
            "8",
            "--l",
            "0.5",
            "--fingers",
            "4",
        ],
    );
    accepted(
        "pair",
        "pair_two",
        &[
            "--device",
            "nfet_01v8",
            "--w",
            "1",
            "--l",
            "0.15",
            "--fingers",
            "2",
        ],
    );
}

#[test]
fn pair_odd_fingers_have_no_common_centroid() {
    refused(
        "pair",
        "pair_odd",
        &[
            "--device",
            "nfet_01v8",
            "--w",
            "3",
            "--l",
            "1",
            "--fingers",
            "3",
        ],
        "common centroid",
    );
    refused(
        "pair",
        "pair_one",
        &["--device", "nfet_01v8", "--w", "1", "--l", "1"],
        "common centroid",
    );
}

#[test]
fn pair_zero_fingers() {
    refused(
        "pair",
        "pair_none",
        &[
            "--device",
            "nfet_01v8",
            "--w",
            "2",
            "--l",
            "1",
            "--fingers",
            "0",
        ],
        "fingers",
    );
}

#[test]
fn pair_width_under_the_minimum() {
    refused(
        "pair",
        "pair_narrow",
        &[
            "--device",
            "nfet_01v8",
            "--w",
            "0.83",
            "--l",
            "1",
            "--fingers",
            "2",
        ],
        "parameter w",
    );
}

#[test]
fn pair_fingers_that_overflow_the_row() {
    // 2 x 32 fingers and two dummies make 66, over the 64 of a row; 2 x 30 make 62
    refused(
        "pair",
        "pair_overflow",
        &[
            "--device",
            "nfet_01v8",
            "--w",
            "32",
            "--l",
            "0.15",
            "--fingers",
            "32",
        ],
        "overflow",
    );
    accepted(
        "pair",
        "pair_fits",
        &[
            "--device",
            "nfet_01v8",
            "--w",
            "30",
            "--l",
            "0.15",
            "--fingers",
            "30",
        ],
    );
}

#[test]
fn pair_garbled_arguments() {
    refused(
        "pair",
        "pair_garbled",
        &[
            "--device",
            "nfet_01v8",
            "--w",
            "2",
            "--l",
            "1",
            "--fingers",
            "two",
        ],
        "fingers",
    );
    refused(
        "pair",
        "pair_ratio",
        &[
            "--device",
            "nfet_01v8",
            "--w",
            "2",
            "--l",
            "1",
            "--ratio",
            "1:1",
        ],
        "unknown argument",
    );
}
