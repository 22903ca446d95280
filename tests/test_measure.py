"""Measurement code against records with known answers"""

import math
import re

import numpy as np
import pytest

from ascr2r import measure, post, stimulus

LSB = 2.34375e-3


def ideal_transfer():
    return LSB * np.arange(measure.CODES) - 1.2


def test_wrong_step_is_flagged_at_its_code_with_its_sign():
    volts = ideal_transfer()
    volts[512:] += 0.4 * LSB
    code, value = measure.worst_step(volts)
    assert code == 512
    assert value == pytest.approx(0.4, abs=0.005)


def test_short_step_reads_negative():
    volts = ideal_transfer()
    volts[256:] -= 0.3 * LSB
    code, value = measure.worst_step(volts)
    assert code == 256
    assert value == pytest.approx(-0.3, abs=0.005)


def test_bowed_transfer_gives_its_inl():
    codes = np.arange(measure.CODES)
    bow = 1.0 * (1 - ((codes - 511.5) / 511.5) ** 2)
    volts = ideal_transfer() + bow * LSB
    inl = measure.inl(volts)
    value, index = measure.worst(inl)
    assert value == pytest.approx(1.0, abs=1e-3)
    assert index in (511, 512)
    assert inl[0] == pytest.approx(0) and inl[-1] == pytest.approx(0)


def test_inverted_transfer_keeps_inl_but_flips_the_lsb():
    volts = -ideal_transfer()
    start, lsb = measure.endpoint_line(np.arange(measure.CODES), volts)
    assert lsb == pytest.approx(-LSB)
    assert measure.span_fault(lsb * 1023, LSB * 1023)


@pytest.mark.parametrize("values, expected", [
    ([0.2, -0.5], (-0.5, 1)),
    ([-0.5, 0.2], (-0.5, 0)),
    ([0.5, -0.2], (0.5, 0)),
    ([-0.2, 0.5], (0.5, 1)),
])
def test_worst_pick_in_both_orders(values, expected):
    assert measure.worst(values) == expected


def test_endpoint_errors_of_sampled_codes():
    codes = np.array([0, 1023, 511, 512, 341])
    volts = LSB * codes
    volts[3] += 0.25 * LSB
    errors = measure.endpoint_errors(codes, volts)
    assert errors == pytest.approx([0, 0, 0, 0.25, 0], abs=1e-9)


def test_endpoint_line_needs_both_ends():
    with pytest.raises(measure.BadRecord):
        measure.endpoint_line(np.array([1, 1023]), np.array([0.0, 1.0]))


def test_truncated_transfer_fails():
    with pytest.raises(measure.BadRecord):
        measure.inl(ideal_transfer()[:-1])


def test_garbled_transfer_fails():
    volts = ideal_transfer()
    volts[100] = math.nan
    with pytest.raises(measure.BadRecord):
        measure.dnl(volts)


@pytest.mark.parametrize("span, fault", [
    (1.0, ""),
    (1.019, ""),
    (1.021, "from the ideal"),
    (0.979, "from the ideal"),
    (-1.0, "wrong sign"),
    (0.0, "wrong sign"),
])
def test_span_fault(span, fault):
    found = measure.span_fault(span, 1.0)
    assert (fault in found) if fault else found == ""


def exponential_step(tau=10e-9, step=2.4, edge=50e-9, stop=450e-9, count=4001):
    time = np.linspace(0, stop, count)
    value = np.where(time < edge, 0.0, step * (1 - np.exp(-(time - edge) / tau)))
    return time, value


def test_settling_of_a_known_exponential():
    tau, step, tolerance = 10e-9, 2.4, 1.17e-3
    time, value = exponential_step(tau, step)
    taken, final = measure.settling_time(time, value, 50e-9, tolerance)
    assert final == pytest.approx(step, abs=1e-6)
    assert taken == pytest.approx(tau * math.log(step / tolerance), rel=0.01)


def test_settling_from_a_late_edge_is_shorter():
    time, value = exponential_step()
    early, _ = measure.settling_time(time, value, 50e-9, 1.17e-3)
    late, _ = measure.settling_time(time, value, 60e-9, 1.17e-3)
    assert late == pytest.approx(early - 10e-9, abs=0.2e-9)


def test_unsettled_record_fails():
    time, value = exponential_step(tau=100e-9)
    with pytest.raises(measure.BadRecord):
        measure.settling_time(time, value, 50e-9, 1.17e-3)


def test_time_that_runs_back_fails():
    time, value = exponential_step()
    time[10], time[11] = time[11], time[10]
    with pytest.raises(measure.BadRecord):
        measure.settling_time(time, value, 50e-9, 1.17e-3)


def test_sample_outside_the_record_fails():
    time, value = exponential_step()
    with pytest.raises(measure.BadRecord):
        measure.sample(time, value, [500e-9])


