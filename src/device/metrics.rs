// Device metrics from one gate sweep

use anyhow::{bail, Result};
use serde::{Deserialize, Serialize};

use crate::config::SS_GATE_MV;

/// Constant-current Vt criterion per square of W/L: the fin's 535 nA over its W/L of 5.35.
pub const TARGET_PER_SQUARE: f64 = 100e-9;

/// Largest distance in volts between a named gate voltage and the sweep point taken for it.
pub const POINT_TOLERANCE: f64 = 1e-6;

#[derive(Debug, Clone, Copy, PartialEq, Serialize, Deserialize)]
pub struct Metrics {
    pub log10_ioff: f64,
    pub ion_ua: f64,
    pub vt_mv: f64,
    pub ss_mv_per_dec: f64,
}

/// Drain current at which Vt is taken, in A.
pub fn target_current(w_um: f64, l_um: f64) -> f64 {
    TARGET_PER_SQUARE * w_um / l_um
}

/// The four metrics of one device from its gate voltages and channel currents (A), swept from 0 V to the supply.
pub fn measure(gate: &[f64], current: &[f64], supply: f64, target: f64) -> Result<Metrics> {
    check_sweep(gate, current)?;
    let zero = 0;
    let ss_point = point(gate, SS_GATE_MV / 1e3)?;
    let on = point(gate, supply)?;
    Ok(Metrics {
        log10_ioff: current[zero].log10(),
        ion_ua: current[on] * 1e6,
        vt_mv: threshold(gate, current, target)? * 1e3,
        ss_mv_per_dec: swing(current[zero], current[ss_point])?,
    })
}

/// Checks the sweep: equal lengths, a first point at 0 V, rising gate voltages, and currents that are all positive.
pub fn check_sweep(gate: &[f64], current: &[f64]) -> Result<()> {
    if gate.len() != current.len() {
        bail!("the sweep has {} gate points and {} currents", gate.len(), current.len());
    }
    if gate.len() < 2 {
        bail!("the sweep has {} points", gate.len());
    }
    if gate[0].abs() > POINT_TOLERANCE {
        bail!("the sweep starts at {} V, not at 0 V", gate[0]);
    }
    if let Some(index) = (1..gate.len()).find(|&index| !(gate[index] > gate[index - 1])) {
        bail!("the gate voltage does not rise at point {index} ({} V after {} V)", gate[index], gate[index - 1]);
    }
    if let Some(index) = current.iter().position(|value| !(*value > 0.0 && value.is_finite())) {
        bail!("the current is not positive at {} V ({:e} A)", gate[index], current[index]);
    }
    Ok(())
}

/// Index of the sweep point at `volts`, within the point tolerance.
pub fn point(gate: &[f64], volts: f64) -> Result<usize> {
    let nearest = (0..gate.len())
        .min_by(|&first, &second| (gate[first] - volts).abs().total_cmp(&(gate[second] - volts).abs()));
    match nearest {
        Some(index) if (gate[index] - volts).abs() <= POINT_TOLERANCE => Ok(index),
        Some(index) => bail!("the sweep has no point at {volts} V (nearest {} V)", gate[index]),
        None => bail!("the sweep is empty"),
    }
}

/// Gate voltage where the current first reaches `target`, interpolated linearly in log10 of the current.
pub fn threshold(gate: &[f64], current: &[f64], target: f64) -> Result<f64> {
    if !(target > 0.0 && target.is_finite()) {
        bail!("the Vt target current {target:e} A is not positive");
    }
    if current[0] >= target {
        bail!("the current at {} V ({:e} A) is already at or above the Vt target {target:e} A", gate[0], current[0]);
    }
    let log_target = target.log10();
    for index in 1..current.len() {
        if current[index] >= target {
            let (low, high) = (current[index - 1].log10(), current[index].log10());
            let fraction = (log_target - low) / (high - low);
            return Ok(gate[index - 1] + fraction * (gate[index] - gate[index - 1]));
        }
    }
    bail!(
        "the current never reaches the Vt target {target:e} A (it ends at {:e} A at {} V)",
        current[current.len() - 1],
        gate[gate.len() - 1]
    )
}

/// SS in mV/dec from the current at 0 V and at the SS gate voltage.
pub fn swing(off: f64, at_point: f64) -> Result<f64> {
    if !(off > 0.0 && at_point > 0.0) {
        bail!("SS needs positive currents, got {off:e} A and {at_point:e} A");
    }
    let decades = at_point.log10() - off.log10();
    if !(decades > 0.0) {
        bail!("the current does not rise from 0 V to {SS_GATE_MV} mV ({off:e} A to {at_point:e} A), so SS is not defined");
    }
    Ok(SS_GATE_MV / decades)
}

