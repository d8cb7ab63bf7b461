// ============================================================================
// cli_help.rs            Help of each command and refusals of build
// ============================================================================

use std::path::PathBuf;
use std::process::Command;

const COMMANDS: [&str; 12] = [
    "build",
    "cells",
    "mirror",
    "cascode",
    "pair",
    "ratio",
    "weights",
    "check-layout",
    "calibrate",
    "bench",
    "equations",
    "strip",
];

fn mirrorkit(args: &[&str]) -> (bool, String, String) {
    let output = Command::new(env!("CARGO_BIN_EXE_mirrorkit"))
        .args(args)
        .output()
        .expect("mirrorkit runs");
    (
        output.status.success(),
        String::from_utf8_lossy(&output.stdout).to_string(),
        String::from_utf8_lossy(&output.stderr).to_string(),
    )
}

#[test]
fn every_command_has_help() {
    for command in COMMANDS {
        let (success, stdout, stderr) = mirrorkit(&[command, "--help"]);
        assert!(success, "{command}: {stderr}");
        assert!(stderr.is_empty(), "{command}: {stderr}");
        assert!(
            stdout.contains(&format!("Usage: mirrorkit {command}")),
            "{command}: {stdout}"
        );
    }
    let (success, stdout, _) = mirrorkit(&["--help"]);
    assert!(success);
    for command in COMMANDS {
        assert!(stdout.contains(command), "{command} missing in {stdout}");
    }
}

#[test]
fn a_bad_build_option_writes_nothing() {
    let out = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("cli_build_refused");
    let _ = std::fs::remove_dir_all(&out);
    let folder = out.to_str().expect("a path in UTF-8");
    let cases: [(&[&str], &str); 4] = [
        (
            &["build", "--bogus", "1", "--out", folder],
            "unknown argument --bogus",
        ),
        (
            &["build", "--out", folder, "extra"],
            "unknown argument extra",
        ),
        (&["build", "--out"], "--out needs a folder"),
        (&["nothing", "--out", folder], "usage: mirrorkit build"),
    ];
    for (args, says) in cases {
        let (success, stdout, stderr) = mirrorkit(args);
        assert!(!success, "{args:?}: exit status 0");
        assert!(stdout.is_empty(), "{args:?}: printed {stdout}");
        assert_eq!(stderr.lines().count(), 1, "{args:?}: {stderr}");
        assert!(
            stderr.contains(says),
            "{args:?}: '{stderr}' does not say {says}"
        );
        assert!(!out.exists(), "{args:?}: files were written");
    }
}
