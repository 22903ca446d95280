"""Table of the crossing runs' figures and rows"""

import pathlib
import re
import sys

SUMMARY = re.compile(r"^(\w+) (\S+): (.*)$")
ROW = re.compile(r"^row (\w+), (\w+( \w+)*?)( on [^:]*)?: (.*?) at (\S+)$")


def read_run(path):
    text = path.read_text() if path.exists() else ""
    figures, rows = "", []
    for line in text.splitlines():
        row = ROW.match(line)
        if row:
            rows.append(f"{row.group(1)} {row.group(2)} ({row.group(5)})")
            continue
        summary = SUMMARY.match(line)
        if summary and "=" in summary.group(3) and not figures:
            figures = summary.group(3)
    if not figures:
        tail = text.strip().splitlines()[-1:] or ["no output"]
        figures = "no figure: " + tail[0]
    return figures, rows


def main(argv):
    folder = pathlib.Path(argv[0])
    split = argv.index("--")
    benches, corners = argv[1:split], argv[split + 1:]
    print("| Bench | Crossing | Figures | Rows |")
    print("|---|---|---|---|")
    for bench in benches:
        for corner in corners:
            figures, rows = read_run(folder / f"{bench}.{corner}.log")
            print(f"| {bench} | {corner} | {figures} | {'; '.join(rows) or 'none'} |")


if __name__ == "__main__":
    main(sys.argv[1:])
