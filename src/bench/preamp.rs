// ============================================================================
// preamp.rs              Calibrated benches of the preamplifier strip
// ============================================================================

use crate::bench::eye;
use crate::calibrate::{self, Calibration, Calibrator, Codes, Session, Spice, Views};
use crate::error::{Error, Result};
use std::io::Write;
use std::path::Path;

pub const BENCHES: [&str; 7] = ["trim", "ac", "dc", "noise", "psrr", "step", "eye"];

// ----------------------------------------------------------------------------
// Sweeps and windows
// ----------------------------------------------------------------------------

/// AC sweep of the bandwidth search, points a decade from 100 kHz to 3 GHz
pub const AC_POINTS_PER_DECADE: u32 = 40;
pub const AC_START: f64 = 1e5;
pub const AC_STOP: f64 = 3e9;

/// Noise band of the noise row
pub const NOISE_START: f64 = 1e3;
pub const NOISE_STOP: f64 = 1e8;
pub const NOISE_POINTS_PER_DECADE: u32 = 20;

/// Temperatures at which the held bench reads the codes found at 27 C
pub const HELD_FIND_TEMP: f64 = 27.0;
pub const HELD_TEMPS: [f64; 2] = [-40.0, 85.0];

/// Input step of the step bench, A, with its start and edge, s
pub const STEP_CURRENT: f64 = 1e-6;
pub const STEP_START: f64 = 2e-9;
pub const STEP_EDGE: f64 = 100e-12;
pub const STEP_STOP: f64 = 40e-9;
pub const STEP_PRINT: f64 = 10e-12;
pub const SETTLE_BAND: f64 = 0.01;

/// Half the largest DAC step over the 40 samples of preamp_dac (0.520 uA in tt
/// sample 21), the worst offset that the rounded code can leave at IN, A
pub const WORST_RESIDUAL: f64 = 0.260e-6;

/// Print step of the eye's transient, which also bounds ngspice's time step, s
pub const EYE_PRINT: f64 = 100e-12;

/// Highest frequency of the eye's noise density, Hz
pub const EYE_NOISE_STOP: f64 = 1e8;

// ----------------------------------------------------------------------------
// Figures from vectors
// ----------------------------------------------------------------------------

/// First -3 dB point above `from` against a reference magnitude, log-interpolated, Hz
pub fn bandwidth(freqs: &[f64], mags: &[f64], reference: f64, from: f64) -> Option<f64> {
    let corner = reference / 2f64.sqrt();
    let db = |m: f64| 20.0 * m.log10();
    for k in 1..freqs.len().min(mags.len()) {
        if freqs[k] <= from || mags[k] >= corner {
            continue;
        }
        if freqs[k - 1] < from || mags[k - 1] < corner {
            return Some(freqs[k]);
        }
        let (f0, f1) = (freqs[k - 1].log10(), freqs[k].log10());
        let (m0, m1, target) = (db(mags[k - 1]), db(mags[k]), db(corner));
        return Some(10f64.powf(f0 + (f1 - f0) * (m0 - target) / (m0 - m1)));
    }
    None
}

/// Highest magnitude above `from` over the reference, dB, never below zero
pub fn peaking_db(freqs: &[f64], mags: &[f64], reference: f64, from: f64) -> f64 {
    freqs
        .iter()
        .zip(mags)
        .filter(|(f, _)| **f >= from)
        .map(|(_, m)| 20.0 * (m / reference).log10())
        .fold(0.0, f64::max)
}

/// Overshoot in percent of the step and settling time to the band after
/// `start`, from a response that settles by its last point
pub fn overshoot_settle(times: &[f64], values: &[f64], start: f64) -> Option<(f64, f64)> {
    let n = times.len().min(values.len());
    if n < 3 {
        return None;
    }
    let before = times.iter().position(|t| *t >= start)?;
    let initial = values[before.saturating_sub(1).min(n - 1)];
    let last = values[n - 1];
    let swing = last - initial;
    if swing == 0.0 {
        return None;
    }
    let normal = |v: f64| (v - initial) / swing;
    let peak = values[before..n]
        .iter()
        .map(|v| normal(*v))
        .fold(f64::MIN, f64::max);
    let outside = (before..n)
        .rev()
        .find(|k| (normal(values[*k]) - 1.0).abs() > SETTLE_BAND);
    let settle = match outside {
        Some(k) if k + 1 < n => times[k + 1] - start,
        Some(_) => return None,
        None => 0.0,
    };
    Some((100.0 * (peak - 1.0).max(0.0), settle))
}