def write(path, text):
    path.write_text(text)
    return path


def test_table_is_read_by_column_name(tmp_path):
    path = write(tmp_path / "record.txt", "time v(outp) v(outm)\n0 1 2\n1e-9 1.5 2.5\n2e-9 1.25 2.75\n")
    table = measure.read_table(path, ["time", "v(outm)"])
    assert list(table["v(outm)"]) == [2, 2.5, 2.75]


@pytest.mark.parametrize("text", [
    "time v(outp)\n0 1\n1e-9\n2e-9 3\n",
    "time v(outp)\n0 1\n1e-9 x\n2e-9 3\n",
    "time v(outp)\n0 1\n",
    "time v(outp)\n0 1\n1e-9 nan\n2e-9 3\n",
])
def test_garbled_tables_fail(tmp_path, text):
    with pytest.raises(measure.BadRecord):
        measure.read_table(write(tmp_path / "record.txt", text), ["time", "v(outp)"])


def test_missing_column_fails(tmp_path):
    path = write(tmp_path / "record.txt", "time v(outp)\n0 1\n1e-9 2\n2e-9 3\n")
    with pytest.raises(measure.BadRecord):
        measure.read_table(path, ["time", "v(outm)"])


def test_edge_between_samples_is_timed_from_the_edge():
    tau, step, tolerance, edge = 10e-9, 2.4, 1.17e-3, 50.37e-9
    time = np.arange(0, 450e-9, 1e-9)
    value = np.where(time < edge, 0.0, step * (1 - np.exp(-(time - edge) / tau)))
    inside = measure.window(time, edge, time[-1])
    assert time[inside][0] == pytest.approx(50e-9)
    taken, final = measure.settling_time(time[inside], value[inside], edge, tolerance)
    assert final == pytest.approx(step, abs=1e-6)
    assert taken == pytest.approx(tau * math.log(step / tolerance), rel=0.01)


def test_window_that_starts_before_the_record_fails():
    time, _ = exponential_step()
    with pytest.raises(measure.BadRecord):
        measure.window(time, -1e-9, 100e-9)


VDD = 1.8
SPAN = 4 / 3 * 1023 / 1024 * VDD


def write_settle_records(folder, edges=(50.25e-9, 450.25e-9), span=SPAN, common=VDD / 2, tau=10e-9, step=0.7e-9,
                         stop=850e-9):
    """Full-scale steps up and down on a time grid that none of the edges falls on."""
    time = np.arange(0, stop, step)
    up = np.where(time < edges[0], 0.0, 1 - np.exp(-np.clip(time - edges[0], 0, None) / tau))
    down = np.where(time < edges[1], 0.0, 1 - np.exp(-np.clip(time - edges[1], 0, None) / tau))
    differential = span * (up - down - 0.5)
    rows = [f"{t:.6e} {common + v / 2:.9f} {common - v / 2:.9f}" for t, v in zip(time, differential)]
    (folder / "settle_outputs.txt").write_text("time v(outp) v(outm)\n" + "\n".join(rows) + "\n")
    (folder / "settle_edges.txt").write_text(f"edge_up = {edges[0]:.6e}\nedge_down = {edges[1]:.6e}\n")


def figures(text):
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", text)}


def test_settle_post_times_edges_between_samples(tmp_path, capsys):
    write_settle_records(tmp_path)
    post.settle(tmp_path, VDD)
    found = figures(capsys.readouterr().out)
    expected = 1e9 * 10e-9 * math.log(SPAN / (VDD * 4 / 3 / 1024 / 2))
    assert found["rise_ns"] == pytest.approx(expected, rel=0.01)
    assert found["fall_ns"] == pytest.approx(expected, rel=0.01)
    assert found["time_ns"] == max(found["rise_ns"], found["fall_ns"])


@pytest.mark.parametrize("options", [
    {"span": 2 * SPAN},
    {"span": SPAN / 2},
    {"span": -SPAN},
])
def test_settle_post_refuses_a_wrong_step(tmp_path, capsys, options):
    write_settle_records(tmp_path, **options)
    with pytest.raises(SystemExit):
        post.settle(tmp_path, VDD)
    assert "Error: refused, step" in capsys.readouterr().out


def test_settle_post_refuses_swapped_edges(tmp_path):
    write_settle_records(tmp_path)
    (tmp_path / "settle_edges.txt").write_text("edge_up = 450.25e-9\nedge_down = 50.25e-9\n")
    with pytest.raises(measure.BadRecord):
        post.settle(tmp_path, VDD)


def test_settle_post_refuses_a_truncated_record(tmp_path):
    write_settle_records(tmp_path, stop=470e-9)
    with pytest.raises(measure.BadRecord):
        post.settle(tmp_path, VDD)


