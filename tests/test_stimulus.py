"""Code schedule of the whole-circuit bench"""

import re

import pytest

from ascr2r import stimulus


def levels_at(source, instant):
    """Level of one generated PWL source at an instant (0 or 1)."""
    pairs = re.findall(r"([\d.]+)n (\{vdd\}|0)", source)
    level = None
    for time, value in pairs:
        if float(time) * 1e-9 <= instant:
            level = 1 if value == "{vdd}" else 0
    return level


def test_codes_cover_the_required_cases():
    codes = stimulus.codes()
    for needed in (0, 1023, 511, 512, 341, 682):
        assert needed in codes
    for bit in range(10):
        assert 1 << bit in codes
        assert 1023 - (1 << bit) in codes


def test_generated_sources_give_each_code_at_its_edge():
    sources = {bit: stimulus.bit_source(bit) for bit in range(stimulus.BITS)}
    for edge, code in zip(stimulus.clock_edges(), stimulus.codes()):
        read = sum(levels_at(sources[bit], edge - 1e-9) << bit for bit in range(stimulus.BITS))
        assert read == code


def test_reset_is_held_past_the_supply():
    assert stimulus.RESET_RELEASE - stimulus.SUPPLY_RAMP >= 10e-6
    assert stimulus.clock_edges()[0] > stimulus.RESET_RELEASE
    assert stimulus.sample_instants()[-1] < stimulus.stop_time()


def test_reset_is_released_between_clock_edges():
    since_edge = (stimulus.RESET_RELEASE - stimulus.FIRST_EDGE) % stimulus.PERIOD
    assert stimulus.PERIOD / 4 <= since_edge <= 3 * stimulus.PERIOD / 4


def test_codes_start_after_the_sequencer_is_done():
    first = stimulus.first_edge_after_release()
    assert stimulus.RESET_RELEASE < first <= stimulus.RESET_RELEASE + stimulus.PERIOD
    assert stimulus.done_edge() == pytest.approx(first + (stimulus.DONE_EDGE - 1) * stimulus.PERIOD)
    assert stimulus.clock_edges()[0] == pytest.approx(stimulus.done_edge() + 2 * stimulus.PERIOD)
    assert stimulus.window_start() == stimulus.clock_edges()[0]


def test_code_inputs_hold_still_during_calibration():
    sources = [stimulus.bit_source(bit) for bit in range(stimulus.BITS)]
    changes = [float(time) * 1e-9 for source in sources for time in re.findall(r"([\d.]+)n", source)[1:]]
    assert min(changes) > stimulus.done_edge()
