"""Three-sigma table of a long mismatch sweep, from the values that signoff sim writes"""

import argparse
import csv
import math
import pathlib
import re
import tomllib

from .measure import BadRecord

SAMPLE = re.compile(r"^(?P<corner>\S+) sample (?P<index>\d+)$")

# Budgets of the architecture that a row's three-sigma band must hold, tighter than the row's own limit
# The smallest step of the model must stay above 0 (monotonic) and its INL within 0.5 LSB at tt.
BUDGETS = {
    "smallest_step": {"min": 0.0},
    "inl": {"max": 0.5, "corners": ["tt_27C_1v80"]},
}


def read_limits(config):
    """Every [[spec]] row of a configuration and the files it includes, by name.

    Included paths count from the project's root, which is the working folder.
    """
    rows = {}
    pending = [pathlib.Path(config)]
    while pending:
        path = pending.pop()
        data = tomllib.loads(path.read_text())
        for row in data.get("spec", []):
            rows[row["name"]] = row
        if "include" in data:
            pending.append(pathlib.Path(data["include"]))
    return rows


def read_samples(paths, names):
    """Sample values of each named row, keyed by row and then by (corner, sample index)."""
    if isinstance(paths, (str, pathlib.Path)):
        paths = [paths]
    found = {name: {} for name in names}
    for path in paths:
        read_file(path, found)
    for name, values in found.items():
        if not values:
            raise BadRecord(f"{', '.join(map(str, paths))}: no sample of {name}")
    return found


def read_file(path, found):
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise BadRecord(f"{path}: no row, where and value columns")
        for line in reader:
            if line["row"] not in found:
                continue
            match = SAMPLE.match(line["where"] or "")
            if not match:
                raise BadRecord(f"{path}: '{line['where']}' names no sample")
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise BadRecord(f"{path}: '{line['value']}' of {line['row']} is not a number") from None
            if not math.isfinite(value):
                raise BadRecord(f"{path}: {line['row']} has a value of {value}")
            found[line["row"]][(match["corner"], int(match["index"]))] = value


def by_corner(values, corner):
    """The values of one corner, in sample order."""
    return [value for (where, index), value in sorted(values.items()) if where == corner]


def statistics(values, row):
    """Mean, sigma, the three-sigma band, the worst value against the row's limits and the misses."""
    count = len(values)
    mean = sum(values) / count
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (count - 1)) if count > 1 else 0.0
    low, high = row.get("min"), row.get("max")
    misses = sum(1 for value in values if (low is not None and value < low) or (high is not None and value > high))
    if high is not None and low is None:
        worst = max(values)
    elif low is not None and high is None:
        worst = min(values)
    else:
        middle = (low + high) / 2 if low is not None else mean
        worst = max(values, key=lambda value: abs(value - middle))
    band_low, band_high = mean - 3 * sigma, mean + 3 * sigma
    if low is None and high is None:
        band = "printed only"
    elif (low is None or band_low >= low) and (high is None or band_high <= high):
        band = "yes"
    else:
        band = "no"
    return {
        "band": band,
        "magnitude": abs(mean) + 3 * sigma,
        "count": count,
        "mean": mean,
        "sigma": sigma,
        "low": mean - 3 * sigma,
        "high": mean + 3 * sigma,
        "worst": worst,
        "misses": misses,
    }


def budget_result(name, corner, result):
    """The budget of a row at a corner and whether the three-sigma band holds it, or two empty cells."""
    budget = BUDGETS.get(name)
    if budget is None or corner not in budget.get("corners", [corner]):
        return "", ""
    low, high = budget.get("min"), budget.get("max")
    held = (low is None or result["low"] > low) and (high is None or result["high"] <= high)
    if low is not None and high is not None:
        text = f"band within {low:g} to {high:g}"
    elif low is not None:
        text = f"mean - 3 sigma above {low:g}"
    else:
        text = f"mean + 3 sigma at most {high:g}"
    return text, "yes" if held else "no"


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    if high is not None:
        return f"at most {high:g}"
    if low is not None:
        return f"at least {low:g}"
    return "printed only"


def table(values_paths, config, names, command, corners):
    limits = read_limits(config)
    unknown = [name for name in names if name not in limits]
    if unknown:
        raise BadRecord(f"{config}: no row named {', '.join(unknown)}")
    samples = read_samples(values_paths, names)
    lines = [
        "# Mismatch sweep",
        "",
        f"Generated by `python3 -m ascr2r.mismatch` from the values of `{command}`; do not edit by hand.",
    ]
    for corner in corners:
        lines += [
            "",
            f"## {corner}",
            "",
            "| Row | Unit | Samples | Mean | Sigma | Mean - 3 sigma | Mean + 3 sigma | abs(Mean) + 3 sigma "
            "| Worst | Limit | Band inside the limit | Samples outside | Three-sigma budget | Budget held |",
            "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|",
        ]
        for name in names:
            row = limits[name]
            values = by_corner(samples[name], corner)
            if not values:
                raise BadRecord(f"no sample of {name} at {corner}")
            result = statistics(values, row)
            budget, held = budget_result(name, corner, result)
            lines.append(
                f"| {name} | {row.get('unit', '')} | {result['count']} | {result['mean']:.4g} | {result['sigma']:.3g} "
                f"| {result['low']:.4g} | {result['high']:.4g} | {result['magnitude']:.4g} | {result['worst']:.4g} "
                f"| {limit_text(row)} | {result['band']} | {result['misses']} | {budget} | {held} |"
            )
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("output")
    parser.add_argument("--values", nargs="+", required=True, help="spec/values.csv of each part of the sweep")
    parser.add_argument("--config", default="signoff/ascr2r.toml")
    parser.add_argument("--rows", nargs="+", required=True)
    parser.add_argument("--corners", nargs="+", required=True)
    parser.add_argument("--command", required=True, help="the command that ran the sweep, for the header")
    args = parser.parse_args()
    print(f"reading {' '.join(args.values)}")
    text = table(args.values, args.config, args.rows, args.command, args.corners)
    pathlib.Path(args.output).write_text(text)
    print(f"wrote {args.output}")


if __name__ == "__main__":
    main()