#[cfg(test)]
mod tests {
    use super::*;

    /// An exponential subthreshold curve with 80 mV/dec and 1 pA at 0 V, 1 mV steps to 1.8 V.
    fn sweep() -> (Vec<f64>, Vec<f64>) {
        let gate: Vec<f64> = (0..=1800).map(|step| f64::from(step) * 1e-3).collect();
        let current = gate.iter().map(|volts| 1e-12 * 10f64.powf(volts * 1e3 / 80.0).min(1e9)).collect();
        (gate, current)
    }

    #[test]
    fn swing_from_two_currents() {
        // 2.0 pA and 2.5 pA: 10 / log10(1.25) = 103.19 mV/dec
        let ss = swing(2.0e-12, 2.5e-12).unwrap();
        eprintln!("SS {ss:.3} mV/dec, hand 103.189");
        assert!((ss - 103.189).abs() < 0.001);
        assert!(swing(2.5e-12, 2.0e-12).is_err());
        assert!(swing(2.0e-12, 2.0e-12).is_err());
        assert!(swing(0.0, 2.0e-12).is_err());
    }

    #[test]
    fn threshold_from_two_bracketing_points() {
        // 200 nA at 450 mV and 300 nA at 451 mV, target 280 nA: 450 + log10(1.4) / log10(1.5) = 450.830 mV
        let gate = [0.0, 0.450, 0.451];
        let current = [1e-12, 200e-9, 300e-9];
        let vt = threshold(&gate, &current, 280e-9).unwrap() * 1e3;
        eprintln!("Vt {vt:.4} mV, hand 450.830");
        assert!((vt - 450.830).abs() < 0.001);

        // linear interpolation would give 450.800 mV
        assert!((vt - 450.800).abs() > 0.02);
    }

    #[test]
    fn target_for_a_pfet_size() {
        // W = 0.79 um, L = 0.15 um: 100 nA x 5.267 = 526.7 nA
        let target = target_current(0.79, 0.15);
        eprintln!("target {:.2} nA, hand 526.67", target * 1e9);
        assert!((target - 526.67e-9).abs() < 0.01e-9);
    }

    #[test]
    fn metrics_of_an_exponential_curve() {
        let (gate, current) = sweep();
        let metrics = measure(&gate, &current, 1.8, 280e-9).unwrap();
        eprintln!("{metrics:?}");
        assert!((metrics.log10_ioff + 12.0).abs() < 1e-12);
        assert!((metrics.ss_mv_per_dec - 80.0).abs() < 1e-9);

        // 80 mV/dec x log10(280 nA / 1 pA) = 435.74 mV
        assert!((metrics.vt_mv - 80.0 * 2.8e5f64.log10()).abs() < 1e-6);
        assert!((metrics.ion_ua - 1e-3 * 1e6).abs() < 1e-9);
    }

    #[test]
    fn bad_sweeps_are_errors() {
        let (gate, current) = sweep();
        let error = |gate: &[f64], current: &[f64]| format!("{:#}", measure(gate, current, 1.8, 280e-9).unwrap_err());

        let mut negative = current.clone();
        negative[5] = -1e-15;
        assert!(error(&gate, &negative).contains("not positive at 0.005 V"));
        let mut zero = current.clone();
        zero[0] = 0.0;
        assert!(error(&gate, &zero).contains("not positive at 0 V"));

        let shifted: Vec<f64> = gate.iter().map(|volts| volts + 1e-3).collect();
        assert!(error(&shifted, &current).contains("starts at 0.001 V"));

        assert!(error(&gate, &current[..100]).contains("1801 gate points and 100 currents"));
        assert!(error(&gate[..1000], &current[..1000]).contains("no point at 1.8 V"));

        let low: Vec<f64> = current.iter().map(|value| value * 1e-9).collect();
        assert!(error(&gate, &low).contains("never reaches the Vt target"));
        let high: Vec<f64> = current.iter().map(|value| value * 1e6).collect();
        assert!(error(&gate, &high).contains("already at or above"));

        let mut falling = current.clone();
        falling[10] = falling[0] * 0.9;
        assert!(error(&gate, &falling).contains("does not rise from 0 V to 10 mV"));
    }
}
