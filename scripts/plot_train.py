#!/usr/bin/env python3
"""Band, fine code and sampling phase of a lock run against time."""

import argparse
import csv
import math
import sys
from pathlib import Path

COLUMNS = ["time_us", "band", "fine", "cdr_en", "phase_ui", "state"]


def read_trace(path):
    """Columns of a trace as lists. Raises ValueError on a missing, empty or garbled file."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path} does not exist")
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or rows[0] != COLUMNS:
        raise ValueError(f"{path}: the first line must be {','.join(COLUMNS)}")
    if len(rows) < 3:
        raise ValueError(f"{path}: fewer than two samples")
    columns = {name: [] for name in COLUMNS}
    previous = -math.inf
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(COLUMNS):
            raise ValueError(f"{path}:{number}: {len(row)} fields instead of {len(COLUMNS)}")
        try:
            values = [float(row[0]), int(row[1]), int(row[2]), int(row[3]), float(row[4]), int(row[5])]
        except ValueError as error:
            raise ValueError(f"{path}:{number}: {error}") from error
        if not all(math.isfinite(value) for value in values):
            raise ValueError(f"{path}:{number}: a field is not finite")
        if values[0] <= previous:
            raise ValueError(f"{path}:{number}: time does not increase")
        previous = values[0]
        for name, value in zip(COLUMNS, values):
            columns[name].append(value)
    return columns


def plot(columns, out, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    time = columns["time_us"]
    figure, axes = plt.subplots(3, 1, sharex=True, figsize=(6.4, 5.2), dpi=90)
    axes[0].step(time, columns["band"], where="post", color="tab:blue")
    axes[0].set_ylabel("band code")
    axes[1].step(time, columns["fine"], where="post", color="tab:green")
    axes[1].set_ylabel("fine code")
    axes[2].plot(time, columns["phase_ui"], ".", markersize=1.5, color="tab:red")
    axes[2].set_ylabel("phase (UI)")
    axes[2].set_ylim(-0.5, 0.5)
    axes[2].set_xlabel("time from reset release (us)")

    # CDR on, shaded
    starts = [t for t, previous, now in zip(time[1:], columns["cdr_en"], columns["cdr_en"][1:])
              if now and not previous]
    if starts:
        for axis in axes:
            axis.axvspan(starts[0], time[-1], color="0.92", zorder=0)
    for axis in axes:
        axis.grid(True, linewidth=0.3)
    axes[0].set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--trace", required=True, help="trace.csv of tb/lock.py")
    parser.add_argument("--out", required=True, help="PNG to write")
    parser.add_argument("--title", required=True)
    arguments = parser.parse_args()
    try:
        columns = read_trace(arguments.trace)
    except ValueError as error:
        print(f"plot_train: {error}", file=sys.stderr)
        return 1
    plot(columns, arguments.out, arguments.title)
    return 0


if __name__ == "__main__":
    sys.exit(main())
