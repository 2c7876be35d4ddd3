"""SINAD and ENOB of a converter's output codes from a coherently sampled sine."""

import math

import numpy as np


class SpectrumError(ValueError):
    """A record of codes that is missing, malformed or not a coherent sine."""


def folded_bin(frequency_bin, length):
    """Bin between 0 and length/2 that a tone at frequency_bin aliases to."""
    frequency_bin %= length
    return min(frequency_bin, length - frequency_bin)


def check_record(codes, cycles, bits=None):
    """Codes as a float array, after checking the record and its coherence."""
    if codes is None:
        raise SpectrumError("no record")
    try:
        values = np.asarray(codes, dtype=float)
    except (TypeError, ValueError):
        raise SpectrumError("the record is not numeric") from None
    if values.ndim != 1:
        raise SpectrumError(f"the record has {values.ndim} dimensions, expected one")
    length = values.size
    if length < 16 or length & (length - 1):
        raise SpectrumError(f"the record holds {length} codes, expected a power of two of at least 16")
    if not np.all(np.isfinite(values)):
        raise SpectrumError("the record holds a non-finite code")
    if bits is not None:
        if np.any(values != np.round(values)):
            raise SpectrumError("the record holds a code that is not a whole number")
        if values.min() < 0 or values.max() > 2**bits - 1:
            raise SpectrumError(f"the record holds a code outside 0 to {2**bits - 1}")
    if int(cycles) != cycles or not 0 < cycles < length / 2:
        raise SpectrumError(f"{cycles} cycles in {length} samples is no tone below Nyquist")
    if math.gcd(int(cycles), length) != 1:
        raise SpectrumError(f"{cycles} cycles and {length} samples share a factor, so the record repeats codes")
    if np.ptp(values) == 0:
        raise SpectrumError("the record is constant")
    return values


def harmonic_bins(signal_bin, length, count):
    """Folded bins of harmonics 2 to count of the tone in signal_bin."""
    return [folded_bin(order * signal_bin, length) for order in range(2, count + 1)]


def sinad(codes, cycles, bits=None, harmonics=5):
    """SINAD, ENOB, SFDR and THD of a record of codes with a coherent sine of `cycles` cycles.

    Coherent sampling puts the whole tone into one bin, so no window is applied and
    the signal is that bin alone. DC is excluded. Noise and distortion are every
    other bin up to Nyquist, harmonics included.
    """
    values = check_record(codes, cycles, bits)
    length = values.size
    signal_bin = int(cycles)

    # one-sided power, Nyquist bin counted once
    spectrum = np.fft.rfft(values - values.mean())
    power = np.abs(spectrum) ** 2
    power[1:length // 2] *= 2
    power[0] = 0.0

    largest = int(np.argmax(power))
    if largest != signal_bin:
        raise SpectrumError(f"the largest tone is in bin {largest}, not in the signal bin {signal_bin}")

    signal = power[signal_bin]
    rest = power.copy()
    rest[signal_bin] = 0.0
    noise = rest.sum()
    if noise <= 0:
        raise SpectrumError("the record has no noise or distortion at all")

    distortion_bins = sorted({b for b in harmonic_bins(signal_bin, length, harmonics)
                              if b not in (0, signal_bin)})
    distortion = sum(rest[b] for b in distortion_bins)

    sinad_db = 10 * np.log10(signal / noise)
    return {
        "sinad_db": sinad_db,
        "enob_bits": (sinad_db - 1.76) / 6.02,
        "sfdr_db": 10 * np.log10(signal / rest.max()),
        "thd_db": 10 * np.log10(distortion / signal) if distortion > 0 else -np.inf,
        "signal_bin": signal_bin,
        "harmonic_bins": distortion_bins,
    }


def codes_from_bits(bits):
    """Codes from a decision matrix, one row a conversion and the MSB in the first column."""
    decisions = np.asarray(bits)
    if decisions.ndim != 2 or decisions.shape[1] == 0:
        raise SpectrumError("the decisions are not a matrix of conversions and bits")
    if not np.all((decisions == 0) | (decisions == 1)):
        raise SpectrumError("a decision is neither 0 nor 1")
    weights = 2 ** np.arange(decisions.shape[1] - 1, -1, -1)
    return decisions.astype(int) @ weights
