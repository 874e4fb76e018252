#!/usr/bin/env python3
"""Self-checking bench of nitideye_logic closed around the plant."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from bench import SimulationError, build, run_case   # noqa: E402
from lock_time import lock_time_us                   # noqa: E402
from plant import Plant, PlantError                  # noqa: E402

RING_TARGET_HZ = 750e6
STATE_LOCKED = 6

# name, plant options, simulated limit in us, expected failure code (None for a lock)
CASES = [
    ("lock_0ppm", {"ppm": 0.0}, 60.0, None),
    ("lock_plus300ppm", {"ppm": 300.0}, 60.0, None),
    ("lock_minus300ppm", {"ppm": -300.0}, 60.0, None),
    ("stopped_ring", {"ppm": 0.0, "ring_scale": 0.0}, 20.0, 1),
    ("static_input", {"ppm": 0.0, "static_data": 1}, 60.0, 4),
    ("band_too_slow", {"ppm": 0.0, "ring_scale": "slow"}, 20.0, 2),
    ("band_too_fast", {"ppm": 0.0, "ring_scale": "fast"}, 20.0, 2),
    ("fine_gain_negative", {"ppm": 0.0, "plant": "fine reversed"}, 30.0, 3),
]


def reach_scale(plant_path, side):
    """Ring scale that puts band 31 5 % under the target, or band 0 5 % over it.

    A fixed scale of 0.6 leaves 750 MHz inside the bands of a plant whose band 31 runs above
    1.25 GHz, so the scale is taken from the plant.
    """
    with Plant(plant_path) as plant:
        if side == "slow":
            return min(0.6, 0.95 * RING_TARGET_HZ / plant.frequency_hz(31, 128))
        return 1.05 * RING_TARGET_HZ / plant.frequency_hz(0, 128)


def reversed_fine_plant(plant_path, work):
    """Copy of the plant file with every fine ratio inverted, so the fine gain is negative."""
    lines = Path(plant_path).read_text().splitlines()
    out = [f"# written by tb/logic_bench.py from {Path(plant_path).name}, fine ratios inverted"]
    found = False
    for line in lines:
        key = line.split("=", 1)[0].strip()
        if key == "ring_fine_ratio" and not line.lstrip().startswith("#"):
            ratios = [float(value) for value in line.split("=", 1)[1].split()]
            line = "ring_fine_ratio = " + " ".join(f"{1.0 / ratio:.6f}" for ratio in ratios)
            found = True
        out.append(line)
    if not found:
        raise PlantError(f"{plant_path} has no ring_fine_ratio")
    path = work / "plant_fine_reversed.txt"
    path.write_text("\n".join(out) + "\n")
    return path


def judge_lock(result, limit_us):
    lock_time, locked = lock_time_us(result["word_record"], limit_us)
    if locked and result["failure_code"] == 0:
        return True, f"locked at {lock_time:.3f} us, band {result['lock_band']} fine {result['lock_fine']}"
    if result["outcome"] == "limit":
        return False, f"time-out at {limit_us:g} us without lock (failure code {result['failure_code']})"
    return False, f"no lock ({result['outcome']}, failure code {result['failure_code']})"


def judge_failure(result, limit_us, expected):
    ever_locked = any(locked for _, locked, _ in result["word_record"])
    code = result["failure_code"]
    if result["outcome"] == "limit":
        return False, f"time-out at {limit_us:g} us, failure code {code} (expected {expected})"
    if result["outcome"] != "failure":
        return False, f"ended by {result['outcome']}, failure code {code} (expected {expected})"
    if ever_locked:
        return False, f"locked before failure code {code}"
    if code != expected:
        return False, f"failure code {code}, expected {expected}"
    return True, f"failure code {code} at {result['simulated_us']:.2f} us"


def judge_nearest_band(result):
    band = result["band_searched"]
    if band is None:
        return False, "the band search never finished"
    frequencies = result["band_frequencies_hz"]
    nearest = min(range(len(frequencies)), key=lambda index: abs(frequencies[index] - RING_TARGET_HZ))
    detail = (f"band {band} ({frequencies[band] / 1e6:.2f} MHz), nearest {nearest} "
              f"({frequencies[nearest] / 1e6:.2f} MHz)")
    return band == nearest, detail


def judge_override(result, limit_us, band, fine):
    """Lock on codes written through the register port, with the registers read back after it."""
    passed, reason = judge_lock(result, limit_us)
    if not passed:
        return False, reason
    control, band_override, fine_override, status, failure, errors, band_used, fine_used = result["registers"]
    problems = []
    if result["band_searched"] != band or band_used != band:
        problems.append(f"band {result['band_searched']} in the fine step, {band_used} read back, {band} written")
    if fine_override != fine or band_override != band or control != 0b1101:
        problems.append(f"control {control:#x}, overrides {band_override} {fine_override} read back")
    if fine_used is None or abs(fine_used - fine) > 8:
        problems.append(f"fine {fine_used} read back, {fine} written")
    if status is None or not (status >> 4) & 1 or (status & 0xF) != STATE_LOCKED:
        problems.append(f"status {status} does not read LOCKED")
    if failure != 0 or errors != 0:
        problems.append(f"failure {failure}, error count {errors} read back")
    if problems:
        return False, "; ".join(problems)
    return True, f"{reason}, registers read back"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--plant", required=True, help="plant parameter file")
    parser.add_argument("--work", required=True, help="folder for the build and the case logs")
    arguments = parser.parse_args()

    work = Path(arguments.work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    if not Path(arguments.plant).is_file():
        print(f"logic_bench: plant file {arguments.plant} does not exist", file=sys.stderr)
        return 1
    try:
        runner = build(work)
    except Exception as error:   # the build itself did not run
        print(f"logic_bench: build failed: {error}", file=sys.stderr)
        return 1

    verdicts = []
    crashed = False
    results = {}
    for name, options, limit_us, expected in CASES:
        settings = dict(options, limit_us=limit_us)
        try:
            if settings.get("plant") == "fine reversed":
                settings["plant"] = str(reversed_fine_plant(arguments.plant, work))
            else:
                settings["plant"] = arguments.plant
            if isinstance(settings.get("ring_scale"), str):
                settings["ring_scale"] = reach_scale(arguments.plant, settings["ring_scale"])
            result = run_case(runner, work, name, settings)
        except (SimulationError, PlantError, ValueError) as error:
            verdicts.append((name, False, str(error)))
            crashed = True
            continue
        results[name] = result
        if expected is None:
            verdicts.append((name, *judge_lock(result, limit_us)))
        else:
            verdicts.append((name, *judge_failure(result, limit_us, expected)))
    if "lock_0ppm" in results:
        verdicts.append(("nearest_band", *judge_nearest_band(results["lock_0ppm"])))
    else:
        verdicts.append(("nearest_band", False, "the 0 ppm run gave no result"))

    # REGISTER OVERRIDES
    # The codes that the 0 ppm run held at lock are written back, the search is skipped, and
    # the loop must lock on them after a restart.
    reference = results.get("lock_0ppm", {})
    band = reference.get("lock_band") or 16
    fine = reference.get("lock_fine") or 128
    writes = [[0.2, 1, band], [0.25, 2, fine], [0.3, 0, 0b1111]]
    try:
        result = run_case(runner, work, "register_override",
                          {"plant": arguments.plant, "ppm": 0.0, "limit_us": 30.0, "writes": writes})
        verdicts.append(("register_override", *judge_override(result, 30.0, band, fine)))
    except SimulationError as error:
        verdicts.append(("register_override", False, str(error)))
        crashed = True

    for name, passed, reason in verdicts:
        print(f"case {name}: {'pass' if passed else 'FAIL'} {reason}")
    print(f"cases = {len(verdicts)}")
    print(f"failures = {sum(not passed for _, passed, _ in verdicts)}")
    return 1 if crashed else 0


if __name__ == "__main__":
    sys.exit(main())
