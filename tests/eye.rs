// ============================================================================
// eye.rs                 PRBS7, source text, trnoise and eye opening
// ============================================================================

use mirrorkit::bench::eye::{
    density_ratio, eye, injected_rms, noise_amplitude, prbs7, pwl, Eye, BIT_RATE, EDGE, NOISE_STEP,
    PERIOD_BITS, PHASE_STEPS, SETTLE_BITS, SWING,
};
use mirrorkit::Result;

const T: f64 = 1.0 / BIT_RATE;
const BITS: usize = SETTLE_BITS + PERIOD_BITS;

// ----------------------------------------------------------------------------
// Waveforms
// ----------------------------------------------------------------------------

fn pattern() -> Vec<bool> {
    prbs7(BITS)
}

/// NRZ of one level a bit, delayed, each change taking one edge from the bit boundary
fn nrz(level: impl Fn(usize) -> f64, delay: f64, time: f64) -> f64 {
    let u = (time - delay).max(0.0);
    let k = ((u / T) as usize).min(BITS - 1);
    let into = u - k as f64 * T;
    if k > 0 && into < EDGE {
        return level(k - 1) + (level(k) - level(k - 1)) * into / EDGE;
    }
    level(k)
}

fn data(pattern: &[bool]) -> impl Fn(usize) -> f64 + '_ {
    |k| if pattern[k] { SWING } else { 0.0 }
}

/// Times on a grid of `points` a bit, over the pattern and two bits of delay
fn grid(points: usize) -> Vec<f64> {
    (0..=(BITS + 3) * points)
        .map(|i| i as f64 * (T / points as f64))
        .collect()
}

fn one_pole(times: &[f64], input: &[f64], constant: f64) -> Vec<f64> {
    let mut output = vec![input[0]];
    for i in 1..input.len() {
        let alpha = 1.0 - (-(times[i] - times[i - 1]) / constant).exp();
        output.push(output[i - 1] + alpha * (input[i] - output[i - 1]));
    }
    output
}

/// One level a bit, the swing or zero but for the changes, flat over all but
/// the first and last hundredth of the bit
fn stepped(pattern: &[bool], changes: &[(usize, f64)]) -> (Vec<f64>, Vec<f64>) {
    let (mut times, mut values) = (Vec::new(), Vec::new());
    for k in 0..BITS + 3 {
        let level = match changes.iter().find(|c| c.0 == k) {
            Some(change) => change.1,
            None if pattern.get(k) == Some(&true) => SWING,
            None => 0.0,
        };
        times.extend([(k as f64 + 0.01) * T, (k as f64 + 0.99) * T]);
        values.extend([level, level]);
    }
    (times, values)
}

/// Evaluated bits with a lone `bit` between two of the other value
fn lone(pattern: &[bool], bit: bool) -> Vec<usize> {
    (SETTLE_BITS + 1..BITS - 1)
        .filter(|&k| pattern[k] == bit && pattern[k - 1] != bit && pattern[k + 1] != bit)
        .collect()
}

fn measure(times: &[f64], values: &[f64], sign: f64) -> Result<Eye> {
    eye(times, values, &pattern(), SETTLE_BITS, BIT_RATE, sign)
}

// ----------------------------------------------------------------------------
// Pattern and source
// ----------------------------------------------------------------------------

#[test]
fn prbs7_repeats_every_127_bits() {
    let bits = prbs7(3 * 127);
    assert_eq!(bits[..127], bits[127..254]);
    assert_eq!(bits[..127], bits[254..]);
    assert!(
        bits[..7].iter().all(|b| *b),
        "the seed of all ones comes out first"
    );
}

#[test]
fn prbs7_period_holds_64_ones_and_63_zeros() {
    let ones = prbs7(127).iter().filter(|b| **b).count();
    assert_eq!((ones, 127 - ones), (64, 63));
}

#[test]
fn prbs7_longest_runs_are_one_of_seven_ones_and_one_of_six_zeros() {
    // runs counted around the period, which starts on a change of level
    let bits = prbs7(127);
    assert_ne!(bits[0], bits[126]);
    let mut runs: Vec<(bool, usize)> = Vec::new();
    for bit in bits {
        match runs.last_mut() {
            Some((value, length)) if *value == bit => *length += 1,
            _ => runs.push((bit, 1)),
        }
    }
    let longest = |bit: bool| runs.iter().filter(|r| r.0 == bit).map(|r| r.1).max();
    let count = |bit: bool, length: usize| runs.iter().filter(|r| **r == (bit, length)).count();
    assert_eq!((longest(true), count(true, 7)), (Some(7), 1));
    assert_eq!((longest(false), count(false, 6)), (Some(6), 1));
    assert_eq!(runs.len(), 64);
}

