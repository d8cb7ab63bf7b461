// ============================================================================
// ratio_bench.rs         Ratio bench against hand values in ngspice
// ============================================================================

mod bench_run;

use bench_run::{assert_ran, bench, figure, netlist, root, run_dir, run_dir_at};
use std::path::{Path, PathBuf};
use std::process::Output;

fn ratio(cell: &str, dir: &Path, extracted: &Path, netlist: &Path) -> Output {
    bench("ratio", cell, dir, extracted, netlist)
}

fn own_netlist(dir: &Path) -> PathBuf {
    let cell = mirrorkit::primitives::mirror::cells()
        .into_iter()
        .find(|m| m.name == "mirror_n_1to3")
        .unwrap()
        .build()
        .unwrap();
    netlist(dir, &cell)
}

#[test]
fn same_netlist_on_both_sides_gives_no_error() {
    let dir = run_dir("ratio_same");
    let own = own_netlist(&dir);
    let output = ratio("mirror_n_1to3", &dir, &own, &own);
    assert_ran(&output);
    assert!((figure(&output, "ratio_netlist") - 3.0).abs() < 0.01);
    assert!(figure(&output, "error_pct").abs() < 1e-3);
}

#[test]
fn lost_output_unit_reads_as_minus_a_third() {
    // A 1:2 view against the 1:3 netlist: 100 (2 / 3 - 1) = -33.3 %
    let dir = run_dir("ratio_lost_unit");
    let own = own_netlist(&dir);
    let short = root().join("tests/cases/mirror_n_1to2_as_1to3.spice");
    let output = ratio("mirror_n_1to3", &dir, &short, &own);
    assert_ran(&output);
    assert!((figure(&output, "ratio_extracted") - 2.0).abs() < 0.01);
    assert!((figure(&output, "error_pct") + 33.33).abs() < 0.3);
}

#[test]
fn swapped_views_read_as_plus_a_half() {
    // The same two views the other way round: 100 (3 / 2 - 1) = +50 %
    let dir = run_dir("ratio_swapped");
    let own = own_netlist(&dir);
    let short = root().join("tests/cases/mirror_n_1to2_as_1to3.spice");
    let output = ratio("mirror_n_1to3", &dir, &own, &short);
    assert_ran(&output);
    assert!((figure(&output, "error_pct") - 50.0).abs() < 0.5);
}

#[test]
fn missing_extracted_netlist_fails() {
    let dir = run_dir("ratio_missing");
    let own = own_netlist(&dir);
    let output = ratio("mirror_n_1to3", &dir, &dir.join("nowhere.spice"), &own);
    assert!(!output.status.success());
    assert!(String::from_utf8_lossy(&output.stdout).is_empty());
}

#[test]
fn garbled_netlist_fails() {
    let dir = run_dir("ratio_garbled");
    let own = own_netlist(&dir);
    let garbled = root().join("tests/cases/mirror_n_1to3_garbled.spice");
    let output = ratio("mirror_n_1to3", &dir, &garbled, &own);
    assert!(
        !output.status.success(),
        "{}",
        String::from_utf8_lossy(&output.stdout)
    );
}

#[test]
fn missing_header_fails() {
    let dir = run_dir("ratio_no_header");
    let own = own_netlist(&dir);
    std::fs::remove_file(dir.join("header.spice")).unwrap();
    let output = ratio("mirror_n_1to3", &dir, &own, &own);
    assert!(!output.status.success());
}

fn cascode_netlist(dir: &Path, name: &str) -> PathBuf {
    let cell = mirrorkit::primitives::cascode::cells()
        .into_iter()
        .find(|c| c.name() == name)
        .unwrap()
        .build()
        .unwrap();
    netlist(dir, &cell)
}

#[test]
fn cascode_bench_holds_the_mirror_drains_in_saturation() {
    // CAS is IN + 0.4 V, so the mirror drains sit 0.4 V less the cascode's extra
    // body-effect VGS above VSS, which is well under 0.4 V and over 0.2 V
    let dir = run_dir("ratio_cascode_same");
    let own = cascode_netlist(&dir, "cascode_n_1to3");
    let output = ratio("cascode_n_1to3", &dir, &own, &own);
    assert_ran(&output);
    assert!((figure(&output, "ratio_netlist") - 3.0).abs() < 0.01);
    assert!(figure(&output, "error_pct").abs() < 1e-3);
    let vds = figure(&output, "vds_mid_v");
    assert!(vds > 0.2 && vds < 0.4, "vds_mid_v = {vds}");
}

