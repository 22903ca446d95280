"""Model of the DAC against networks solved by hand"""

import dataclasses
import math

import numpy as np
import pytest

from ascr2r import measure, model, model_bench

VDD = 1.8
UNIT = 10e3
LSB = 4 / 3 * VDD / 1024


def hand_transfer(unary_p=None):
    """OUTP - OUTM of unit ladders with an ideal buffer, from each ladder's short-circuit current and conductance.

    Both summing nodes sit at one voltage Vx. Each ladder drives its node with the short-circuit
    current of its unary legs (8R each, or the given conductances for ladder P) and of its binary
    section through the 7R, whose Norton form is (VDD L / 128) / 8R with 1 / 8R.
    """
    codes = np.arange(measure.CODES)
    count = codes >> 7
    binary = codes & 127
    unit = np.full(7, 1 / (8 * UNIT))
    unary_p = unit if unary_p is None else np.asarray(unary_p)
    on_p = count[:, None] > np.arange(7)[None, :]
    feedback, shunt = 3 / (2 * UNIT), 1 / UNIT

    # short-circuit currents and conductances of both ladders
    current_p = VDD * (on_p @ unary_p) + VDD * binary / 128 / (8 * UNIT)
    current_m = VDD * (~on_p @ unit) + VDD * (127 - binary) / 128 / (8 * UNIT)
    conductance_p = np.sum(unary_p) + 1 / (8 * UNIT)
    conductance_m = np.sum(unit) + 1 / (8 * UNIT)

    # KCL at both nodes with OUTP + OUTM = VDD
    summing = (VDD * feedback + current_p + current_m) / (conductance_p + conductance_m + 2 * feedback + 2 * shunt)
    return (summing * (conductance_m - conductance_p) + current_p - current_m) / feedback


def with_unary(dac, places_p, places_m, slope):
    """The DAC with a linear gradient of slope per leg pitch on the unary legs at the given places."""
    legs = {}
    for side, places in (("p", places_p), ("m", places_m)):
        ladder = getattr(dac, f"ladder_{side}")
        leg = ladder.leg.copy()
        leg[model.BINARY:] *= 1 + slope * np.asarray(places)
        legs[f"ladder_{side}"] = dataclasses.replace(ladder, leg=leg)
    return dataclasses.replace(dac, **legs)


def test_ideal_dac_is_linear_and_on_its_line():
    print("solving the ideal ladders")
    dac = model.ideal(VDD, unit=UNIT)
    volts = model.transfer(dac)
    codes = np.arange(measure.CODES)
    assert np.max(np.abs(volts - LSB * (codes - 511.5))) < 1e-5 * LSB
    assert np.max(np.abs(volts - hand_transfer())) < 1e-5 * LSB
    inl, dnl = model.linearity(dac)
    assert inl < 1e-5 and dnl < 1e-5
    assert model.smallest_step(volts) == pytest.approx(1, abs=1e-5)


def test_open_circuit_voltage_counts_unary_legs_and_binary_code():
    print("reading each ladder's summing node without the buffer's feedback")
    dac = model.ideal(VDD, unit=UNIT)
    for side in ("ladder_p", "ladder_m"):
        setattr(dac, side, dataclasses.replace(getattr(dac, side), feedback=0.0, shunt=0.0))
    codes = np.arange(measure.CODES)
    volts = model.node_voltages(dac, codes)
    expected = VDD * (128 * (codes >> 7) + (codes & 127)) / 1024
    assert np.max(np.abs(volts[:, model.NODES - 1] - expected)) < 1e-9
    assert np.max(np.abs(volts[:, 2 * model.NODES - 1] - (VDD * 1023 / 1024 - expected))) < 1e-9


