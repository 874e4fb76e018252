#!/usr/bin/env python3
import argparse

import numpy as np

COLUMNS = ["v(pad_p)", "v(pad_n)", "v(xs.xfe.ctle_p)", "v(xs.xfe.ctle_n)", "v(xs.lim_p)", "v(xs.lim_n)"]


def main():
    parser = argparse.ArgumentParser(description="resample a lane's wrdata file to a short uniform excerpt")
    parser.add_argument("--wave", required=True, help="wrdata file of the lane deck, with wr_vecnames")
    parser.add_argument("--out", required=True)
    parser.add_argument("--from_ps", type=float, required=True)
    parser.add_argument("--to_ps", type=float, required=True)
    parser.add_argument("--step_ps", type=float, default=10.0)
    arguments = parser.parse_args()

    with open(arguments.wave) as handle:
        header = handle.readline().split()
    missing = [name for name in COLUMNS if name not in header]
    if missing or header[0] != "time":
        raise SystemExit("%s: no column %s" % (arguments.wave, ", ".join(missing or ["time"])))
    data = np.loadtxt(arguments.wave, skiprows=1)
    count = int(round((arguments.to_ps - arguments.from_ps) / arguments.step_ps)) + 1
    grid = (arguments.from_ps + arguments.step_ps * np.arange(count)) * 1e-12
    if grid[0] < data[0, 0] or grid[-1] > data[-1, 0]:
        raise SystemExit("the excerpt leaves the waveform")
    columns = [np.interp(grid, data[:, 0], data[:, header.index(name)]) for name in COLUMNS]

    # Same layout as ngspice's wrdata with wr_singlescale and wr_vecnames
    with open(arguments.out, "w") as handle:
        handle.write(" time " + " ".join(COLUMNS) + "\n")
        for i in range(count):
            handle.write(" %.8e" % grid[i] + "".join(" %.4f" % column[i] for column in columns) + "\n")


if __name__ == "__main__":
    main()