// ----------------------------------------------------------------------------
// N1 devices
// ----------------------------------------------------------------------------

/// Instances of the extracted netlist that make N1 of each stage: lvt nfets
/// with G of the stage on the gate, its D1 on one side and a ground on the other
pub fn n1_devices(netlist: &str) -> Result<Vec<Vec<String>>> {
    let mut inside = false;
    let mut stages: Vec<Vec<String>> = vec![Vec::new(); 5];
    for line in netlist.lines() {
        let lower = line.to_lowercase();
        let words: Vec<&str> = lower.split_whitespace().collect();
        match words.first() {
            Some(&".subckt") => inside = words.get(1) == Some(&"preamp"),
            Some(&".ends") => inside = false,
            Some(name) if inside && name.starts_with('x') && words.len() >= 6 => {
                if words[5] != "sky130_fd_pr__nfet_01v8_lvt" {
                    continue;
                }
                for (k, devices) in stages.iter_mut().enumerate() {
                    let d1 = format!("xstage{}_d1", k + 1);
                    let g = format!("g{}", k + 1);
                    let ground = |n: &str| n.starts_with("vss");
                    let sides = (words[1], words[3]);
                    if words[2] == g
                        && ((sides.0 == d1 && ground(sides.1))
                            || (sides.1 == d1 && ground(sides.0)))
                    {
                        devices.push(name.to_string());
                    }
                }
            }
            _ => {}
        }
    }
    if let Some(k) = stages.iter().position(Vec::is_empty) {
        return Err(Error::Simulation(format!(
            "no N1 device of stage {} in the netlist (lvt nfet from xstage{}_d1 to a ground, gate g{})",
            k + 1,
            k + 1,
            k + 1
        )));
    }
    Ok(stages)
}

/// Least N1 current over the stages at the present operating point, A
pub fn n1_least(spice: &mut impl Spice, stages: &[Vec<String>]) -> Result<f64> {
    let mut least = f64::MAX;
    for devices in stages {
        let mut total = 0.0;
        for name in devices {
            total += spice
                .value(&format!("@m.xdut.{name}.msky130_fd_pr__nfet_01v8_lvt[id]"))?
                .abs();
        }
        least = least.min(total);
    }
    Ok(least)
}

// ----------------------------------------------------------------------------
// Benches
// ----------------------------------------------------------------------------

