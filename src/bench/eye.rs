// ============================================================================
// eye.rs                 PRBS7 stimulus and eye opening of the preamplifier
// ============================================================================

use crate::error::{Error, Result};
use std::f64::consts::PI;

// ----------------------------------------------------------------------------
// Stimulus settings
// ----------------------------------------------------------------------------

/// Line rate, b/s, and the rise and fall time of the input current, s
pub const BIT_RATE: f64 = 155.52e6;
pub const EDGE: f64 = 100e-12;

/// Bits driven ahead of the evaluated bits, and the evaluated bits, one PRBS7 period
pub const SETTLE_BITS: usize = 10;
pub const PERIOD_BITS: usize = 127;

/// Sample interval NT of the injected noise, s
pub const NOISE_STEP: f64 = 1e-9;

/// Input current of a one, A (a zero drives none)
pub const SWING: f64 = 1e-6;

/// Sampling offsets tried in each bit period, over a delay of up to two bits
pub const PHASE_STEPS: usize = 200;
pub const DELAY_BITS: usize = 2;

/// Intervals of the Simpson sum over the noise band, even
const BAND_INTERVALS: usize = 8192;

// ----------------------------------------------------------------------------
// Pattern and source
// ----------------------------------------------------------------------------

/// PRBS7 (x^7 + x^6 + 1) of a Fibonacci register seeded with all ones, read at stage 7
pub fn prbs7(bits: usize) -> Vec<bool> {
    let mut register: u8 = 0x7f;
    (0..bits)
        .map(|_| {
            let out = (register >> 6) & 1;
            let feedback = ((register >> 6) ^ (register >> 5)) & 1;
            register = ((register << 1) | feedback) & 0x7f;
            out == 1
        })
        .collect()
}

/// Points "t1 v1 t2 v2 ..." of a PWL source that drives the pattern as NRZ,
/// each change of level starting at the bit boundary
pub fn pwl(pattern: &[bool], low: f64, high: f64, bit_rate: f64, edge: f64) -> Result<String> {
    let period = bit_period(bit_rate)?;
    if pattern.is_empty() {
        return Err(Error::parameter("pattern", "no bits to drive"));
    }
    if !(edge > 0.0 && edge < period / 2.0) {
        return Err(Error::parameter(
            "edge",
            format!("{edge:e} s is not between zero and half the bit period"),
        ));
    }
    for (name, level) in [("low", low), ("high", high)] {
        if !level.is_finite() {
            return Err(Error::parameter(name, format!("{level} is not a level")));
        }
    }

    let level = |bit: bool| if bit { high } else { low };
    let mut points = vec![(0.0, level(pattern[0]))];
    for k in 1..pattern.len() {
        if pattern[k] != pattern[k - 1] {
            let boundary = k as f64 * period;
            points.push((boundary, level(pattern[k - 1])));
            points.push((boundary + edge, level(pattern[k])));
        }
    }
    let end = pattern.len() as f64 * period;
    points.push((end, level(pattern[pattern.len() - 1])));

    let words: Vec<String> = points.iter().map(|(t, v)| format!("{t:e} {v:e}")).collect();
    Ok(words.join(" "))
}

fn bit_period(bit_rate: f64) -> Result<f64> {
    if !(bit_rate.is_finite() && bit_rate > 0.0) {
        return Err(Error::parameter(
            "bit_rate",
            format!("{bit_rate} is not a positive rate"),
        ));
    }
    Ok(1.0 / bit_rate)
}

// ----------------------------------------------------------------------------
// Injected noise
// ----------------------------------------------------------------------------

/// Seed of the injected noise samples
pub const NOISE_SEED: u64 = 1;