@pytest.mark.parametrize("leg, error", [(3, 0.01), (3, -0.01), (0, 0.004), (6, -0.02)])
def test_one_wrong_unary_leg_moves_its_boundary_as_the_hand_solution(leg, error):
    print(f"solving ladders with unary leg {leg} of ladder P {100 * error:+.1f}% in conductance")
    dac = model.ideal(VDD, unit=UNIT)
    unary = np.full(7, 1 / (8 * UNIT))
    unary[leg] *= 1 + error
    dac.ladder_p = dataclasses.replace(dac.ladder_p, leg=np.concatenate([dac.ladder_p.leg[:7], unary]))
    volts = model.transfer(dac)
    expected = hand_transfer(unary)
    assert np.max(np.abs(volts - expected)) < 1e-5 * LSB

    # the step onto the leg's count carries its error: one ladder's leg is 64 LSB
    boundary = 128 * (leg + 1)
    steps = measure.dnl(volts) + 1
    hand_steps = measure.dnl(expected) + 1
    assert steps[boundary - 1] == pytest.approx(hand_steps[boundary - 1], abs=1e-6)
    assert steps[boundary - 1] - 1 == pytest.approx(64 * error, rel=0.05)
    others = np.delete(steps, boundary - 1)
    assert np.max(np.abs(others - 1)) < 0.05 * abs(steps[boundary - 1] - 1)
    assert model.smallest_step(volts) == pytest.approx(min(1.0, 1 + 64 * error), abs=0.05 * abs(64 * error))


def test_mirrored_switching_order_leaves_a_gradient_as_a_constant():
    slope = 2e-5
    places = np.array(model.UNARY_PLACES)
    dac = model.ideal(VDD, unit=UNIT)
    plain = model.transfer(dac)

    # ladder M's leg j at the mirror image of ladder P's
    print(f"planting a gradient of {slope:g} a pitch with ladder M mirrored")
    mirrored = with_unary(dac, places, -places, slope)
    error = (model.transfer(mirrored) - plain) / LSB
    assert abs(np.mean(error)) > 1e-4
    assert np.ptp(error) < 1e-6
    inl, _ = model.linearity(mirrored)
    assert inl < 1e-6

    # the same order in both ladders adds the two ladders' gradient errors
    print("planting the same gradient with both ladders in one order")
    same = with_unary(dac, places, places, slope)
    inl, _ = model.linearity(same)
    assert inl > 1e-2
    print(f"INL {inl:.4f} LSB with one order in both ladders")


def test_switching_order_places_every_leg_once():
    places = np.array(model.UNARY_PLACES)
    both = np.concatenate([places, -places])
    assert sorted(both) == list(np.arange(-6.5, 7))
    assert np.all(np.abs(places[1:]) > np.abs(places[:-1]))
    assert np.all(np.sign(places[1:]) != np.sign(places[:-1]))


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


@pytest.mark.parametrize("code, size", [(300, -0.7), (640, 0.4)])
def test_smallest_step_reads_a_planted_step(code, size):
    codes = np.arange(measure.CODES)
    volts = LSB * (codes - 511.5)
    volts[code:] += size * LSB
    expected = 1 + size if size < 0 else 1.0
    assert model.smallest_step(volts) == pytest.approx(expected, abs=2e-3)


def known_ladder(rng, wrong_leg=None, error=0.0):
    """Conductances of one ladder with mismatch and its drivers' on-resistances, unary drivers a quarter size."""
    unary = rng.normal(1, 0.01, 7) / (8 * UNIT)
    if wrong_leg is not None:
        unary[wrong_leg] *= 1 + error
    return {"leg": np.concatenate([rng.normal(1, 0.01, 7) / (2 * UNIT), unary]),
            "series": rng.normal(1, 0.01, 6) / UNIT, "link": rng.normal(1, 0.01) / (7 * UNIT),
            "terminal": rng.normal(1, 0.01) / (2 * UNIT), "feedback": 3 / (2 * UNIT) * rng.normal(1, 0.01),
            "shunt": rng.normal(1, 0.01) / UNIT,
            "on_high": np.concatenate([rng.normal(20, 0.5, 7), rng.normal(80, 2, 7)]),
            "on_low": np.concatenate([rng.normal(20, 0.5, 7), rng.normal(80, 2, 7)]), "terminal_on": 20.3}


