// ============================================================================
// offset_bench.rs        Pair offset deck against a second simulation
// ============================================================================

use std::path::{Path, PathBuf};
use std::process::Command;

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

/// The typical-corner header that signoff puts in front of a deck
fn header() -> String {
    let pdk = std::env::var("PDK_ROOT").expect("PDK_ROOT is set");
    format!(
        ".lib \"{pdk}/sky130A/libs.tech/combined/sky130.lib.spice\" tt\n.param vdd=1.8\n.temp 27\n"
    )
}

/// Runs `body` with the header and the pair netlist in its own folder and returns ngspice's output
fn simulate(case: &str, netlist: &Path, body: &str) -> (bool, String) {
    let dir = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join(case);
    let _ = std::fs::remove_dir_all(&dir);
    std::fs::create_dir_all(&dir).unwrap();
    std::fs::write(dir.join(".spiceinit"), "set num_threads=1\n").unwrap();
    let cell = std::fs::read_to_string(netlist).unwrap();
    let deck = format!("* {case}\n{}{cell}\n{body}", header());
    std::fs::write(dir.join("deck.sp"), deck).unwrap();
    let output = Command::new("ngspice")
        .args(["-b", "deck.sp"])
        .current_dir(&dir)
        .output()
        .expect("ngspice runs");
    let text = String::from_utf8_lossy(&output.stdout).to_string()
        + &String::from_utf8_lossy(&output.stderr);
    (output.status.success(), text)
}

/// The offset bench of pair_n as signoff runs it, without its title line
fn bench() -> String {
    bench_deck("offset_pair_n.sp")
}

/// One offset bench of benches/ without its title line
fn bench_deck(name: &str) -> String {
    let text = std::fs::read_to_string(root().join("benches").join(name)).unwrap();
    text.lines().skip(1).collect::<Vec<_>>().join("\n") + "\n"
}

fn figure(text: &str, name: &str) -> Option<f64> {
    let values: Vec<f64> = text
        .lines()
        .filter_map(|l| l.trim().strip_prefix(&format!("{name} = ")))
        .map(|v| v.trim().parse::<f64>())
        .collect::<Result<_, _>>()
        .ok()?;
    match values.as_slice() {
        [value] => Some(*value),
        _ => None,
    }
}

/// Drain currents of A and B at a fixed gate difference, from an operating point
fn imbalance(case: &str, netlist: &Path, offset_v: f64) -> f64 {
    imbalance_of(case, netlist, "pair_n", offset_v)
}

/// The same for an nfet pair of any name, at a common mode of 1.0 V
fn imbalance_of(case: &str, netlist: &Path, cell: &str, offset_v: f64) -> f64 {
    let body = format!(
        "vdd vdd 0 1.8\nvcm ga 0 1.0\nvdiff gb ga {offset_v:e}\nvda vdd da 0\nvdb vdd db 0\n\
         itail s 0 20u\nxdut da db ga gb s 0 {cell}\n.control\nop\n\
         let imbalance = (i(vda) - i(vdb)) / (i(vda) + i(vdb))\necho \"imbalance = $&imbalance\"\n.endc\n.end\n"
    );
    let (success, text) = simulate(case, netlist, &body);
    assert!(success, "{text}");
    figure(&text, "imbalance").unwrap_or_else(|| panic!("no imbalance in {text}"))
}

#[test]
fn weak_b_needs_more_gate_voltage_and_the_offset_balances_it() {
    // B has 3/4 of A's width, so GB must sit above GA; at the offset found, an
    // operating point must show equal drain currents, and at twice it must not
    let netlist = root().join("tests/cases/pair_n_weak_b.spice");
    let (success, text) = simulate("offset_weak_b", &netlist, &bench());
    assert!(success, "{text}");
    let offset_mv = figure(&text, "offset_mv").expect("offset_mv printed once");
    assert!(
        offset_mv > 3.0 && offset_mv < 40.0,
        "offset_mv = {offset_mv}"
    );

    let balanced = imbalance("offset_weak_b_op", &netlist, offset_mv * 1e-3);
    assert!(
        balanced.abs() < 1e-3,
        "imbalance at the offset = {balanced}"
    );
    let doubled = imbalance("offset_weak_b_op2", &netlist, 2.0 * offset_mv * 1e-3);
    assert!(doubled < -0.02, "imbalance at twice the offset = {doubled}");
}