/// Unit Gaussian samples from a seeded SplitMix64 generator by Box-Muller
pub fn gaussian(count: usize, seed: u64) -> Vec<f64> {
    let mut state = seed;
    let mut uniform = || {
        state = state.wrapping_add(0x9e37_79b9_7f4a_7c15);
        let mut z = state;
        z = (z ^ (z >> 30)).wrapping_mul(0xbf58_476d_1ce4_e5b9);
        z = (z ^ (z >> 27)).wrapping_mul(0x94d0_49bb_1331_11eb);
        z ^= z >> 31;
        ((z >> 11) as f64 + 0.5) / (1u64 << 53) as f64
    };
    let mut samples = Vec::with_capacity(count + 1);
    while samples.len() < count {
        let (u, v) = (uniform(), uniform());
        let radius = (-2.0 * u.ln()).sqrt();
        samples.push(radius * (2.0 * PI * v).cos());
        samples.push(radius * (2.0 * PI * v).sin());
    }
    samples.truncate(count);
    samples
}

/// Elements of the injected noise: a PWL voltage of unit samples `step` apart
/// on node `node`, and a transconductor into `into` whose gain sets NA. It
/// stands in for trnoise, which in ngspice 45 draws anew on every run whatever
/// the seed, and joins its samples by straight lines as trnoise does.
pub fn noise_source(samples: &[f64], step: f64, node: &str, into: &str) -> Result<String> {
    check_step(step)?;
    if samples.len() < 2 || samples.iter().any(|v| !v.is_finite()) {
        return Err(Error::parameter("samples", "the noise needs two finite samples or more"));
    }
    let mut text = format!("v{node} {node} 0 pwl(\n");
    for (k, value) in samples.iter().enumerate() {
        text.push_str(&format!("+ {:e} {value:e}\n", k as f64 * step));
    }
    text.push_str("+ )\n");
    text.push_str(&format!("g{node} 0 {into} {node} 0 0\n"));
    Ok(text)
}

/// NA of trnoise for a one-sided density at low frequency, A^2/Hz, and NT
pub fn noise_amplitude(density: f64, step: f64) -> Result<f64> {
    if !(density.is_finite() && density >= 0.0) {
        return Err(Error::parameter(
            "density",
            format!("{density} is not a noise density"),
        ));
    }
    check_step(step)?;
    Ok((density / (2.0 * step)).sqrt())
}

/// Density of trnoise at a frequency over its density at low frequency.
/// trnoise joins its samples by straight lines, which gives sinc^4(f NT).
pub fn density_ratio(frequency: f64, step: f64) -> f64 {
    let x = PI * frequency * step;
    if x == 0.0 {
        1.0
    } else {
        (x.sin() / x).powi(4)
    }
}

/// RMS of trnoise with NA and NT over a band, A, from 2 NA^2 NT sinc^4(f NT)
pub fn injected_rms(amplitude: f64, step: f64, start: f64, stop: f64) -> Result<f64> {
    if !amplitude.is_finite() {
        return Err(Error::parameter(
            "amplitude",
            format!("{amplitude} is not an amplitude"),
        ));
    }
    check_step(step)?;
    if !(start.is_finite() && stop.is_finite() && start > 0.0 && start < stop) {
        return Err(Error::parameter(
            "band",
            format!("{start:e} Hz to {stop:e} Hz is not a band above zero"),
        ));
    }

    // Simpson in ln f, where the band spans decades
    let (low, high) = (start.ln(), stop.ln());
    let h = (high - low) / BAND_INTERVALS as f64;
    let mut sum = 0.0;
    for i in 0..=BAND_INTERVALS {
        let frequency = (low + i as f64 * h).exp();
        let weight = match i {
            0 | BAND_INTERVALS => 1.0,
            _ if i % 2 == 1 => 4.0,
            _ => 2.0,
        };
        sum += weight * frequency * density_ratio(frequency, step);
    }
    let power = 2.0 * amplitude * amplitude * step * sum * h / 3.0;
    Ok(power.sqrt())
}

fn check_step(step: f64) -> Result<()> {
    if !(step.is_finite() && step > 0.0) {
        return Err(Error::parameter(
            "step",
            format!("{step:e} s is not a sample interval"),
        ));
    }
    Ok(())
}

// ----------------------------------------------------------------------------
// Eye opening
// ----------------------------------------------------------------------------