#[test]
fn pwl_changes_level_over_one_edge_at_each_boundary() {
    let text = pwl(&[true, false, false, true], 0.0, 1e-6, 1e6, 1e-8).unwrap();
    let numbers: Vec<f64> = text.split(' ').map(|w| w.parse().unwrap()).collect();
    let expected = [
        0.0, 1e-6, 1e-6, 1e-6, 1.01e-6, 0.0, 3e-6, 0.0, 3.01e-6, 1e-6, 4e-6, 1e-6,
    ];
    assert_eq!(numbers.len(), expected.len(), "{text}");
    for (got, want) in numbers.iter().zip(expected) {
        assert!((got - want).abs() < 1e-18, "{text}");
    }
}

#[test]
fn pwl_refuses_bad_arguments() {
    let bits = [true, false];
    assert!(pwl(&[], 0.0, 1e-6, BIT_RATE, EDGE).is_err());
    assert!(pwl(&bits, 0.0, 1e-6, BIT_RATE, T / 2.0).is_err());
    assert!(pwl(&bits, 0.0, 1e-6, BIT_RATE, 0.0).is_err());
    assert!(pwl(&bits, 0.0, 1e-6, 0.0, EDGE).is_err());
    assert!(pwl(&bits, 0.0, 1e-6, f64::INFINITY, EDGE).is_err());
    assert!(pwl(&bits, f64::NAN, 1e-6, BIT_RATE, EDGE).is_err());
}

// ----------------------------------------------------------------------------
// Injected noise
// ----------------------------------------------------------------------------

#[test]
fn trnoise_density_is_0_287_db_down_at_100_mhz() {
    let db = 10.0 * density_ratio(1e8, NOISE_STEP).log10();
    assert!(-0.29 < db && db < -0.28, "{db}");
    assert_eq!(density_ratio(0.0, NOISE_STEP), 1.0);
}

#[test]
fn injected_rms_follows_the_sinc4_density() {
    let density = (2e-12f64).powi(2);
    let amplitude = noise_amplitude(density, NOISE_STEP).unwrap();
    let rms = injected_rms(amplitude, NOISE_STEP, 1e3, 1e8).unwrap();

    // trapezoid sum of sinc^4 on a linear grid
    let n = 1_000_000;
    let h = (1e8 - 1e3) / n as f64;
    let sinc4 = |f: f64| {
        let x = std::f64::consts::PI * f * NOISE_STEP;
        (x.sin() / x).powi(4)
    };
    let sum: f64 = (0..=n)
        .map(|i| {
            let weight = if i == 0 || i == n { 0.5 } else { 1.0 };
            weight * sinc4(1e3 + i as f64 * h)
        })
        .sum();
    let mean = sum / n as f64;
    let expected = (density * (1e8 - 1e3) * mean).sqrt();
    assert!((rms / expected - 1.0).abs() < 1e-4, "{rms:e} {expected:e}");

    let flat = rms / (density * 1e8).sqrt();
    assert!(0.97 < flat && flat < 1.0, "{flat}");
}

#[test]
fn noise_refuses_bad_arguments() {
    assert!(noise_amplitude(-1e-24, NOISE_STEP).is_err());
    assert!(noise_amplitude(f64::NAN, NOISE_STEP).is_err());
    assert!(noise_amplitude(1e-24, 0.0).is_err());
    assert!(injected_rms(1e-9, NOISE_STEP, 1e8, 1e3).is_err());
    assert!(injected_rms(1e-9, NOISE_STEP, 0.0, 1e8).is_err());
    assert!(injected_rms(1e-9, -1e-9, 1e3, 1e8).is_err());
}

// ----------------------------------------------------------------------------
// Eye opening
// ----------------------------------------------------------------------------

/// NRZ delayed by 1.3 bits, with noise that changes sign with every bit
fn noisy(noise: f64) -> (Vec<f64>, Vec<f64>) {
    let times = grid(50);
    let bits = pattern();
    let level = |k: usize| data(&bits)(k) + if k.is_multiple_of(2) { noise } else { -noise };
    let values = times.iter().map(|t| nrz(level, 1.3 * T, *t)).collect();
    (times, values)
}

#[test]
fn ideal_eye_opens_by_the_full_swing() {
    let (times, values) = noisy(0.0);
    let found = measure(&times, &values, 1.0).unwrap();
    assert!(found.open);
    assert!((found.height / SWING - 1.0).abs() < 1e-12, "{found:?}");
    assert_eq!(found.shift, 1);
    assert!(found.phase > 0.3 * T && found.phase < T, "{found:?}");
}

