// ============================================================================
// cli_errors.rs          Bad mirror parameters give one error, no files
// ============================================================================

mod common;

fn mirror(case: &str, args: &[&str]) -> (bool, String, bool) {
    let (success, stderr, out) = common::run("mirror", case, args);
    (success, stderr, out.exists())
}

fn refused(case: &str, args: &[&str], says: &str) {
    common::refused("mirror", case, args, says);
}

#[test]
fn good_parameters_write_every_view() {
    common::accepted(
        "mirror",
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
