// ============================================================================
// common/mod.rs          Command-line helpers shared by the tests
// ============================================================================

use std::path::PathBuf;
use std::process::Command;

/// An empty folder for one case under the target's scratch space
pub fn scratch(name: &str) -> PathBuf {
    let dir = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join(name);
    let _ = std::fs::remove_dir_all(&dir);
    dir
}

/// Runs `mirrorkit KIND CASE ARGS --out FOLDER` and returns its exit status, its error text and the folder
pub fn run(kind: &str, case: &str, args: &[&str]) -> (bool, String, PathBuf) {
    let out = scratch(case);
    let output = Command::new(env!("CARGO_BIN_EXE_mirrorkit"))
        .args([kind, case])
        .args(args)
        .arg("--out")
        .arg(&out)
        .output()
        .expect("mirrorkit runs");
    let stderr = String::from_utf8_lossy(&output.stderr).to_string();
    (output.status.success(), stderr, out)
}

/// The command must fail with one error line naming `says`, and write nothing
pub fn refused(kind: &str, case: &str, args: &[&str], says: &str) {
    let (success, stderr, out) = run(kind, case, args);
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
    assert!(!out.exists(), "{case}: files were written");
}

/// The command must succeed and write the SPICE, GDS and LEF of the case
pub fn accepted(kind: &str, case: &str, args: &[&str]) {
    let (success, stderr, out) = run(kind, case, args);
    assert!(success, "{case}: {stderr}");
    for view in ["spice", "gds", "lef"] {
        let path = out.join(view).join(format!("{case}.{view}"));
        assert!(path.exists(), "{case}: no {}", path.display());
    }
}