/// Opening at the best sampling offset, levels in the sense of a one
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Eye {
    pub open: bool,
    /// Least one less greatest zero, in the units of the waveform
    pub height: f64,
    /// Sampling offset within the bit, s
    pub phase: f64,
    /// Whole bit periods of delay before that offset
    pub shift: usize,
    pub level_one: f64,
    pub level_zero: f64,
}

/// Eye of the evaluated bits, sampled at k T + tau for every offset tau of
/// the grid over two bit periods. The earliest of equal heights is kept.
pub fn eye(
    times: &[f64],
    values: &[f64],
    pattern: &[bool],
    settle_bits: usize,
    bit_rate: f64,
    sign: f64,
) -> Result<Eye> {
    let period = bit_period(bit_rate)?;
    let expected = settle_bits + PERIOD_BITS;
    if pattern.len() != expected {
        return Err(Error::parameter(
            "pattern",
            format!(
                "{} bits, expected {expected} ({settle_bits} settling and {PERIOD_BITS} evaluated)",
                pattern.len()
            ),
        ));
    }
    let evaluated = &pattern[settle_bits..];
    if !evaluated.contains(&true) || !evaluated.contains(&false) {
        return Err(Error::parameter(
            "pattern",
            "the evaluated bits need both ones and zeros",
        ));
    }
    if sign != 1.0 && sign != -1.0 {
        return Err(Error::parameter(
            "sign",
            format!("{sign} is neither +1 nor -1"),
        ));
    }
    check_waveform(times, values)?;

    // Sample times are whole multiples of the grid step, so that a waveform
    // printed on the grid is read without interpolation error.
    let step = period / PHASE_STEPS as f64;
    let offsets = PHASE_STEPS * DELAY_BITS;
    let first = (settle_bits * PHASE_STEPS) as f64 * step;
    let last = ((expected - 1) * PHASE_STEPS + offsets - 1) as f64 * step;
    if times[0] > first || times[times.len() - 1] < last {
        return Err(Error::Simulation(format!(
            "the waveform spans {:e} s to {:e} s, short of {first:e} s to {last:e} s",
            times[0],
            times[times.len() - 1]
        )));
    }

    let mut best: Option<Eye> = None;
    for j in 0..offsets {
        let mut one = f64::INFINITY;
        let mut zero = f64::NEG_INFINITY;
        for (k, bit) in pattern.iter().enumerate().skip(settle_bits) {
            let time = (k * PHASE_STEPS + j) as f64 * step;
            let sample = sign * interpolate(times, values, time);
            if *bit {
                one = one.min(sample);
            } else {
                zero = zero.max(sample);
            }
        }
        let height = one - zero;
        if best.is_none_or(|b| height > b.height) {
            best = Some(Eye {
                open: height > 0.0,
                height,
                phase: (j % PHASE_STEPS) as f64 * step,
                shift: j / PHASE_STEPS,
                level_one: one,
                level_zero: zero,
            });
        }
    }
    Ok(best.expect("at least one offset"))
}

fn check_waveform(times: &[f64], values: &[f64]) -> Result<()> {
    if times.len() != values.len() {
        return Err(Error::Simulation(format!(
            "{} times against {} values",
            times.len(),
            values.len()
        )));
    }
    if times.len() < 2 {
        return Err(Error::Simulation(format!(
            "{} points are too few for a waveform",
            times.len()
        )));
    }
    if let Some(v) = times.iter().chain(values).find(|v| !v.is_finite()) {
        return Err(Error::Simulation(format!("the waveform holds {v}")));
    }
    if let Some(k) = (1..times.len()).find(|&k| times[k] <= times[k - 1]) {
        return Err(Error::Simulation(format!(
            "time {k} at {:e} s does not follow {:e} s",
            times[k],
            times[k - 1]
        )));
    }
    Ok(())
}

fn interpolate(times: &[f64], values: &[f64], time: f64) -> f64 {
    let i = times
        .partition_point(|t| *t <= time)
        .clamp(1, times.len() - 1);
    let fraction = (time - times[i - 1]) / (times[i] - times[i - 1]);
    values[i - 1] + (values[i] - values[i - 1]) * fraction
}
