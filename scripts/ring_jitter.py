#!/usr/bin/env python3
import argparse
import math
import re
import sys

import numpy as np

NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")


class InputError(Exception):
    pass


# TABLES

def read_table(path, names, strictly_increasing=True, separator=None):
    """Columns of an ngspice wrdata file, or of a CSV file with a separator of ",", whose header
    is exactly the given names."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise InputError(f"{path}: cannot open ({error.strerror})") from None
    except UnicodeDecodeError:
        raise InputError(f"{path}: not a text file") from None

    rows = [(number, [field.strip() for field in line.split(separator)])
            for number, line in enumerate(lines, 1) if line.strip()]
    if not rows:
        raise InputError(f"{path}: empty file")
    header = [name.lower() for name in rows[0][1]]
    if header != [name.lower() for name in names]:
        raise InputError(f"{path}: header is \"{' '.join(rows[0][1])}\", not {' '.join(names)}")

    values = []
    for number, fields in rows[1:]:
        where = f"{path}:{number}"
        if len(fields) != len(names):
            raise InputError(f"{where}: {len(fields)} fields, header has {len(names)}")
        for field in fields:
            if not NUMBER.fullmatch(field) or not math.isfinite(float(field)):
                raise InputError(f"{where}: \"{field}\" is not a finite number")
        row = [float(field) for field in fields]
        if values:
            previous = values[-1][0]
            if row[0] < previous or (strictly_increasing and row[0] == previous):
                raise InputError(f"{where}: {names[0]} does not increase")
        values.append(row)
    if len(values) < 2:
        raise InputError(f"{path}: fewer than 2 rows")
    return [np.array(column) for column in zip(*values)]


def read_spectrum(path, name):
    """Frequencies and non-negative values of a one-column spectrum or transfer."""
    frequency, value = read_table(path, ["frequency", name])
    if not frequency[0] > 0:
        raise InputError(f"{path}: frequency {frequency[0]:g} is not positive")
    negative = np.flatnonzero(value < 0)
    if negative.size:
        raise InputError(f"{path}: negative value {value[negative[0]]:g} at {frequency[negative[0]]:g} Hz")
    return frequency, value


def read_transfer(path):
    """Frequencies in Hz and magnitudes of the loop's error transfer, as written by the model's
    jitter_transfer command."""
    mhz, magnitude, _, _ = read_table(path, ["mhz", "magnitude", "phase_deg", "bits"], separator=",")
    return check_transfer((mhz * 1e6, magnitude), path)


def check_transfer(transfer, path="transfer"):
    frequency, magnitude = (np.asarray(column, dtype=float) for column in transfer)
    if frequency.ndim != 1 or frequency.shape != magnitude.shape or len(frequency) < 2:
        raise InputError(f"{path}: the transfer needs at least 2 points of frequency and magnitude")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(magnitude))):
        raise InputError(f"{path}: the transfer holds a value that is not finite")
    if not frequency[0] > 0:
        raise InputError(f"{path}: frequency {frequency[0]:g} Hz is not positive")
    if np.any(np.diff(frequency) <= 0):
        raise InputError(f"{path}: the transfer's frequencies do not increase")
    negative = np.flatnonzero(magnitude < 0)
    if negative.size:
        raise InputError(f"{path}: negative magnitude {magnitude[negative[0]]:g} at {frequency[negative[0]]:g} Hz")
    return frequency, magnitude


def at_frequency(frequency, value, point, path):
    """A spectrum's value at one frequency, log-log between its points."""
    tolerance = 1e-6
    if point < frequency[0] * (1 - tolerance) or point > frequency[-1] * (1 + tolerance):
        raise InputError(f"{path}: covers {frequency[0]:g} to {frequency[-1]:g} Hz, not {point:g} Hz")
    point = min(max(point, frequency[0]), frequency[-1])
    index = int(np.searchsorted(frequency, point))
    if index == 0 or frequency[index] == point:
        return float(value[index])
    f1, f2 = frequency[index - 1], frequency[index]
    v1, v2 = value[index - 1], value[index]
    share = math.log(point / f1) / math.log(f2 / f1)
    if v1 <= 0 or v2 <= 0:
        return float(v1 + (v2 - v1) * share)
    return float(v1 * (v2 / v1) ** share)


# NOISE SOURCES

