import math
import numbers

import numpy as np

SAMPLES = 4096
CYCLES = 2015
FULL_SCALE = 0.4
MINIMUM_SAMPLES = 64


def _integer(value, name):
    if isinstance(value, bool) or not isinstance(value, numbers.Integral):
        raise ValueError(f"{name} must be an integer, got {value!r}")
    return int(value)


def check_capture(codes):
    """The capture as a float array: one dimension, a power of two of at least 64
    finite values, not all equal."""
    try:
        values = np.asarray(codes, dtype=float)
    except (TypeError, ValueError):
        raise ValueError("capture is not a list of numbers") from None
    if values.ndim != 1:
        raise ValueError("capture must be one list of samples")
    count = len(values)
    if count < MINIMUM_SAMPLES or count & (count - 1):
        raise ValueError(f"capture of {count} samples: need a power of two, {MINIMUM_SAMPLES} or more")
    if not np.all(np.isfinite(values)):
        raise ValueError("capture holds a value that is not a finite number")
    if np.all(values == values[0]):
        raise ValueError("every sample of the capture is equal")
    return values


def bin_powers(codes):
    """Power of each bin from 1 to N/2 of the unwindowed spectrum, DC removed.

    Bins below N/2 carry both halves of the two-sided spectrum and bin N/2 only
    its own, so the powers add up to the variance of the capture.
    """
    values = check_capture(codes)
    count = len(values)
    spectrum = np.fft.rfft(values - values.mean())
    powers = 2 * np.abs(spectrum[1:]) ** 2 / count**2
    powers[-1] /= 2
    return powers


def sndr_db(codes, signal_bin):
    """Power in the signal bin over the power of every other bin from 1 to N/2, in dB."""
    powers = bin_powers(codes)
    index = _integer(signal_bin, "signal bin")
    half = len(powers)
    if not 1 <= index < half:
        raise ValueError(f"signal bin {index} outside 1 to {half - 1}")
    signal = powers[index - 1]
    noise = powers.sum() - signal
    if signal <= 0:
        raise ValueError(f"no power in signal bin {index}")
    if noise <= 0:
        raise ValueError("no noise or distortion in the capture")
    return 10 * math.log10(signal / noise)


def coherent_sine(samples=SAMPLES, cycles=CYCLES, amplitude=FULL_SCALE, phase=None):
    """Differential input in volts: `cycles` whole periods over `samples` samples.

    The default phase is half a step of the sample phase, so that no sample falls
    exactly on a zero crossing (the middle threshold) or a peak.
    """
    count = _integer(samples, "samples")
    periods = _integer(cycles, "cycles")
    if count < MINIMUM_SAMPLES or count & (count - 1):
        raise ValueError(f"{count} samples: need a power of two, {MINIMUM_SAMPLES} or more")
    if not 0 < periods < count // 2:
        raise ValueError(f"{periods} cycles outside 1 to {count // 2 - 1}")
    if math.gcd(count, periods) != 1:
        raise ValueError(f"{periods} cycles in {count} samples repeat the same sample levels")
    if not (math.isfinite(amplitude) and amplitude > 0):
        raise ValueError("amplitude must be a positive number")
    start = math.pi / count if phase is None else float(phase)
    if not math.isfinite(start):
        raise ValueError("phase must be a finite number")
    index = np.arange(count)
    return amplitude * np.sin(2 * np.pi * periods * index / count + start)
