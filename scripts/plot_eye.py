import argparse
import math
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

LANE_FIGURES = ("ui_tx_ps", "eye_from_ps", "eye_to_ps", "eye_centre_ps", "eye_height_mv", "eye_width_ui",
                "bits_compared")
MODEL_FIGURES = ("noise_mv", "rj_ps", "dj_ps", "stat_eye_height_mv", "stat_eye_width_ui", "ber_log10")
CONTOURS = (-15, -12, -9, -6, -3)
TARGET_LOG10 = -12


class InputError(Exception):
    pass


def read_wave(path):
    try:
        with open(path) as handle:
            names = handle.readline().split()
            rows = np.loadtxt(handle, ndmin=2)
    except OSError as error:
        raise InputError(f"{path}: cannot open ({error.strerror})") from None
    except ValueError as error:
        raise InputError(f"{path}: {error}") from None
    if rows.shape[0] < 2 or rows.shape[1] != len(names):
        raise InputError(f"{path} has no table of {len(names)} columns")
    return {name: rows[:, index] for index, name in enumerate(names)}


def read_figures(path, names):
    figures = {}
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise InputError(f"{path}: cannot open ({error.strerror})") from None
    for line in lines:
        name, _, value = line.partition("=")
        if value and name.strip() in names:
            try:
                figures[name.strip()] = float(value)
            except ValueError:
                raise InputError(f"{path}: {name.strip()} = {value.strip()} is not a number") from None
    missing = [name for name in names if name not in figures]
    if missing:
        raise InputError(f"{path} has no {', '.join(missing)}")
    return figures


# STATISTICAL EYE FILES