def densities(arguments):
    """Short-circuit noise current density of a stage's outputs and the sigma of the sources that
    stand for it, with the open-circuit noise of ictl and vring for the record."""
    stage_hz, bias_hz = arguments.stage_hz, arguments.bias_hz
    outputs = {}
    for label, path in (("p", arguments.out_p), ("n", arguments.out_n)):
        frequency, density = read_spectrum(path, "onoise_spectrum")
        outputs[label] = (at_frequency(frequency, density, stage_hz, path),
                          at_frequency(frequency, density, bias_hz, path))
    worst = max(outputs, key=lambda label: outputs[label][0])
    ring = outputs[worst][0]
    figures = {
        "ring_noise_density": ring,
        "ring_noise_density_p": outputs["p"][0],
        "ring_noise_density_n": outputs["n"][0],
        "ring_noise_low_ratio": outputs[worst][1] / ring if ring > 0 else 0.0,
        "ring_noise_sigma": ring / math.sqrt(2.0 * arguments.step_s),
    }
    for label, path in (("ictl", arguments.ictl), ("vring", arguments.vring)):
        if path is None:
            continue
        frequency, noise = read_spectrum(path, "onoise_spectrum")
        figures[f"{label}_noise_v_density"] = at_frequency(frequency, noise, bias_hz, path)
    return figures


# CLOCK EDGES

def rising_edges(time, value, threshold, start, stop, hysteresis):
    """Times at which a waveform rises through the threshold within [start, stop], cubic between points.

    The waveform must have fallen below threshold - hysteresis since the last edge.
    """
    first = max(int(np.searchsorted(time, start)) - 1, 0)
    last = min(int(np.searchsorted(time, stop, side="right")), len(time) - 1)
    span = value[first:last + 1]
    candidates = np.flatnonzero((span[:-1] < threshold) & (span[1:] >= threshold)) + first
    armed = np.flatnonzero(span < threshold - hysteresis) + first
    edges = []
    previous = -1
    for index in candidates:
        # an arming point after the last edge and no later than this crossing
        position = int(np.searchsorted(armed, previous, side="right"))
        if position >= len(armed) or armed[position] > index:
            continue
        crossing = crossing_time(time, value, index, threshold)
        if start <= crossing <= stop:
            edges.append(crossing)
        previous = index
    return np.array(edges)


def crossing_time(time, value, index, threshold):
    """Crossing between points index and index + 1, by the cubic through the four nearest points
    where it rises all the way between them, else linearly."""
    t1, t2 = float(time[index]), float(time[index + 1])
    v1, v2 = float(value[index]), float(value[index + 1])
    linear = (threshold - v1) / (v2 - v1)
    if index == 0 or index + 2 >= len(time):
        return t1 + linear * (t2 - t1)
    scale = t2 - t1
    points = [(float(time[index + offset]) - t1) / scale for offset in (-1, 0, 1, 2)]
    levels = [float(value[index + offset]) - threshold for offset in (-1, 0, 1, 2)]
    if points[0] >= 0 or points[3] <= 1:
        return t1 + linear * scale
    a, b, c, d = cubic_through(points, levels)
    # rising between the two points: the derivative 3a x^2 + 2b x + c is positive on [0, 1]
    checks = [0.0, 1.0]
    if a != 0 and 0 < -b / (3 * a) < 1:
        checks.append(-b / (3 * a))
    if any(3 * a * x * x + 2 * b * x + c <= 0 for x in checks):
        return t1 + linear * scale
    x = linear
    for _ in range(20):
        step = (((a * x + b) * x + c) * x + d) / ((3 * a * x + 2 * b) * x + c)
        x -= step
        if abs(step) < 1e-12:
            break
    if not 0 <= x <= 1:
        return t1 + linear * scale
    return t1 + x * scale


def cubic_through(points, levels):
    """Coefficients a, b, c, d of the cubic a x^3 + b x^2 + c x + d through four points."""
    coefficients = [0.0, 0.0, 0.0, 0.0]
    for i, (xi, yi) in enumerate(zip(points, levels)):
        # Lagrange basis polynomial of point i, expanded
        basis = [1.0]
        denominator = 1.0
        for j, xj in enumerate(points):
            if j != i:
                basis = [high - xj * low for high, low in zip(basis + [0.0], [0.0] + basis)]
                denominator *= xi - xj
        for k in range(4):
            coefficients[k] += yi * basis[k] / denominator
    return coefficients


