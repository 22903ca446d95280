"""Model bench's deck and its model against a known DAC"""

import dataclasses
import re

import numpy as np
import pytest

from ascr2r import measure, model, model_bench

VDD = 1.8
SOURCE = re.compile(r"^V(?P<net>\w+) (?P<node>\w+) 0 pwl\((?P<points>[^)]*)\)$")
RESISTOR = re.compile(r"^R(?P<net>\w+) (?P<source>\w+) (?P<node>\w+) 50$")


def pwl_levels(points, instants):
    """Levels in units of vdd of a pwl source written as 'time {vdd*level}' pairs, at the given instants in ns."""
    words = points.split()
    times = [float(word.rstrip("n")) for word in words[0::2]]
    levels = [int(re.fullmatch(r"\{vdd\*([01])\}", word).group(1)) for word in words[1::2]]
    return np.interp(instants, times, levels)


def sources(text):
    found, resistors = {}, {}
    for line in text.splitlines():
        if match := SOURCE.match(line):
            found[match["net"]] = match
        elif match := RESISTOR.match(line):
            resistors[match["net"]] = match
    return found, resistors


def test_code_sources_carry_every_line_through_50_ohm():
    print("reading the code sources of the bench's schedule")
    plan = model_bench.schedule()
    found, resistors = sources(model_bench.code_sources(plan))
    names = [f"{kind}{index}" for kind in ("d", "dn", "u", "un") for index in range(7)]
    assert sorted(found) == sorted(names)
    assert sorted(resistors) == sorted(names)
    for net in names:
        assert found[net]["node"] == f"{net}s"
        assert resistors[net]["source"] == f"{net}s" and resistors[net]["node"] == net

    # the level at the end of every hold is the code's line or its complement
    ends = model_bench.edges(plan)[1:] - 1
    codes = [code for code, _ in plan]
    lines = model.code_lines(codes)
    for net in names:
        line = model.LINE_NAMES.index(net.replace("n", ""))
        expected = lines[line] ^ ("n" in net)
        assert np.array_equal(pwl_levels(found[net]["points"], ends), expected.astype(float)), net


def test_thermometer_sources_count_the_top_bits():
    plan = [(code, 100) for code in (0, 127, 128, 511, 512, 895, 896, 1023)]
    found, _ = sources(model_bench.code_sources(plan))
    ends = model_bench.edges(plan)[1:] - 1
    count = sum(pwl_levels(found[f"u{line}"]["points"], ends) for line in range(7))
    assert list(count) == [0, 0, 1, 3, 4, 6, 7, 7]
    binary = sum(pwl_levels(found[f"d{bit}"]["points"], ends) * 2 ** bit for bit in range(7))
    assert list(binary) == [0, 127, 0, 127, 0, 127, 0, 127]


def test_control_probes_every_ladder_net_and_holds_midscale_for_the_noise():
    text = model_bench.control(VDD, "1e-4", model_bench.schedule())
    save = next(line for line in text.splitlines() if line.startswith("save "))
    for side in ("p", "m"):
        for name in ([f"leg{side}{bit}" for bit in range(7)] + [f"uleg{side}{line}" for line in range(7)]
                     + [f"tap{side}{bit}" for bit in range(7)] + [f"leg{side}t"]):
            assert f"v(xdut.xlad.{name})" in save.split(), name
        assert f"v(xdut.xlad.tap{side}7)" not in save
        assert f"v(xdut.xlad.leg{side}7)" not in save
    assert "v(xdut.inp)" in save and "v(xdut.inm)" in save

    # at code 512 four unary lines are high and every binary line low
    held = dict(re.findall(r"alter @v(\w+)\[pwl\] = \[ 0 (\S+) 1 \S+ \]", text))
    assert len(held) == 28
    for line in range(7):
        assert float(held[f"d{line}"]) == 0 and float(held[f"dn{line}"]) == VDD
        high = line < 4
        assert float(held[f"u{line}"]) == VDD * high and float(held[f"un{line}"]) == VDD * (not high)