def test_settle_post_refuses_a_common_mode_off_by_60_mv(tmp_path, capsys):
    write_settle_records(tmp_path, common=VDD / 2 - 0.06)
    with pytest.raises(SystemExit):
        post.settle(tmp_path, VDD)
    assert "common mode is -60.0 mV" in capsys.readouterr().out


def write_dac_record(folder, scale=1.0, common=VDD / 2, slips=None):
    """Ideal outputs that hold each code of the schedule from its clock edge on, each slipped code off by its LSB."""
    edges = stimulus.clock_edges()
    lsb = 4 / 3 * VDD / 1024
    time = np.arange(0, stimulus.stop_time(), 5e-9)
    codes = np.array(stimulus.codes())
    held = np.searchsorted(edges, time, side="right") - 1
    code = np.where(held < 0, codes[0], codes[np.clip(held, 0, None)])
    differential = scale * lsb * (code - 511.5)
    for slipped, amount in (slips or {}).items():
        differential = differential + np.where(code == slipped, amount * lsb, 0)
    rows = [f"{t:.6e} {common + v / 2:.9f} {common - v / 2:.9f}" for t, v in zip(time, differential)]
    (folder / "dac_outputs.txt").write_text("time v(outp) v(outm)\n" + "\n".join(rows) + "\n")


def write_logic_record(folder, done_edge=stimulus.DONE_EDGE, trim=33):
    """Clock, reset and DONE as the receivers and the logic give them, DONE 1 ns after its edge (none for None)."""
    time = np.arange(0, stimulus.stop_time(), 1e-9)
    after_first = time - stimulus.FIRST_EDGE
    clock = (after_first >= 0) & (np.mod(after_first, stimulus.PERIOD) < stimulus.PERIOD / 2)
    reset = time > stimulus.RESET_RELEASE
    done = np.zeros_like(time, dtype=bool)
    if done_edge is not None:
        rise = stimulus.first_edge_after_release() + (done_edge - 1) * stimulus.PERIOD + 1e-9
        done = time >= rise
    bits = [np.where(done, (trim >> bit) & 1, 0) for bit in range(5, -1, -1)]
    columns = [clock, reset, done, *bits, np.zeros_like(time), np.zeros_like(time), np.zeros_like(time)]
    rows = [f"{t:.6e} " + " ".join(f"{VDD * level:.3f}" for level in levels) for t, *levels in zip(time, *columns)]
    header = "time v(clk_in) v(rst_in) v(done) v(t5) v(t4) v(t3) v(t2) v(t1) v(t0) v(swap) v(compclk) v(comp_in)"
    (folder / "dac_logic.txt").write_text(header + "\n" + "\n".join(rows) + "\n")


def run_dac_post(folder, capsys, record=None, logic=None):
    write_dac_record(folder, **(record or {}))
    write_logic_record(folder, **(logic or {}))
    post.dac(folder, VDD)
    return figures(capsys.readouterr().out)


def test_dac_post_reads_an_ideal_record(tmp_path, capsys):
    found = run_dac_post(tmp_path, capsys)
    assert found["max_error_lsb"] == pytest.approx(0, abs=1e-3)
    assert found["span_error_pct"] == pytest.approx(0, abs=1e-3)
    assert found["midscale_error_mv"] == pytest.approx(0, abs=1e-3)
    assert found["done_clocks"] == stimulus.DONE_EDGE


@pytest.mark.parametrize("trim", [37, 6])
def test_dac_post_reads_the_trim_code_highest_bit_first(tmp_path, capsys, trim):
    found = run_dac_post(tmp_path, capsys, logic={"trim": trim})
    assert found["trim_loaded"] == trim


def test_dac_post_finds_a_slipped_code(tmp_path, capsys):
    found = run_dac_post(tmp_path, capsys, record={"slips": {341: 0.5}})
    assert found["max_error_lsb"] == pytest.approx(0.5, abs=1e-3)
    assert found["worst_code"] == 341


@pytest.mark.parametrize("slips, code, error", [
    ({341: 0.3, 682: -0.6}, 682, 0.6),
    ({341: -0.6, 682: 0.3}, 341, 0.6),
])
def test_dac_post_picks_the_larger_slip_in_both_orders(tmp_path, capsys, slips, code, error):
    found = run_dac_post(tmp_path, capsys, record={"slips": slips})
    assert found["max_error_lsb"] == pytest.approx(error, abs=1e-3)
    assert found["worst_code"] == code


@pytest.mark.parametrize("slips, error_mv", [
    ({512: 0.2, 511: -0.5}, 0.5),
    ({512: -0.5, 511: 0.2}, 0.5),
])
def test_dac_post_picks_the_larger_midscale_error_in_both_orders(tmp_path, capsys, slips, error_mv):
    found = run_dac_post(tmp_path, capsys, record={"slips": slips})
    assert found["midscale_error_mv"] == pytest.approx(error_mv * 4 / 3 * VDD / 1024 * 1e3, abs=1e-3)