/// Calibrates one sample and measures one bench in the same session; the
/// figures come back as "name = number" lines
pub fn run(name: &str, views: &Views, progress: &mut dyn Write) -> Result<Vec<String>> {
    if !BENCHES.contains(&name) {
        return Err(Error::parameter(
            "bench",
            format!(
                "no bench named {name}; the benches are {}",
                BENCHES.join(", ")
            ),
        ));
    }
    let netlist = std::fs::read_to_string(&views.netlist)
        .map_err(|e| Error::Io(format!("{}: {e}", views.netlist.display())))?;
    let stages = n1_devices(&netlist)?;
    let title = format!("preamp bench {name}");
    let mut session = if name == "eye" {
        let period = (eye::SETTLE_BITS + eye::PERIOD_BITS + eye::DELAY_BITS) as f64 / eye::BIT_RATE;
        let count = (period / eye::NOISE_STEP).ceil() as usize + 2;
        let samples = eye::gaussian(count, eye::NOISE_SEED);
        let noise = eye::noise_source(&samples, eye::NOISE_STEP, "noise", "in")?;
        let mut session = calibrate::start_with(views, name, &title, &noise)?;

        // The offset search then cancels the pattern's average with the code.
        session.command(&format!("alter iin dc={:e}", eye::SWING / 2.0))?;
        session
    } else {
        calibrate::start(views, name, &title)?
    };
    let mut calibrator = Calibrator::new(&mut session, views.vdd, progress);
    let found = calibrator.run()?;
    let mut lines = Vec::new();
    if let Some(reason) = &found.unmet {
        lines.push(format!("calibration: {reason}"));
    }
    match name {
        "trim" => lines.extend(found.figures()),
        "ac" => {
            lines.extend(ac(&mut calibrator, &found)?);
            lines.extend(held(&mut calibrator, &found, views.temp, &stages)?);
        }
        "dc" => lines.extend(dc(&mut calibrator, &found, &stages)?),
        "noise" => lines.extend(noise(&mut calibrator, &found)?),
        "psrr" => lines.extend(psrr(&mut calibrator, &found)?),
        "step" => lines.extend(step(&mut calibrator, &found)?),
        "eye" => lines.extend(eye_bench(&mut calibrator, &found, &stages, &views.folder)?),
        _ => unreachable!(),
    }
    lines.extend(codes(&found.codes));
    Ok(lines)
}

fn codes(codes: &Codes) -> Vec<String> {
    vec![
        format!("found_offset_code = {}", codes.offset),
        format!("found_gain_code = {}", codes.gain),
    ]
}

/// Gain, bandwidth and peaking of one sweep, against the gain at 1 MHz
fn sweep(calibrator: &mut Calibrator<Session>, codes: Codes) -> Result<(f64, f64, f64)> {
    let (gain_db, _) = calibrator.gain(codes)?;
    let spice = calibrator.spice();
    spice.command(&format!(
        "ac dec {AC_POINTS_PER_DECADE} {AC_START:e} {AC_STOP:e}"
    ))?;
    let freqs = spice.vector("real(frequency)")?;
    let mags = spice.vector(&format!("mag({})", calibrate::LOAD_CURRENT))?;
    spice.command("destroy all")?;
    let reference = 10f64.powf(gain_db / 20.0);
    let bw = bandwidth(&freqs, &mags, reference, calibrate::GAIN_FREQUENCY).ok_or_else(|| {
        Error::Simulation(format!("no -3 dB point between 1 MHz and {AC_STOP:e} Hz"))
    })?;
    let peaking = peaking_db(&freqs, &mags, reference, calibrate::GAIN_FREQUENCY);
    Ok((gain_db, bw, peaking))
}

fn ac(calibrator: &mut Calibrator<Session>, found: &Calibration) -> Result<Vec<String>> {
    let (gain_db, bw, peaking) = sweep(calibrator, found.codes)?;
    let spice = calibrator.spice();
    spice.command(&format!("ac lin 1 {0:e} {0:e}", calibrate::GAIN_FREQUENCY))?;
    let zt = spice.value("mag(v(out))")?;
    spice.command("destroy all")?;
    Ok(vec![
        format!("gain_db = {gain_db:.4}"),
        format!("bw_mhz = {:.3}", bw / 1e6),
        format!("zt_kohm = {:.4}", zt / 1e3),
        format!("peaking_db = {peaking:.4}"),
    ])
}

