import argparse
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def read_wave(path):
    with open(path) as handle:
        names = handle.readline().split()
        rows = np.loadtxt(handle)
    if rows.ndim != 2 or rows.shape[1] != len(names):
        sys.exit(f"plot_eye: {path} has no table of {len(names)} columns")
    return {name: rows[:, index] for index, name in enumerate(names)}


def read_figures(path, names):
    figures = {}
    with open(path) as handle:
        for line in handle:
            name, _, value = line.partition("=")
            if value and name.strip() in names:
                figures[name.strip()] = float(value)
    missing = [name for name in names if name not in figures]
    if missing:
        sys.exit(f"plot_eye: {path} has no {', '.join(missing)}")
    return figures


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--run", required=True, help="lane run folder with lane.txt and command.log")
    parser.add_argument("--pos", default="v(xs.lim_p)")
    parser.add_argument("--neg", default="v(xs.lim_n)")
    parser.add_argument("--title", required=True)
    parser.add_argument("--out", required=True)
    args = parser.parse_args()

    names = ("ui_tx_ps", "eye_from_ps", "eye_to_ps", "eye_centre_ps", "eye_height_mv", "eye_width_ui",
             "bits_compared")
    figures = read_figures(f"{args.run}/command.log", names)
    wave = read_wave(f"{args.run}/lane.txt")
    for name in ("time", args.pos, args.neg):
        if name not in wave:
            sys.exit(f"plot_eye: no column {name} in {args.run}/lane.txt")
    time = wave["time"] * 1e12
    signal = (wave[args.pos] - wave[args.neg]) * 1e3

    # TRACES OF TWO UI CENTRED ON THE EYE
    ui = figures["ui_tx_ps"]
    step = ui / 40.0
    figure, axes = plt.subplots(figsize=(5.0, 3.2), dpi=100)
    start = figures["eye_from_ps"] + ((figures["eye_centre_ps"] - figures["eye_from_ps"]) % ui) - ui
    while start + 2 * ui <= figures["eye_to_ps"]:
        grid = np.arange(start, start + 2 * ui + step / 2, step)
        axes.plot((grid - start - ui) / ui, np.interp(grid, time, signal), color="tab:blue",
                  linewidth=0.6, alpha=0.5)
        start += ui
    axes.set_xlabel("time from eye centre (UI)")
    axes.set_ylabel("slicer input (mV differential)")
    axes.set_title(f"{args.title}\n{figures['bits_compared']:.0f} bits, inner eye "
                   f"{figures['eye_height_mv']:.0f} mV, {figures['eye_width_ui']:.2f} UI", fontsize=8)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(args.out)


if __name__ == "__main__":
    main()
