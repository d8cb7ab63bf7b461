// ============================================================================
// equations.rs           Hand equations of the Scaleable Preamplifier
// ============================================================================

use crate::error::{Error, Result};
use std::f64::consts::PI;

// ============================================================================
// Constants
// ============================================================================

/// Electron charge q, C
pub const ELECTRON_CHARGE: f64 = 1.602_176_634e-19;
/// Boltzmann constant k, J/K
pub const BOLTZMANN: f64 = 1.380_649e-23;
/// Noise weighting I2 for NRZ pulses (Scaleable Preamplifier, Section 2)
pub const NRZ_I2: f64 = 0.55;
/// Noise weighting I3 for NRZ pulses (Scaleable Preamplifier, Section 2)
pub const NRZ_I3: f64 = 0.085;
/// Identical stages in the paper's cascade
pub const PAPER_STAGES: u32 = 5;

// ============================================================================
// Input checks
// ============================================================================

fn positive(name: &str, value: f64) -> Result<f64> {
    if !value.is_finite() {
        return Err(Error::parameter(
            name,
            format!("{value} is not a finite number"),
        ));
    }
    if value <= 0.0 {
        return Err(Error::parameter(
            name,
            format!("must be above zero, got {value}"),
        ));
    }
    Ok(value)
}

fn stage_count(stages: u32) -> Result<u32> {
    if stages == 0 {
        return Err(Error::parameter("stages", "needs at least one stage"));
    }
    Ok(stages)
}

/// A result that overflowed or vanished is refused rather than printed
fn finite(name: &str, value: f64) -> Result<f64> {
    if value.is_finite() && value > 0.0 {
        Ok(value)
    } else {
        Err(Error::parameter(
            name,
            format!("result {value} is out of range"),
        ))
    }
}

// ============================================================================
// Gain and input resistance (Eq. 1, 2, 7)
// ============================================================================

/// Stage current gain A_I = W_N4a / W_N1 (Scaleable Preamplifier, Eq. 1)
pub fn current_gain(width_n4a: f64, width_n1: f64) -> Result<f64> {
    let output = positive("w_n4a", width_n4a)?;
    let input = positive("w_n1", width_n1)?;
    finite("current_gain", output / input)
}

/// Square-law gm = 2 sqrt(KP (W/L) I_DS), S (Scaleable Preamplifier, Eq. 2)
///
/// KP is the factor in I_DS = KP (W/L) (V_GS - V_T)^2, in A/V^2. That is half of
/// the SPICE level 1 KP (mu Cox), which would give a gm too large by sqrt(2).
pub fn transconductance(kp: f64, width: f64, length: f64, drain_current: f64) -> Result<f64> {
    let kp = positive("kp", kp)?;
    let width = positive("w", width)?;
    let length = positive("l", length)?;
    let current = positive("ids", drain_current)?;
    finite("gm", 2.0 * (kp * (width / length) * current).sqrt())
}

/// R_IN = 1 / gm of the input diode N1, Ohm (Scaleable Preamplifier, Eq. 2)
pub fn input_resistance(gm: f64) -> Result<f64> {
    finite("r_in", 1.0 / positive("gm", gm)?)
}

/// R_IN from the square-law form of Eq. 2, Ohm
pub fn input_resistance_from_kp(
    kp: f64,
    width: f64,
    length: f64,
    drain_current: f64,
) -> Result<f64> {
    input_resistance(transconductance(kp, width, length, drain_current)?)
}

/// Transimpedance A_R = A_I^n R_L, Ohm (Scaleable Preamplifier, Eq. 7, with n = 5 in the paper)
pub fn transimpedance(current_gain: f64, stages: u32, load: f64) -> Result<f64> {
    let gain = positive("current_gain", current_gain)?;
    let stages = stage_count(stages)?;
    let load = positive("rl", load)?;
    let exponent = i32::try_from(stages)
        .map_err(|_| Error::parameter("stages", format!("{stages} stages is too many")))?;
    finite("a_r", gain.powi(exponent) * load)
}

// ============================================================================
// Bandwidth (Eq. 5, 9)
// ============================================================================

/// One stage's bandwidth gm / (Cgs + 8 Cdb), rad/s (Scaleable Preamplifier, Eq. 5)
pub fn stage_bandwidth(gm: f64, cgs: f64, cdb: f64) -> Result<f64> {
    let gm = positive("gm", gm)?;
    let cgs = positive("cgs", cgs)?;
    let cdb = positive("cdb", cdb)?;
    finite("bw_stage", gm / (cgs + 8.0 * cdb))
}