#[test]
fn cascode_bench_refuses_a_plain_mirror_netlist() {
    // A mirror has no CAS port and no MID_IN net, so the cascode deck cannot run on it
    let dir = run_dir("ratio_cascode_wrong");
    let own = cascode_netlist(&dir, "cascode_n_1to3");
    let plain = own_netlist(&dir);
    let output = ratio("cascode_n_1to3", &dir, &plain, &own);
    assert!(!output.status.success());
}

#[test]
fn pfet_cascode_bias_stays_on_the_rail_at_slow_cold() {
    // At ss, -40 C and 1.62 V, IN - 0.4 V falls below ground, so CAS is held at 0 V
    // and the input mirror device keeps VDD - VSG(cascode), about 0.2 to 0.35 V
    let dir = run_dir_at("ratio_cascode_p_cold", "ss", 1.62, -40);
    let own = cascode_netlist(&dir, "cascode_p_1to3");
    let output = ratio("cascode_p_1to3", &dir, &own, &own);
    assert_ran(&output);
    let deck = std::fs::read_to_string(dir.join("ratio.sp")).unwrap();
    assert!(deck.contains("max(v(in_extracted) - 0.4, 0)"));
    let vgs = figure(&output, "vgs_v");
    assert!(
        1.62 - vgs - 0.4 < 0.0,
        "the clamp is not reached: vgs_v = {vgs}"
    );
    let vds = figure(&output, "vds_mid_v");
    assert!(vds > 0.15 && vds < 0.4, "vds_mid_v = {vds}");
    assert!((figure(&output, "ratio_netlist") - 3.0).abs() < 0.03);
}

fn ring_netlist(dir: &Path, name: &str) -> PathBuf {
    let cell = mirrorkit::primitives::ring::cells()
        .unwrap()
        .into_iter()
        .find(|c| c.name == name)
        .unwrap();
    netlist(dir, &cell)
}

#[test]
fn ringed_mirrors_are_benched_as_their_mirrors() {
    for (ring, polarity) in [
        ("mirror_n_1to3_ring", mirrorkit::sky130::Polarity::N),
        ("mirror_p_1to3_ring", mirrorkit::sky130::Polarity::P),
    ] {
        let target =
            mirrorkit::bench::targets::ratio_target(ring).expect("a ringed mirror is found");
        assert_eq!(target.name, ring);
        assert_eq!(target.ratio, (1, 3));
        assert_eq!(target.polarity, polarity);
        assert!(!target.cascode);
    }
    for name in ["ring_p_tap", "mirror_x_1to3_ring", "pair_n_ring", "_ring"] {
        assert!(
            mirrorkit::bench::targets::ratio_target(name).is_none(),
            "{name}"
        );
    }
}

#[test]
fn ringed_mirror_with_the_same_netlist_on_both_sides_gives_no_error() {
    let dir = run_dir("ratio_ring_same");
    let own = ring_netlist(&dir, "mirror_p_1to3_ring");
    let output = ratio("mirror_p_1to3_ring", &dir, &own, &own);
    assert_ran(&output);
    assert!((figure(&output, "ratio_netlist") - 3.0).abs() < 0.01);
    assert!(figure(&output, "error_pct").abs() < 1e-3);
}

#[test]
fn ringed_mirror_bench_refuses_the_plain_mirror_netlist() {
    // The netlist must define the ringed cell under its own name
    let dir = run_dir("ratio_ring_plain");
    let ringed = ring_netlist(&dir, "mirror_n_1to3_ring");
    let plain = own_netlist(&dir);
    let output = ratio("mirror_n_1to3_ring", &dir, &ringed, &plain);
    assert!(!output.status.success());
    assert!(String::from_utf8_lossy(&output.stdout).is_empty());
}