# PERIOD JITTER

def window_jitter(edges, minimum_periods, degree=3):
    """Period jitter of a ring from the edge times of its evenly spaced events, one array an event,
    the first being the reference.

    Every event's own periods, less a slow drift fitted as a polynomial in time, are pooled. The
    events' periods overlap, so the pool is worth about one and a half times one event's periods
    as independent samples: for white period jitter the relative standard error of sigma_T came
    out as 1 / sqrt(3 dof) over 300 seeds at 24 and 28 periods. The intervals between neighbouring events
    are kept for the record: they are not independent, because the ring has a slow mode that moves
    alternate stages against each other without moving the period.
    """
    count = len(edges)
    merged = sorted((time, phase) for phase, times in enumerate(edges) for time in times)
    starts = [index for index, (_, phase) in enumerate(merged) if phase == 0]
    if len(starts) < 2:
        raise InputError("fewer than 2 reference edges in the window")
    merged = merged[starts[0]:starts[-1] + 1]
    order = [phase for _, phase in merged[:count]]
    if sorted(order) != list(range(count)):
        raise InputError(f"the events do not follow in a fixed order: {order}")
    for index, (time, phase) in enumerate(merged):
        if phase != order[index % count]:
            raise InputError(f"event {phase} out of order at {time * 1e9:.4f} ns")
    periods = (len(merged) - 1) // count
    if periods < minimum_periods:
        raise InputError(f"{periods} periods in the window, fewer than {minimum_periods}")
    dof = periods - degree - 1
    if dof < 2:
        raise InputError(f"{periods} periods leave no degrees of freedom")

    times = np.array([time for time, _ in merged])
    pooled, reference = [], None
    for position in range(count):
        stream = times[position::count]
        residual = remove_drift(stream[:-1], np.diff(stream), degree)
        pooled.append(residual[:periods])
        if position == 0:
            reference = residual
    pooled = np.concatenate(pooled)

    intervals = np.diff(times)
    slot = np.arange(len(intervals)) % count
    means = np.array([intervals[slot == index].mean() for index in range(count)])
    relative = remove_drift(times[:-1] + 0.5 * intervals, intervals / means[slot] - 1.0, degree)
    residual = relative * means[slot]
    total = float(np.sum(residual ** 2))
    return {
        "periods": periods,
        "period": float(np.mean(np.diff(times[::count]))),
        "sigma": math.sqrt(float(np.sum(pooled ** 2)) / (count * dof)),
        "sigma_reference": math.sqrt(float(np.sum(reference ** 2)) / dof),
        "sigma_interval": math.sqrt(count * total / (len(residual) - count - degree)),
        "lag_one": float(np.sum(residual[1:] * residual[:-1]) / total) if total > 0 else 0.0,
        "error": 1.0 / math.sqrt(3.0 * dof),
    }


def remove_drift(x, y, degree):
    """y less a polynomial in x of the given degree, fitted by least squares."""
    centre = x.mean()
    scale = max(float(np.ptp(x)), 1e-30)
    coefficients = np.polyfit((x - centre) / scale, y, degree)
    return y - np.polyval(coefficients, (x - centre) / scale)


def diffusion(sigma_noisy, sigma_floor, period, floor_ratio):
    """Jitter diffusion constant of the ring with the simulator's own timing error removed."""
    if not sigma_noisy > 0:
        raise InputError("the noisy window shows no period jitter")
    if sigma_floor > floor_ratio * sigma_noisy:
        raise InputError(f"the noiseless window's period jitter ({sigma_floor * 1e15:.1f} fs) is more than "
                         f"{floor_ratio:g} of the noisy window's ({sigma_noisy * 1e15:.1f} fs)")
    sigma = math.sqrt(sigma_noisy ** 2 - sigma_floor ** 2)
    return sigma, sigma ** 2 / period


# LOOP TRANSFER