/// Angular frequency in Hz
pub fn hertz(omega: f64) -> Result<f64> {
    finite("frequency", positive("omega", omega)? / (2.0 * PI))
}

/// Eq. 5 in Hz
pub fn stage_bandwidth_hz(gm: f64, cgs: f64, cdb: f64) -> Result<f64> {
    hertz(stage_bandwidth(gm, cgs, cdb)?)
}

/// Bandwidth shrink sqrt(2^(1/n) - 1) of n identical single-pole stages (Scaleable Preamplifier, Eq. 9)
pub fn shrink(stages: u32) -> Result<f64> {
    let stages = f64::from(stage_count(stages)?);
    finite("shrink", (2f64.powf(1.0 / stages) - 1.0).sqrt())
}

/// Bandwidth of n identical stages from that of one, in the unit of `single` (Eq. 9)
pub fn cascade_bandwidth(single: f64, stages: u32) -> Result<f64> {
    let single = positive("bandwidth", single)?;
    finite("bw_cascade", single * shrink(stages)?)
}

// ============================================================================
// Input noise (Eq. 8)
// ============================================================================

/// Dark-current shot noise 2 q I_da B I2, A^2
pub fn dark_current_noise(dark_current: f64, bandwidth: f64) -> Result<f64> {
    let current = positive("idark", dark_current)?;
    let bandwidth = positive("bandwidth", bandwidth)?;
    finite(
        "noise_dark",
        2.0 * ELECTRON_CHARGE * current * bandwidth * NRZ_I2,
    )
}

/// Gate-leakage shot noise 2 q I_gate B I2, A^2
pub fn gate_leakage_noise(gate_current: f64, bandwidth: f64) -> Result<f64> {
    let current = positive("igate", gate_current)?;
    let bandwidth = positive("bandwidth", bandwidth)?;
    finite(
        "noise_gate",
        2.0 * ELECTRON_CHARGE * current * bandwidth * NRZ_I2,
    )
}

/// Channel thermal noise (8 k T / 3) gm B I2, A^2
pub fn thermal_noise(gm: f64, bandwidth: f64, temperature: f64) -> Result<f64> {
    let gm = positive("gm", gm)?;
    let bandwidth = positive("bandwidth", bandwidth)?;
    let temperature = positive("temperature", temperature)?;
    finite(
        "noise_thermal",
        8.0 * BOLTZMANN * temperature / 3.0 * gm * bandwidth * NRZ_I2,
    )
}

/// Capacitance noise (8 k T / (3 gm)) (2 pi C_T)^2 I3 B^3, A^2
pub fn capacitance_noise(
    gm: f64,
    total_capacitance: f64,
    bandwidth: f64,
    temperature: f64,
) -> Result<f64> {
    let gm = positive("gm", gm)?;
    let capacitance = positive("ct", total_capacitance)?;
    let bandwidth = positive("bandwidth", bandwidth)?;
    let temperature = positive("temperature", temperature)?;
    finite(
        "noise_capacitance",
        8.0 * BOLTZMANN * temperature / (3.0 * gm)
            * (2.0 * PI * capacitance).powi(2)
            * NRZ_I3
            * bandwidth.powi(3),
    )
}

/// The operating point that Eq. 8 needs, in SI units
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct NoiseInputs {
    pub dark_current: f64,
    pub gate_current: f64,
    pub gm: f64,
    pub total_capacitance: f64,
    pub bandwidth: f64,
    pub temperature: f64,
}

/// The four terms of Eq. 8, each in A^2 over the bandwidth
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct InputNoise {
    pub dark: f64,
    pub gate: f64,
    pub thermal: f64,
    pub capacitance: f64,
}

impl InputNoise {
    pub fn total(&self) -> f64 {
        self.dark + self.gate + self.thermal + self.capacitance
    }

    /// Input-referred rms current, A
    pub fn rms(&self) -> f64 {
        self.total().sqrt()
    }
}

/// Total input noise of the preamplifier (Scaleable Preamplifier, Eq. 8)
pub fn input_noise(inputs: &NoiseInputs) -> Result<InputNoise> {
    Ok(InputNoise {
        dark: dark_current_noise(inputs.dark_current, inputs.bandwidth)?,
        gate: gate_leakage_noise(inputs.gate_current, inputs.bandwidth)?,
        thermal: thermal_noise(inputs.gm, inputs.bandwidth, inputs.temperature)?,
        capacitance: capacitance_noise(
            inputs.gm,
            inputs.total_capacitance,
            inputs.bandwidth,
            inputs.temperature,
        )?,
    })
}