fn dc(
    calibrator: &mut Calibrator<Session>,
    found: &Calibration,
    stages: &[Vec<String>],
) -> Result<Vec<String>> {
    calibrator.set(found.codes)?;
    let spice = calibrator.spice();
    spice.command("op")?;
    let idd = -spice.value("i(vdda)")? - spice.value("i(vddo)")?;
    let mut lines = vec![format!("idd_ma = {:.5}", 1e3 * idd)];
    for node in ["in", "xdut.y1", "xdut.y2", "xdut.y3", "xdut.y4"] {
        let volts = spice.value(&format!("v({node})"))?;
        let label = node.trim_start_matches("xdut.");
        lines.push(format!("{label}_v = {volts:.5}"));
    }
    for stage in 1..=5 {
        let volts = spice.value(&format!("v(xdut.g{stage})"))?;
        lines.push(format!("g{stage}_v = {volts:.5}"));
    }
    let least = n1_least(spice, stages)?;
    lines.push(format!("n1_min_ua = {:.4}", 1e6 * least));
    let fifth = n1_least(spice, &stages[4..5])?;
    lines.push(format!("n1_stage5_ua = {:.4}", 1e6 * fifth));
    lines.push(format!("out_ua = {:.4}", 1e6 * spice.value("i(vout)")?));
    spice.command("destroy all")?;

    // Stage 5 at the worst residual. The residual that the search left is taken out at IN
    // first, because the rounded code can leave at most half the largest step in all.
    let at = worst_input(found);
    spice.command(&format!("alter iin dc={at:e}"))?;
    spice.command("op")?;
    let worst = n1_least(spice, &stages[4..5])?;
    lines.push(format!("worst_in_ua = {:.4}", 1e6 * at));
    lines.push(format!("n1_worst_ua = {:.4}", 1e6 * worst));
    spice.command("destroy all")?;
    spice.command("alter iin dc=0")?;
    Ok(lines)
}

/// DC current at IN that leaves the worst residual in the sense that starves stage 5:
/// the found residual cancelled through the 1 MHz gain, less half the largest DAC step.
/// Stage 5's N1 follows IN through four inverting stages, so the sense is a current drawn
/// from IN.
pub fn worst_input(found: &Calibration) -> f64 {
    -found.input_offset() - WORST_RESIDUAL
}

fn noise(calibrator: &mut Calibrator<Session>, found: &Calibration) -> Result<Vec<String>> {
    calibrator.set(found.codes)?;
    let spice = calibrator.spice();
    noise_sweep(spice, NOISE_STOP)?;
    let total = spice.value("inoise_total")?;
    spice.command("destroy all")?;
    Ok(vec![format!("in_rms_na = {:.4}", 1e9 * total)])
}

/// Input-referred noise from NOISE_START to `stop` at the present codes. ngspice 45
/// runs no noise analysis under KLU, which the sign-off selects for speed, so the
/// sweep goes back to Sparse 1.3.
fn noise_sweep(spice: &mut Session, stop: f64) -> Result<()> {
    spice.command("option sparse")?;
    spice.command(&format!(
        "noise v(load,term) iin dec {NOISE_POINTS_PER_DECADE} {NOISE_START:e} {stop:e}"
    ))?;
    Ok(())
}

fn psrr(calibrator: &mut Calibrator<Session>, found: &Calibration) -> Result<Vec<String>> {
    calibrator.set(found.codes)?;
    let spice = calibrator.spice();
    for line in [
        "alter iin acmag=0",
        "alter vdda acmag=1",
        "alter vddo acmag=1",
    ] {
        spice.command(line)?;
    }
    spice.command(&format!("ac lin 1 {0:e} {0:e}", calibrate::GAIN_FREQUENCY))?;
    let ripple = spice.value("mag(v(out))")?;
    spice.command("destroy all")?;
    Ok(vec![format!("psrr_db = {:.3}", -20.0 * ripple.log10())])
}

