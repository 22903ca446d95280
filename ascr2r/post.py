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


def dac(folder, vdd):
    """Settled error of each code from the endpoint line, and the output common mode."""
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
    print(f"worst_code = {codes[index]}")
    print(f"span_error_pct = {100 * (span / ideal_span(vdd) - 1):.4f}")
    print(f"common_mode_error_mv = {1e3 * abs(common_error):.3f}")
    print(f"max_error_lsb = {abs(worst_error):.4f}")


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
    print(f"settle: steps {steps[0]:+.4f} V and {steps[1]:+.4f} V, band +-{1e3 * tolerance:.3f} mV")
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


BENCHES = {"dac": dac, "settle": settle}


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