def transfer_squared_over_f2(transfer, grid):
    """|E(f)|^2 / f^2 of the measured error transfer on a grid of frequencies.

    Below the lowest point |E| is taken as proportional to f, which is exact for a first-order
    loop well under its corner and conservative for a loop of higher order. Above the highest
    point it holds at the larger of the last value and 1, because the error of any loop tends to
    the whole jitter above its bandwidth, and a last point that still peaks above 1 is the safer
    figure.
    """
    frequency, magnitude = transfer
    lowest, highest = frequency[0], frequency[-1]
    held = max(float(magnitude[-1]), 1.0)
    values = np.empty(len(grid))
    for index, point in enumerate(grid):
        if point <= lowest:
            values[index] = (magnitude[0] / lowest) ** 2
        elif point >= highest:
            values[index] = (held / point) ** 2
        else:
            values[index] = (at_frequency(frequency, magnitude, point, "transfer") / point) ** 2
    return values


def loop_corner(transfer, level=1.0 / math.sqrt(2.0)):
    """The lowest frequency at which |E| reaches the level, log-log between the points."""
    frequency, magnitude = check_transfer(transfer)
    if magnitude[0] >= level:
        return float(frequency[0] * level / magnitude[0])
    above = np.flatnonzero(magnitude >= level)
    if not above.size:
        raise InputError(f"the transfer stays under {level:.3f} up to {frequency[-1]:g} Hz")
    index = int(above[0])
    f1, f2 = frequency[index - 1], frequency[index]
    e1, e2 = magnitude[index - 1], magnitude[index]
    if e1 <= 0:
        return float(f1 + (f2 - f1) * (level - e1) / (e2 - e1))
    return float(f1 * (f2 / f1) ** (math.log(level / e1) / math.log(e2 / e1)))


def tracked_jitter(diffusion_s, transfer, points_per_decade=400):
    """Timing jitter that the loop leaves of a ring with this diffusion constant.

    The one-sided timing spectrum of the random walk is D / (2 pi^2 f^2), weighted by |E|^2.
    """
    transfer = check_transfer(transfer)
    lowest, highest = transfer[0][0], transfer[0][-1]
    count = max(int(points_per_decade * math.log10(highest / lowest)), 2) + 1
    grid = np.geomspace(lowest, highest, count)
    middle = float(np.trapezoid(transfer_squared_over_f2(transfer, grid) * grid, np.log(grid)))
    below = transfer_squared_over_f2(transfer, [lowest])[0] * lowest
    above = transfer_squared_over_f2(transfer, [highest])[0] * highest
    return math.sqrt(diffusion_s / (2.0 * math.pi ** 2) * (below + middle + above))


# SUPPLY SHARE

def supply_jitter(sensitivity, rejection, supply_rms, supply_hz, transfer, delay_slope=0.0, points_per_decade=400):
    """Timing jitter behind the loop from white supply noise of the given rms up to supply_hz.

    sensitivity is the ring's fractional frequency change per volt at DC. It is scaled by the
    rejection's rise above its value at the table's first frequency, and held at the DC figure
    below that frequency and wherever the rejection is better. The ring's frequency noise becomes
    timing noise of one-sided density sensitivity^2 S_v / (4 pi^2 f^2), weighted by |E|^2.
    delay_slope is the clock buffers' delay change per volt, which reaches the sampling clock
    unintegrated and is weighted by |E|^2 alone.
    """
    transfer = check_transfer(transfer)
    rejection_frequency, rejection_value = rejection
    if supply_hz > rejection_frequency[-1] * (1 + 1e-6):
        raise InputError(f"the rejection ends at {rejection_frequency[-1]:g} Hz, below {supply_hz:g} Hz")
    density = supply_rms ** 2 / supply_hz
    constant = sensitivity ** 2 * density / (4.0 * math.pi ** 2)

    # A linear grid up to the first point of either table, where |E|^2 / f^2 is flat, then a
    # logarithmic one to the band's end
    start = min(transfer[0][0], rejection_frequency[0], supply_hz)
    grid = np.linspace(0.0, start, 201)
    if supply_hz > start:
        count = max(int(points_per_decade * math.log10(supply_hz / start)), 2) + 1
        grid = np.concatenate((grid, np.geomspace(start, supply_hz, count)[1:]))
    reference = rejection_value[0]
    scale = np.array([max(1.0, at_frequency(rejection_frequency, rejection_value, point, "rejection") / reference)
                      if reference > 0 and point > rejection_frequency[0] else 1.0 for point in grid])
    weight = transfer_squared_over_f2(transfer, grid)
    ring = constant * float(np.trapezoid(scale ** 2 * weight, grid))
    buffer = delay_slope ** 2 * density * float(np.trapezoid(weight * grid ** 2, grid))
    return math.sqrt(ring), math.sqrt(buffer)


