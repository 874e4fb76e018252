import math
import os
import subprocess
import sys
import tempfile
import unittest

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
SCRIPT = os.path.join(ROOT, "scripts", "ring_jitter.py")
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import ring_jitter  # noqa: E402

TAPS = [("v(ck_p0)", "v(ck_n0)"), ("v(ck_p1)", "v(ck_n1)"), ("v(ck_p2)", "v(ck_n2)"), ("v(ck_p3)", "v(ck_n3)")]
COLUMNS = ["time", "v(ck0)", "v(ck180)", *[name for pair in TAPS for name in pair]]
VDD = 1.8
PERIOD = 1.0 / 750e6


# LOOP TRANSFERS

def first_order(loop_hz, lowest=1e3, highest=1e11, per_decade=50):
    """|E| = f / sqrt(f^2 + f_L^2) of a first-order loop, tabulated."""
    frequency = np.geomspace(lowest, highest, int(round(per_decade * math.log10(highest / lowest))) + 1)
    return frequency, frequency / np.sqrt(frequency ** 2 + loop_hz ** 2)


def transfer_text(frequency, magnitude):
    rows = [f"{f / 1e6:.10g},{e:.10g},0,32768" for f, e in zip(frequency, magnitude)]
    return "mhz,magnitude,phase_deg,bits\n" + "\n".join(rows) + "\n"


# SYNTHETIC RING

def ring_events(periods, period, sigma_t, seed, start=1e-9, floor=0.0):
    """Times of the eight tap crossings a period of a four-stage ring whose period jitter is
    sigma_t, as a random walk of independent stage intervals, with independent timing error of
    rms floor on every crossing."""
    generator = np.random.default_rng(seed)
    count = 8 * periods + 1
    steps = period / 8 + generator.normal(0.0, sigma_t / math.sqrt(8), count - 1)
    times = start + np.concatenate(([0.0], np.cumsum(steps)))
    if floor > 0:
        times = times + generator.normal(0.0, floor, count)
    return times


def smooth_level(grid, rises, falls, width):
    """A level from 0 to 1 that follows the nearest of its edges with a tanh of the given width."""
    edges = np.concatenate((rises, falls))
    signs = np.concatenate((np.ones(len(rises)), -np.ones(len(falls))))
    order = np.argsort(edges)
    edges, signs = edges[order], signs[order]
    index = np.clip(np.searchsorted(edges, grid), 1, len(edges) - 1)
    nearest = np.where(np.abs(grid - edges[index - 1]) < np.abs(grid - edges[index]), index - 1, index)
    return 0.5 + 0.5 * signs[nearest] * np.tanh((grid - edges[nearest]) / width)


def ring_waves(times, delay=100e-12, supply=VDD, seed=2, clock_jitter=0.0, complement_delay=None, jitter_from=0.0):
    """Sampled taps and buffered clocks on an uneven grid of about 20 ps steps. Tap k rises at
    crossing k + 8j and falls at k + 4 + 8j, ck0 follows tap 0 up and ck180 follows it down, each
    clock edge with its own independent error of rms clock_jitter."""
    generator = np.random.default_rng(seed)
    grid = np.arange(times[0] - 0.5e-9, times[-1] + 0.5e-9, 20e-12)
    grid = grid + generator.uniform(-5e-12, 5e-12, len(grid))
    columns = [grid]
    if complement_delay is None:
        complement_delay = delay
    up = times[0::8] + delay
    if clock_jitter:
        up = up + np.where(up > jitter_from, generator.normal(0.0, clock_jitter, len(up)), 0.0)
    clock = smooth_level(grid, up, times[4::8] + delay, 50e-12)
    complement = smooth_level(grid, times[4::8] + complement_delay, times[0::8] + complement_delay, 50e-12)
    columns += [supply * clock, supply * complement]
    for tap in range(4):
        level = smooth_level(grid, times[tap::8], times[tap + 4::8], 60e-12)
        columns += [0.9 + 0.6 * (level - 0.5), 0.9 - 0.6 * (level - 0.5)]
    return np.array(columns)


def write_waves(path, waves):
    with open(path, "w") as handle:
        handle.write(" " + " ".join(COLUMNS) + "\n")
        for row in waves.T:
            handle.write(" " + " ".join(f"{value:.12e}" for value in row) + "\n")


def tap_events(waves, start, stop):
    time = waves[0]
    differences = [waves[3 + 2 * tap] - waves[4 + 2 * tap] for tap in range(4)]
    rises = [ring_jitter.rising_edges(time, wave, 0.0, start, stop, 0.18) for wave in differences]
    falls = [ring_jitter.rising_edges(time, -wave, 0.0, start, stop, 0.18) for wave in differences]
    return rises + falls