def test_dac_post_counts_a_late_done_before_the_codes(tmp_path, capsys):
    found = run_dac_post(tmp_path, capsys, logic={"done_edge": stimulus.DONE_EDGE + 1})
    assert found["done_clocks"] == stimulus.DONE_EDGE + 1


@pytest.mark.parametrize("logic, reason", [
    ({"done_edge": None}, "DONE never rises"),
    ({"done_edge": stimulus.DONE_EDGE + stimulus.SPARE_CLOCKS}, "after the first code's edge"),
    ({"done_edge": stimulus.DONE_EDGE + 20}, "after the first code's edge"),
])
def test_dac_post_refuses_a_calibration_that_does_not_finish_in_time(tmp_path, capsys, logic, reason):
    write_dac_record(tmp_path)
    write_logic_record(tmp_path, **logic)
    with pytest.raises(SystemExit):
        post.dac(tmp_path, VDD)
    output = capsys.readouterr().out
    assert reason in output
    assert "done_clocks =" not in output


@pytest.mark.parametrize("options, reason", [
    ({"scale": 2.0}, "from the ideal"),
    ({"scale": -1.0}, "wrong sign"),
    ({"common": VDD / 2 + 0.06}, "common mode is +60.0 mV"),
])
def test_dac_post_refuses_a_wrong_circuit(tmp_path, capsys, options, reason):
    write_dac_record(tmp_path, **options)
    write_logic_record(tmp_path)
    with pytest.raises(SystemExit):
        post.dac(tmp_path, VDD)
    assert reason in capsys.readouterr().out


def slewed_step(time, edge, size, tau, slew):
    """First-order step whose slope is clipped at slew, integrated finely."""
    value = np.zeros_like(time)
    for index in range(1, time.size):
        error = (size if time[index] > edge else 0.0) - value[index - 1]
        slope = np.clip(error / tau, -slew, slew)
        value[index] = value[index - 1] + slope * (time[index] - time[index - 1])
    return value


@pytest.mark.parametrize("slew", [50e6, 100e6])
def test_step_dynamics_reads_a_slew_limit_and_the_final_time_constant(slew):
    time = np.arange(0, 400e-9, 0.01e-9)
    value = slewed_step(time, 50e-9, 2.4, 10e-9, slew)
    found = measure.step_dynamics(time, value, 50e-9, time[-1])
    assert found["step"] == pytest.approx(2.4, rel=1e-4)
    assert found["slope"] == pytest.approx(slew, rel=0.01)
    assert found["tau"] == pytest.approx(10e-9, rel=0.01)
    assert found["linear_slope"] == pytest.approx(2.4 / 10e-9, rel=0.01)


def test_step_dynamics_reads_a_ringing_step_by_its_envelope():
    time = np.arange(0, 600e-9, 0.05e-9)
    after = np.clip(time - 50e-9, 0, None)
    value = -1.2 * (1 - np.exp(-after / 20e-9) * np.cos(2 * np.pi * after / 20e-9))
    found = measure.step_dynamics(time, value, 50e-9, time[-1])
    assert found["tau"] == pytest.approx(20e-9, rel=0.02)
    assert found["step"] == pytest.approx(-1.2, rel=1e-4)


def test_step_dynamics_refuses_an_unsettled_window():
    time = np.arange(0, 60e-9, 0.05e-9)
    value = 1 - np.exp(-np.clip(time - 10e-9, 0, None) / 10e-9)
    with pytest.raises(measure.BadRecord):
        measure.step_dynamics(time, value, 10e-9, time[-1])


def test_settle_post_prints_the_slew_ratio_of_a_linear_step(tmp_path, capsys):
    write_settle_records(tmp_path, step=0.02e-9)
    post.settle(tmp_path, VDD)
    found = figures(capsys.readouterr().out)
    # a first-order step's steepest slope over the first nanosecond is (1 - exp(-0.1)) / 0.1 of its linear slope
    assert found["slew_ratio"] == pytest.approx((1 - math.exp(-0.1)) / 0.1, rel=0.01)
    assert found["tau_ns"] == pytest.approx(10.0, rel=0.01)


def test_period_means_of_a_ramp_between_time_points():
    print("averaging a ramp over periods whose bounds fall between time points")
    time = np.linspace(0, 10e-9, 11)
    value = 2.0 * time / 10e-9
    means = measure.period_means(time, value, [0.5e-9, 2.5e-9, 7.25e-9])
    assert means == pytest.approx([0.3, 0.975], abs=1e-12)
    with pytest.raises(measure.BadRecord):
        measure.period_means(time, value, [0, 11e-9])