/// Gain, bandwidth and least N1 current at -40 C and 85 C with the codes found
/// at 27 C. The ac bench runs it in its own session, which saves a run of the
/// netlist for each sample; away from 27 C it first finds the codes again there.
fn held(
    calibrator: &mut Calibrator<Session>,
    found: &Calibration,
    temp: f64,
    stages: &[Vec<String>],
) -> Result<Vec<String>> {
    let mut lines = Vec::new();
    let codes = if temp == HELD_FIND_TEMP {
        found.codes
    } else {
        calibrator
            .spice()
            .command(&format!("option temp={HELD_FIND_TEMP}"))?;
        let again = calibrator.run()?;
        if let Some(reason) = &again.unmet {
            lines.push(format!("held calibration: {reason}"));
        }
        again.codes
    };
    for temp in HELD_TEMPS {
        calibrator.spice().command(&format!("option temp={temp}"))?;
        let (gain_db, bw, _) = sweep(calibrator, codes)?;
        calibrator.set(codes)?;
        let spice = calibrator.spice();
        spice.command("op")?;
        let least = n1_least(spice, stages)?;
        spice.command("destroy all")?;
        let label = if temp < 0.0 { "cold" } else { "hot" };
        lines.push(format!("held_gain_db = {gain_db:.4}"));
        lines.push(format!("held_bw_mhz = {:.3}", bw / 1e6));
        lines.push(format!("held_n1_min_ua = {:.4}", 1e6 * least));
        lines.push(format!("held_gain_{label}_db = {gain_db:.4}"));
        lines.push(format!("held_bw_{label}_mhz = {:.3}", bw / 1e6));
    }
    lines.push(format!("held_offset_code = {}", codes.offset));
    lines.push(format!("held_gain_code = {}", codes.gain));
    Ok(lines)
}

fn step(calibrator: &mut Calibrator<Session>, found: &Calibration) -> Result<Vec<String>> {
    calibrator.set(found.codes)?;
    let spice = calibrator.spice();
    spice.command(&format!(
        "alter @iin[pulse] = [ 0 {STEP_CURRENT:e} {STEP_START:e} {STEP_EDGE:e} {STEP_EDGE:e} 1 2 ]"
    ))?;
    spice.command(&format!("tran {STEP_PRINT:e} {STEP_STOP:e}"))?;
    let times = spice.vector("time")?;
    let values = spice.vector(calibrate::LOAD_CURRENT)?;
    spice.command("destroy all")?;
    let (overshoot, settle) = overshoot_settle(&times, &values, STEP_START).ok_or_else(|| {
        Error::Simulation("the step response did not settle by the end of the run".into())
    })?;
    Ok(vec![
        format!("overshoot_pct = {overshoot:.3}"),
        format!("settle_ns = {:.4}", settle * 1e9),
    ])
}

/// Eye of one PRBS7 period at 155.52 Mb/s with the input-referred noise
/// injected at IN, at the codes found and again with the offset left at its
/// worst residual
fn eye_bench(
    calibrator: &mut Calibrator<Session>,
    found: &Calibration,
    stages: &[Vec<String>],
    folder: &Path,
) -> Result<Vec<String>> {
    calibrator.set(found.codes)?;

    // noise density at the codes found
    let spice = calibrator.spice();
    noise_sweep(spice, EYE_NOISE_STOP)?;
    spice.command("setplot previous")?;
    let freqs = spice.vector("real(frequency)")?;
    let spectrum = spice.vector("inoise_spectrum")?;
    spice.command("destroy all")?;
    let density = freqs
        .iter()
        .zip(&spectrum)
        .filter(|(f, _)| **f <= EYE_NOISE_STOP)
        .map(|(_, s)| s * s)
        .fold(0.0, f64::max);
    let amplitude = eye::noise_amplitude(density, eye::NOISE_STEP)?;
    let injected = eye::injected_rms(amplitude, eye::NOISE_STEP, NOISE_START, EYE_NOISE_STOP)?;

    // stage 5's N1 over the pattern
    let n1: Vec<String> = stages[4]
        .iter()
        .map(|name| format!("@m.xdut.{name}.msky130_fd_pr__nfet_01v8_lvt[id]"))
        .collect();
    spice.command(&format!("save {} {}", calibrate::LOAD_CURRENT, n1.join(" ")))?;

    let pattern = eye::prbs7(eye::SETTLE_BITS + eye::PERIOD_BITS);
    let sign = found.gain_real.signum();
    let mut lines = vec![
        format!("noise_na = {:.4}", 1e9 * injected),
        format!("noise_density_pa = {:.5}", 1e12 * density.sqrt()),
    ];
    // with noise, with noise at the worst residual, and without noise
    let runs = [
        ("", 0.0, amplitude),
        ("_worst", -WORST_RESIDUAL, amplitude),
        ("_quiet", 0.0, 0.0),
    ];
    for (suffix, residual, noise) in runs {
        calibrator
            .spice()
            .command(&format!("alter @gnoise[gain] = {noise:e}"))?;
        let table = folder.join(format!("eye{suffix}.txt"));
        let (opened, least) = eye_run(calibrator, &pattern, residual, sign, &n1, &table)?;
        lines.push(format!("open{suffix} = {}", u8::from(opened.open)));
        lines.push(format!("height{suffix}_ua = {:.4}", 1e6 * opened.height));
        lines.push(format!("phase{suffix}_ns = {:.4}", 1e9 * opened.phase));
        lines.push(format!("n1_min{suffix}_ua = {:.4}", 1e6 * least));
    }
    Ok(lines)
}