#[test]
fn noise_narrows_the_eye_by_twice_its_amplitude() {
    let (times, values) = noisy(0.2 * SWING);
    let found = measure(&times, &values, 1.0).unwrap();
    assert!(found.open);
    assert!(
        (found.height / (0.6 * SWING) - 1.0).abs() < 1e-9,
        "{found:?}"
    );
}

#[test]
fn filtered_eye_is_open_but_short_of_the_swing() {
    let (times, ideal) = noisy(0.0);
    let values = one_pole(&times, &ideal, T / 5.0);
    let found = measure(&times, &values, 1.0).unwrap();
    assert!(found.open);
    assert!(
        found.height > 0.5 * SWING && found.height < SWING,
        "{found:?}"
    );
    assert_eq!(found.shift, 1);
}

#[test]
fn noise_larger_than_the_swing_closes_the_eye() {
    let (times, values) = noisy(0.6 * SWING);
    let found = measure(&times, &values, 1.0).unwrap();
    assert!(!found.open);
    assert!(found.height < 0.0, "{found:?}");
}

#[test]
fn one_step_either_side_of_zero() {
    let bits = pattern();
    let (one, zero) = (lone(&bits, true)[0], lone(&bits, false)[0]);
    let step = 1e-9 * SWING;
    for (offset, open) in [(step, true), (-step, false)] {
        let changes = [(one, 0.5 * SWING + offset), (zero, 0.5 * SWING)];
        let (times, values) = stepped(&bits, &changes);
        let found = measure(&times, &values, 1.0).unwrap();
        assert_eq!(found.open, open, "{found:?}");
        assert!((found.height - offset).abs() < 1e-3 * step, "{found:?}");
    }
}

#[test]
fn inverted_waveform_needs_a_negative_sign() {
    let (times, values) = noisy(0.0);
    let inverted: Vec<f64> = values.iter().map(|v| -v).collect();
    let found = measure(&times, &inverted, -1.0).unwrap();
    assert!(found.open);
    assert!((found.height / SWING - 1.0).abs() < 1e-12);
    assert!(!measure(&times, &inverted, 1.0).unwrap().open);
    assert!(measure(&times, &inverted, 0.5).is_err());
}

#[test]
fn worst_one_and_zero_are_found_in_both_orders() {
    let bits = pattern();
    let (ones, zeros) = (lone(&bits, true), lone(&bits, false));
    let (early, late) = (
        (ones[0], zeros[0]),
        (ones[ones.len() - 1], zeros[zeros.len() - 1]),
    );
    for (first, second) in [(early, late), (late, early)] {
        let changes = [
            (first.0, 0.6 * SWING),
            (second.0, 0.7 * SWING),
            (first.1, 0.2 * SWING),
            (second.1, 0.3 * SWING),
        ];
        let (times, values) = stepped(&bits, &changes);
        let found = measure(&times, &values, 1.0).unwrap();
        assert!((found.level_one - 0.6 * SWING).abs() < 1e-18, "{found:?}");
        assert!((found.level_zero - 0.3 * SWING).abs() < 1e-18, "{found:?}");
        assert!((found.height - 0.3 * SWING).abs() < 1e-18, "{found:?}");
    }
}

#[test]
fn pattern_of_the_wrong_length_fails() {
    let (times, values) = noisy(0.0);
    for evaluated in [126, 128] {
        let bits = prbs7(SETTLE_BITS + evaluated);
        let error = eye(&times, &values, &bits, SETTLE_BITS, BIT_RATE, 1.0)
            .unwrap_err()
            .to_string();
        let expected = format!("{} bits, expected {BITS}", SETTLE_BITS + evaluated);
        assert!(error.contains(&expected), "{error}");
    }
}

#[test]
fn garbled_waveform_fails() {
    let (times, values) = noisy(0.0);
    let mut nan = values.clone();
    nan[500] = f64::NAN;
    let mut backwards = times.clone();
    backwards.swap(500, 501);
    let short = times.len() - 3 * 50;
    let cases: [(&[f64], &[f64]); 5] = [
        (&times, &nan),
        (&backwards, &values),
        (&times, &values[1..]),
        (&times[..short], &values[..short]),
        (&times[..1], &values[..1]),
    ];
    for (times, values) in cases {
        let error = measure(times, values, 1.0).unwrap_err().to_string();
        assert!(error.starts_with("simulation:"), "{error}");
    }
}

