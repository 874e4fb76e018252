#!/usr/bin/env python3
import argparse
import math
import os
import re
import sys
import tempfile

# One BLAS thread, because the machine's cores are shared by the other runs. This must be set
# before numpy is imported.
for _variable in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ[_variable] = "1"

import numpy as np  # noqa: E402
from scipy import optimize, signal  # noqa: E402

PULSE_STEP_PS = 10.0
PULSE_LENGTH_UI = 16
PULSE_LEAVE_FRACTION = 0.02   # of the peak, where the response leaves the baseline
PULSE_LEAD_PS = 50.0          # taken before that point
GRID_PS = 2.5                 # uniform resampling of the record for both fits
LIMITER_POINTS = 41
MAX_EVALUATIONS = 600         # a fit that needs more has not converged

# The bounds are wide on purpose. A fitted value that ends on one means that the equation
# cannot describe the record, and the fit is refused rather than written. The one exception is
# a delay of zero, which is causal and means that the poles carry all of the lag.
CTLE_BOUNDS = {
    "gain": (1e-3, 1e3),
    "zero_hz": (1e6, 1e12),
    "pole_hz": (1e7, 1e12),
    "delay_ps": (0.0, 5000.0),
}
LIMITER_BOUNDS = {
    "pole_hz": (1e7, 1e12),
    "delay_ps": (0.0, 5000.0),
}

NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")


class InputError(Exception):
    pass


# WAVEFORM FILES

def parse_number(text, where):
    if not NUMBER.fullmatch(text):
        raise InputError(f"{where}: \"{text}\" is not a number")
    value = float(text)
    if not math.isfinite(value):
        raise InputError(f"{where}: \"{text}\" is not finite")
    return value


