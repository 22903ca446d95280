"""Model of the DAC against networks solved by hand"""

import dataclasses
import math

import numpy as np
import pytest

from ascr2r import measure, model

VDD = 1.8
UNIT = 10e3
LSB = 4 / 3 * VDD / 1024


def hand_transfer(leg9_p=2 * UNIT):
    """OUTP - OUTM of unit ladders with an ideal buffer, from each ladder's upper leg and its Thevenin rest."""
    codes = np.arange(measure.CODES)
    top = (codes >> 9) & 1
    rest = (codes & 511) / 512 * VDD
    rest_m = ((1023 - codes) & 511) / 512 * VDD
    feedback, shunt = 2 * UNIT / 3, UNIT

    # both summing nodes sit at one voltage, found from the sum of both nodes' KCL
    conductance = 1 / leg9_p + 1 / (2 * UNIT) + 2 / (2 * UNIT) + 2 / feedback + 2 / shunt
    drive = top * VDD / leg9_p + rest / (2 * UNIT) + ((1 - top) * VDD + rest_m) / (2 * UNIT) + VDD / feedback
    summing = drive / conductance
    current_p = (top * VDD - summing) / leg9_p + (rest - summing) / (2 * UNIT)
    current_m = ((1 - top) * VDD - summing) / (2 * UNIT) + (rest_m - summing) / (2 * UNIT)
    return feedback * (current_p - current_m)


def test_ideal_dac_is_linear_and_on_its_line():
    print("solving the ideal ladders")
    dac = model.ideal(VDD, unit=UNIT)
    volts = model.transfer(dac)
    codes = np.arange(measure.CODES)
    assert np.max(np.abs(volts - LSB * (codes - 511.5))) < 1e-5 * LSB
    inl, dnl = model.linearity(dac)
    assert inl < 1e-5 and dnl < 1e-5


def test_wrong_msb_unit_moves_inl_as_the_hand_solution():
    print("solving ladders with one MSB unit 0.3% long")
    dac = model.ideal(VDD, unit=UNIT)
    leg = dac.ladder_p.leg.copy()
    leg[9] = 1 / (UNIT * (2 + 0.003))
    dac.ladder_p = dataclasses.replace(dac.ladder_p, leg=leg)
    volts = model.transfer(dac)
    expected = hand_transfer(leg9_p=UNIT * (2 + 0.003))
    assert np.max(np.abs(volts - expected)) < 1e-5 * LSB
    inl, _ = model.linearity(dac)
    hand_inl, _ = measure.worst(measure.inl(expected))
    assert inl == pytest.approx(abs(hand_inl), abs=1e-5)
    assert inl > 0.1


def test_worst_picks_the_larger_error_in_both_orders():
    print("feeding unequal INL bumps in both orders")
    codes = np.arange(measure.CODES)
    ideal = LSB * (codes - 511.5)
    for first, second in ((0.8, -0.3), (-0.3, 0.8), (-0.8, 0.3), (0.3, -0.8)):
        volts = ideal.copy()
        volts[300] += first * LSB
        volts[700] += second * LSB
        inl, dnl = model.transfer_linearity(volts)
        assert inl == pytest.approx(0.8, abs=1e-6)
        assert dnl == pytest.approx(0.8, abs=1e-6)


def known_ladder(rng):
    """Conductances of one ladder with mismatch and its drivers' on-resistances."""
    return {"leg": rng.normal(1, 0.01, 10) / (2 * UNIT), "series": rng.normal(1, 0.01, 9) / UNIT,
            "terminal": rng.normal(1, 0.01) / (2 * UNIT), "feedback": 3 / (2 * UNIT) * rng.normal(1, 0.01),
            "shunt": rng.normal(1, 0.01) / UNIT, "on_high": rng.normal(20, 0.5, 10),
            "on_low": rng.normal(20, 0.5, 10), "terminal_on": 20.3}