def test_deck_drops_the_includes_and_writes_the_columns(tmp_path):
    (tmp_path / "circuits").mkdir()
    (tmp_path / "benches").mkdir()
    (tmp_path / "circuits" / "ascr2r_analog.spice").write_text(".include ladder_array.spice\n.subckt ascr2r_analog a\n.ends\n")
    (tmp_path / "benches" / "top_fixture.spice").write_text(".include ../circuits/ascr2r_analog.spice\nXdut a ascr2r_analog\n")
    header = tmp_path / "header.spice"
    header.write_text(".option reltol=1e-4\n")
    text = model_bench.deck(tmp_path, header, tmp_path / "netlist.spice", VDD)
    assert "ladder_array.spice" not in text and "../circuits" not in text
    assert f".include {header}" in text
    written = next(line for line in text.splitlines() if line.startswith("wrdata points.txt"))
    assert written.split()[2:] == model_bench.columns()[1:]
    assert "option reltol=1e-4" in text
    assert text.count("pwl(") == 28 + 1


def known_dac(rng):
    """A DAC with mismatch on every element and every driver, unary drivers a quarter size."""
    dac = model.ideal(VDD, gain=3000.0)
    ladders = {}
    for side in ("ladder_p", "ladder_m"):
        ladder = getattr(dac, side)
        ladders[side] = dataclasses.replace(
            ladder, leg=ladder.leg * rng.normal(1, 0.002, model.LEGS), series=ladder.series * rng.normal(1, 0.002, 6),
            link=ladder.link * rng.normal(1, 0.002), terminal=ladder.terminal * rng.normal(1, 0.002),
            feedback=ladder.feedback * rng.normal(1, 0.002), shunt=ladder.shunt * rng.normal(1, 0.002),
            on_high=np.concatenate([rng.normal(20, 0.3, 7), rng.normal(80, 1, 7)]),
            on_low=np.concatenate([rng.normal(20, 0.3, 7), rng.normal(80, 1, 7)]), terminal_on=20.1)
    buffer = dataclasses.replace(dac.buffer, offset=-0.16e-3, common_mode=0.901)
    return dataclasses.replace(dac, buffer=buffer, **ladders)


def bench_points(dac, codes):
    """The operating points that the bench reads, from a nodal solve of a known DAC."""
    codes = np.asarray(codes)
    volts = model.node_voltages(dac, codes)
    points = {"outp": volts[:, 2 * model.NODES], "outm": volts[:, 2 * model.NODES + 1],
              "vrefh": np.full(codes.size, dac.vrefh), "iref": np.zeros(codes.size)}
    for side, first in (("p", 0), ("m", model.NODES)):
        ladder = getattr(dac, f"ladder_{side}")
        nodes = volts[:, first:first + model.NODES]
        points["inp" if side == "p" else "inm"] = nodes[:, -1]

        # each driver's output from its leg current
        high = ladder.high(codes).T
        rail = np.where(high, dac.vrefh, dac.vrefl)
        on = np.where(high, ladder.on_high, ladder.on_low)
        current = (rail - nodes[:, model.LEG_NODE]) / (1 / ladder.leg + on)
        for index, name in enumerate(model_bench.leg_nets(side)):
            points[name] = rail[:, index] - current[:, index] * on[:, index]
        points["iref"] += np.sum(np.where(high, current, 0), axis=1)
        terminal = -nodes[:, 0] / (1 / ladder.terminal + ladder.terminal_on)
        points[f"leg{side}t"] = -terminal * ladder.terminal_on
        for bit in range(model.BINARY):
            points[f"tap{side}{bit}"] = nodes[:, bit]
    return points