def read_wrdata(path, columns, time_column):
    """Return the first column and the named columns of an ngspice wrdata file."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise InputError(f"{path}: cannot open ({error.strerror})") from None
    except UnicodeDecodeError:
        raise InputError(f"{path}: not a text file") from None

    # HEADER
    header = []
    line_number = 0
    while not header and line_number < len(lines):
        header = lines[line_number].split()
        line_number += 1
    if not header:
        raise InputError(f"{path}: empty file")
    if time_column and header[0].lower() != "time":
        raise InputError(f"{path}: first column is \"{header[0]}\", not time")
    lowered = [name.lower() for name in header]
    for index, name in enumerate(lowered):
        if name in lowered[:index]:
            raise InputError(f"{path}: column {header[index]} appears twice (was wr_singlescale set?)")
    selected = []
    for name in columns:
        if name.lower() not in lowered[1:]:
            raise InputError(f"{path}: no column {name}")
        selected.append(lowered.index(name.lower()))

    # ROWS
    rows = []
    for number in range(line_number, len(lines)):
        fields = lines[number].split()
        if not fields:
            continue
        where = f"{path}:{number + 1}"
        if len(fields) != len(header):
            raise InputError(f"{where}: {len(fields)} fields, header has {len(header)}")
        row = [parse_number(field, where) for field in fields]
        if time_column and rows and not row[0] > rows[-1][0]:
            raise InputError(f"{where}: time does not increase")
        rows.append(row)
    if len(rows) < 2:
        raise InputError(f"{path}: fewer than 2 rows")
    table = np.array(rows)
    return table[:, 0], {name: table[:, index] for name, index in zip(columns, selected)}


# RECORD

class Record:
    def __init__(self, time_ps, pad, ctle, lim):
        self.time_ps = time_ps
        self.pad = pad
        self.ctle = ctle
        self.lim = lim

    def window_mean(self, values, start_ps, stop_ps):
        grid = np.linspace(start_ps, stop_ps, 2001)
        return float(np.mean(np.interp(grid, self.time_ps, values)))

    def at(self, values, time_ps):
        return np.interp(time_ps, self.time_ps, values)


def read_record(path):
    time, columns = read_wrdata(path, ("pad", "ctle", "lim"), time_column=True)
    return Record(time * 1e12, columns["pad"], columns["ctle"], columns["lim"])


def check_coverage(record, pulse_ps, prbs_ps, ui_ps, bits):
    first, last = record.time_ps[0], record.time_ps[-1]
    if np.count_nonzero(record.time_ps < pulse_ps) < 2 or first >= pulse_ps - ui_ps:
        raise InputError(f"the record starts at {first:.1f} ps, with less than one UI of idle before "
                         f"the pulse at {pulse_ps:.1f} ps")
    end = prbs_ps + bits * ui_ps
    if last < end:
        raise InputError(f"the record ends at {last:.1f} ps, before the end of the PRBS at {end:.1f} ps")


# PULSE

def extract_pulse(record, pulse_ps, prbs_ps, ui_ps, baseline):
    window = (record.time_ps >= pulse_ps) & (record.time_ps < prbs_ps)
    if np.count_nonzero(window) < 2:
        raise InputError("the record holds fewer than 2 samples between the pulse and the PRBS")
    response = record.ctle[window] - baseline
    peak = response[np.argmax(np.abs(response))]
    if peak == 0.0:
        raise InputError("the ctle column does not respond to the pulse")

    # Start a little before the response leaves the baseline, on the pulse grid.
    leave_ps = record.time_ps[window][np.argmax(np.abs(response) > PULSE_LEAVE_FRACTION * abs(peak))]
    start_ps = math.floor((leave_ps - pulse_ps - PULSE_LEAD_PS) / PULSE_STEP_PS) * PULSE_STEP_PS
    count = math.ceil(PULSE_LENGTH_UI * ui_ps / PULSE_STEP_PS)
    times = pulse_ps + start_ps + PULSE_STEP_PS * np.arange(count)
    pulse_mv = 1e3 * (record.at(record.ctle, times) - baseline)
    return start_ps, pulse_mv


# CTLE FIT

def order_poles(pole_a, pole_b):
    return (pole_a, pole_b) if pole_a <= pole_b else (pole_b, pole_a)


def ctle_response(gain, zero_hz, pole1_hz, pole2_hz, frequency_hz):
    s = 2j * math.pi * np.asarray(frequency_hz, dtype=float)
    return gain * (1 + s / (2 * math.pi * zero_hz)) / (
        (1 + s / (2 * math.pi * pole1_hz)) * (1 + s / (2 * math.pi * pole2_hz)))


def ctle_peaking_db(gain, zero_hz, pole1_hz, pole2_hz, at_hz=750e6):
    ratio = abs(ctle_response(gain, zero_hz, pole1_hz, pole2_hz, at_hz)) / gain
    return 20 * math.log10(ratio)


def ctle_filter(gain, zero_hz, pole1_hz, pole2_hz, step_ps):
    # Angular frequencies in rad/ps keep the coefficients near 1.
    wz, wp1, wp2 = (2e-12 * math.pi * f for f in (zero_hz, pole1_hz, pole2_hz))
    numerator = [gain / wz, gain]
    denominator = np.polymul([1 / wp1, 1], [1 / wp2, 1])
    b, a, _ = signal.cont2discrete((numerator, denominator), step_ps, method="foh")
    return np.ravel(b), a


def simulate_ctle(parameters, grid_ps, record, pad_baseline):
    gain, zero_hz, pole1_hz, pole2_hz = np.exp(parameters[:4])
    delay_ps = parameters[4]
    source = record.at(record.pad, grid_ps - delay_ps) - pad_baseline
    b, a = ctle_filter(gain, zero_hz, pole1_hz, pole2_hz, grid_ps[1] - grid_ps[0])
    return signal.lfilter(b, a, source)


def log_bounds(bounds, names):
    lower = [math.log(bounds[name][0]) if name != "delay_ps" else bounds[name][0] for name in names]
    upper = [math.log(bounds[name][1]) if name != "delay_ps" else bounds[name][1] for name in names]
    return np.array(lower), np.array(upper)


def refuse_bound(what, names, values, lower, upper):
    for name, value, low, high in zip(names, values, lower, upper):
        span = high - low
        at_lower = value - low < 1e-6 * span and name != "delay_ps"
        if at_lower or high - value < 1e-6 * span:
            raise InputError(f"{what} fit ended on the bound of {name}, so the equation does not "
                             f"describe the record")


def finite(values, what):
    if not np.all(np.isfinite(values)):
        raise InputError(f"{what} fit met a non-finite residual")
    return values


def best_fit(residual, starts, lower, upper, what):
    best = None
    for start in starts:
        start = np.clip(start, lower, upper)
        result = optimize.least_squares(residual, start, bounds=(lower, upper), x_scale="jac",
                                        max_nfev=MAX_EVALUATIONS, xtol=1e-10, ftol=1e-12, gtol=1e-12)
        if result.status > 0 and np.isfinite(result.cost) and (best is None or result.cost < best.cost):
            best = result
    if best is None:
        raise InputError(f"{what} fit did not converge in {MAX_EVALUATIONS} evaluations")
    return best


def fit_ctle(record, pulse_ps, prbs_ps, ui_ps, pad_baseline, ctle_baseline):
    grid_ps = np.arange(record.time_ps[0], record.time_ps[-1], GRID_PS)
    target = record.at(record.ctle, grid_ps) - ctle_baseline

    def residual(parameters):
        return finite(simulate_ctle(parameters, grid_ps, record, pad_baseline) - target, "CTLE")

    # START VALUES
    # The gain starts from the ratio of the pulse areas, which is H(0). The delay starts near zero
    # and at half the lag between the half-height points of the two pulses, each with two zero and
    # pole placements around the 750 MHz Nyquist frequency.
    pulse_end = pulse_ps + (prbs_ps - pulse_ps) * 0.9
    dense = np.linspace(pulse_ps, pulse_end, 20001)
    pad_pulse = record.at(record.pad, dense) - pad_baseline
    ctle_pulse = record.at(record.ctle, dense) - ctle_baseline
    pad_area = np.trapezoid(pad_pulse, dense)
    if abs(pad_area) < 1e-12 * ui_ps:
        raise InputError("the pad column carries no pulse")
    gain_start = np.trapezoid(ctle_pulse, dense) / pad_area
    if gain_start <= 0:
        raise InputError("the ctle pulse has the opposite sign of the pad pulse (ctle_p and ctle_n swapped?)")
    lag_ps = (dense[np.argmax(ctle_pulse > 0.5 * ctle_pulse.max())]
              - dense[np.argmax(pad_pulse > 0.5 * pad_pulse.max())])
    starts = []
    for zero_hz, pole1_hz, pole2_hz in ((300e6, 1.5e9, 6e9), (800e6, 3e9, 15e9)):
        for delay_ps in (1.0, max(lag_ps, 2.0) * 0.5):
            starts.append(np.array([math.log(max(gain_start, 1e-3)), math.log(zero_hz),
                                    math.log(pole1_hz), math.log(pole2_hz), delay_ps]))
    names = ("gain", "zero_hz", "pole_hz", "pole_hz", "delay_ps")
    lower, upper = log_bounds(CTLE_BOUNDS, names)

    result = best_fit(residual, starts, lower, upper, "CTLE")
    refuse_bound("CTLE", ("gain", "zero_hz", "pole1_hz", "pole2_hz", "delay_ps"), result.x, lower, upper)
    gain, zero_hz, pole_a, pole_b = np.exp(result.x[:4])
    pole1_hz, pole2_hz = order_poles(pole_a, pole_b)
    rms_mv = 1e3 * math.sqrt(np.mean(result.fun ** 2))
    return {"gain": gain, "zero_hz": zero_hz, "pole1_hz": pole1_hz, "pole2_hz": pole2_hz,
            "delay_ps": result.x[4], "rms_mv": rms_mv}


# LIMITER

def read_curve(path):
    _, columns = read_wrdata(path, ("ctle", "lim"), time_column=False)
    return limiter_curve(columns["ctle"], columns["lim"])


def rising(values, weights):
    """Least-squares non-decreasing fit by pooling adjacent violators."""
    blocks = []
    for value, weight in zip(values, weights):
        blocks.append([value, weight, 1])
        while len(blocks) > 1 and blocks[-2][0] > blocks[-1][0]:
            value_b, weight_b, count_b = blocks.pop()
            value_a, weight_a, count_a = blocks[-1]
            total = weight_a + weight_b
            blocks[-1] = [(value_a * weight_a + value_b * weight_b) / total, total, count_a + count_b]
    return np.concatenate([np.full(count, value) for value, _, count in blocks])


def limiter_curve(inputs, outputs):
    # The sweep column may run in any order. Equal inputs are merged by their mean output.
    order = np.argsort(inputs, kind="stable")
    inputs, outputs = inputs[order], outputs[order]
    unique, index, counts = np.unique(inputs, return_inverse=True, return_counts=True)
    merged = np.bincount(index, weights=outputs) / counts
    if len(unique) < 3:
        raise InputError(f"the DC sweep holds {len(unique)} distinct limiter inputs, at least 3 are needed")

    # The plant refuses a curve that falls, so a droop in saturation is pooled flat.
    merged = rising(merged, counts.astype(float))
    if not merged[-1] > merged[0]:
        raise InputError("the limiter output does not rise with its input (lim_p and lim_n swapped?)")
    if len(unique) <= LIMITER_POINTS:
        return unique, merged
    grid = np.linspace(unique[0], unique[-1], LIMITER_POINTS)
    return grid, np.interp(grid, unique, merged)


def low_pass(values, step_ps, pole_hz):
    # Exact first-order response to a piecewise linear input, settled on the first sample.
    tau_ps = 1e12 / (2 * math.pi * pole_hz)
    decay = math.exp(-step_ps / tau_ps)
    weight_old = tau_ps / step_ps * (1 - decay) - decay
    weight_new = 1 - decay - weight_old
    b, a = [weight_new, weight_old], [1.0, -decay]
    initial = signal.lfilter_zi(b, a) * values[0]
    return signal.lfilter(b, a, values, zi=initial)[0]


def simulate_limiter(parameters, grid_ps, record, curve_in, curve_out):
    pole_hz, delay_ps = math.exp(parameters[0]), parameters[1]
    static = np.interp(record.at(record.ctle, grid_ps - delay_ps), curve_in, curve_out)
    return low_pass(static, grid_ps[1] - grid_ps[0], pole_hz)


def fit_limiter(record, prbs_ps, ui_ps, bits, curve_in, curve_out):
    grid_ps = np.arange(record.time_ps[0], record.time_ps[-1], GRID_PS)
    segment = (grid_ps >= prbs_ps) & (grid_ps <= prbs_ps + bits * ui_ps)
    target = record.at(record.lim, grid_ps[segment])

    def residual(parameters):
        return finite(simulate_limiter(parameters, grid_ps, record, curve_in, curve_out)[segment] - target,
                      "limiter")

    # START VALUES
    # Two poles, each with almost no delay and with a quarter UI of delay.
    starts = [np.array([math.log(pole_hz), delay_ps])
              for pole_hz in (2e9, 10e9) for delay_ps in (1.0, 0.25 * ui_ps)]
    names = ("pole_hz", "delay_ps")
    lower, upper = log_bounds(LIMITER_BOUNDS, names)

    result = best_fit(residual, starts, lower, upper, "limiter")
    refuse_bound("limiter", names, result.x, lower, upper)
    rms_mv = 1e3 * math.sqrt(np.mean(result.fun ** 2))
    return {"pole_hz": math.exp(result.x[0]), "delay_ps": result.x[1], "rms_mv": rms_mv}


# FRAGMENT

def number(value):
    return format(float(value), ".6g")


def fragment_text(pulse_start_ps, pulse_mv, ctle, curve_in, curve_out, limiter):
    lines = [
        "# generated by scripts/plant_fit.py",
        f"pulse_step_ps = {number(PULSE_STEP_PS)}",
        f"pulse_start_ps = {number(pulse_start_ps)}",
        "pulse_mv = " + " ".join(number(value) for value in pulse_mv),
        f"ctle_gain = {number(ctle['gain'])}",
        f"ctle_zero_hz = {number(ctle['zero_hz'])}",
        f"ctle_pole1_hz = {number(ctle['pole1_hz'])}",
        f"ctle_pole2_hz = {number(ctle['pole2_hz'])}",
        f"ctle_delay_ps = {number(ctle['delay_ps'])}",
        "limiter_in_mv = " + " ".join(number(1e3 * value) for value in curve_in),
        "limiter_out_mv = " + " ".join(number(1e3 * value) for value in curve_out),
        f"limiter_pole_hz = {number(limiter['pole_hz'])}",
        f"limiter_delay_ps = {number(limiter['delay_ps'])}",
    ]
    return "\n".join(lines) + "\n"


def write_atomically(path, text):
    folder = os.path.dirname(os.path.abspath(path))
    handle, scratch = tempfile.mkstemp(dir=folder, prefix=".plant_fit.")
    try:
        with os.fdopen(handle, "w") as output:
            output.write(text)
        os.replace(scratch, path)
    except BaseException:
        if os.path.exists(scratch):
            os.remove(scratch)
        raise


# COMMAND

def fit(arguments):
    record = read_record(arguments.tran)
    curve_in, curve_out = read_curve(arguments.dc)
    check_coverage(record, arguments.pulse_ps, arguments.prbs_ps, arguments.ui_ps, arguments.bits)

    idle = (record.time_ps[0], arguments.pulse_ps)
    pad_baseline = record.window_mean(record.pad, *idle)
    ctle_baseline = record.window_mean(record.ctle, *idle)
    pulse_start_ps, pulse_mv = extract_pulse(record, arguments.pulse_ps, arguments.prbs_ps,
                                             arguments.ui_ps, ctle_baseline)
    ctle = fit_ctle(record, arguments.pulse_ps, arguments.prbs_ps, arguments.ui_ps,
                    pad_baseline, ctle_baseline)
    low, high = record.ctle.min(), record.ctle.max()
    if low < curve_in[0] or high > curve_in[-1]:
        print(f"plant_fit: warning: the ctle column spans {1e3 * low:.1f} to {1e3 * high:.1f} mV, beyond "
              f"the DC sweep's {1e3 * curve_in[0]:.1f} to {1e3 * curve_in[-1]:.1f} mV, so the limiter "
              f"curve is held at its ends there", file=sys.stderr)
    limiter = fit_limiter(record, arguments.prbs_ps, arguments.ui_ps, arguments.bits, curve_in, curve_out)

    text = fragment_text(pulse_start_ps, pulse_mv, ctle, curve_in, curve_out, limiter)
    figures = {
        "ctle_fit_rms_mv": ctle["rms_mv"],
        "limiter_fit_rms_mv": limiter["rms_mv"],
        "pulse_peak_mv": np.max(pulse_mv),
        "ctle_peaking_db": ctle_peaking_db(ctle["gain"], ctle["zero_hz"], ctle["pole1_hz"],
                                           ctle["pole2_hz"]),
    }
    return text, figures


def parse_arguments(argv):
    parser = argparse.ArgumentParser(prog="plant_fit.py")
    parser.add_argument("--tran", required=True, help="wrdata file with time, pad, ctle and lim")
    parser.add_argument("--dc", required=True, help="wrdata file with the sweep, ctle and lim")
    parser.add_argument("--pulse_ps", required=True, type=float, help="start edge of the isolated bit")
    parser.add_argument("--prbs_ps", required=True, type=float, help="start edge of the first PRBS bit")
    parser.add_argument("--ui_ps", required=True, type=float)
    parser.add_argument("--bits", required=True, type=int)
    parser.add_argument("--out", required=True, help="fragment of the plant parameter file")
    arguments = parser.parse_args(argv)

    values = (arguments.pulse_ps, arguments.prbs_ps, arguments.ui_ps)
    if not all(math.isfinite(value) for value in values):
        parser.error("times must be finite")
    if arguments.ui_ps <= 0:
        parser.error("--ui_ps must be positive")
    if arguments.bits < 1:
        parser.error("--bits must be at least 1")
    # One UI of pulse and 16 of idle come before the PRBS, so that the pulse samples hold no PRBS.
    if arguments.prbs_ps - arguments.pulse_ps < (1 + PULSE_LENGTH_UI) * arguments.ui_ps * (1 - 1e-9):
        parser.error(f"--prbs_ps must lie at least {1 + PULSE_LENGTH_UI} UI after --pulse_ps")
    return arguments


def main(argv=None):
    arguments = parse_arguments(argv)

    # Remove the old fragment first, so that a failed run can never leave one behind.
    try:
        if os.path.lexists(arguments.out):
            os.remove(arguments.out)
        text, figures = fit(arguments)
        write_atomically(arguments.out, text)
    except (InputError, OSError) as error:
        print(f"plant_fit: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {number(value)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
