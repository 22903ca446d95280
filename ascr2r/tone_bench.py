"""ascr2r tone bench"""

import math
import os
import sys

from . import measure, model, model_bench, spectrum

SAMPLES = 64
CYCLES = 31
PERIOD_NS = 1e9 / model.SAMPLE_RATE
LEAD = 4
SETTLED_BEFORE_EDGE = 1e-9


def schedule(codes):
    """The model bench's codes and steps, then the record at 5 MS/s.

    The record is preceded by its own last LEAD codes, so that it starts in steady state, and
    followed by its first code, so that its last period ends at an edge.
    """
    record = [*codes[-LEAD:], *codes, codes[0]]
    return model_bench.schedule() + [(int(code), PERIOD_NS) for code in record]


def record_periods(plan):
    """Edges of the record's periods in seconds, one more than its samples."""
    starts = 1e-9 * model_bench.edges(plan)
    first = len(plan) - SAMPLES - 1
    return starts[first:first + SAMPLES + 1]


def main():
    root, folder, vdd = model_bench.setting(__doc__)
    codes = model.tone_codes(SAMPLES, CYCLES)
    plan = schedule(codes)

    print(f"simulating the analog top at {os.environ.get('SIGNOFF_CORNER', 'an unnamed corner')}, "
          f"{SAMPLES} samples of {CYCLES} cycles after the model bench's points and steps")
    deck = model_bench.deck(root, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], vdd, plan,
                            small_signal=False)
    model_bench.simulate(folder, deck)

    # read the transistors' record, then build the model from the points and steps before it
    print("reading the record and building the model")
    try:
        points = model_bench.operating_points(folder)
        slew_rate, time_constant = model_bench.step_dynamics(folder, plan)

        # the deck has no small-signal analyses, and the transistors' record has no noise
        dac = model_bench.build(points, math.nan, 0.0, slew_rate, time_constant)
        table = measure.read_table(folder / "points.txt", ["time", "outp", "outm"])
        differential = table["outp"] - table["outm"]
        bounds = record_periods(plan)
        means = measure.period_means(table["time"], differential, bounds)
        settled = measure.sample(table["time"], differential, bounds[1:] - SETTLED_BEFORE_EDGE)
        _, modelled = model.waveform(dac, codes)
        figures = {
            "sfdr_dbc": spectrum.sfdr_dbc(means, CYCLES),
            "sfdr_settled_dbc": spectrum.sfdr_dbc(settled, CYCLES),
            "model_sfdr_dbc": spectrum.sfdr_dbc(modelled, CYCLES),
            "harmonic3_dbc": spectrum.harmonic_dbc(means, CYCLES, 3),
            "model_harmonic3_dbc": spectrum.harmonic_dbc(modelled, CYCLES, 3),
        }
    except measure.BadRecord as error:
        raise SystemExit(f"the simulation's records are unusable: {error}") from None

    # print the figures
    figures["model_difference_db"] = abs(figures["model_sfdr_dbc"] - figures["sfdr_dbc"])
    if math.isfinite(slew_rate):
        figures["slew_v_per_us"] = 1e-6 * slew_rate
    else:
        print("slew rate: none, both steps leave no more error area than a linear step")
    figures["tau_ns"] = 1e9 * time_constant
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")

    # refuse a circuit whose span or common mode is wrong
    if found := model_bench.fault(points, vdd):
        print(f"Error: refused, {found}")
        sys.exit(1)


if __name__ == "__main__":
    main()
