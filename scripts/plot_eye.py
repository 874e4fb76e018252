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


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--wave", required=True)
    parser.add_argument("--pos", default="v(xs.lim_p)")
    parser.add_argument("--neg", default="v(xs.lim_n)")
    parser.add_argument("--ui_ps", type=float, required=True)
    parser.add_argument("--from_ps", type=float, required=True)
    parser.add_argument("--to_ps", type=float, required=True)
    parser.add_argument("--centre_ps", type=float, required=True)
    parser.add_argument("--title", required=True)
    parser.add_argument("--out", required=True)
    args = parser.parse_args()

    wave = read_wave(args.wave)
    for name in ("time", args.pos, args.neg):
        if name not in wave:
            sys.exit(f"plot_eye: no column {name} in {args.wave}")
    time = wave["time"] * 1e12
    signal = (wave[args.pos] - wave[args.neg]) * 1e3

    # TRACES OF TWO UI CENTRED ON THE EYE
    ui = args.ui_ps
    step = ui / 40.0
    figure, axes = plt.subplots(figsize=(5.0, 3.2), dpi=100)
    start = args.from_ps + ((args.centre_ps - args.from_ps) % ui) - ui
    while start + 2 * ui <= args.to_ps:
        grid = np.arange(start, start + 2 * ui + step / 2, step)
        axes.plot((grid - start - ui) / ui, np.interp(grid, time, signal), color="tab:blue",
                  linewidth=0.6, alpha=0.5)
        start += ui
    axes.set_xlabel("time from eye centre (UI)")
    axes.set_ylabel("slicer input (mV differential)")
    axes.set_title(args.title, fontsize=8)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(args.out)


if __name__ == "__main__":
    main()
