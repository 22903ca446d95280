"""Spectrum and response measurements against records with known answers"""

import math

import numpy as np
import pytest

from ascr2r import measure, spectrum

SAMPLES = 4096
CYCLES = 2039


def tone(samples=SAMPLES, cycles=CYCLES, tones=()):
    """A unit sine with more sines at the given bins and amplitudes."""
    index = np.arange(samples)
    record = np.sin(2 * math.pi * cycles * index / samples + 0.3)
    for frequency_bin, amplitude in tones:
        record += amplitude * np.sin(2 * math.pi * frequency_bin * index / samples + 1.1)
    return record


def test_third_harmonic_reads_its_level():
    print("reading a third harmonic at -60 dBc")
    record = tone(tones=[(3 * CYCLES, 1e-3)])
    assert spectrum.harmonic_dbc(record, CYCLES, 3) == pytest.approx(-60, abs=0.5)


def test_third_harmonic_folds_near_nyquist():
    assert spectrum.alias(3 * CYCLES, SAMPLES) == 3 * CYCLES - SAMPLES


def test_sfdr_reads_the_largest_spur_in_both_orders():
    print("feeding two unequal spurs in both orders")
    larger, smaller = (101, 10 ** (-55 / 20)), (1501, 10 ** (-70 / 20))
    for spurs in ([larger, smaller], [smaller, larger]):
        assert spectrum.sfdr_dbc(tone(tones=spurs), CYCLES) == pytest.approx(55, abs=0.1)
    larger, smaller = (1501, 10 ** (-58 / 20)), (101, 10 ** (-75 / 20))
    for spurs in ([larger, smaller], [smaller, larger]):
        assert spectrum.sfdr_dbc(tone(tones=spurs), CYCLES) == pytest.approx(58, abs=0.1)


def test_dc_is_not_a_spur():
    assert spectrum.sfdr_dbc(tone() + 0.5, CYCLES) > 200


def test_truncated_record_is_refused():
    print("refusing truncated and garbled records")
    with pytest.raises(measure.BadRecord):
        spectrum.sfdr_dbc(tone()[:4000], CYCLES)
    with pytest.raises(measure.BadRecord):
        spectrum.sfdr_dbc(tone()[:2048], CYCLES)


def test_garbled_record_is_refused():
    record = tone()
    record[17] = math.nan
    with pytest.raises(measure.BadRecord):
        spectrum.sfdr_dbc(record, CYCLES)
    with pytest.raises(measure.BadRecord):
        spectrum.sfdr_dbc(["0.1", "x"] * 2048, CYCLES)
    with pytest.raises(measure.BadRecord):
        spectrum.sfdr_dbc(np.random.default_rng(1).normal(size=SAMPLES), CYCLES)


def test_incoherent_cycles_are_refused():
    with pytest.raises(measure.BadRecord):
        spectrum.sfdr_dbc(tone(cycles=2040), 2040)


def test_single_pole_corner():
    print("reading the corner of a single pole at 20 MHz")
    frequency = np.logspace(4, 8, 81)
    magnitude = 0.7 / np.sqrt(1 + (frequency / 20e6) ** 2)
    assert spectrum.corner_frequency(frequency, magnitude) == pytest.approx(20e6, rel=0.01)


def test_response_without_corner_is_refused():
    frequency = np.logspace(4, 6, 41)
    with pytest.raises(measure.BadRecord):
        spectrum.corner_frequency(frequency, np.ones_like(frequency))


def test_density_interpolates_on_log_axes():
    frequency = np.array([1e5, 1e7])
    density = np.array([1e-7, 1e-9])
    assert spectrum.density_at(frequency, density, 1e6) == pytest.approx(1e-8, rel=1e-9)
    with pytest.raises(measure.BadRecord):
        spectrum.density_at(frequency, density, 2e7)
