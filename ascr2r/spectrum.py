"""Spectrum, SFDR and response measurements"""

import math

import numpy as np

from .measure import BadRecord, worst


def tone_spectrum(record, cycles):
    """Power of every bin from DC to Nyquist of a coherent record holding a tone of the given whole cycles."""
    try:
        record = np.asarray(record, dtype=float)
    except (TypeError, ValueError):
        raise BadRecord("the record is not a sequence of numbers") from None
    samples = record.size
    if record.ndim != 1 or samples < 16 or samples & (samples - 1):
        raise BadRecord(f"a coherent record has a power of two of at least 16 samples, this one {record.shape}")
    if not np.all(np.isfinite(record)):
        raise BadRecord("a sample is not finite")
    if not 0 < cycles < samples / 2 or math.gcd(int(cycles), samples) != 1:
        raise BadRecord(f"{cycles} cycles in {samples} samples are not coherent")
    power = np.abs(np.fft.rfft(record - record.mean())) ** 2

    # a truncated or garbled record puts the tone elsewhere
    if int(np.argmax(power)) != cycles:
        raise BadRecord(f"the largest bin is {int(np.argmax(power))}, not the tone's bin {cycles}")
    return power


def alias(frequency_bin, samples):
    """The bin from DC to Nyquist that a bin above Nyquist folds onto."""
    folded = frequency_bin % samples
    return min(folded, samples - folded)


def harmonic_dbc(record, cycles, order):
    """Power of a harmonic relative to the tone, in dBc."""
    power = tone_spectrum(record, cycles)
    harmonic = alias(order * cycles, 2 * (power.size - 1))
    return 10 * math.log10(power[harmonic] / power[cycles])


def sfdr_dbc(record, cycles):
    """Tone over the largest other bin from DC to Nyquist, DC excluded, in dB."""
    power = tone_spectrum(record, cycles)
    spurs = power.copy()
    spurs[[0, cycles]] = 0
    largest, _ = worst(spurs)
    if largest <= 0:
        return math.inf
    return 10 * math.log10(power[cycles] / largest)


def corner_frequency(frequency, magnitude, drop_db=3.0):
    """Frequency where the magnitude first falls drop_db below its lowest-frequency value, on log axes."""
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.asarray(magnitude, dtype=float)
    if frequency.shape != magnitude.shape or frequency.size < 2 or np.any(magnitude <= 0):
        raise BadRecord("the response is empty or not positive")
    if np.any(np.diff(frequency) <= 0):
        raise BadRecord("the frequency axis does not increase")
    level = 20 * np.log10(magnitude / magnitude[0])
    below = np.nonzero(level <= -drop_db)[0]
    if below.size == 0:
        raise BadRecord(f"the response does not fall by {drop_db} dB up to {frequency[-1]:.3g} Hz")
    index = below[0]
    if index == 0:
        raise BadRecord("the response starts below its own reference")
    fraction = (-drop_db - level[index - 1]) / (level[index] - level[index - 1])
    low, high = np.log10(frequency[index - 1]), np.log10(frequency[index])
    return 10 ** (low + fraction * (high - low))


def density_at(frequency, density, at):
    """Noise density at one frequency, interpolated on log axes."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.shape != density.shape or np.any(density <= 0) or np.any(np.diff(frequency) <= 0):
        raise BadRecord("the density record is not a positive spectrum on an increasing axis")
    if not frequency[0] <= at <= frequency[-1]:
        raise BadRecord(f"{at:.3g} Hz lies outside the density record")
    return float(10 ** np.interp(np.log10(at), np.log10(frequency), np.log10(density)))
