# ==========================================================
# noise.py  Unit noise from .noise, output noise and DR
# ==========================================================
import os
from dataclasses import dataclass

import numpy as np

from model.spice import SimulationError, read_table

METHOD = "small-signal .noise estimate of one unit"
SIGNAL_RMS = 0.4 / (2 * np.sqrt(2))  # 400 mVpp differential
GROUPS = ("G1", "G2", "error", "Rref", "rest")


@dataclass
class UnitNoise:
    """Differential input-referred noise of one unit (V^2/Hz) and its parts.

    This is a .noise estimate at the bias point. Noise folded by the signal
    swing and the effect of mismatch are not in it."""

    frequency: np.ndarray
    input_psd: np.ndarray
    parts: dict
    gm: float

    def density(self, frequency):
        """Input-referred density in V/rtHz, interpolated on log axes."""
        return np.sqrt(np.exp(np.interp(np.log(frequency), np.log(self.frequency), np.log(self.input_psd))))


def read_noise(path):
    """The deck's noise.txt: frequency, input PSD, |Gm|, then the five groups."""
    rows = read_table(path, 3 + len(GROUPS))
    frequency, input_psd, gm = rows[:, 0], rows[:, 1], rows[:, 2]
    parts = dict(zip(GROUPS, rows[:, 3:].T))

    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise SimulationError(f"{path}: frequency not rising")
    if np.any(input_psd <= 0) or np.any(gm <= 0):
        raise SimulationError(f"{path}: noise or Gm not positive")

    # The rest is the total less the named groups, so a device with negative
    # noise (a kit switch in .noise) shows up there as a negative group.
    floor = -1e-6 * input_psd
    for name, part in parts.items():
        if np.any(part < floor):
            raise SimulationError(f"{path}: group {name} has negative noise")
    if not np.allclose(sum(parts.values()), input_psd, rtol=1e-6, atol=0):
        raise SimulationError(f"{path}: groups do not add up to the total")
    return UnitNoise(frequency, input_psd, parts, float(gm[0]))


def unit_noise(workspace):
    """Run model/decks/noise.sp in `workspace` and read its table."""
    run = workspace.run("noise")
    (switch_negative,) = run.figures("switch_negative")
    noise = read_noise(os.path.join(run.folder, "noise.txt"))
    if switch_negative < -1e-6 * noise.input_psd.min():
        raise SimulationError(f"{run.folder}: a fully-on switch has negative noise")
    return noise


def output_noise(frequency, input_psd, gains, f_high):
    """RMS output noise from the lowest frequency up to f_high.

    gains[j] is |v_out / v_noise_j|^2 of OTA j on the same grid, and
    input_psd is one PSD for every OTA or one row per OTA. The integral
    is the trapezoid rule over the grid points, which are spaced evenly
    in log frequency, closed with an interpolated point at f_high."""
    frequency = np.asarray(frequency, dtype=float)
    gains = np.asarray(gains, dtype=float)
    if gains.ndim != 2 or gains.shape[1] != len(frequency):
        raise ValueError(f"gains of shape {gains.shape} for {len(frequency)} frequencies")
    if not frequency[0] < f_high <= frequency[-1]:
        raise ValueError(f"f_high {f_high:g} Hz outside the grid")

    output_psd = np.sum(gains * input_psd, axis=0)

    band = frequency < f_high
    edges = np.append(frequency[band], f_high)
    density = np.append(output_psd[band], np.interp(f_high, frequency, output_psd))
    return float(np.sqrt(np.trapezoid(density, edges)))


def dynamic_range_db(signal_rms, noise_rms):
    return float(20 * np.log10(signal_rms / noise_rms))


def unit_psd(noise, k):
    """Input-referred PSD of a unit of scale k. The stage's pairs and Rref
    do not change with k. The rest is almost all output array, whose
    current noise power grows as k while Gm squared grows as k^2, so its
    input-referred share falls as 1/k."""
    stage = noise.parts["G1"] + noise.parts["G2"] + noise.parts["error"] + noise.parts["Rref"]
    return stage + noise.parts["rest"] / k