def window_frequency(edges, minimum_periods, label):
    """Frequency of a clock over a window, and over the window's two halves."""
    if len(edges) < minimum_periods + 1:
        raise InputError(f"{max(len(edges) - 1, 0)} periods in the {label} window, fewer than {minimum_periods}")
    half = (len(edges) - 1) // 2
    whole = (len(edges) - 1) / (edges[-1] - edges[0])
    first = half / (edges[half] - edges[0])
    second = (len(edges) - 1 - half) / (edges[-1] - edges[half])
    return whole, first, second


def buffer_delay(tap_edges, clock_edges, label):
    """Mean delay from each tap crossing to the next clock rise."""
    delays = []
    for tap in tap_edges:
        index = int(np.searchsorted(clock_edges, tap))
        if index < len(clock_edges):
            delays.append(clock_edges[index] - tap)
    if not delays:
        raise InputError(f"no tap crossing is followed by a clock edge in the {label} window")
    return float(np.mean(delays))


# MEASUREMENT

def parse_taps(text):
    taps = []
    for pair in text.split(","):
        names = pair.split(":")
        if len(names) != 2 or not all(names):
            raise InputError(f"tap \"{pair}\" is not POSITIVE:NEGATIVE")
        taps.append(names)
    return taps


def read_run(path, clock, complement, taps, windows):
    """The tap crossings and clock rises of one run in each of its windows."""
    names = ["time", clock, complement, *[name for pair in taps for name in pair]]
    columns = read_table(path, names, strictly_increasing=False)
    keep = np.append(np.diff(columns[0]) > 0, True)
    columns = [column[keep] for column in columns]
    time, clocks = columns[0], columns[1:3]
    differences = [columns[3 + 2 * index] - columns[4 + 2 * index] for index in range(len(taps))]
    events, rises = {}, {}
    for label, ((start, stop), supply) in windows.items():
        if not start < stop or stop > time[-1] or start < time[0]:
            raise InputError(f"{path}: the {label} window {start:g} to {stop:g} s lies outside the waveform "
                             f"({time[0]:g} to {time[-1]:g} s)")
        hysteresis = 0.1 * supply
        # The rising crossings of every tap, then the falling ones, in the ring's order
        events[label] = ([rising_edges(time, wave, 0.0, start, stop, hysteresis) for wave in differences]
                         + [rising_edges(time, -wave, 0.0, start, stop, hysteresis) for wave in differences])
        rises[label] = [rising_edges(time, wave, supply / 2.0, start, stop, 0.2 * supply / 2.0) for wave in clocks]
    return events, rises


