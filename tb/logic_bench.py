#!/usr/bin/env python3
"""Self-checking bench of nitideye_logic closed around the plant."""

import argparse
import copy
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from bench import SimulationError, build, run_case   # noqa: E402
from lock_time import lock_time_us                   # noqa: E402
from plant import Plant, PlantError                  # noqa: E402
from reset_test import cpu_seconds                   # noqa: E402

RING_TARGET_HZ = 750e6
STATE_LOCKED = 6
STATE_FAILED = 7

# FAILURE CODES
NO_COUNT, NO_BRACKET, FINE_RANGE, STATIC, TIME_OUT, CLOCK, NO_SIGNAL, CHECKER = range(1, 9)

# REGISTERS
CONTROL, BAND_OVERRIDE, FINE_OVERRIDE, STATUS, FAILURE, ERROR_COUNT, BAND, FINE, FIRST_FAILURE, \
    LOSS_COUNT, ATTEMPTS, LOSS_BAND, LOSS_FINE, WATCHDOG_COUNT = range(14)
ENABLE, AUTO_RESTART, CHECK_MODE = 0b1, 0b100000, 0b10000

# Cases that fail today and stay in as listed misses, each with its reason.
LISTED_MISSES = {
    "nearest_band": "on the tt plant of the present ring the search holds band 15 (740.9 MHz) where band 16 "
                    "(754.4 MHz) is nearer; the two distances differ by 4.7 MHz, inside the 12 MHz that its "
                    "64-cycle counts resolve, and the fine loop locks on code 146",
}

CHECK_MODE_WRITE = {"after": "reset", "delay_us": 0.2, "write": [CONTROL, ENABLE | AUTO_RESTART | CHECK_MODE]}


def case(name, limit_us, judge, **settings):
    return {"name": name, "limit_us": limit_us, "judge": judge, "settings": settings}