def synthesise(ladder, codes, outputs):
    """Node voltages of one ladder: legs 0-9, terminal leg, taps 0-8 and the summing node, by a nodal solve."""
    # nodes: legs 0-9, terminal leg, taps 0-8, summing node
    size = 21
    points = []
    for code, output in zip(codes, outputs):
        matrix = np.zeros((size, size))
        source = np.zeros(size)

        def resistor(a, b, g):
            matrix[a, a] += g
            if b is not None:
                matrix[b, b] += g
                matrix[a, b] -= g
                matrix[b, a] -= g

        for bit in range(10):
            high = (code >> bit) & 1
            on = ladder["on_high"][bit] if high else ladder["on_low"][bit]
            resistor(bit, None, 1 / on)
            source[bit] += VDD / on if high else 0.0
            resistor(bit, 11 + bit, ladder["leg"][bit])
        resistor(10, None, 1 / ladder["terminal_on"])
        resistor(10, 11, ladder["terminal"])
        for bit in range(1, 10):
            resistor(11 + bit, 10 + bit, ladder["series"][bit - 1])
        resistor(20, None, ladder["feedback"] + ladder["shunt"])
        source[20] += ladder["feedback"] * output
        points.append(np.linalg.solve(matrix, source))
    return np.array(points)


def test_kcl_recovers_a_known_ladder():
    print("recovering a synthesised ladder from its node voltages")
    rng = np.random.default_rng(7)
    ladder = known_ladder(rng)
    codes = [0, 1, 2, 4, 8, 16, 32, 64, 128, 256, 512, 511, 1023]
    outputs = 0.9 - 0.6 * (np.array(codes) - 511.5) / 511.5
    nodes = synthesise(ladder, codes, outputs)
    legs, terminal, taps, summing = nodes[:, :10], nodes[:, 10], nodes[:, 11:20], nodes[:, 20]
    found = model.ladder_conductances(legs, terminal, taps, summing, outputs)

    # the KCL fixes only ratios, so compare against leg 9
    scale = ladder["leg"][9]
    for name in ("leg", "series", "terminal", "feedback", "shunt"):
        assert np.allclose(found[name] * scale, ladder[name], rtol=1e-9), name
    scaled = {name: found[name] * scale for name in ("leg", "terminal")}
    high = legs > VDD / 2
    on_high, on_low, terminal_on = model.on_resistances(scaled, high, legs, terminal, taps, summing, VDD, 0.0)
    assert np.allclose(on_high, ladder["on_high"], rtol=1e-6)
    assert np.allclose(on_low, ladder["on_low"], rtol=1e-6)
    assert terminal_on == pytest.approx(ladder["terminal_on"], rel=1e-6)


def test_wiring_follows_exchanged_bits():
    codes = [0, 1, 2, 4, 8, 16, 32, 64, 128, 256, 512, 511, 1023]
    high = model.code_bits(codes).T.copy()
    high[:, [7, 8]] = high[:, [8, 7]]
    bit, inverted = model.wiring(codes, ~high)
    assert list(bit) == [0, 1, 2, 3, 4, 5, 6, 8, 7, 9]
    assert np.all(inverted)
    high[3, 2] = ~high[3, 2]
    with pytest.raises(model.BadWiring):
        model.wiring(codes, high)


def test_tone_of_an_ideal_dac_is_clean_and_repeatable():
    print("sampling a near-Nyquist tone of the ideal DAC")
    from ascr2r import spectrum

    dac = model.ideal(VDD, unit=UNIT, bandwidth=20e6, noise_density=60e-9)
    ends, means = model.tone(dac)
    again, _ = model.tone(dac)
    assert np.array_equal(ends, again)
    assert spectrum.sfdr_dbc(ends, model.TONE_CYCLES) > 70
    assert spectrum.sfdr_dbc(means, model.TONE_CYCLES) > 70