class Folder(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def write(self, name, text):
        path = os.path.join(self.folder.name, name)
        with open(path, "w") as handle:
            handle.write(text)
        return path

    def run_script(self, *arguments):
        return subprocess.run([sys.executable, SCRIPT, *arguments], capture_output=True, text=True)

    def transfer(self, loop_hz=2e6):
        return self.write(f"transfer_{loop_hz:g}.csv", transfer_text(*first_order(loop_hz)))


# PERIOD JITTER

class PeriodJitter(unittest.TestCase):
    def measured(self, sigma_t, periods=1000, seed=5, floor=0.0):
        times = ring_events(periods, PERIOD, sigma_t, seed, floor=floor)
        waves = ring_waves(times)
        return ring_jitter.window_jitter(tap_events(waves, times[0] - 0.1e-9, times[-1] + 0.1e-9), 16)

    def test_known_period_jitter(self):
        # 1000 periods give sigma_T within about 1.8 % a standard error, so 8 % is over four.
        sigma_t = 300e-15
        result = self.measured(sigma_t)
        self.assertEqual(result["periods"], 1000)
        self.assertLess(abs(result["sigma"] / sigma_t - 1), 0.08)
        self.assertLess(abs(result["sigma_reference"] / sigma_t - 1), 0.08)
        self.assertLess(abs(result["sigma_interval"] / sigma_t - 1), 0.05)
        self.assertLess(abs(result["period"] / PERIOD - 1), 5e-5)
        self.assertAlmostEqual(result["error"], 1 / math.sqrt(3 * (1000 - 4)), places=9)

    def test_standard_error_at_the_bench_count(self):
        # The spread of sigma_T over seeds at 24 periods, straight from edge times
        values = []
        for seed in range(200):
            times = ring_events(24, PERIOD, 300e-15, seed)
            values.append(ring_jitter.window_jitter([times[event::8] for event in range(8)], 16)["sigma"])
        values = np.array(values)
        self.assertLess(abs(values.mean() / 300e-15 - 1), 0.05)
        self.assertLess(abs(values.std() / values.mean() / (1 / math.sqrt(3 * 20)) - 1), 0.2)

    def test_factor_two_fails(self):
        result = self.measured(300e-15)
        self.assertGreater(abs(result["sigma"] / 600e-15 - 1), 0.4)
        self.assertGreater(abs(result["sigma"] / 150e-15 - 1), 0.4)

    def test_noiseless_waveform_has_small_floor(self):
        result = self.measured(0.0, periods=64)
        self.assertLess(result["sigma"], 30e-15)

    def test_edge_error_adds_in_quadrature(self):
        # Independent error e on every crossing adds 2 e^2 to every period and makes neighbouring
        # intervals anticorrelated.
        result = self.measured(300e-15, floor=100e-15, seed=4)
        expected = math.sqrt(300e-15 ** 2 + 2 * 100e-15 ** 2)
        self.assertLess(abs(result["sigma"] / expected - 1), 0.08)
        self.assertLess(result["lag_one"], -0.2)

    def test_drift_is_removed(self):
        # The period settles by 0.4 % over the window, as after the start kick.
        times = ring_events(1000, PERIOD, 300e-15, 3)
        span = times[-1] - times[0]
        times = times - 4e-3 * span * (1 - np.exp(-(times - times[0]) / span))
        waves = ring_waves(times)
        result = ring_jitter.window_jitter(tap_events(waves, times[0] - 0.1e-9, times[-1] + 0.1e-9), 16)
        self.assertLess(abs(result["sigma"] / 300e-15 - 1), 0.08)

    def test_too_few_periods_fail(self):
        times = ring_events(10, PERIOD, 300e-15, 3)
        waves = ring_waves(times)
        with self.assertRaisesRegex(ring_jitter.InputError, "10 periods in the window, fewer than 16"):
            ring_jitter.window_jitter(tap_events(waves, times[0] - 0.1e-9, times[-1] + 0.1e-9), 16)

    def test_missing_crossing_fails(self):
        times = ring_events(40, PERIOD, 300e-15, 3)
        waves = ring_waves(times)
        events = tap_events(waves, times[0] - 0.1e-9, times[-1] + 0.1e-9)
        events[3] = np.delete(events[3], 20)
        with self.assertRaisesRegex(ring_jitter.InputError, "out of order"):
            ring_jitter.window_jitter(events, 16)


class Crossings(unittest.TestCase):
    def test_cubic_between_uneven_points(self):
        generator = np.random.default_rng(8)
        time = np.sort(generator.uniform(0.0, 10e-9, 600))
        value = 0.9 + 0.6 * np.sin(2 * math.pi * 0.5e9 * time)
        edges = ring_jitter.rising_edges(time, value, 0.9, 0.0, 10e-9, 0.1)
        expected = np.arange(1, 5) * 2e-9
        self.assertEqual(len(edges), 4)
        self.assertLess(np.max(np.abs(edges - expected)), 20e-15)

    def test_hysteresis_rejects_a_glitch(self):
        time = np.linspace(0.0, 3e-9, 301)
        value = np.where((time > 1e-9) & (time < 1.05e-9), 0.95, 0.0) + np.where(time > 2e-9, 1.8, 0.0)
        edges = ring_jitter.rising_edges(time, value, 0.9, 0.0, 3e-9, 0.18)
        self.assertEqual(len(edges), 2)
        edges = ring_jitter.rising_edges(time, value - np.where((time > 1.06e-9) & (time < 1.9e-9), 0.5, 0.0),
                                         0.9, 0.0, 3e-9, 0.18)
        self.assertEqual(len(edges), 2)


class Diffusion(unittest.TestCase):
    def test_closed_form(self):
        period = 1.0 / 750e6
        sigma, constant = ring_jitter.diffusion(500e-15, 100e-15, period, 1.0 / 3.0)
        self.assertAlmostEqual(sigma / math.sqrt(500e-15 ** 2 - 100e-15 ** 2), 1.0, places=12)
        self.assertAlmostEqual(constant / (sigma ** 2 / period), 1.0, places=12)

    def test_design_note_figure(self):
        # c = 7.0e-17 s behind a first-order 2 MHz loop is the 1.7 ps of the jitter budget.
        self.assertAlmostEqual(ring_jitter.tracked_jitter(7.0e-17, first_order(2e6)) * 1e12, 1.67, places=2)

    def test_floor_too_high_fails(self):
        with self.assertRaisesRegex(ring_jitter.InputError, "noiseless window"):
            ring_jitter.diffusion(300e-15, 120e-15, 1.0 / 750e6, 1.0 / 3.0)

    def test_no_jitter_fails(self):
        with self.assertRaisesRegex(ring_jitter.InputError, "no period jitter"):
            ring_jitter.diffusion(0.0, 0.0, 1.0 / 750e6, 1.0 / 3.0)


# BEHIND THE LOOP

class TrackedJitter(unittest.TestCase):
    def test_first_order_closed_form(self):
        # sigma^2 = D / (4 pi f_L) behind |E| = f / sqrt(f^2 + f_L^2)
        for loop_hz in (0.5e6, 2e6, 40e6):
            jitter = ring_jitter.tracked_jitter(3e-16, first_order(loop_hz))
            self.assertAlmostEqual(jitter / math.sqrt(3e-16 / (4 * math.pi * loop_hz)), 1.0, delta=1e-4)

    def test_factor_two_fails(self):
        # A loop of half or twice the corner is off by sqrt(2), and so is a spectrum of D / (pi^2 f^2)
        # or D / (4 pi^2 f^2) in place of D / (2 pi^2 f^2).
        jitter = ring_jitter.tracked_jitter(3e-16, first_order(2e6))
        for loop_hz in (1e6, 4e6):
            self.assertGreater(abs(jitter / math.sqrt(3e-16 / (4 * math.pi * loop_hz)) - 1), 0.25)
        self.assertGreater(abs(ring_jitter.tracked_jitter(6e-16, first_order(2e6)) / jitter - 1), 0.25)

    def test_table_ends_in_both_directions(self):
        # Below the table |E| goes as f and above it holds at 1, which a first-order loop meets
        # when the table reaches well past its corner on both sides.
        expected = math.sqrt(3e-16 / (4 * math.pi * 2e6))
        for lowest, highest in ((1e5, 1e11), (1e3, 4e8), (1e5, 4e8)):
            jitter = ring_jitter.tracked_jitter(3e-16, first_order(2e6, lowest, highest))
            self.assertAlmostEqual(jitter / expected, 1.0, delta=3e-3)
        # A table that stops short of the corner above holds 1, more than the loop's own |E|.
        short = ring_jitter.tracked_jitter(3e-16, first_order(2e6, 1e3, 2e6))
        self.assertGreater(short / expected, 1.05)

    def test_piecewise_rules_on_a_flat_table(self):
        # |E| = c from f1 to f2 gives D / (2 pi^2) (c^2 / f1 + c^2 (1 / f1 - 1 / f2) + max(c, 1)^2 / f2).
        f1, f2 = 1e6, 1e8
        for value in (0.5, 1.3):
            jitter = ring_jitter.tracked_jitter(3e-16, (np.array([f1, f2]), np.array([value, value])))
            expected = 3e-16 / (2 * math.pi ** 2) * (value ** 2 / f1 + value ** 2 * (1 / f1 - 1 / f2)
                                                     + max(value, 1.0) ** 2 / f2)
            self.assertAlmostEqual(jitter / math.sqrt(expected), 1.0, delta=1e-4)

    def test_higher_order_loop_is_bounded_from_above(self):
        # |E| = f^2 / (f^2 + f_L^2) of a second-order loop, tabulated from well under its corner and
        # from just under it: the shorter table can only raise the figure.
        frequency = np.geomspace(1e3, 1e11, 401)
        magnitude = frequency ** 2 / (frequency ** 2 + 2e6 ** 2)
        whole = ring_jitter.tracked_jitter(3e-16, (frequency, magnitude))
        keep = frequency >= 1e6
        short = ring_jitter.tracked_jitter(3e-16, (frequency[keep], magnitude[keep]))
        self.assertLess(whole, math.sqrt(3e-16 / (4 * math.pi * 2e6)))
        self.assertGreater(short, whole)

    def test_loop_corner(self):
        self.assertAlmostEqual(ring_jitter.loop_corner(first_order(2e6)) / 2e6, 1.0, delta=1e-3)
        # Under the table's first point the corner follows |E| proportional to f.
        self.assertAlmostEqual(ring_jitter.loop_corner((np.array([1e6, 1e7]), np.array([0.8, 0.9]))),
                               1e6 * 0.7071068 / 0.8, delta=1.0)
        # The first crossing counts, on a log-log line between the points.
        corner = ring_jitter.loop_corner((np.array([1e6, 4e6, 1e7, 2e7]), np.array([0.5, 1.0, 0.6, 1.2])))
        self.assertAlmostEqual(corner, 1e6 * 4 ** 0.5, delta=1.0)
        with self.assertRaisesRegex(ring_jitter.InputError, "stays under 0.707"):
            ring_jitter.loop_corner((np.array([1e6, 1e7]), np.array([0.1, 0.5])))

    def test_bad_transfer_arrays_fail(self):
        frequency = np.array([1e6, 1e7, 1e8])
        for magnitude, phrase in ((np.array([0.1, -0.2, 1.0]), "negative magnitude"),
                                  (np.array([0.1, np.nan, 1.0]), "not finite"),
                                  (np.array([0.1, np.inf, 1.0]), "not finite"),
                                  (np.array([0.1, 1.0]), "at least 2 points")):
            with self.assertRaisesRegex(ring_jitter.InputError, phrase):
                ring_jitter.tracked_jitter(3e-16, (frequency, magnitude))
        for points, phrase in ((np.array([1e6, 1e6, 1e8]), "do not increase"),
                               (np.array([1e7, 1e6, 1e8]), "do not increase"),
                               (np.array([0.0, 1e6, 1e8]), "is not positive")):
            with self.assertRaisesRegex(ring_jitter.InputError, phrase):
                ring_jitter.supply_jitter(0.025, flat_rejection(), 2e-3, 1e8, (points, np.array([0.1, 0.5, 1.0])))
        with self.assertRaisesRegex(ring_jitter.InputError, "at least 2 points"):
            ring_jitter.tracked_jitter(3e-16, (np.array([1e6]), np.array([0.5])))


class TransferFile(Folder):
    ROWS = ["0.3,0.02,-140,35000", "1,0.05,170,33000", "45,0.8,63,32800", "200,1.3,-1,32775"]

    def read(self, rows, header="mhz,magnitude,phase_deg,bits"):
        return ring_jitter.read_transfer(self.write("transfer.csv", "\n".join([header, *rows]) + "\n"))

    def refused(self, rows, phrase, header="mhz,magnitude,phase_deg,bits"):
        with self.assertRaisesRegex(ring_jitter.InputError, phrase):
            self.read(rows, header)

    def test_reads_the_model_table(self):
        frequency, magnitude = self.read(self.ROWS)
        self.assertEqual(list(frequency), [0.3e6, 1e6, 45e6, 200e6])
        self.assertEqual(list(magnitude), [0.02, 0.05, 0.8, 1.3])

    def test_missing_file(self):
        with self.assertRaisesRegex(ring_jitter.InputError, "cannot open"):
            ring_jitter.read_transfer(os.path.join(self.folder.name, "none.csv"))

    def test_empty_file(self):
        path = self.write("transfer.csv", "")
        with self.assertRaisesRegex(ring_jitter.InputError, "empty file"):
            ring_jitter.read_transfer(path)

    def test_wrong_header(self):
        self.refused(self.ROWS, "header is", header="mhz,uipp,capped")

    def test_one_row(self):
        self.refused(self.ROWS[:1], "fewer than 2 rows")

    def test_short_row(self):
        self.refused([*self.ROWS[:2], "45,0.8,63", self.ROWS[3]], "3 fields, header has 4")

    def test_garbled_number(self):
        self.refused([*self.ROWS[:2], "45,0.8x,63,32800", self.ROWS[3]], "is not a finite number")

    def test_not_finite(self):
        for value in ("nan", "inf"):
            self.refused([*self.ROWS[:2], f"45,{value},63,32800", self.ROWS[3]], "is not a finite number")

    def test_negative_magnitude(self):
        self.refused([*self.ROWS[:2], "45,-0.8,63,32800", self.ROWS[3]], "negative magnitude")

    def test_frequency_backwards_or_repeated(self):
        self.refused([self.ROWS[1], self.ROWS[0], *self.ROWS[2:]], "mhz does not increase")
        self.refused([self.ROWS[0], self.ROWS[0], *self.ROWS[2:]], "mhz does not increase")

    def test_zero_frequency(self):
        self.refused(["0,0.02,-140,35000", *self.ROWS[1:]], "is not positive")


# SUPPLY SHARE

def flat_rejection(value=0.05):
    frequency = np.geomspace(1e5, 1e8, 31)
    return frequency, np.full(len(frequency), value)


class SupplyShare(unittest.TestCase):
    def test_flat_sensitivity_closed_form(self):
        sensitivity, rms, band, loop = 0.025, 2e-3, 100e6, 2e6
        ring, buffer = ring_jitter.supply_jitter(sensitivity, flat_rejection(), rms, band, first_order(loop))
        density = rms ** 2 / band
        expected = sensitivity * math.sqrt(density * math.atan(band / loop) / (4 * math.pi ** 2 * loop))
        self.assertLess(abs(ring / expected - 1), 1e-4)
        self.assertEqual(buffer, 0.0)
        for other in (1e6, 4e6):
            ring, _ = ring_jitter.supply_jitter(sensitivity, flat_rejection(), rms, band, first_order(other))
            self.assertGreater(abs(ring / expected - 1), 0.25)

    def test_supply_behind_a_flat_table(self):
        # |E| = 0.5 from 1 to 10 MHz: 0.25 / (1 MHz)^2 below, 0.25 / f^2 within, 1 / f^2 above
        transfer = (np.array([1e6, 1e7]), np.array([0.5, 0.5]))
        ring, buffer = ring_jitter.supply_jitter(0.025, flat_rejection(), 2e-3, 1e8, transfer, 20e-12)
        density = 4e-6 / 1e8
        constant = 0.025 ** 2 * density / (4 * math.pi ** 2)
        expected = constant * (0.25 / 1e6 + 0.25 * (1 / 1e6 - 1 / 1e7) + (1 / 1e7 - 1 / 1e8))
        self.assertAlmostEqual(ring / math.sqrt(expected), 1.0, delta=1e-3)
        expected = 400e-24 * density * (0.25 * 1e6 / 3 + 0.25 * 9e6 + 9e7)
        self.assertAlmostEqual(buffer / math.sqrt(expected), 1.0, delta=1e-3)

    def test_rising_transfer_raises_the_result(self):
        frequency = np.geomspace(1e5, 1e8, 31)
        rising = np.where(frequency > 1e6, 0.05 * frequency / 1e6, 0.05)
        flat, _ = ring_jitter.supply_jitter(0.025, flat_rejection(), 2e-3, 100e6, first_order(2e6))
        raised, _ = ring_jitter.supply_jitter(0.025, (frequency, rising), 2e-3, 100e6, first_order(2e6))
        self.assertGreater(raised, 1.5 * flat)

    def test_better_rejection_never_lowers_the_dc_figure(self):
        frequency = np.geomspace(1e5, 1e8, 31)
        falling = 0.05 * (1e5 / frequency)
        flat, _ = ring_jitter.supply_jitter(0.025, flat_rejection(), 2e-3, 100e6, first_order(2e6))
        lowered, _ = ring_jitter.supply_jitter(0.025, (frequency, falling), 2e-3, 100e6, first_order(2e6))
        self.assertAlmostEqual(lowered / flat, 1.0, places=6)

    def test_rising_transfer_scales_as_its_square(self):
        # A transfer twice its DC value from 1 kHz on doubles the sensitivity over the whole band.
        frequency = np.array([1e3, 1e3 * 1.0001, 1e8])
        transfer = np.array([0.05, 0.1, 0.1])
        flat, _ = ring_jitter.supply_jitter(0.025, (frequency, np.full(3, 0.05)), 2e-3, 100e6, first_order(2e6))
        doubled, _ = ring_jitter.supply_jitter(0.025, (frequency, transfer), 2e-3, 100e6, first_order(2e6))
        self.assertLess(abs(doubled / flat - 2.0), 1e-3)

    def test_buffer_term_closed_form(self):
        slope, rms, band, loop = 20e-12, 2e-3, 100e6, 2e6
        _, buffer = ring_jitter.supply_jitter(0.0, flat_rejection(), rms, band, first_order(loop), slope)
        expected = slope * math.sqrt(rms ** 2 / band * (band - loop * math.atan(band / loop)))
        self.assertAlmostEqual(buffer / expected, 1.0, delta=1e-4)

    def test_short_rejection_fails(self):
        frequency = np.geomspace(1e5, 5e7, 21)
        with self.assertRaisesRegex(ring_jitter.InputError, "ends at"):
            ring_jitter.supply_jitter(0.025, (frequency, np.full(21, 0.05)), 2e-3, 100e6, first_order(2e6))


# NOISE SOURCES

def spectrum_text(frequency, values, name="onoise_spectrum"):
    rows = [f" {f:.10e}  {v:.10e}" for f, v in zip(frequency, values)]
    return f" frequency {name}\n" + "\n".join(rows) + "\n"


class Densities(Folder):
    GRID = np.geomspace(1e5, 1e10, 51)

    def sources(self, density_p, density_n):
        paths = {}
        for name, value in (("out_p", density_p), ("out_n", density_n)):
            # flicker below 10 MHz on a white floor
            values = value * np.sqrt(1 + 1e7 / self.GRID)
            paths[name] = self.write(f"{name}.txt", spectrum_text(self.GRID, values))
        paths["ictl"] = self.write("ictl.txt", spectrum_text(self.GRID, np.full(51, 4e-8)))
        paths["vring"] = self.write("vring.txt", spectrum_text(self.GRID, np.full(51, 1e-7)))
        arguments = []
        for name, path in paths.items():
            arguments += [f"--{name}", path]
        return arguments + ["--stage_hz", "750e6", "--bias_hz", "2e6", "--step_s", "50e-12"]

    def figures(self, run):
        self.assertEqual(run.returncode, 0, run.stderr)
        return {name: float(value) for name, value in (line.split(" = ") for line in run.stdout.splitlines())}

    def test_worst_output_in_both_orders(self):
        white = 3e-12 * math.sqrt(1 + 1e7 / 750e6)
        for density_p, density_n in ((3e-12, 2e-12), (2e-12, 3e-12)):
            figures = self.figures(self.run_script("densities", *self.sources(density_p, density_n)))
            self.assertAlmostEqual(figures["ring_noise_density"] / white, 1.0, places=3)
            self.assertAlmostEqual(figures["ring_noise_sigma"] / (white / math.sqrt(2 * 50e-12)), 1.0, places=3)
            self.assertAlmostEqual(figures["ring_noise_low_ratio"], math.sqrt(6) / math.sqrt(1 + 1e7 / 750e6),
                                   delta=0.02)

    def test_bias_nets_for_the_record(self):
        figures = self.figures(self.run_script("densities", *self.sources(2e-12, 2e-12)))
        self.assertAlmostEqual(figures["ictl_noise_v_density"] / 4e-8, 1.0, places=5)
        self.assertAlmostEqual(figures["vring_noise_v_density"] / 1e-7, 1.0, places=5)

    def test_ring_without_a_regulator(self):
        arguments = self.sources(2e-12, 2e-12)
        at = arguments.index("--vring")
        del arguments[at:at + 2]
        figures = self.figures(self.run_script("densities", *arguments))
        self.assertNotIn("vring_noise_v_density", figures)
        self.assertAlmostEqual(figures["ictl_noise_v_density"] / 4e-8, 1.0, places=5)

    def test_frequency_outside_the_spectrum_fails(self):
        arguments = self.sources(2e-12, 2e-12)
        arguments[arguments.index("--stage_hz") + 1] = "2e10"
        run = self.run_script("densities", *arguments)
        self.assertEqual(run.returncode, 1)
        self.assertIn("not 2e+10 Hz", run.stderr)


# WHOLE MEASUREMENT

class Measurement(Folder):
    def write_runs(self, sigma_t=400e-15, floor=20e-15, clock_jitter=0.0, raised_delays=(95e-12, 95e-12),
                   clock_noise_only=True):
        """The noisy run, a quiet then a noisy stretch at vdd, and the raised run at vdd + 50 mV,
        0.2 % faster with its own buffer delays, over the first periods of the quiet stretch."""
        quiet = ring_events(40, PERIOD, 0.0, 11, floor=floor)
        noisy = ring_events(300, PERIOD, sigma_t, 12, start=quiet[-1] + PERIOD / 8, floor=floor)
        times = np.concatenate((quiet, noisy))
        run = os.path.join(self.folder.name, "run.txt")
        jitter_from = noisy[0] if clock_noise_only else 0.0
        write_waves(run, ring_waves(times, clock_jitter=clock_jitter, jitter_from=jitter_from))
        raised = ring_events(40, PERIOD * 0.998, 0.0, 13, floor=floor)
        supply = os.path.join(self.folder.name, "raised.txt")
        write_waves(supply, ring_waves(raised, raised_delays[0], VDD + 0.05, complement_delay=raised_delays[1]))
        windows = {"quiet": (quiet[0] - 0.05e-9, quiet[-1] + 0.05e-9), "noisy": (noisy[0] - 0.05e-9, noisy[-1] + 0.05e-9),
                   "supply": (quiet[0] - 0.05e-9, quiet[0] + 8.5 * PERIOD)}
        return run, supply, windows

    def rejection(self, value=0.05, vector="mag(v(vring))"):
        frequency = np.geomspace(1e5, 1e8, 31)
        return self.write("rejection.txt", spectrum_text(frequency, np.full(31, value), vector))

    def test_rejection_of_a_ring_on_vdd(self):
        run, supply, windows = self.write_runs()
        regulated = self.figures(self.run_script(*self.arguments(run, supply, windows, self.rejection(0.05))))
        arguments = self.arguments(run, supply, windows, self.rejection(1.0, "mag(v(vdd))"))
        plain = self.figures(self.run_script(*arguments, "--rejection_vector", "mag(v(vdd))"))
        self.assertAlmostEqual(plain["ring_supply_jitter_ps"] / regulated["ring_supply_jitter_ps"], 1.0, places=6)
        self.assertEqual(self.run_script(*arguments).returncode, 1)

    def arguments(self, run, supply, windows, rejection):
        taps = ",".join(f"{positive}:{negative}" for positive, negative in TAPS)
        arguments = ["jitter", "--clocks", run, "--supply_clocks", supply, "--clock", "v(ck0)",
                     "--complement", "v(ck180)", "--taps", taps, "--vdd", str(VDD), "--step_v", "0.05",
                     "--rejection", rejection, "--transfer", self.transfer(), "--supply_rms", "2e-3",
                     "--supply_hz", "1e8", "--max_error", "0.05"]
        for label, (start, stop) in windows.items():
            arguments += [f"--{label}", f"{start:.12e},{stop:.12e}"]
        return arguments

    def figures(self, run):
        self.assertEqual(run.returncode, 0, run.stderr)
        return {name: float(value) for name, value in (line.split(" = ") for line in run.stdout.splitlines())}

    def test_figures(self):
        run, supply, windows = self.write_runs()
        figures = self.figures(self.run_script(*self.arguments(run, supply, windows, self.rejection())))
        self.assertLess(abs(figures["ring_period_jitter_fs"] / 400 - 1), 0.12)
        constant = (figures["ring_period_jitter_fs"] * 1e-15) ** 2 / (figures["ring_period_ps"] * 1e-12)
        self.assertAlmostEqual(figures["ring_diffusion_s"] / constant, 1.0, places=4)
        self.assertAlmostEqual(figures["ring_tap_rj_ps"] / (math.sqrt(constant / (4 * math.pi * 2e6)) * 1e12), 1.0,
                               delta=2e-4)
        self.assertAlmostEqual(figures["loop_bandwidth_mhz"], 2.0, delta=2e-3)
        # The buffered clock follows the tap, so it adds no edge jitter of its own.
        self.assertEqual(figures["ring_clock_edge_resolved"], 1)
        self.assertLess(figures["ring_clock_edge_jitter_fs"], 150)
        self.assertLess(figures["ring_rj_ps"] / figures["ring_tap_rj_ps"] - 1, 0.01)
        # 0.2 % faster at 50 mV more is 0.4 % per 100 mV, and 5 ps less delay is -10 ps per 100 mV.
        self.assertAlmostEqual(figures["supply_sensitivity_pct"], 0.4, delta=0.01)
        self.assertAlmostEqual(figures["buffer_delay_ps_per_100mv"], -10.0, delta=0.5)
        for name in ("psrr_1mhz_db", "psrr_10mhz_db", "psrr_100mhz_db"):
            self.assertAlmostEqual(figures[name], 26.02, places=2)
        ring, buffer = ring_jitter.supply_jitter(0.04, ring_jitter.read_spectrum(self.rejection(), "mag(v(vring))"),
                                                 2e-3, 1e8, first_order(2e6), -100e-12)
        self.assertAlmostEqual(figures["ring_supply_jitter_ps"] / (math.hypot(ring, buffer) * 1e12), 1.0, delta=0.03)

    def test_clock_edge_jitter_passes_unfiltered(self):
        run, supply, windows = self.write_runs(clock_jitter=300e-15)
        figures = self.figures(self.run_script(*self.arguments(run, supply, windows, self.rejection())))
        self.assertAlmostEqual(figures["ring_clock_edge_jitter_fs"] / 300, 1.0, delta=0.15)
        expected = math.hypot(figures["ring_tap_rj_ps"], 0.3)
        self.assertAlmostEqual(figures["ring_rj_ps"] / expected, 1.0, delta=0.02)

    def test_noise_scale_divides_out(self):
        run, supply, windows = self.write_runs(sigma_t=800e-15)
        scaled = self.figures(self.run_script(*self.arguments(run, supply, windows, self.rejection()),
                                              "--noise_scale", "2"))
        plain = self.figures(self.run_script(*self.arguments(run, supply, windows, self.rejection())))
        self.assertAlmostEqual(scaled["ring_period_jitter_fs"] / plain["ring_period_jitter_fs"], 0.5, places=5)
        self.assertAlmostEqual(scaled["ring_diffusion_s"] / plain["ring_diffusion_s"], 0.25, places=5)
        self.assertAlmostEqual(scaled["supply_sensitivity_pct"], plain["supply_sensitivity_pct"], places=6)

    def test_unresolved_clock_edge_is_left_out(self):
        # Edge error on the clock alone, as badly timed sharp edges give, in the quiet window too
        run, supply, windows = self.write_runs(clock_jitter=300e-15, sigma_t=200e-15, clock_noise_only=False)
        figures = self.figures(self.run_script(*self.arguments(run, supply, windows, self.rejection())))
        self.assertEqual(figures["ring_clock_edge_resolved"], 0)
        self.assertEqual(figures["ring_rj_ps"], figures["ring_tap_rj_ps"])

    def test_worst_buffer_delay_in_both_orders(self):
        for delays in ((95e-12, 98e-12), (98e-12, 95e-12)):
            run, supply, windows = self.write_runs(raised_delays=delays)
            figures = self.figures(self.run_script(*self.arguments(run, supply, windows, self.rejection())))
            self.assertAlmostEqual(figures["buffer_delay_ps_per_100mv"], -10.0, delta=0.5)

    def test_too_few_periods_for_the_error_fail(self):
        run, supply, windows = self.write_runs()
        arguments = self.arguments(run, supply, windows, self.rejection())
        arguments[arguments.index("--max_error") + 1] = "0.03"
        result = self.run_script(*arguments)
        self.assertEqual(result.returncode, 1)
        self.assertIn("299 periods give sigma_T within 3.4 %, not 3.0 %", result.stderr)

    def test_high_floor_fails(self):
        run, supply, windows = self.write_runs(sigma_t=100e-15, floor=60e-15)
        result = self.run_script(*self.arguments(run, supply, windows, self.rejection()))
        self.assertEqual(result.returncode, 1)
        self.assertIn("noiseless window", result.stderr)

    def test_faster_loop_lowers_the_figures(self):
        # A first-order loop of 8 MHz halves the ring's share and lowers the supply's.
        run, supply, windows = self.write_runs()
        slow = self.figures(self.run_script(*self.arguments(run, supply, windows, self.rejection())))
        arguments = self.arguments(run, supply, windows, self.rejection())
        arguments[arguments.index("--transfer") + 1] = self.transfer(8e6)
        fast = self.figures(self.run_script(*arguments))
        self.assertAlmostEqual(fast["ring_tap_rj_ps"] / slow["ring_tap_rj_ps"], 0.5, delta=1e-3)
        self.assertLess(fast["ring_supply_jitter_ps"], slow["ring_supply_jitter_ps"])
        self.assertAlmostEqual(fast["loop_bandwidth_mhz"], 8.0, delta=8e-3)

    def test_bad_transfer_fails(self):
        run, supply, windows = self.write_runs()
        for text, phrase in (("mhz,magnitude,phase_deg,bits\n1,0.1,0,100\n", "fewer than 2 rows"),
                             ("mhz,magnitude,phase_deg,bits\n1,0.1,0,100\n1,0.2,0,100\n", "mhz does not increase"),
                             ("mhz,magnitude,phase_deg,bits\n1,0.1,0,100\n10,-0.2,0,100\n", "negative magnitude")):
            arguments = self.arguments(run, supply, windows, self.rejection())
            arguments[arguments.index("--transfer") + 1] = self.write("bad.csv", text)
            result = self.run_script(*arguments)
            self.assertEqual(result.returncode, 1)
            self.assertIn(phrase, result.stderr)
            self.assertEqual(result.stdout, "")
        arguments = self.arguments(run, supply, windows, self.rejection())
        arguments[arguments.index("--transfer") + 1] = os.path.join(self.folder.name, "none.csv")
        result = self.run_script(*arguments)
        self.assertEqual(result.returncode, 1)
        self.assertIn("cannot open", result.stderr)

    def test_window_outside_the_waveform_fails(self):
        run, supply, windows = self.write_runs()
        windows["noisy"] = (windows["noisy"][0], windows["noisy"][1] + 5e-9)
        result = self.run_script(*self.arguments(run, supply, windows, self.rejection()))
        self.assertEqual(result.returncode, 1)
        self.assertIn("lies outside the waveform", result.stderr)


# REFUSED INPUTS

class Refused(Folder):
    def refused(self, text, phrase):
        path = self.write("case.txt", text)
        run = self.run_script("densities", "--out_p", path, "--out_n", path, "--ictl", path, "--vring", path,
                              "--stage_hz", "750e6", "--bias_hz", "2e6", "--step_s", "50e-12")
        self.assertEqual(run.returncode, 1, f"accepted: {phrase}")
        self.assertIn(phrase, run.stderr)
        self.assertEqual(run.stdout, "")

    def good_rows(self):
        return [f"{f:.6e} 2e-12" for f in np.geomspace(1e5, 1e10, 11)]

    def test_missing_file(self):
        run = self.run_script("densities", "--out_p", os.path.join(self.folder.name, "none.txt"), "--out_n", "x",
                              "--ictl", "x", "--vring", "x", "--stage_hz", "750e6", "--bias_hz", "2e6",
                              "--step_s", "50e-12")
        self.assertEqual(run.returncode, 1)
        self.assertIn("cannot open", run.stderr)

    def test_empty_file(self):
        self.refused("", "empty file")

    def test_header_only(self):
        self.refused("frequency onoise_spectrum\n", "fewer than 2 rows")

    def test_wrong_header(self):
        self.refused("frequency inoise_spectrum\n" + "\n".join(self.good_rows()), "not frequency onoise_spectrum")

    def test_short_row(self):
        rows = self.good_rows()
        rows[3] = rows[3].split()[0]
        self.refused("frequency onoise_spectrum\n" + "\n".join(rows), "1 fields, header has 2")

    def test_garbled_number(self):
        rows = self.good_rows()
        rows[2] = rows[2].replace("e", "x", 1)
        self.refused("frequency onoise_spectrum\n" + "\n".join(rows), "is not a finite number")

    def test_nan(self):
        rows = self.good_rows()
        rows[4] = rows[4].split()[0] + " nan"
        self.refused("frequency onoise_spectrum\n" + "\n".join(rows), "is not a finite number")

    def test_frequency_backwards(self):
        rows = self.good_rows()
        rows[3], rows[4] = rows[4], rows[3]
        self.refused("frequency onoise_spectrum\n" + "\n".join(rows), "frequency does not increase")

    def test_negative_density(self):
        rows = self.good_rows()
        rows[1] = rows[1].split()[0] + " -1e-9"
        self.refused("frequency onoise_spectrum\n" + "\n".join(rows), "negative value")

    def clocks_refused(self, text, phrase):
        path = self.write("clocks.txt", text)
        rejection = self.write("rejection.txt", spectrum_text(np.geomspace(1e5, 1e8, 4), np.full(4, 0.1),
                                                               "mag(v(vring))"))
        taps = ",".join(f"{positive}:{negative}" for positive, negative in TAPS)
        run = self.run_script("jitter", "--clocks", path, "--supply_clocks", path, "--clock", "v(ck0)",
                              "--complement", "v(ck180)", "--taps", taps, "--vdd", "1.8", "--step_v", "0.05",
                              "--quiet", "0,1e-9", "--noisy", "0,1e-9", "--supply", "0,1e-9",
                              "--rejection", rejection, "--transfer", self.transfer(), "--supply_rms", "2e-3",
                              "--supply_hz", "1e8")
        self.assertEqual(run.returncode, 1, f"accepted: {phrase}")
        self.assertIn(phrase, run.stderr)
        self.assertEqual(run.stdout, "")

    def test_empty_clock_file(self):
        self.clocks_refused("", "empty file")

    def test_wrong_clock_header(self):
        self.clocks_refused(" time v(ck0)\n 0 0\n 1e-9 1\n", "header is")

    def test_garbled_clock_file(self):
        row = " ".join(["0"] * len(COLUMNS))
        self.clocks_refused(" " + " ".join(COLUMNS) + f"\n {row}\n {row.replace('0', '1e-9', 1)[:-1]}x\n",
                            "is not a finite number")

    def test_clock_file_backwards_in_time(self):
        row = " ".join(["0"] * (len(COLUMNS) - 1))
        self.clocks_refused(" " + " ".join(COLUMNS) + f"\n 2e-9 {row}\n 1e-9 {row}\n", "time does not increase")

    def test_too_few_periods_in_the_waveform(self):
        times = ring_events(10, PERIOD, 300e-15, 3)
        path = os.path.join(self.folder.name, "clocks.txt")
        write_waves(path, ring_waves(times))
        rejection = self.write("rejection.txt", spectrum_text(np.geomspace(1e5, 1e8, 4), np.full(4, 0.1),
                                                               "mag(v(vring))"))
        window = f"{times[0] - 0.05e-9:.12e},{times[-1] + 0.05e-9:.12e}"
        taps = ",".join(f"{positive}:{negative}" for positive, negative in TAPS)
        run = self.run_script("jitter", "--clocks", path, "--supply_clocks", path, "--clock", "v(ck0)",
                              "--complement", "v(ck180)", "--taps", taps, "--vdd", "1.8", "--step_v", "0.05",
                              "--quiet", window, "--noisy", window, "--supply", window, "--rejection", rejection,
                              "--transfer", self.transfer(), "--supply_rms", "2e-3", "--supply_hz", "1e8")
        self.assertEqual(run.returncode, 1)
        self.assertIn("10 periods in the window, fewer than 16", run.stderr)


if __name__ == "__main__":
    unittest.main()
