"""Figures of the transient benches, read from the records that their decks write"""

import argparse
import os
import pathlib
import re
import sys

import numpy as np

from . import measure, stimulus

COMMON_MODE_TOLERANCE = 0.05
SPAN_TOLERANCE = 0.02


def ideal_span(vdd):
    return 4 / 3 * 1023 / 1024 * vdd


def lsb(vdd):
    return 4 / 3 * vdd / 1024


def refuse(reason):
    print(f"Error: refused, {reason}")
    sys.exit(1)


LOGIC_COLUMNS = ["time", "v(clk_in)", "v(rst_in)", "v(done)", "v(t5)", "v(t4)", "v(t3)", "v(t2)", "v(t1)", "v(t0)",
                 "v(swap)", "v(compclk)", "v(comp_in)"]


def rising_edges(time, value, threshold):
    """Instants at which the value rises through the threshold, interpolated between samples."""
    value = np.asarray(value, dtype=float)
    index = np.nonzero((value[:-1] < threshold) & (value[1:] >= threshold))[0]
    before, after = value[index], value[index + 1]
    return time[index] + (threshold - before) / (after - before) * (time[index + 1] - time[index])


def trim_code(record, index, threshold):
    """The trim code T5..T0 at one row of the logic record."""
    return sum(int(record[f"v(t{bit})"][index] >= threshold) << bit for bit in range(6))


def calibration(folder, vdd):
    """Clock edges from the release of reset to DONE, the sequencer's steps and the trim code it loaded."""
    record = measure.read_table(folder / "dac_logic.txt", LOGIC_COLUMNS)
    time = measure.check_time(record["time"])
    threshold = vdd / 2

    # find the release of reset, the clock edges after it and DONE's rise
    releases = rising_edges(time, record["v(rst_in)"], threshold)
    if releases.size == 0:
        refuse("RST_N is never released in the record")
    release = releases[0]
    edges = rising_edges(time, record["v(clk_in)"], threshold)
    edges = edges[edges > release]
    done_record = record["v(done)"]
    if np.interp(release, time, done_record) >= threshold:
        refuse(f"DONE is high when RST_N is released at {release * 1e6:.3f} us")
    rises = rising_edges(time, done_record, threshold)
    rises = rises[rises > release]
    if rises.size == 0:
        refuse(f"DONE never rises in the {edges.size} clock edges after RST_N is released at {release * 1e6:.3f} us")
    done = rises[0]
    if np.any(done_record[time > done] < threshold):
        refuse(f"DONE falls again after it rises at {done * 1e6:.3f} us")
    clocks = int(np.count_nonzero(edges <= done))

    # list the controls after each edge, with the decision that the next edge reads
    print(f"calibration: RST_N released at {release * 1e6:.4f} us, DONE at {done * 1e6:.4f} us")
    for number, edge in enumerate(edges[:clocks], start=1):
        row = min(int(np.searchsorted(time, edge + 0.9 * stimulus.PERIOD)), time.size - 1)
        levels = [int(record[name][row] >= threshold) for name in ("v(swap)", "v(compclk)", "v(comp_in)")]
        print(f"  edge {number:2d}  trim {trim_code(record, row, threshold):2d}  swap {levels[0]}  strobe {levels[1]}"
              f"  comp {levels[2]}")

    first_code = stimulus.clock_edges()[0]
    if done >= first_code:
        refuse(f"DONE rises at {done * 1e6:.4f} us ({clocks} clocks), after the first code's edge at "
               f"{first_code * 1e6:.4f} us")
    print(f"done_clocks = {clocks}")
    print(f"trim_loaded = {trim_code(record, -1, threshold)}")


