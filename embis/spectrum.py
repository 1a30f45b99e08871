import math

import numpy as np


# STIMULUS
def coherent_sine(points, cycles, amplitude, phase=0.0, offset=0.0):
    """Samples of a sine with exactly cycles periods in points samples."""
    if points < 16 or cycles < 1 or 2 * cycles >= points:
        raise ValueError(f"{cycles} cycles in {points} points is not a usable record")
    if math.gcd(points, cycles) != 1:
        raise ValueError(f"{cycles} cycles share a factor with {points} points, so codes repeat")
    time = np.arange(points)
    return offset + amplitude * np.sin(2 * np.pi * cycles * time / points + phase)


# SINE FIGURES
def code_record(codes):
    """The codes as a one-dimensional array of 16 finite samples at least."""
    try:
        record = np.asarray(codes, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError("codes are not numbers") from error
    if record.ndim != 1 or record.size < 16:
        raise ValueError("codes must be a list of 16 samples at least")
    if not np.all(np.isfinite(record)):
        raise ValueError("codes hold a value that is not finite")
    return record


def sine_figures(codes, cycles):
    """(SINAD dB, ENOB bits, SFDR dB) of a coherent record without a window.

    Every bin but DC and the signal counts as noise and distortion, and the
    largest of them is the spur.
    """
    record = code_record(codes)
    if not 1 <= cycles < record.size / 2:
        raise ValueError(f"bin {cycles} is outside the spectrum")

    power = np.abs(np.fft.rfft(record - record.mean())) ** 2
    signal = power[cycles]
    rest = np.delete(power, [0, cycles])
    if record.size % 2 == 0:
        # The Nyquist bin of a real record counts once in the total, not twice.
        rest[-1] /= 2
    if signal <= 0 or rest.sum() <= 0:
        raise ValueError("the record has no signal or no noise to measure")
    sinad = 10 * math.log10(signal / rest.sum())
    sfdr = 10 * math.log10(signal / rest.max())
    return sinad, (sinad - 1.76) / 6.02, sfdr
