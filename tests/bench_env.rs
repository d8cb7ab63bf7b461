// ============================================================================
// bench_env.rs           A bench command refuses a missing or garbled run
// ============================================================================

use std::process::Command;

fn bench(env: &[(&str, &str)]) -> (bool, String) {
    let mut command = Command::new(env!("CARGO_BIN_EXE_mirrorkit"));
    command.args(["bench", "ac"]);
    for key in [
        "SIGNOFF_HEADER",
        "SIGNOFF_NETLIST",
        "SIGNOFF_DIR",
        "SIGNOFF_VDD",
        "SIGNOFF_TEMP",
    ] {
        command.env_remove(key);
    }
    command.envs(env.iter().copied());
    let output = command.output().unwrap();
    (
        output.status.success(),
        String::from_utf8_lossy(&output.stderr).to_string(),
    )
}

const RUN: [(&str, &str); 4] = [
    ("SIGNOFF_HEADER", "nowhere/header.spice"),
    ("SIGNOFF_NETLIST", "nowhere/cells.spice"),
    ("SIGNOFF_DIR", "nowhere"),
    ("SIGNOFF_VDD", "1.8"),
];

#[test]
fn missing_temperature_is_refused() {
    let (success, stderr) = bench(&RUN);
    assert!(!success);
    assert_eq!(stderr.trim().lines().count(), 1, "{stderr}");
    assert!(stderr.contains("SIGNOFF_TEMP"), "{stderr}");
}

#[test]
fn garbled_temperature_is_refused() {
    let mut env = RUN.to_vec();
    env.push(("SIGNOFF_TEMP", "warm"));
    let (success, stderr) = bench(&env);
    assert!(!success);
    assert!(stderr.contains("SIGNOFF_TEMP") && stderr.contains("not a number"), "{stderr}");
}

#[test]
fn garbled_supply_is_refused() {
    let mut env = RUN.to_vec();
    env[3] = ("SIGNOFF_VDD", "1.8V");
    env.push(("SIGNOFF_TEMP", "27"));
    let (success, stderr) = bench(&env);
    assert!(!success);
    assert!(stderr.contains("SIGNOFF_VDD") && stderr.contains("not a number"), "{stderr}");
}

#[test]
fn the_held_bench_is_part_of_ac() {
    let mut env = RUN.to_vec();
    env.push(("SIGNOFF_TEMP", "27"));
    let mut command = Command::new(env!("CARGO_BIN_EXE_mirrorkit"));
    command.args(["bench", "held"]).envs(env.iter().copied());
    let output = command.output().unwrap();
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert!(!output.status.success());
    assert!(stderr.contains("no bench named held"), "{stderr}");
}