def dac(folder, vdd):
    """Calibration, then the settled error of each code from the endpoint line, the midscale error and the common mode."""
    calibration(folder, vdd)
    record = measure.read_table(folder / "dac_outputs.txt", ["time", "v(outp)", "v(outm)"])
    instants = stimulus.sample_instants()
    codes = np.array(stimulus.codes())
    plus = measure.sample(record["time"], record["v(outp)"], instants)
    minus = measure.sample(record["time"], record["v(outm)"], instants)
    differential = plus - minus
    common = (plus + minus) / 2
    print(f"dac: {len(codes)} samples from {instants[0] * 1e6:.3f} to {instants[-1] * 1e6:.3f} us")
    for code, volts, middle in zip(codes, differential, common):
        print(f"  code {code:4d}  vd {volts:+.6f} V  common {middle:.4f} V")

    start, step = measure.endpoint_line(codes, differential)
    span = step * measure.FULL_SCALE_CODE
    if fault := measure.span_fault(span, ideal_span(vdd), SPAN_TOLERANCE):
        refuse(fault)
    common_error, where = measure.worst(common - vdd / 2)
    if abs(common_error) > COMMON_MODE_TOLERANCE:
        refuse(f"the output common mode is {1e3 * common_error:+.1f} mV from VDD/2 at code {codes[where]}")

    errors = measure.endpoint_errors(codes, differential)
    worst_error, index = measure.worst(errors)
    for code, error in zip(codes, errors):
        print(f"  code {code:4d}  error {error:+.3f} LSB")

    # judge codes 512 and 511 against +-0.5 LSB of the ideal transfer
    above = differential[codes == 512] - lsb(vdd) / 2
    below = differential[codes == 511] + lsb(vdd) / 2
    if above.size == 0 or below.size == 0:
        raise measure.BadRecord("the schedule holds no sample at code 511 or 512")
    midscale_error, _ = measure.worst(np.concatenate([above, below]))
    print(f"midscale: code 512 {1e3 * above.mean():+.3f} mV, code 511 {1e3 * below.mean():+.3f} mV from ideal")

    print(f"worst_code = {codes[index]}")
    print(f"span_error_pct = {100 * (span / ideal_span(vdd) - 1):.4f}")
    print(f"common_mode_error_mv = {1e3 * abs(common_error):.3f}")
    print(f"max_error_lsb = {abs(worst_error):.4f}")
    print(f"midscale_error_mv = {1e3 * abs(midscale_error):.4f}")


def settle(folder, vdd):
    """Settling of full-scale steps both ways, timed from the code inputs' edge."""
    record = measure.read_table(folder / "settle_outputs.txt", ["time", "v(outp)", "v(outm)"])
    edges = read_edges(folder / "settle_edges.txt")
    time = measure.check_time(record["time"])
    differential = record["v(outp)"] - record["v(outm)"]
    tolerance = lsb(vdd) / 2
    bounds = [*edges, time[-1]]
    finals, times = [], []
    for start, stop in zip(bounds[:-1], bounds[1:]):
        # start at the sample before the edge, which rarely falls on a time point
        inside = measure.window(time, start, stop)
        taken, final = measure.settling_time(time[inside], differential[inside], start, tolerance)
        finals.append(final)
        times.append(taken)
    before = differential[time < edges[0]][-1]
    steps = [finals[0] - before, finals[1] - finals[0]]
    for step, sign in zip(steps, (1, -1)):
        if fault := measure.span_fault(step, sign * ideal_span(vdd), SPAN_TOLERANCE):
            refuse(f"step {'up' if sign > 0 else 'down'}: {fault}")

    # judge the common mode where the output rests, before each edge and at the end
    common = (record["v(outp)"] + record["v(outm)"]) / 2
    resting = [np.nonzero(time < edge)[0][-1] for edge in edges] + [len(time) - 1]
    common_error, where = measure.worst(common[resting] - vdd / 2)
    if abs(common_error) > COMMON_MODE_TOLERANCE:
        refuse(f"the output common mode is {1e3 * common_error:+.1f} mV from VDD/2 at {time[resting[where]] * 1e9:.1f} ns")
    # steepest slope of each step against the slope of a first-order response of its own final settling
    dynamics = [measure.step_dynamics(time, differential, start, stop) for start, stop in zip(bounds[:-1], bounds[1:])]
    ratios = [found["slope"] / found["linear_slope"] for found in dynamics]
    slowest = int(np.argmin(ratios))
    print(f"settle: steps {steps[0]:+.4f} V and {steps[1]:+.4f} V, band +-{1e3 * tolerance:.3f} mV")
    for name, found in zip(("up", "down"), dynamics):
        print(f"settle: step {name} slope {1e-6 * found['slope']:.1f} V/us, final time constant "
              f"{1e9 * found['tau']:.2f} ns, linear slope {1e-6 * found['linear_slope']:.1f} V/us")
    print(f"slew_v_per_us = {1e-6 * min(found['slope'] for found in dynamics):.2f}")
    print(f"linear_slope_v_per_us = {1e-6 * dynamics[slowest]['linear_slope']:.2f}")
    print(f"tau_ns = {1e9 * max(found['tau'] for found in dynamics):.3f}")
    print(f"slew_ratio = {ratios[slowest]:.4f}")
    print(f"common_mode_error_mv = {1e3 * abs(common_error):.3f}")
    print(f"rise_ns = {times[0] * 1e9:.3f}")
    print(f"fall_ns = {times[1] * 1e9:.3f}")
    print(f"time_ns = {max(times) * 1e9:.3f}")