def test_bench_rebuilds_a_known_dac():
    print("building the model from the operating points of a known DAC")
    dac = known_dac(np.random.default_rng(11))
    points = bench_points(dac, model_bench.CODES)
    built = model_bench.build(points, 20e6, 50e-9, 80e6, 8e-9)
    assert np.max(np.abs(model.transfer(built) - model.transfer(dac))) < 1e-9
    assert built.buffer.gain == pytest.approx(3000, rel=1e-6)
    assert built.buffer.offset == pytest.approx(-0.16e-3, rel=1e-6)
    for side in ("ladder_p", "ladder_m"):
        assert np.allclose(getattr(built, side).leg, getattr(dac, side).leg, rtol=1e-7)
        assert np.allclose(getattr(built, side).on_high, getattr(dac, side).on_high, rtol=1e-5)
    assert not model_bench.fault(points, VDD)


@pytest.mark.parametrize("pair, sides, moved", [((2, 6), ("ladder_m",), 30), ((3, 5), ("ladder_m",), 12),
                                               ((0, 1), ("ladder_m",), 0.5), ((2, 6), ("ladder_p", "ladder_m"), 60)])
def test_bench_follows_exchanged_binary_bits(pair, sides, moved):
    print(f"exchanging binary bits {pair} at the predrivers of {' and '.join(sides)}")
    dac = known_dac(np.random.default_rng(11))
    for side in sides:
        line = np.arange(model.LEGS)
        line[list(pair)] = line[list(pair[::-1])]
        setattr(dac, side, dataclasses.replace(getattr(dac, side), line=line))
    built = model_bench.build(bench_points(dac, model_bench.CODES), 20e6, 50e-9, 80e6, 8e-9)
    for side in sides:
        assert list(getattr(built, side).line[list(pair)]) == list(pair[::-1])

    # the mismatch of the known DAC alone reads 0.24 LSB
    inl, _ = model.linearity(built)
    assert inl == pytest.approx(moved, abs=0.3)


def test_bench_refuses_two_unary_legs_on_one_line():
    dac = known_dac(np.random.default_rng(11))
    line = np.arange(model.LEGS)
    line[12] = 11
    dac.ladder_m = dataclasses.replace(dac.ladder_m, line=line)
    with pytest.raises(model.SharedPattern, match="ladder M: unary leg 4 and unary leg 5"):
        model_bench.build(bench_points(dac, model_bench.CODES), 20e6, 50e-9, 80e6, 8e-9)


def test_grid_puts_time_points_after_the_steps_and_before_every_operating_point_ends():
    plan = model_bench.schedule()
    text = model_bench.grid_source(plan, range(len(model_bench.CODES), len(plan)), range(len(model_bench.CODES)))
    words = re.search(r"pwl\(([^)]*)\)", text).group(1).split()
    instants = np.array([float(word.rstrip("n")) for word in words[0::2]])
    assert np.all(np.diff(instants) > 0)
    starts = model_bench.edges(plan)
    for hold in range(len(model_bench.CODES)):
        end = starts[hold + 1]
        inside = instants[(instants >= end - 40) & (instants < end)]
        assert inside.size == 20 and np.max(np.diff(inside)) <= 2
    for hold in range(len(model_bench.CODES), len(plan)):
        edge = starts[hold]
        assert np.count_nonzero((instants >= edge) & (instants < edge + 130)) == 130


def test_bench_exits_before_simulating_on_codes_without_every_count(monkeypatch, tmp_path):
    monkeypatch.setattr(model_bench, "CODES", [0, 1, 2, 4, 8, 16, 32, 64, 128, 256, 512, 511, 1023])
    monkeypatch.setattr(model_bench, "simulate", lambda folder, text: pytest.fail("simulated anyway"))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setattr("sys.argv", ["model_bench", "--folder", str(tmp_path)])
    with pytest.raises(SystemExit) as refused:
        model_bench.main()
    assert "u4 and u5 share one state pattern" in str(refused.value.code)