#[test]
fn drawn_pair_has_no_offset_without_mismatch() {
    let dir = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("offset_drawn");
    std::fs::create_dir_all(&dir).unwrap();
    let cell = mirrorkit::primitives::pair::cells()[0].build().unwrap();
    let netlist = dir.join("pair_n.spice");
    std::fs::write(&netlist, mirrorkit::write::spice::netlist(&cell).unwrap()).unwrap();
    let (success, text) = simulate("offset_drawn_run", &netlist, &bench());
    assert!(success, "{text}");
    let offset_mv = figure(&text, "offset_mv").expect("offset_mv printed once");
    assert!(offset_mv.abs() < 0.01, "offset_mv = {offset_mv}");
}

#[test]
fn garbled_pair_gives_no_offset() {
    let netlist = root().join("tests/cases/pair_n_no_gb.spice");
    let (_, text) = simulate("offset_garbled", &netlist, &bench());
    assert_eq!(figure(&text, "offset_mv"), None, "{text}");
}

#[test]
fn drawn_size_pairs_have_no_offset_without_mismatch() {
    let dir = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("offset_size_drawn");
    std::fs::create_dir_all(&dir).unwrap();
    for (pair, deck) in mirrorkit::primitives::sizes::pairs()
        .iter()
        .zip(["offset_size_pair_n.sp", "offset_size_pair_p.sp"])
    {
        let cell = pair.build().unwrap();
        assert!(bench_deck(deck).contains(&format!(" {}\n", cell.name)));
        let netlist = dir.join(format!("{}.spice", cell.name));
        std::fs::write(&netlist, mirrorkit::write::spice::netlist(&cell).unwrap()).unwrap();
        let (success, text) = simulate(
            &format!("offset_{}_run", cell.name),
            &netlist,
            &bench_deck(deck),
        );
        assert!(success, "{text}");
        let offset_mv = figure(&text, "offset_mv").expect("offset_mv printed once");
        assert!(
            offset_mv.abs() < 0.01,
            "{}: offset_mv = {offset_mv}",
            cell.name
        );
    }
}

#[test]
fn small_pair_sweep_holds_an_offset_beyond_fifty_millivolts() {
    // B has half of A's width: the offset lies outside the large pairs' +-50 mV and
    // inside the small pair's +-400 mV, and an operating point there balances the drains
    let netlist = root().join("tests/cases/size_pair_n_weak_b.spice");
    let deck = bench_deck("offset_size_pair_n.sp");
    let (success, text) = simulate("offset_size_weak_b", &netlist, &deck);
    assert!(success, "{text}");
    let offset_mv = figure(&text, "offset_mv").expect("offset_mv printed once");
    assert!(
        offset_mv > 50.0 && offset_mv < 400.0,
        "offset_mv = {offset_mv}"
    );
    let cell = "size_pair_n_w0p84";
    let balanced = imbalance_of("offset_size_weak_b_op", &netlist, cell, offset_mv * 1e-3);
    assert!(
        balanced.abs() < 1e-3,
        "imbalance at the offset = {balanced}"
    );

    // the same pair under the large pairs' sweep finds no offset
    let narrow = deck.replace("dc vdiff -0.4 0.4 0.0004", "dc vdiff -0.05 0.05 0.0002");
    assert_ne!(narrow, deck);
    let (_, text) = simulate("offset_size_weak_b_narrow", &netlist, &narrow);
    assert_eq!(figure(&text, "offset_mv"), None, "{text}");
}
