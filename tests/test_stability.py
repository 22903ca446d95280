"""Loop-gain measurement of the stability bench on an ideal amplifier"""

import pathlib
import re
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "stability.sp"
CIRCUIT = ROOT / "tests" / "cases" / "ideal_loops.spice"
FIGURE = re.compile(r"^(\w+) = (\S+)$")


def control_section(text):
    match = re.search(r"^\.control\n.*?^\.endc\n", text, re.M | re.S)
    if not match:
        raise ValueError("no .control section in the stability bench")
    return match.group(0)


def figures(output):
    values = {}
    for line in output.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


@pytest.fixture(scope="module")
def ideal_run(tmp_path_factory):
    # Pair the bench's own measurement with the ideal circuit
    deck = tmp_path_factory.mktemp("stability") / "ideal.sp"
    deck.write_text("* ideal loops\n" + CIRCUIT.read_text()
                    + control_section(BENCH.read_text()) + ".end\n")
    print(f"running ngspice on {deck}")
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True,
                            text=True, timeout=120)
    assert result.returncode == 0, result.stderr[-2000:]
    return result.stdout


def test_margins_match_the_hand_values(ideal_run):
    values = figures(ideal_run)
    assert values["pm_diff_deg"] == pytest.approx(55.1, abs=1)
    assert values["pm_cm_deg"] == pytest.approx(69.1, abs=1)


def test_crossovers_and_gain_match_the_hand_values(ideal_run):
    values = figures(ideal_run)
    for code in (0, 512, 1023):
        assert values[f"ugf_diff_mhz_code{code}"] == pytest.approx(7.017, rel=0.02)
        assert values[f"ugf_cm_mhz_code{code}"] == pytest.approx(4.661, rel=0.02)
        assert values[f"dc_gain_db_code{code}"] == pytest.approx(60.0, abs=0.1)


def test_ideal_circuit_passes_the_span_and_common_mode_checks(ideal_run):
    assert "Error" not in ideal_run
    values = figures(ideal_run)
    assert abs(values["span_error_pct"]) < 0.5
    assert abs(values["common_mode_error_mv"]) < 1


def test_missing_control_section_fails():
    with pytest.raises(ValueError):
        control_section("* deck\nV1 a 0 1\n.end\n")


def test_garbled_output_gives_no_margin():
    values = figures("pm_diff_deg = \npm_cm_deg is 60\n")
    assert "pm_diff_deg" not in values and "pm_cm_deg" not in values