def synthesise(ladder, codes, outputs, inverted=False):
    """Node voltages of one ladder by a nodal solve: 14 leg nodes, terminal leg, taps 0-6 and the summing node."""
    legs, terminal, taps, summing = 0, 14, 15, 22
    size = 23
    states = model.code_lines(codes) ^ inverted
    points = []
    for index, output in enumerate(outputs):
        matrix = np.zeros((size, size))
        source = np.zeros(size)

        def resistor(a, b, g):
            matrix[a, a] += g
            if b is not None:
                matrix[b, b] += g
                matrix[a, b] -= g
                matrix[b, a] -= g

        # drivers and legs, binary on the taps, unary on the summing node
        for leg in range(14):
            high = states[leg, index]
            on = ladder["on_high"][leg] if high else ladder["on_low"][leg]
            resistor(legs + leg, None, 1 / on)
            source[legs + leg] += VDD / on if high else 0.0
            resistor(legs + leg, taps + leg if leg < 7 else summing, ladder["leg"][leg])
        resistor(terminal, None, 1 / ladder["terminal_on"])
        resistor(terminal, taps, ladder["terminal"])

        # series chain, the 7R and the summing-node network
        for bit in range(6):
            resistor(taps + bit, taps + bit + 1, ladder["series"][bit])
        resistor(taps + 6, summing, ladder["link"])
        resistor(summing, None, ladder["feedback"] + ladder["shunt"])
        source[summing] += ladder["feedback"] * output
        points.append(np.linalg.solve(matrix, source))
    nodes = np.array(points)
    return nodes[:, :14], nodes[:, terminal], nodes[:, taps:taps + 7], nodes[:, summing]


def bench_outputs(codes):
    return 0.9 - 0.6 * (np.array(codes) - 511.5) / 511.5


@pytest.mark.parametrize("inverted", [False, True])
def test_kcl_recovers_a_known_ladder_with_one_wrong_unary_leg(inverted):
    print("recovering a synthesised ladder with unary leg 5 2% high from its node voltages")
    rng = np.random.default_rng(7)
    ladder = known_ladder(rng, wrong_leg=5, error=0.02)
    codes = model_bench.CODES
    outputs = bench_outputs(codes)
    legs, terminal, taps, summing = synthesise(ladder, codes, outputs, inverted)
    found = model.ladder_conductances(legs, terminal, taps, summing, outputs)

    # the KCL fixes only ratios, so compare against binary leg 0
    scale = ladder["leg"][0]
    for name in ("leg", "series", "link", "terminal", "feedback", "shunt"):
        assert np.allclose(found[name] * scale, ladder[name], rtol=1e-9), name
    assert found["leg"][12] * scale == pytest.approx(ladder["leg"][12], rel=1e-9)
    scaled = {name: found[name] * scale for name in ("leg", "terminal")}
    high = legs > VDD / 2
    assert np.array_equal(high, (model.code_lines(codes) ^ inverted).T)
    on_high, on_low, terminal_on = model.on_resistances(scaled, high, legs, terminal, taps, summing, VDD, 0.0)
    assert np.allclose(on_high, ladder["on_high"], rtol=1e-6)
    assert np.allclose(on_low, ladder["on_low"], rtol=1e-6)
    assert terminal_on == pytest.approx(ladder["terminal_on"], rel=1e-6)


def test_bench_codes_tell_every_line_apart():
    codes = model_bench.CODES
    model.check_codes(codes)
    assert sorted(set(np.array(codes) >> 7)) == list(range(8))
    patterns = model.code_lines(codes)
    assert len({tuple(row) for row in patterns}) == model.LEGS


def test_codes_without_every_unary_count_are_refused():
    first_release = [0, 1, 2, 4, 8, 16, 32, 64, 128, 256, 512, 511, 1023]
    with pytest.raises(model.SharedPattern, match="u4 and u5"):
        model.check_codes(first_release)
    added = (384, 640, 768, 896)
    with pytest.raises(model.SharedPattern, match="u4 and u5"):
        model.check_codes([code for code in model_bench.CODES if code not in added])

    # 511 and 1023 already give the counts 3 and 7, so 640 and 768 are each needed alone
    for missing, lines in ((640, "u4 and u5"), (768, "u5 and u6")):
        with pytest.raises(model.SharedPattern, match=lines):
            model.check_codes([code for code in model_bench.CODES if code != missing])