def jitter(arguments):
    taps = parse_taps(arguments.taps)
    vdd, step = arguments.vdd, arguments.step_v
    events, clocks = read_run(arguments.clocks, arguments.clock, arguments.complement, taps,
                              {"quiet": (arguments.quiet, vdd), "noisy": (arguments.noisy, vdd),
                               "supply": (arguments.supply, vdd)})
    raised, raised_clocks = read_run(arguments.supply_clocks, arguments.clock, arguments.complement, taps,
                                     {"supply": (arguments.supply, vdd + step)})

    # Device noise
    noisy = window_jitter(events["noisy"], arguments.min_periods)
    quiet = window_jitter(events["quiet"], arguments.min_quiet_periods)
    if noisy["error"] > arguments.max_error:
        raise InputError(f"{noisy['periods']} periods give sigma_T within {100 * noisy['error']:.1f} %, "
                         f"not {100 * arguments.max_error:.1f} %")
    sigma, constant = diffusion(noisy["sigma"], quiet["sigma"], noisy["period"], arguments.floor_ratio)
    reference = math.sqrt(max(noisy["sigma_reference"] ** 2 - quiet["sigma_reference"] ** 2, 0.0))
    # The injected noise may be a known factor above the simulated density, to rise well above
    # the simulator's own timing error, and the jitter is linear in it.
    scale = arguments.noise_scale
    # The buffered clock's own periods carry, beyond the tap's, the buffer's response to the noise
    # at its inputs. That part does not accumulate, so it passes the loop unfiltered. The clock's
    # sharp edges are timed far less well between time points than the taps, so it is counted
    # only where the clock's own noiseless jitter is well below its noisy one.
    clock_sigma = []
    for label in ("noisy", "quiet"):
        rises = clocks[label][0]
        if len(rises) < arguments.min_quiet_periods + 1:
            raise InputError(f"{max(len(rises) - 1, 0)} clock periods in the {label} window")
        residual = remove_drift(rises[:-1], np.diff(rises), 3)
        clock_sigma.append(math.sqrt(float(np.sum(residual ** 2)) / (len(residual) - 4)))
    resolved = clock_sigma[1] <= arguments.floor_ratio * clock_sigma[0]
    edge = 0.0
    if resolved:
        clock = math.sqrt(clock_sigma[0] ** 2 - clock_sigma[1] ** 2)
        edge = math.sqrt(max(clock ** 2 - sigma ** 2, 0.0) / 2.0)
    sigma, constant, reference, edge = sigma / scale, constant / scale ** 2, reference / scale, edge / scale
    transfer = read_transfer(arguments.transfer)
    tracked = math.hypot(tracked_jitter(constant, transfer), edge)

    # Supply: both runs at the same time after their kick, so that their settling cancels
    nominal = window_frequency(events["supply"][0], arguments.min_supply_periods, "supply")
    high = window_frequency(raised["supply"][0], arguments.min_supply_periods, "raised supply's")
    slopes = [(up - down) / (down * step) for up, down in zip(high, nominal)]
    sensitivity = slopes[0]
    if abs(slopes[1] - slopes[2]) > arguments.settle_share * abs(sensitivity) + arguments.settle_floor:
        raise InputError(f"the supply runs have not settled: the window's halves give {100 * slopes[1] * 0.1:.3f} "
                         f"and {100 * slopes[2] * 0.1:.3f} % per 100 mV")
    delays = []
    for tap, clock_index in ((0, 0), (len(taps), 1)):
        low = buffer_delay(events["supply"][tap], clocks["supply"][clock_index], "supply")
        up = buffer_delay(raised["supply"][tap], raised_clocks["supply"][clock_index], "raised supply's")
        delays.append((up - low) / step)
    delay_slope = max(delays, key=abs)
    rejection = read_spectrum(arguments.rejection, arguments.rejection_vector)
    ring_part, buffer_part = supply_jitter(abs(sensitivity), rejection, arguments.supply_rms,
                                           arguments.supply_hz, transfer, delay_slope)
    figures = {
        "ring_period_jitter_fs": sigma * 1e15,
        "ring_period_jitter_error_pct": 100.0 * noisy["error"],
        "ring_period_jitter_reference_fs": reference * 1e15,
        "ring_noisy_period_jitter_fs": noisy["sigma"] * 1e15,
        "ring_floor_period_jitter_fs": quiet["sigma"] * 1e15,
        "ring_interval_jitter_fs": noisy["sigma_interval"] / scale * 1e15,
        "ring_interval_lag_one": noisy["lag_one"],
        "ring_jitter_periods": noisy["periods"],
        "ring_clock_period_jitter_fs": clock_sigma[0] * 1e15,
        "ring_clock_floor_fs": clock_sigma[1] * 1e15,
        "ring_clock_edge_jitter_fs": edge * 1e15,
        "ring_clock_edge_resolved": int(resolved),
        "ring_period_ps": noisy["period"] * 1e12,
        "ring_diffusion_s": constant,
        "ring_tap_rj_ps": tracked_jitter(constant, transfer) * 1e12,
        "ring_rj_ps": tracked * 1e12,
        "ring_nominal_mhz": nominal[0] / 1e6,
        "ring_raised_mhz": high[0] / 1e6,
        "supply_sensitivity_pct": 100.0 * sensitivity * 0.1,
        "buffer_delay_ps_per_100mv": delay_slope * 0.1 * 1e12,
        "ring_supply_ring_ps": ring_part * 1e12,
        "ring_supply_buffer_ps": buffer_part * 1e12,
        "ring_supply_jitter_ps": math.hypot(ring_part, buffer_part) * 1e12,
        "loop_bandwidth_mhz": loop_corner(transfer) / 1e6,
    }
    frequency, transfer = rejection
    for point, name in ((1e6, "psrr_1mhz_db"), (1e7, "psrr_10mhz_db"), (1e8, "psrr_100mhz_db")):
        value = at_frequency(frequency, transfer, point, arguments.rejection)
        if not value > 0:
            raise InputError(f"{arguments.rejection}: zero transfer at {point:g} Hz")
        figures[name] = -20.0 * math.log10(value)
    return figures