def read_csv(path, columns):
    """Rows of a CSV file whose first line names exactly these columns. A BER of zero is written
    as -inf, which is kept, while NaN and +inf are refused."""
    try:
        with open(path) as handle:
            lines = [line.strip() for line in handle if line.strip()]
    except OSError as error:
        raise InputError(f"{path}: cannot open ({error.strerror})") from None
    if not lines or [name.strip() for name in lines[0].split(",")] != list(columns):
        raise InputError(f"{path}: first line is not {','.join(columns)}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split(",")
        if len(fields) != len(columns):
            raise InputError(f"{path}:{number}: {len(fields)} fields, not {len(columns)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise InputError(f"{path}:{number}: \"{line}\" holds a field that is not a number") from None
        if any(math.isnan(value) or value == math.inf for value in row):
            raise InputError(f"{path}:{number}: \"{line}\" holds NaN or +inf")
        if any(math.isinf(value) for value in row[:-1]):
            raise InputError(f"{path}:{number}: only the BER may be infinite")
        rows.append(row)
    if len(rows) < 2:
        raise InputError(f"{path}: fewer than 2 rows")
    return np.array(rows)


def read_bathtub(path):
    rows = read_csv(path, ("phase_ui", "ber_log10"))
    if np.any(np.diff(rows[:, 0]) <= 0):
        raise InputError(f"{path}: phase does not rise")
    return rows[:, 0], rows[:, 1]


def read_contour(path):
    """Return the phases, levels and a BER grid indexed [level, phase]."""
    rows = read_csv(path, ("phase_ui", "level_mv", "ber_log10"))
    phases = np.unique(rows[:, 0])
    levels = np.unique(rows[:, 1])
    if len(phases) < 2 or len(levels) < 2:
        raise InputError(f"{path}: needs at least 2 phases and 2 levels")
    grid = np.full((len(levels), len(phases)), np.nan)
    for phase, level, value in rows:
        row, column = np.searchsorted(levels, level), np.searchsorted(phases, phase)
        if not np.isnan(grid[row, column]):
            raise InputError(f"{path}: phase {phase:g} and level {level:g} appear twice")
        grid[row, column] = value
    if np.isnan(grid).any():
        raise InputError(f"{path}: the rows do not fill a grid of {len(phases)} phases by {len(levels)} levels")
    return phases, levels, grid


# PANELS

def lane_panel(axes, figures, wave, pos, neg):
    time = wave["time"] * 1e12
    signal = (wave[pos] - wave[neg]) * 1e3
    ui = figures["ui_tx_ps"]
    step = ui / 40.0
    start = figures["eye_from_ps"] + ((figures["eye_centre_ps"] - figures["eye_from_ps"]) % ui) - ui
    while start + 2 * ui <= figures["eye_to_ps"]:
        grid = np.arange(start, start + 2 * ui + step / 2, step)
        axes.plot((grid - start - ui) / ui, np.interp(grid, time, signal), color="tab:blue",
                  linewidth=0.6, alpha=0.5)
        start += ui
    axes.set_xlabel("time from eye centre (UI)")
    axes.set_ylabel("slicer input (mV differential)")
    axes.set_title(f"transistor lane, {figures['bits_compared']:.0f} bits compared\ninner eye "
                   f"{figures['eye_height_mv']:.0f} mV, {figures['eye_width_ui']:.2f} UI", fontsize=8)


def contour_panel(axes, figures, phases, levels, grid):
    # Cells at a BER of zero are drawn below the lowest contour.
    shown = np.maximum(grid, CONTOURS[0] - 3)
    filled = axes.contourf(phases, levels, shown, levels=[CONTOURS[0] - 3, *CONTOURS, 0], cmap="Blues")
    lines = axes.contour(phases, levels, shown, levels=[TARGET_LOG10], colors="tab:red", linewidths=1.0)
    axes.clabel(lines, fmt=lambda value: f"1e{value:.0f}", fontsize=7)
    colour_bar = axes.figure.colorbar(filled, ax=axes, pad=0.02)
    colour_bar.set_label("log10 BER", fontsize=7)
    colour_bar.ax.tick_params(labelsize=7)
    axes.set_xlabel("phase from eye centre (UI)")
    axes.set_ylabel("limiter input (mV differential)")
    axes.set_title(f"statistical eye, an estimate (model)\n{figures['stat_eye_height_mv']:.0f} mV, "
                   f"{figures['stat_eye_width_ui']:.2f} UI at 1e-12", fontsize=8)


def bathtub_panel(axes, figures, phases, values):
    finite = values[np.isfinite(values)]
    bottom = min(-20.0, 5.0 * math.floor(finite.min() / 5.0)) if finite.size else -20.0
    axes.plot(phases, np.maximum(values, bottom), color="tab:blue", linewidth=1.0)
    axes.axhline(TARGET_LOG10, color="tab:red", linewidth=0.8, linestyle="--")
    axes.set_ylim(bottom, 0)
    axes.set_xlabel("phase from eye centre (UI)")
    axes.set_ylabel("log10 BER")
    # The bathtub file stops at the model's display floor, the printed centre figure does not.
    centre = f"{figures['ber_log10']:.1f}"
    axes.set_title(f"bathtub, an estimate (model)\nlog10 BER {centre} at the centre", fontsize=8)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="plot_eye.py")
    parser.add_argument("--run", required=True, help="lane run folder with lane.txt and command.log")
    parser.add_argument("--model_run", required=True,
                        help="model run folder of the same corner, with command.log and the statistical eye's CSV files")
    parser.add_argument("--pos", default="v(xs.lim_p)")
    parser.add_argument("--neg", default="v(xs.lim_n)")
    parser.add_argument("--title", required=True)
    parser.add_argument("--out", required=True)
    arguments = parser.parse_args(argv)

    try:
        figures = read_figures(f"{arguments.run}/command.log", LANE_FIGURES)
        figures.update(read_figures(f"{arguments.model_run}/command.log", MODEL_FIGURES))
        wave = read_wave(f"{arguments.run}/lane.txt")
        for name in ("time", arguments.pos, arguments.neg):
            if name not in wave:
                raise InputError(f"no column {name} in {arguments.run}/lane.txt")
        phases, levels, grid = read_contour(f"{arguments.model_run}/stat_contour.csv")
        bathtub = read_bathtub(f"{arguments.model_run}/stat_bathtub.csv")
    except InputError as error:
        print(f"plot_eye: {error}", file=sys.stderr)
        return 1

    figure, axes = plt.subplots(1, 3, figsize=(12.0, 3.6), dpi=100)
    lane_panel(axes[0], figures, wave, arguments.pos, arguments.neg)
    contour_panel(axes[1], figures, phases, levels, grid)
    bathtub_panel(axes[2], figures, *bathtub)
    for panel in axes:
        panel.grid(True, linewidth=0.3)
        panel.tick_params(labelsize=7)
        panel.xaxis.label.set_size(8)
        panel.yaxis.label.set_size(8)
    figure.suptitle(f"{arguments.title}\nestimate assumes {figures['noise_mv']:.2f} mV rms noise at the "
                    f"limiter input, {figures['rj_ps']:.2f} ps rms RJ and {figures['dj_ps']:.0f} ps pp DJ",
                    fontsize=9)
    figure.tight_layout()
    figure.savefig(arguments.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
