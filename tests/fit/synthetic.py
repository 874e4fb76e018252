import math
from dataclasses import dataclass

import numpy as np
from scipy import signal

FINE_PS = 0.5


@dataclass
class FrontEnd:
    ctle_gain: float = 0.8
    ctle_zero_hz: float = 400e6
    ctle_pole1_hz: float = 1.6e9
    ctle_pole2_hz: float = 5e9
    ctle_delay_ps: float = 35.0
    limiter_pole_hz: float = 4e9
    limiter_delay_ps: float = 25.0
    pad_offset: float = 0.001     # V, idle differential at the pad
    ctle_offset: float = 0.005    # V, idle differential at the ctle output
    polarity: float = 1.0         # -1 swaps ctle_p and ctle_n


@dataclass
class Stimulus:
    pulse_ps: float = 2000.0
    ui_ps: float = 666.667
    idle_ui: int = 16
    bits: int = 127
    level: float = 0.4             # V, TX differential
    edge_ps: float = 100.0
    tail_ps: float = 1000.0

    @property
    def prbs_ps(self):
        return self.pulse_ps + (1 + self.idle_ui) * self.ui_ps

    @property
    def stop_ps(self):
        return self.prbs_ps + self.bits * self.ui_ps + self.tail_ps


def limiter_static(x):
    # Offset and asymmetric saturation, so that a curve read backwards cannot pass.
    return 0.6 * np.tanh((x - 0.01) / 0.12) + 0.02


def prbs7(count, seed=0x7F):
    bits = [(seed >> (6 - i)) & 1 for i in range(7)]
    while len(bits) < count:
        bits.append(bits[-7] ^ bits[-6])
    return bits[:count]


def transmitter(time_ps, stimulus):
    # Levels at bit boundaries, each change a linear ramp of edge_ps from the boundary.
    starts = [stimulus.pulse_ps, stimulus.pulse_ps + stimulus.ui_ps]
    levels = [stimulus.level, 0.0]
    for index, bit in enumerate(prbs7(stimulus.bits)):
        starts.append(stimulus.prbs_ps + index * stimulus.ui_ps)
        levels.append(stimulus.level if bit else -stimulus.level)
    knots_t, knots_v = [0.0], [0.0]
    for start, level in zip(starts, levels):
        if level != knots_v[-1]:
            knots_t += [start, start + stimulus.edge_ps]
            knots_v += [knots_v[-1], level]
    return np.interp(time_ps, knots_t, knots_v)


def respond(numerator, denominator, time_ps, values):
    # Bilinear transform on the fine grid, started settled at zero input.
    b, a, _ = signal.cont2discrete((numerator, denominator), time_ps[1] - time_ps[0], method="bilinear")
    return signal.lfilter(np.ravel(b), a, values)


def rad_per_ps(frequency_hz):
    return 2e-12 * math.pi * frequency_hz


def shift(time_ps, values, delay_ps):
    return np.interp(time_ps - delay_ps, time_ps, values, left=values[0])


def front_end_waves(front_end, stimulus):
    """Pad, ctle and lim on the fine grid, computed independently of the fitter."""
    time_ps = np.arange(0.0, stimulus.stop_ps, FINE_PS)
    tx = transmitter(time_ps, stimulus)
    channel_pole = rad_per_ps(3e9)
    pad = 0.5 * respond([1.0], [1 / channel_pole, 1.0], time_ps, tx) + front_end.pad_offset

    wz, wp1, wp2 = (rad_per_ps(f) for f in (front_end.ctle_zero_hz, front_end.ctle_pole1_hz,
                                             front_end.ctle_pole2_hz))
    numerator = [front_end.ctle_gain / wz, front_end.ctle_gain]
    denominator = np.polymul([1 / wp1, 1.0], [1 / wp2, 1.0])
    source = shift(time_ps, pad - front_end.pad_offset, front_end.ctle_delay_ps)
    ctle = front_end.polarity * respond(numerator, denominator, time_ps, source) + front_end.ctle_offset

    static = limiter_static(shift(time_ps, ctle, front_end.limiter_delay_ps))
    wl = rad_per_ps(front_end.limiter_pole_hz)
    settled = static - static[0]
    lim = respond([1.0], [1 / wl, 1.0], time_ps, settled) + static[0]
    return time_ps, pad, ctle, lim


def simulator_times(stop_ps, seed=7):
    # Uneven steps of 1 to 15 ps, as a transient run with a step control would leave.
    generator = np.random.default_rng(seed)
    steps = generator.uniform(1.0, 15.0, int(stop_ps / 4) + 100)
    times = np.concatenate(([0.0], np.cumsum(steps)))
    return times[times < stop_ps - FINE_PS]


def write_transient(path, front_end, stimulus, columns=("time", "pad", "ctle", "lim")):
    time_ps, pad, ctle, lim = front_end_waves(front_end, stimulus)
    times = simulator_times(stimulus.stop_ps)
    table = {"time": times * 1e-12, "pad": np.interp(times, time_ps, pad),
             "ctle": np.interp(times, time_ps, ctle), "lim": np.interp(times, time_ps, lim)}
    write_table(path, columns, [table[name] for name in columns])
    return time_ps, pad, ctle, lim


def write_sweep(path, inputs=None, order_seed=3):
    if inputs is None:
        inputs = np.linspace(-0.8, 0.8, 161)
    order = np.random.default_rng(order_seed).permutation(len(inputs))
    inputs = np.asarray(inputs)[order]
    write_table(path, ("v-sweep", "ctle", "lim"), [inputs / 0.8, inputs, limiter_static(inputs)])


def write_table(path, names, columns):
    with open(path, "w") as handle:
        handle.write(" ".join(f"{name:<18}" for name in names).rstrip() + "\n")
        for row in zip(*columns):
            handle.write(" ".join(f"{value: .10e}" for value in row) + "\n")
