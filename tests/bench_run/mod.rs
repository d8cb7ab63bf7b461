// ============================================================================
// bench_run/mod.rs       Run folders and calls of the signoff benches
// ============================================================================

use std::path::{Path, PathBuf};
use std::process::{Command, Output};

pub fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

/// A run folder with a typical-corner header like the one signoff writes
pub fn run_dir(name: &str) -> PathBuf {
    run_dir_at(name, "tt", 1.8, 27)
}

/// A run folder with the header of one process, supply and temperature
pub fn run_dir_at(name: &str, process: &str, vdd: f64, temp: i32) -> PathBuf {
    let dir = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join(name);
    let _ = std::fs::remove_dir_all(&dir);
    std::fs::create_dir_all(&dir).unwrap();
    let pdk = std::env::var("PDK_ROOT").expect("PDK_ROOT is set");
    let header = format!(
        "* {process}\n.lib \"{pdk}/sky130A/libs.tech/combined/sky130.lib.spice\" {process}\n.param vdd={vdd}\n.temp {temp}\n.options savecurrents\n"
    );
    std::fs::write(dir.join("header.spice"), header).unwrap();
    std::fs::write(dir.join(".spiceinit"), "set num_threads=1\n").unwrap();
    dir
}

/// Runs `mirrorkit KIND CELL --netlist NETLIST` with the SIGNOFF_ variables that signoff sets
pub fn bench(kind: &str, cell: &str, dir: &Path, extracted: &Path, netlist: &Path) -> Output {
    Command::new(env!("CARGO_BIN_EXE_mirrorkit"))
        .args([kind, cell, "--netlist"])
        .arg(netlist)
        .env("SIGNOFF_HEADER", dir.join("header.spice"))
        .env("SIGNOFF_NETLIST", extracted)
        .env("SIGNOFF_DIR", dir)
        .output()
        .expect("mirrorkit runs")
}

/// The bench must have succeeded; its error text otherwise
pub fn assert_ran(output: &Output) {
    assert!(
        output.status.success(),
        "{}",
        String::from_utf8_lossy(&output.stderr)
    );
}

pub fn figure(output: &Output, name: &str) -> f64 {
    let text = String::from_utf8_lossy(&output.stdout);
    let line = text
        .lines()
        .find_map(|l| l.strip_prefix(&format!("{name} = ")))
        .unwrap_or_else(|| panic!("{name} missing in {text}"));
    line.trim().parse().unwrap()
}

/// Writes the project's netlist of a built cell into the run folder
pub fn netlist(dir: &Path, cell: &mirrorkit::Cell) -> PathBuf {
    let path = dir.join(format!("{}.spice", cell.name));
    std::fs::write(&path, mirrorkit::write::spice::netlist(cell).unwrap()).unwrap();
    path
}