# COMMAND LINE

def window(text):
    try:
        start, stop = (float(field) for field in text.split(","))
    except ValueError:
        raise argparse.ArgumentTypeError(f"\"{text}\" is not START,STOP in seconds") from None
    if not (math.isfinite(start) and math.isfinite(stop)):
        raise argparse.ArgumentTypeError(f"\"{text}\" is not finite")
    return start, stop


def positive(text):
    value = float(text)
    if not (math.isfinite(value) and value > 0):
        raise argparse.ArgumentTypeError(f"{text} is not a positive number")
    return value


def parse_arguments(argv):
    parser = argparse.ArgumentParser(prog="ring_jitter.py")
    commands = parser.add_subparsers(dest="command", required=True)

    sources = commands.add_parser("densities", help="noise source densities from .noise and .ac outputs")
    sources.add_argument("--out_p", required=True, help="short-circuit noise current of a stage's out_p")
    sources.add_argument("--out_n", required=True, help="the same of its out_n")
    sources.add_argument("--ictl", required=True, help="open-circuit noise at ictl")
    sources.add_argument("--vring", help="open-circuit noise at vring, where the ring has a regulator")
    sources.add_argument("--stage_hz", required=True, type=positive, help="frequency of the stage's white noise")
    sources.add_argument("--bias_hz", required=True, type=positive, help="frequency of the bias nets' noise")
    sources.add_argument("--step_s", required=True, type=positive, help="time step of the random sources")

    measure = commands.add_parser("jitter", help="period jitter, diffusion and supply share")
    measure.add_argument("--clocks", required=True, help="wrdata file of the clocks and the ring's taps")
    measure.add_argument("--supply_clocks", required=True, help="the same of the run with vdd raised")
    measure.add_argument("--clock", required=True, help="the sampling clock, buffered from the first tap")
    measure.add_argument("--complement", required=True, help="the clock that the same buffer inverts")
    measure.add_argument("--taps", required=True, help="POSITIVE:NEGATIVE of every stage in the ring's order")
    measure.add_argument("--vdd", required=True, type=positive)
    measure.add_argument("--step_v", required=True, type=positive, help="vdd of the raised run less vdd")
    for name in ("quiet", "noisy", "supply"):
        measure.add_argument(f"--{name}", required=True, type=window, metavar="START,STOP")
    measure.add_argument("--rejection", required=True, help=".ac transfer from vdd to the ring's supply")
    measure.add_argument("--rejection_vector", default="mag(v(vring))",
                         help="the transfer's column, mag(v(vdd)) where the ring runs from vdd")
    measure.add_argument("--transfer", required=True, help="the loop's error transfer from the model")
    measure.add_argument("--supply_rms", required=True, type=positive)
    measure.add_argument("--supply_hz", required=True, type=positive)
    measure.add_argument("--noise_scale", type=positive, default=1.0,
                         help="amplitude of the injected noise over the density that it stands for")
    measure.add_argument("--min_periods", type=int, default=16)
    measure.add_argument("--min_quiet_periods", type=int, default=6)
    measure.add_argument("--min_supply_periods", type=int, default=4)
    measure.add_argument("--max_error", type=positive, default=0.05, help="largest relative standard error of sigma_T")
    measure.add_argument("--floor_ratio", type=positive, default=1.0 / 3.0,
                         help="largest noiseless period jitter as a share of the noisy one")
    measure.add_argument("--settle_share", type=positive, default=0.2,
                         help="largest difference of the sensitivity between the window's halves, as a share")
    measure.add_argument("--settle_floor", type=positive, default=2e-3,
                         help="the same, in fractional frequency per volt, that is always allowed")
    return parser.parse_args(argv)


def main(argv=None):
    arguments = parse_arguments(argv)
    try:
        figures = densities(arguments) if arguments.command == "densities" else jitter(arguments)
    except InputError as error:
        print(f"ring_jitter: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