@pytest.mark.parametrize("noise", [0.0, 1e-6])
def test_kcl_refuses_unary_legs_that_switch_together(noise):
    print(f"recovering a ladder at the first release's codes with {noise:g} V of noise, where U4 to U6 switch together")
    rng = np.random.default_rng(3)
    codes = [0, 1, 2, 4, 8, 16, 32, 64, 128, 256, 512, 511, 1023]
    outputs = bench_outputs(codes)
    nodes = [value + rng.normal(0, noise, np.shape(value)) for value in synthesise(known_ladder(rng), codes, outputs)]
    with pytest.raises(model.SharedPattern, match="unary leg 4 and unary leg 5"):
        model.check_legs(nodes[0] > VDD / 2, "p")
    with pytest.raises(model.SharedPattern, match="more than one set"):
        model.ladder_conductances(*nodes, outputs)


def test_kcl_reads_through_a_microvolt_of_noise_at_the_bench_codes():
    rng = np.random.default_rng(3)
    ladder = known_ladder(rng)
    codes = model_bench.CODES
    outputs = bench_outputs(codes)
    nodes = [value + rng.normal(0, 1e-6, np.shape(value)) for value in synthesise(ladder, codes, outputs)]
    found = model.ladder_conductances(*nodes, outputs)
    error = found["leg"] * ladder["leg"][0] / ladder["leg"] - 1
    assert np.max(np.abs(error)) < 1e-4


def test_check_legs_refuses_two_unary_legs_on_one_line():
    codes = model_bench.CODES
    high = model.code_lines(codes).T.copy()
    model.check_legs(high, "p")
    high[:, 9] = high[:, 10]
    with pytest.raises(model.SharedPattern, match="unary leg 2 and unary leg 3"):
        model.check_legs(high, "p")


def test_wiring_follows_exchanged_binary_bits():
    codes = model_bench.CODES
    high = model.code_lines(codes).T.copy()
    high[:, [2, 6]] = high[:, [6, 2]]
    line, inverted = model.wiring(codes, ~high)
    assert list(line) == [0, 1, 6, 3, 4, 5, 2] + list(range(7, 14))
    assert np.all(inverted)


def test_wiring_accepts_thermometer_legs_and_refuses_a_wrong_leg():
    codes = model_bench.CODES
    high = model.code_lines(codes).T.copy()
    line, inverted = model.wiring(codes, high)
    assert list(line) == list(range(14)) and not np.any(inverted)

    # exchanged thermometer lines are followed
    high[:, [8, 12]] = high[:, [12, 8]]
    line, _ = model.wiring(codes, high)
    assert list(line[7:]) == [7, 12, 9, 10, 11, 8, 13]

    # a unary leg that follows CODE[8] alone, or one flipped state, matches no line
    wrong = high.copy()
    wrong[:, 10] = model.code_bits(codes)[8]
    with pytest.raises(model.BadWiring, match="unary leg 3"):
        model.wiring(codes, wrong)
    wrong = high.copy()
    wrong[4, 7] = ~wrong[4, 7]
    with pytest.raises(model.BadWiring, match="unary leg 0"):
        model.wiring(codes, wrong)


@pytest.mark.parametrize("cut", ["legs", "taps", "summing"])
def test_truncated_node_voltages_fail(cut):
    rng = np.random.default_rng(5)
    codes = model_bench.CODES
    outputs = bench_outputs(codes)
    nodes = dict(zip(("legs", "terminal", "taps", "summing"), synthesise(known_ladder(rng), codes, outputs)))
    nodes[cut] = nodes[cut][..., :-1] if cut != "summing" else nodes[cut][:-1]
    with pytest.raises(measure.BadRecord):
        model.ladder_conductances(nodes["legs"], nodes["terminal"], nodes["taps"], nodes["summing"], outputs)


def test_garbled_node_voltage_fails():
    rng = np.random.default_rng(5)
    codes = model_bench.CODES
    outputs = bench_outputs(codes)
    legs, terminal, taps, summing = synthesise(known_ladder(rng), codes, outputs)
    legs[3, 9] = np.nan
    with pytest.raises(measure.BadRecord):
        model.ladder_conductances(legs, terminal, taps, summing, outputs)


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


def test_wiring_refuses_a_truncated_state_table():
    codes = model_bench.CODES
    high = model.code_lines(codes).T
    with pytest.raises(model.BadWiring):
        model.wiring(codes, high[:, :-1])
    with pytest.raises(model.BadWiring):
        model.wiring(codes, high[:-1])