#[test]
fn height_matches_a_count_over_the_raw_samples() {
    let times = grid(PHASE_STEPS);
    let bits = pattern();
    let ideal: Vec<f64> = times
        .iter()
        .map(|t| nrz(data(&bits), 0.7 * T, *t))
        .collect();
    let values: Vec<f64> = one_pole(&times, &ideal, T / 3.0)
        .iter()
        .enumerate()
        .map(|(i, v)| v + 0.05 * SWING * (0.37 * i as f64).sin())
        .collect();
    let found = measure(&times, &values, 1.0).unwrap();

    let mut best = (f64::NEG_INFINITY, 0);
    for j in 0..2 * PHASE_STEPS {
        let samples = (SETTLE_BITS..BITS).map(|k| (bits[k], values[k * PHASE_STEPS + j]));
        let one = samples
            .clone()
            .filter(|s| s.0)
            .map(|s| s.1)
            .fold(f64::INFINITY, f64::min);
        let zero = samples
            .filter(|s| !s.0)
            .map(|s| s.1)
            .fold(f64::NEG_INFINITY, f64::max);
        if one - zero > best.0 {
            best = (one - zero, j);
        }
    }
    assert!(
        (found.height / best.0 - 1.0).abs() < 1e-12,
        "{found:?} {best:?}"
    );
    assert_eq!(found.shift, best.1 / PHASE_STEPS);
    assert!((found.phase - (best.1 % PHASE_STEPS) as f64 * T / PHASE_STEPS as f64).abs() < 1e-18);
}

// ----------------------------------------------------------------------------
// Waveform tables from wrdata
// ----------------------------------------------------------------------------

#[test]
fn table_reads_its_columns() {
    let text = " 0.0e0 1.0e-6 2.0e-5\n 1.0e-10 -1.5e-6 2.5e-5\n";
    let columns = mirrorkit::bench::preamp::read_table(text, 3).unwrap();
    assert_eq!(columns[0], vec![0.0, 1e-10]);
    assert_eq!(columns[1], vec![1e-6, -1.5e-6]);
    assert_eq!(columns[2], vec![2e-5, 2.5e-5]);
}

#[test]
fn garbled_table_fails() {
    use mirrorkit::bench::preamp::read_table;
    let short_row = " 0.0e0 1.0e-6 2.0e-5\n 1.0e-10 -1.5e-6\n";
    let word = " 0.0e0 1.0e-6 2.0e-5\n 1.0e-10 nan 2.5e-5\n";
    let text = " 0.0e0 time 2.0e-5\n 1.0e-10 -1.5e-6 2.5e-5\n";
    for bad in [short_row, word, text, "", " 0.0e0 1.0e-6 2.0e-5\n"] {
        let error = read_table(bad, 3).unwrap_err().to_string();
        assert!(error.starts_with("simulation:"), "{error}");
    }
}

// ----------------------------------------------------------------------------
// Noise samples
// ----------------------------------------------------------------------------

#[test]
fn gaussian_samples_repeat_for_a_seed() {
    use mirrorkit::bench::eye::gaussian;
    assert_eq!(gaussian(1001, 1), gaussian(1001, 1));
    assert_ne!(gaussian(16, 1), gaussian(16, 2));
    assert_eq!(gaussian(1001, 1).len(), 1001);
}

#[test]
fn gaussian_samples_have_unit_variance() {
    use mirrorkit::bench::eye::gaussian;
    let samples = gaussian(200_000, 7);
    let n = samples.len() as f64;
    let mean = samples.iter().sum::<f64>() / n;
    let variance = samples.iter().map(|v| (v - mean).powi(2)).sum::<f64>() / n;
    let beyond = samples.iter().filter(|v| v.abs() > 3.0).count() as f64 / n;
    assert!(mean.abs() < 0.01, "mean {mean}");
    assert!((variance - 1.0).abs() < 0.01, "variance {variance}");
    assert!((0.0020..0.0034).contains(&beyond), "beyond 3 sigma {beyond}");
}

#[test]
fn noise_source_refuses_bad_samples() {
    use mirrorkit::bench::eye::noise_source;
    assert!(noise_source(&[0.5], NOISE_STEP, "noise", "in").is_err());
    assert!(noise_source(&[0.5, f64::NAN], NOISE_STEP, "noise", "in").is_err());
    assert!(noise_source(&[0.5, 0.1], 0.0, "noise", "in").is_err());
    let text = noise_source(&[0.5, -0.25], NOISE_STEP, "noise", "in").unwrap();
    assert!(text.contains("+ 1e-9 -2.5e-1"), "{text}");
    assert!(text.ends_with("gnoise 0 in noise 0 0\n"), "{text}");
}
