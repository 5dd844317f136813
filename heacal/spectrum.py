"""SNDR and SFDR of a coherent record."""

import math

import numpy as np


def coherent_cycles(samples, near):
    """Odd cycle count nearest to near and below samples/2 that shares no factor with samples."""
    if samples < 8:
        raise ValueError("a record needs at least 8 samples")
    candidates = [m for m in range(1, samples // 2) if m % 2 == 1 and math.gcd(m, samples) == 1]
    return min(candidates, key=lambda m: (abs(m - near), -m))


def power_spectrum(codes):
    """One-sided power of each bin of a record with its mean removed, no window."""
    codes = np.asarray(codes, dtype=float)
    if codes.ndim != 1 or codes.size < 8:
        raise ValueError("a record of at least 8 codes is needed")
    if not np.all(np.isfinite(codes)):
        raise ValueError("a code is not finite")
    spectrum = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    spectrum[1:] *= 2.0
    return spectrum / codes.size ** 2


def measure(codes, cycles, full_scale_codes):
    """SNDR and SFDR in dB and the spectrum in dBFS, for a sine of cycles periods in the record."""
    spectrum = power_spectrum(codes)
    if not 0 < cycles < spectrum.size - 1:
        raise ValueError(f"{cycles} cycles do not fit a record of {len(codes)} samples")
    signal = spectrum[cycles]
    if not signal > 0:
        raise ValueError("the record holds no signal at the input's bin")
    rest = np.delete(spectrum, [0, cycles])
    sndr = 10.0 * math.log10(signal / rest.sum())
    sfdr = 10.0 * math.log10(signal / rest.max())
    full_scale = (full_scale_codes / 2.0) ** 2 / 2.0
    dbfs = 10.0 * np.log10(np.maximum(spectrum, 1e-30) / full_scale)
    return sndr, sfdr, dbfs