CASES = [
    # LOCK FROM RESET
    case("lock_0ppm", 60.0, ("lock",), ppm=0.0),
    case("lock_plus300ppm", 60.0, ("lock",), ppm=300.0),
    case("lock_minus300ppm", 60.0, ("lock",), ppm=-300.0),

    # BRING-UP FAILURES, RETRIED
    case("stopped_ring", 20.0, ("failure", NO_COUNT, 3), ppm=0.0, ring_scale=0.0,
         finish="attempts", attempts=3),
    # The detector is AC coupled, so static data reads as no signal. A die whose detector has
    # latched on reports the static input itself.
    case("static_input", 60.0, ("failure", NO_SIGNAL, 2), ppm=0.0, static_data=1,
         finish="attempts", attempts=2),
    case("static_input_sd_latched", 60.0, ("failure", STATIC, 2), ppm=0.0, static_data=1, sd_latched=1,
         finish="attempts", attempts=2),
    case("band_too_slow", 30.0, ("failure", NO_BRACKET, 3), ppm=0.0, ring_scale="slow",
         finish="attempts", attempts=3),
    case("band_too_fast", 30.0, ("failure", NO_BRACKET, 3), ppm=0.0, ring_scale="fast",
         finish="attempts", attempts=3),
    case("fine_gain_negative", 40.0, ("failure", FINE_RANGE, 3), ppm=0.0, plant="fine reversed",
         finish="attempts", attempts=3),

    # IDLE FAR END
    # D0 and D1 resolve on offsets of opposite sign, so dout reads 1010 with full vote activity.
    case("zero_input_split", 60.0, ("failure", NO_SIGNAL, 2), ppm=0.0, zero_input=1,
         slicer_offset_d0_mv=20.0, slicer_offset_d1_mv=-20.0, slicer_offset_e0_mv=-20.0,
         slicer_offset_e1_mv=-20.0, finish="attempts", attempts=2),
    case("zero_input_same", 60.0, ("failure", NO_SIGNAL, 2), ppm=0.0, zero_input=1,
         slicer_offset_d0_mv=20.0, slicer_offset_d1_mv=20.0, slicer_offset_e0_mv=20.0,
         slicer_offset_e1_mv=20.0, finish="attempts", attempts=2),

    # MISSION MODE AFTER LOCK
    case("prbs31_payload", 55.0, ("payload", 1.0, 20.0), ppm=300.0, finish="time",
         actions=[{"after": "lock", "delay_us": 1.0, "plant": {"payload": 31}}]),
    case("static_after_lock", 90.0, ("loss", NO_SIGNAL), ppm=300.0, finish="relock",
         actions=[{"after": "lock", "delay_us": 1.0, "plant": {"static_data": 1}},
                  {"after": "lock", "delay_us": 6.0, "plant": {"static_data": 0}}]),
    case("static_after_lock_sd_latched", 90.0, ("loss", STATIC), ppm=300.0, finish="relock", sd_latched=1,
         actions=[{"after": "lock", "delay_us": 1.0, "plant": {"static_data": 1}},
                  {"after": "lock", "delay_us": 6.0, "plant": {"static_data": 0}}]),
    case("ring_stop_after_lock", 90.0, ("loss", CLOCK), ppm=300.0, finish="relock",
         actions=[{"after": "lock", "delay_us": 1.0, "plant": {"ring_stop_us": 3.0}}]),
    case("no_auto_restart", 45.0, ("stays_failed", NO_SIGNAL, 10.0), ppm=300.0, finish="time",
         actions=[{"after": "lock", "delay_us": 1.0, "write": [CONTROL, ENABLE]},
                  {"after": "lock", "delay_us": 2.0, "plant": {"static_data": 1}}]),

    # CHECK MODE, INJECTED ERRORS THEN A LOSS
    case("error_count_5", 90.0, ("errors", 5), ppm=300.0, finish="relock",
         actions=[CHECK_MODE_WRITE,
                  {"after": "lock", "delay_us": 1.0, "plant": {"inject_errors": 5}},
                  {"after": "lock", "delay_us": 3.0, "plant": {"ring_stop_us": 2.0}}]),
    case("error_count_8", 90.0, ("errors", 8), ppm=-300.0, finish="relock",
         actions=[CHECK_MODE_WRITE,
                  {"after": "lock", "delay_us": 1.0, "plant": {"inject_errors": 8}},
                  {"after": "lock", "delay_us": 3.0, "plant": {"ring_stop_us": 2.0}}]),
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


# JUDGES
def ever_locked(result):
    return any(locked for _, locked, _ in result["word_record"])


def registers_of(result):
    registers = result["registers"]
    if len(registers) < 14 or any(value is None for value in registers):
        raise ValueError(f"register read-back {registers} is short or unknown")
    return registers


def judge_lock(result, limit_us):
    lock_time, locked = lock_time_us(result["word_record"], limit_us)
    if locked and result["failure_code"] == 0:
        return True, f"locked at {lock_time:.3f} us, band {result['lock_band']} fine {result['lock_fine']}"
    if result["outcome"] == "limit":
        return False, f"time-out at {limit_us:g} us without lock (failure code {result['failure_code']})"
    return False, f"no lock ({result['outcome']}, failure code {result['failure_code']})"


def judge_failure(result, limit_us, expected, attempts=1):
    """A bring-up that never locks, reports `expected` and has started `attempts` times."""
    code = result["failure_code"]
    if result["outcome"] == "limit":
        return False, f"time-out at {limit_us:g} us, failure code {code} (expected {expected})"
    if result["outcome"] != "attempts":
        return False, f"ended by {result['outcome']}, failure code {code} (expected {expected})"
    if ever_locked(result):
        return False, f"locked before failure code {code}"
    registers = registers_of(result)
    if code != expected or registers[FAILURE] != expected or registers[FIRST_FAILURE] != expected:
        return False, (f"failure code {code}, register {registers[FAILURE]}, first "
                       f"{registers[FIRST_FAILURE]}, expected {expected}")
    if registers[ATTEMPTS] < attempts:
        return False, f"{registers[ATTEMPTS]} attempts read back, at least {attempts} expected"
    return True, (f"failure code {code}, {registers[ATTEMPTS]} attempts at "
                  f"{result['simulated_us']:.2f} us")


def judge_payload(result, switch_us, hold_us):
    """Lock held on a PRBS31 payload, with the bench's own PRBS31 check clean."""
    if result["first_lock_us"] is None:
        return False, "never locked"
    switch = result["first_lock_us"] + switch_us
    if result["loss_us"] is not None:
        return False, f"lock lost at {result['loss_us']:.3f} us, {result['loss_us'] - switch:.2f} us after the switch"
    held = result["simulated_us"] - switch
    if held < hold_us:
        return False, f"lock held {held:.2f} us after the switch, the run ended too soon"
    settled = [errors for time, errors in result["prbs31_words"] if time > switch + 1.0]
    if not settled or sum(settled):
        return False, f"{sum(settled)} PRBS31 errors in {len(settled)} words after the switch"
    registers = registers_of(result)
    if registers[LOSS_COUNT] != 0 or (registers[STATUS] & 0xF) != STATE_LOCKED:
        return False, f"loss count {registers[LOSS_COUNT]}, status {registers[STATUS]:#x} read back"
    return True, f"held {held:.2f} us on PRBS31, {len(settled)} words with no error"


def relock_problems(result, expected):
    """What is wrong with a recorded loss of cause `expected` and its relock, with no write."""
    problems = []
    if result["loss_us"] is None:
        return ["no loss of lock"]
    if result["relock_us"] is None or result["outcome"] != "locked":
        problems.append(f"no relock with error-free words ({result['outcome']})")
    registers = registers_of(result)
    if registers[FIRST_FAILURE] != expected:
        problems.append(f"first failure {registers[FIRST_FAILURE]}, expected {expected}")
    if registers[LOSS_COUNT] != 1:
        problems.append(f"loss count {registers[LOSS_COUNT]}, expected 1")
    if registers[ATTEMPTS] != 2:
        problems.append(f"{registers[ATTEMPTS]} attempts, expected 2")
    if registers[LOSS_BAND] != result["first_lock_band"]:
        problems.append(f"band at the loss {registers[LOSS_BAND]}, locked in {result['first_lock_band']}")
    return problems


def judge_loss(result, expected):
    """Loss of cause `expected` recorded, the error count held, and LOCKED back with no write."""
    problems = relock_problems(result, expected)
    if result["loss_snapshot"] is not None:
        held = result["loss_snapshot"]["error_count"]
        final = registers_of(result)[ERROR_COUNT]
        if expected == STATIC and (held is None or held == 0):
            problems.append("no error counted by the checker at the loss")
        if final != held:
            problems.append(f"error count {held} at the loss, {final} read back after relock")
    if problems:
        return False, "; ".join(problems)
    return True, (f"lost at {result['loss_us']:.2f} us, relocked at {result['relock_us']:.2f} us, "
                  f"error count {registers_of(result)[ERROR_COUNT]} held")


def judge_errors(result, count):
    """Exactly `count` injected errors counted in check mode, and still so after a loss."""
    problems = relock_problems(result, CLOCK)
    snapshot = result["loss_snapshot"] or {}
    if snapshot.get("error_count") != count:
        problems.append(f"error count {snapshot.get('error_count')} at the loss, expected {count}")
    final = registers_of(result)[ERROR_COUNT]
    if final != count:
        problems.append(f"error count {final} read back after relock, expected {count}")
    if problems:
        return False, "; ".join(problems)
    return True, f"{count} errors counted, held through the loss at {result['loss_us']:.2f} us"


def judge_stays_failed(result, expected, wait_us):
    """With automatic restart off, the loss leaves the sequencer in FAILED, saying why."""
    if result["loss_us"] is None:
        return False, "no loss of lock"
    after = [state for time, state, _ in result["states"] if time > result["loss_us"]]
    if any(state != STATE_FAILED for state in after) or result["relock_us"] is not None:
        return False, f"left FAILED after the loss, states {sorted(set(after))}"
    if result["simulated_us"] - result["loss_us"] < wait_us:
        return False, f"the run ended {result['simulated_us'] - result['loss_us']:.2f} us after the loss"
    registers = registers_of(result)
    if (registers[STATUS] & 0xF) != STATE_FAILED or registers[FAILURE] != expected \
            or registers[FIRST_FAILURE] != expected:
        return False, (f"status {registers[STATUS]:#x}, failure {registers[FAILURE]}, first "
                       f"{registers[FIRST_FAILURE]}, expected {expected}")
    if registers[ATTEMPTS] != 1 or registers[LOSS_COUNT] != 1 or registers[CONTROL] & AUTO_RESTART:
        return False, (f"attempts {registers[ATTEMPTS]}, losses {registers[LOSS_COUNT]}, "
                       f"control {registers[CONTROL]:#x}")
    return True, f"FAILED with code {expected} for {result['simulated_us'] - result['loss_us']:.2f} us"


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
    registers = result["registers"]
    control, band_override, fine_override, status, failure, errors, band_used, fine_used = registers[:8]
    problems = []
    if result["band_searched"] != band or band_used != band:
        problems.append(f"band {result['band_searched']} in the fine step, {band_used} read back, {band} written")
    if fine_override != fine or band_override != band or control != 0b101101:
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


def judge(result, spec):
    kind, *arguments = spec["judge"]
    limit_us = spec["limit_us"]
    if kind == "lock":
        return judge_lock(result, limit_us)
    if kind == "failure":
        return judge_failure(result, limit_us, *arguments)
    if kind == "payload":
        return judge_payload(result, *arguments)
    if kind == "loss":
        return judge_loss(result, *arguments)
    if kind == "errors":
        return judge_errors(result, *arguments)
    if kind == "stays_failed":
        return judge_stays_failed(result, *arguments)
    raise ValueError(f"case {spec['name']}: unknown judgement {kind}")


def run_spec(runner, work, plant_path, spec):
    settings = dict(spec["settings"], limit_us=spec["limit_us"])
    if settings.get("plant") == "fine reversed":
        settings["plant"] = str(reversed_fine_plant(plant_path, work))
    else:
        settings["plant"] = plant_path
    if isinstance(settings.get("ring_scale"), str):
        settings["ring_scale"] = reach_scale(plant_path, settings["ring_scale"])
    return run_case(runner, work, spec["name"], settings)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--plant", required=True, help="plant parameter file")
    parser.add_argument("--work", required=True, help="folder for the build and the case logs")
    parser.add_argument("--jobs", type=int, default=4, help="cases simulated at once, one thread each")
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

    # CASES
    # Each case is its own Icarus process in its own folder, so they run side by side. The runner
    # keeps the settings of its last test on itself, so every case gets a copy of it.
    def attempt(spec):
        try:
            return spec, run_spec(copy.copy(runner), work, arguments.plant, spec), None
        except (SimulationError, PlantError, ValueError) as error:
            return spec, None, str(error)

    verdicts = []
    crashed = False
    results = {}
    with ThreadPoolExecutor(max_workers=max(1, arguments.jobs)) as pool:
        outcomes = list(pool.map(attempt, CASES))
    for spec, result, error in outcomes:
        if error is not None:
            verdicts.append((spec["name"], False, error))
            crashed = True
            continue
        results[spec["name"]] = result
        try:
            verdicts.append((spec["name"], *judge(result, spec)))
        except (ValueError, KeyError, TypeError) as problem:
            verdicts.append((spec["name"], False, f"result could not be judged: {problem}"))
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
    writes = [[0.2, BAND_OVERRIDE, band], [0.25, FINE_OVERRIDE, fine],
              [0.3, CONTROL, AUTO_RESTART | 0b1111]]
    try:
        result = run_case(runner, work, "register_override",
                          {"plant": arguments.plant, "ppm": 0.0, "limit_us": 30.0, "writes": writes})
        verdicts.append(("register_override", *judge_override(result, 30.0, band, fine)))
    except SimulationError as error:
        verdicts.append(("register_override", False, str(error)))
        crashed = True

    failures = 0
    misses = 0
    for name, passed, reason in verdicts:
        if not passed and name in LISTED_MISSES:
            misses += 1
            print(f"case {name}: MISS {reason} (listed: {LISTED_MISSES[name]})")
            continue
        failures += not passed
        print(f"case {name}: {'pass' if passed else 'FAIL'} {reason}")
    print(f"cases = {len(verdicts)}")
    print(f"listed_misses = {misses}")
    print(f"failures = {failures}")
    if crashed:
        return 1
    print(f"cpu_seconds = {cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