/// One transient of the pattern with `residual` added at IN, A; returns the
/// eye at the load and the least N1 current of stage 5 over the evaluated bits
fn eye_run(
    calibrator: &mut Calibrator<Session>,
    pattern: &[bool],
    residual: f64,
    sign: f64,
    n1: &[String],
    table: &Path,
) -> Result<(eye::Eye, f64)> {
    let spice = calibrator.spice();
    let points = eye::pwl(
        pattern,
        residual,
        eye::SWING + residual,
        eye::BIT_RATE,
        eye::EDGE,
    )?;
    spice.command(&format!("alter iin dc={:e}", eye::SWING / 2.0 + residual))?;
    spice.command(&format!("alter @iin[pwl] = [ {points} ]"))?;
    let stop = (pattern.len() + eye::DELAY_BITS) as f64 / eye::BIT_RATE;
    spice.command(&format!("tran {EYE_PRINT:e} {stop:e}"))?;

    // The waveforms are too long for echo, so they pass through a file.
    let mut names = vec![calibrate::LOAD_CURRENT.to_string()];
    names.extend(n1.iter().cloned());
    let columns = write_table(spice, table, &names)?;
    let times = columns[0].clone();
    let values = columns[1].clone();
    let mut current = vec![0.0; times.len()];
    for drain in &columns[2..] {
        for (sum, value) in current.iter_mut().zip(drain) {
            *sum += value.abs();
        }
    }
    spice.command("destroy all")?;
    let opened = eye::eye(
        &times,
        &values,
        pattern,
        eye::SETTLE_BITS,
        eye::BIT_RATE,
        sign,
    )?;
    let from = eye::SETTLE_BITS as f64 / eye::BIT_RATE;
    let least = times
        .iter()
        .zip(&current)
        .filter(|(t, _)| **t >= from)
        .map(|(_, c)| *c)
        .fold(f64::MAX, f64::min);
    Ok((opened, least))
}

/// Writes vectors of the present plot with wrdata and reads them back as
/// columns, the scale first
fn write_table(spice: &mut Session, path: &Path, names: &[String]) -> Result<Vec<Vec<f64>>> {
    spice.command("set wr_singlescale")?;
    spice.command(&format!("wrdata {} {}", path.display(), names.join(" ")))?;
    let text = std::fs::read_to_string(path)
        .map_err(|e| Error::Io(format!("{}: {e}", path.display())))?;
    read_table(&text, names.len() + 1)
}

/// Columns of a wrdata file with one scale column and `width` columns in all
pub fn read_table(text: &str, width: usize) -> Result<Vec<Vec<f64>>> {
    let mut columns = vec![Vec::new(); width];
    for line in text.lines().filter(|l| !l.trim().is_empty()) {
        let values = line
            .split_whitespace()
            .map(|w| w.parse::<f64>().ok().filter(|v| v.is_finite()))
            .collect::<Option<Vec<f64>>>()
            .filter(|v| v.len() == width)
            .ok_or_else(|| {
                Error::Simulation(format!(
                    "unparsed line '{}' in a table of {width} columns",
                    line.trim()
                ))
            })?;
        for (column, value) in columns.iter_mut().zip(values) {
            column.push(value);
        }
    }
    if columns[0].len() < 2 {
        return Err(Error::Simulation("a table of fewer than two rows".into()));
    }
    Ok(columns)
}
