// ============================================================================
// weights_bench.rs       Unit-array weight bench against hand values in ngspice
// ============================================================================

mod bench_run;

use bench_run::{assert_ran, bench, figure, netlist, root, run_dir, run_dir_at};
use std::path::{Path, PathBuf};
use std::process::Output;

const NETS: [&str; 4] = ["b0", "b1", "b2", "b3"];
const UNITS: [f64; 4] = [1.0, 2.0, 4.0, 8.0];

fn weights(cell: &str, dir: &Path, extracted: &Path, netlist: &Path) -> Output {
    bench("weights", cell, dir, extracted, netlist)
}

fn own_netlist(dir: &Path, name: &str) -> PathBuf {
    let cell = mirrorkit::primitives::array::cells()
        .into_iter()
        .find(|a| a.name == name)
        .unwrap()
        .build()
        .unwrap();
    netlist(dir, &cell)
}

/// Every net's netlist weight is its unit count, and its error is `expected` within `tolerance` %
fn assert_errors(output: &Output, expected: [f64; 4], tolerance: f64) {
    for ((net, units), expected) in NETS.iter().zip(UNITS).zip(expected) {
        let weight = figure(output, &format!("weight_{net}_netlist"));
        assert!((weight - units).abs() < 0.01 * units, "{net}: {weight}");
        let error = figure(output, &format!("error_{net}_pct"));
        assert!((error - expected).abs() < tolerance, "{net}: {error} %");
    }
}

#[test]
fn same_netlist_on_both_sides_gives_no_error() {
    let dir = run_dir("weights_same");
    let own = own_netlist(&dir, "array_n_4x4");
    let output = weights("array_n_4x4", &dir, &own, &own);
    assert_ran(&output);
    assert_errors(&output, [0.0; 4], 1e-3);
    let vgs = figure(&output, "vgs_v");
    assert!(vgs > 0.5 && vgs < 1.2, "vgs_v = {vgs}");
}

#[test]
fn pfet_array_at_slow_hot_weighs_its_unit_counts() {
    let dir = run_dir_at("weights_p_slow", "ss", 1.62, 85);
    let own = own_netlist(&dir, "array_p_4x4");
    let output = weights("array_p_4x4", &dir, &own, &own);
    assert_ran(&output);
    assert_errors(&output, [0.0; 4], 1e-3);
}

#[test]
fn lost_unit_of_b1_reads_as_minus_a_half() {
    // B1 keeps one of its two units: 100 (1 / 2 - 1) = -50 %, and no other net moves
    let dir = run_dir("weights_lost_unit");
    let own = own_netlist(&dir, "array_n_4x4");
    let half = root().join("tests/cases/array_n_4x4_b1_half.spice");
    let output = weights("array_n_4x4", &dir, &half, &own);
    assert_ran(&output);
    assert!((figure(&output, "weight_b1_extracted") - 1.0).abs() < 0.01);
    assert_errors(&output, [0.0, -50.0, 0.0, 0.0], 0.5);
}

#[test]
fn swapped_views_read_as_twice() {
    // The same two views the other way round: 100 (2 / 1 - 1) = +100 % on B1
    let dir = run_dir("weights_swapped");
    let own = own_netlist(&dir, "array_n_4x4");
    let half = root().join("tests/cases/array_n_4x4_b1_half.spice");
    let output = weights("array_n_4x4", &dir, &own, &half);
    assert_ran(&output);
    assert!((figure(&output, "weight_b1_netlist") - 1.0).abs() < 0.01);
    assert!((figure(&output, "error_b1_pct") - 100.0).abs() < 1.0);
    for net in ["b0", "b2", "b3"] {
        assert!(figure(&output, &format!("error_{net}_pct")).abs() < 0.5);
    }
}

#[test]
fn missing_extracted_netlist_fails() {
    let dir = run_dir("weights_missing");
    let own = own_netlist(&dir, "array_n_4x4");
    let output = weights("array_n_4x4", &dir, &dir.join("nowhere.spice"), &own);
    assert!(!output.status.success());
    assert!(String::from_utf8_lossy(&output.stdout).is_empty());
}

#[test]
fn garbled_netlist_fails() {
    let dir = run_dir("weights_garbled");
    let own = own_netlist(&dir, "array_n_4x4");
    let garbled = root().join("tests/cases/array_n_4x4_garbled.spice");
    let output = weights("array_n_4x4", &dir, &garbled, &own);
    assert!(!output.status.success());
    assert!(String::from_utf8_lossy(&output.stdout).is_empty());
}

#[test]
fn missing_header_fails() {
    let dir = run_dir("weights_no_header");
    let own = own_netlist(&dir, "array_n_4x4");
    std::fs::remove_file(dir.join("header.spice")).unwrap();
    let output = weights("array_n_4x4", &dir, &own, &own);
    assert!(!output.status.success());
}

#[test]
fn other_array_netlist_fails() {
    // The pfet array's netlist holds no array_n_4x4 to rename
    let dir = run_dir("weights_wrong_cell");
    let own = own_netlist(&dir, "array_n_4x4");
    let other = own_netlist(&dir, "array_p_4x4");
    let output = weights("array_n_4x4", &dir, &own, &other);
    assert!(!output.status.success());
    assert!(String::from_utf8_lossy(&output.stdout).is_empty());
}

#[test]
fn a_cell_that_is_no_unit_array_is_refused() {
    let dir = run_dir("weights_not_array");
    let own = own_netlist(&dir, "array_n_4x4");
    let output = weights("mirror_n_1to3", &dir, &own, &own);
    assert!(!output.status.success());
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert_eq!(stderr.lines().count(), 1, "{stderr}");
    assert!(
        stderr.contains("no unit array named mirror_n_1to3"),
        "{stderr}"
    );
}