def integrate(levels, slew_rate, time_constant, steps=2000):
    """End value and mean of every period of dv/dt = clip((x - v) / tau, +-S), by RK4 in fixed steps."""
    period = model.SETTLE_TIME
    step = period / steps
    ends, means = [], []
    value = levels[-1]
    for _ in range(2):
        ends, means = [], []
        for level in levels:
            def slope(v):
                return np.clip((level - v) / time_constant, -slew_rate, slew_rate)

            area = 0.0
            for _ in range(steps):
                k1 = slope(value)
                k2 = slope(value + k1 * step / 2)
                k3 = slope(value + k2 * step / 2)
                k4 = slope(value + k3 * step)
                after = value + (k1 + 2 * k2 + 2 * k3 + k4) * step / 6
                area += (value + after) / 2 * step
                value = after
            ends.append(value)
            means.append(area / period)
    return np.array(ends), np.array(means)


def test_slewing_tone_matches_integration_and_folds_its_third_harmonic():
    from ascr2r import spectrum

    samples, cycles = 64, 31
    dac = model.ideal(VDD, unit=UNIT, bandwidth=1 / (2 * np.pi * 10e-9), slew_rate=52e6)
    codes = model.tone_codes(samples, cycles)

    # closed form against the integrated equation
    print("settling a slewed 64-sample tone in closed form and by RK4")
    ends, means = model.waveform(dac, codes)
    levels = model.transfer(dac)[codes]
    integrated_ends, integrated_means = integrate(levels, 52e6, 10e-9)
    assert np.max(np.abs(ends - integrated_ends)) < 1e-6
    assert np.max(np.abs(means - integrated_means)) < 1e-6

    # the largest spur is the third harmonic, folded from bin 93 to bin 29
    power = spectrum.tone_spectrum(means, cycles)
    power[[0, cycles]] = 0
    folded = spectrum.alias(3 * cycles, samples)
    assert folded == 29
    assert int(np.argmax(power)) == folded
    third = spectrum.harmonic_dbc(means, cycles, 3)
    assert third == pytest.approx(spectrum.harmonic_dbc(integrated_means, cycles, 3), abs=0.01)
    assert spectrum.sfdr_dbc(means, cycles) == pytest.approx(-third, abs=1e-9)
    assert -third < 40
    print(f"third harmonic {third:.2f} dBc at bin {folded}")


def test_unslewed_means_read_the_settled_sfdr():
    from ascr2r import spectrum

    print("settling a 64-sample tone without a slew limit")
    samples, cycles = 64, 31
    dac = model.ideal(VDD, unit=UNIT, bandwidth=1 / (2 * np.pi * 10e-9))
    ends, means = model.waveform(dac, model.tone_codes(samples, cycles))
    settled = spectrum.sfdr_dbc(ends, cycles)
    assert spectrum.sfdr_dbc(means, cycles) == pytest.approx(settled, abs=1.0)
    assert settled > 65


@pytest.mark.parametrize("slew_rate", [40e6, 120e6])
def test_equivalent_slew_rate_recovers_a_clipped_step(slew_rate):
    print(f"reading back a slew rate of {slew_rate / 1e6:.0f} V/us from a step's error area")
    time = np.arange(0, 600e-9, 0.02e-9)
    value = np.zeros_like(time)
    for index in range(1, time.size):
        error = (2.4 if time[index] > 50e-9 else 0.0) - value[index - 1]
        value[index] = value[index - 1] + np.clip(error / 8e-9, -slew_rate, slew_rate) * 0.02e-9
    found = measure.step_dynamics(time, value, 50e-9, time[-1])
    assert model.equivalent_slew_rate(found["step"], found["tau"], found["area"]) == pytest.approx(slew_rate, rel=0.01)


def test_a_linear_step_has_no_equivalent_slew_limit():
    assert model.equivalent_slew_rate(-2.4, 8e-9, 2.4 * 8e-9) == math.inf
