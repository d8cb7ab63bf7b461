// ============================================================================
// eye_ngspice.rs         Injected noise held to ngspice's own waveform
// ============================================================================

use mirrorkit::bench::eye::{
    gaussian, injected_rms, noise_amplitude, noise_source, NOISE_SEED, NOISE_STEP,
};
use std::path::PathBuf;
use std::process::Command;

/// Over all frequencies the straight lines between the noise samples keep 2/3
/// of their power, which the density 2 NA^2 NT sinc^4(f NT) integrates to. A
/// long transient of the bench's own noise source gives the same rms within
/// its spread.
#[test]
fn injected_rms_follows_the_density_asked_for_ngspice() {
    let density = (8e-12_f64).powi(2);
    let amplitude = noise_amplitude(density, NOISE_STEP).unwrap();
    let samples = gaussian(20_001, NOISE_SEED);
    let source = noise_source(&samples, NOISE_STEP, "noise", "a").unwrap();
    let folder = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("eye_noise");
    std::fs::create_dir_all(&folder).unwrap();
    let deck = folder.join("noise.sp");
    std::fs::write(
        &deck,
        format!(
            "* injected noise rms
{source}r1 a 0 1
.control
set num_threads=1
alter @gnoise[gain] = {amplitude:e}
tran {step:e} 20u
meas tran noise_rms rms v(a) from=1u to=20u
.endc
.end
",
            step = NOISE_STEP / 10.0
        ),
    )
    .unwrap();
    let output = Command::new("ngspice")
        .args(["-b", "-n"])
        .arg(&deck)
        .current_dir(&folder)
        .output()
        .expect("ngspice runs");
    let text = String::from_utf8_lossy(&output.stdout);
    let measured: f64 = text
        .lines()
        .find_map(|l| {
            let (name, rest) = l.split_once('=')?;
            (name.trim() == "noise_rms").then(|| rest.split_whitespace().next()?.parse().ok())?
        })
        .unwrap_or_else(|| panic!("no noise_rms in '{text}'"));
    let whole = injected_rms(amplitude, NOISE_STEP, 1.0, 1e12).unwrap();
    let ratio = measured / whole;
    assert!(
        (0.95..1.05).contains(&ratio),
        "ngspice {measured:e} A against {whole:e} A"
    );
}
