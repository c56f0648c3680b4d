# ==========================================================
# harmonics.py  Harmonic content of one sampled period
# ==========================================================
import numpy as np


class SpectrumError(Exception):
    pass


def harmonic_ratios(samples, harmonics=9):
    """Power of harmonics 2 .. `harmonics` over the fundamental, from
    samples taken uniformly over exactly one period."""
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or len(samples) < 2 * (harmonics + 1):
        raise SpectrumError("too few samples for the harmonics asked")
    if not np.all(np.isfinite(samples)):
        raise SpectrumError("a sample is not finite")
    spectrum = np.abs(np.fft.rfft(samples))
    if spectrum[1] <= 1e-6 * np.max(spectrum[1:]):
        raise SpectrumError("no fundamental")
    return {order: spectrum[order] ** 2 / spectrum[1] ** 2 for order in range(2, harmonics + 1)}


def db(ratio):
    return 10 * np.log10(max(ratio, 1e-300))


def thd_db(samples, harmonics=9):
    return db(sum(harmonic_ratios(samples, harmonics).values()))


def fundamental(samples):
    """Peak amplitude of the fundamental."""
    samples = np.asarray(samples, dtype=float)
    if not np.all(np.isfinite(samples)):
        raise SpectrumError("a sample is not finite")
    return 2 * np.abs(np.fft.rfft(samples))[1] / len(samples)


def worst(values, larger_is_worse=True):
    """The worst of a dict of corner -> value, whatever the corners' order."""
    if not values:
        raise SpectrumError("no value to pick from")
    pick = max if larger_is_worse else min
    return pick(sorted(values.items()), key=lambda item: item[1])