def read_edges(path):
    """The input edges that the deck printed as 'edge_up = t' and 'edge_down = t'."""
    found = dict(re.findall(r"(?m)^\s*(edge_up|edge_down)\s*=\s*(\S+)\s*$", path.read_text()))
    try:
        edges = [float(found["edge_up"]), float(found["edge_down"])]
    except (KeyError, ValueError):
        raise measure.BadRecord(f"{path}: no edge_up and edge_down times") from None
    if edges[0] >= edges[1]:
        raise measure.BadRecord(f"{path}: the edges are not in order")
    return edges


PRINTED = re.compile(r"(?m)^\s*(span_v|common_mode_error_mv)\s*=\s*(\S+)\s*$")


def printed_figures(path):
    """The span and common-mode figures that a deck printed, the last of each."""
    found = dict(PRINTED.findall(path.read_text()))
    try:
        return {name: float(value) for name, value in found.items()}
    except ValueError:
        raise measure.BadRecord(f"{path}: a span or common-mode figure is not a number") from None


def refusal(folder, vdd, common_mode_only=False):
    """Refuse a static deck's circuit by the span and output common mode that it printed."""
    figures = printed_figures(folder / "run.log")
    wanted = ["common_mode_error_mv"] if common_mode_only else ["span_v", "common_mode_error_mv"]
    missing = [name for name in wanted if name not in figures]
    if missing:
        raise measure.BadRecord(f"the deck printed no {' or '.join(missing)}")
    if not common_mode_only:
        if fault := measure.span_fault(figures["span_v"], ideal_span(vdd), SPAN_TOLERANCE):
            refuse(fault)
    if abs(figures["common_mode_error_mv"]) > 1e3 * COMMON_MODE_TOLERANCE:
        refuse(f"the output common mode is {figures['common_mode_error_mv']:+.1f} mV from VDD/2")
    print("refusal: span and common mode within their bounds" if not common_mode_only
          else "refusal: common mode within its bound")


def common_mode_refusal(folder, vdd):
    refusal(folder, vdd, common_mode_only=True)


BENCHES = {"dac": dac, "settle": settle, "refusal": refusal, "common_mode_refusal": common_mode_refusal}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=BENCHES)
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--vdd", type=float, default=os.environ.get("SIGNOFF_VDD"))
    args = parser.parse_args()
    if args.vdd is None:
        parser.error("the supply is unknown: give --vdd or set SIGNOFF_VDD")
    try:
        BENCHES[args.bench](pathlib.Path(args.folder), float(args.vdd))
    except measure.BadRecord as error:
        refuse(str(error))


if __name__ == "__main__":
    main()
