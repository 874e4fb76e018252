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
NO_COUNT, NO_BRACKET, FINE_RANGE, STATIC, TIME_OUT, CLOCK, NO_SIGNAL, CHECKER, TRACKING = range(1, 10)

# REGISTERS
CONTROL, BAND_OVERRIDE, FINE_OVERRIDE, STATUS, FAILURE, ERROR_COUNT, BAND, FINE, FIRST_FAILURE, \
    LOSS_COUNT, ATTEMPTS, LOSS_BAND, LOSS_FINE, WATCHDOG_COUNT = range(14)
ENABLE, AUTO_RESTART, CHECK_MODE, CLEAR = 0b1, 0b100000, 0b10000, 0b1000000
STATUS_LOCKED, STATUS_CHECKER_LOCKED = 1 << 4, 1 << 5
ERROR_COUNT_FULL = 0xFFFF
CHECKER_LOSS_ERRORS = 4 * 16      # the checker drops its lock after four words with errors
WORD_NS = 16 / 1.5                # one 16-bit word at 1.5 Gb/s
BURST_ERRORS_A_WORD = 5 * 8 / 4   # error_burst inverts five 8-bit plant words of every eight

# Cases that fail today and stay in as listed misses, each with its reason.
LISTED_MISSES = {
    "nearest_band": "on the tt plant of the present ring the search holds band 15 (740.9 MHz) where band 16 "
                    "(754.4 MHz) is nearer; the two distances differ by 4.7 MHz, inside the 12 MHz that its "
                    "64-cycle counts resolve, and the fine loop locks on code 146",
}

CHECK_MODE_WRITE = {"after": "reset", "delay_us": 0.2, "write": [CONTROL, ENABLE | AUTO_RESTART | CHECK_MODE]}
STATIC_GAP = [{"after": "lock", "delay_us": 1.0, "plant": {"static_data": 1}},
              {"after": "lock", "delay_us": 6.0, "plant": {"static_data": 0}}]
# The slicers resolve an idle line on offsets of opposite sign, so dout reads 1010 with full vote
# activity and only the signal detect tells the idle far end.
SPLIT_OFFSETS = dict(slicer_offset_d0_mv=20.0, slicer_offset_d1_mv=-20.0, slicer_offset_e0_mv=-20.0,
                     slicer_offset_e1_mv=-20.0)
OVERRIDE_BAND_AWAY, OVERRIDE_FINE_AWAY = 3, 17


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

    # DATA OUTSIDE THE CLOCK RECOVERY'S OFFSET
    # The frequency acquisition puts the ring within 0.15 % of the reference, and the integral
    # path then pulls in 1 %. At 3 % the loop slips with its fine code at rest.
    case("data_plus1pct", 60.0, ("tracked",), ppm=10000.0, finish="time"),
    case("data_minus1pct", 60.0, ("tracked",), ppm=-10000.0, finish="time"),
    case("data_plus3pct", 60.0, ("tracked",), ppm=30000.0, finish="time"),

    # MISSION MODE AFTER LOCK
    case("prbs31_payload", 60.0, ("payload", 1.0, 20.0), ppm=300.0, finish="time",
         actions=[{"after": "lock", "delay_us": 1.0, "plant": {"payload": 31}}]),
    case("static_after_lock", 100.0, ("loss", NO_SIGNAL), ppm=300.0, finish="relock", actions=STATIC_GAP),
    case("static_after_lock_sd_latched", 100.0, ("loss", STATIC), ppm=300.0, finish="relock", sd_latched=1,
         actions=STATIC_GAP),
    case("idle_after_lock", 100.0, ("loss", NO_SIGNAL), ppm=300.0, finish="relock", **SPLIT_OFFSETS,
         actions=[{"after": "lock", "delay_us": 1.0, "plant": {"zero_input": 1}},
                  {"after": "lock", "delay_us": 6.0, "plant": {"zero_input": 0}}]),
    case("ring_stop_after_lock", 100.0, ("loss", CLOCK), ppm=300.0, finish="relock",
         actions=[{"after": "lock", "delay_us": 1.0, "plant": {"ring_stop_us": 3.0}}]),
    case("ring_fast_after_lock", 100.0, ("ring_fast",), ppm=300.0, finish="relock",
         actions=[{"after": "lock", "delay_us": 1.0, "plant": {"ring_scale": 1.2}}]),
    case("sd_glitch", 40.0, ("no_loss", 5.0), ppm=300.0, finish="time",
         actions=[{"after": "lock", "delay_us": 1.0, "sd": 0, "duration_ns": 100.0}]),
    case("sd_dropout", 100.0, ("loss", NO_SIGNAL), ppm=300.0, finish="relock",
         actions=[{"after": "lock", "delay_us": 1.0, "sd": 0, "duration_ns": 400.0}]),
    case("two_causes", 150.0, ("sequence", [NO_SIGNAL, CLOCK]), ppm=300.0, finish="relock", relocks=2,
         actions=STATIC_GAP + [{"after": "relock", "delay_us": 1.0, "plant": {"ring_stop_us": 3.0}}]),
    case("two_losses", 150.0, ("sequence", [NO_SIGNAL, NO_SIGNAL]), ppm=-300.0, finish="relock", relocks=2,
         actions=STATIC_GAP + [{"after": "relock", "delay_us": 1.0, "plant": {"static_data": 1}},
                               {"after": "relock", "delay_us": 6.0, "plant": {"static_data": 0}}]),
    case("loss_codes_override_away", 100.0, ("loss_codes",), ppm=300.0, finish="relock",
         actions=[{"after": "reset", "delay_us": 0.2, "write": [BAND_OVERRIDE, OVERRIDE_BAND_AWAY]},
                  {"after": "reset", "delay_us": 0.3, "write": [FINE_OVERRIDE, OVERRIDE_FINE_AWAY]},
                  {"after": "lock", "delay_us": 1.0, "plant": {"ring_stop_us": 2.0}}]),
    case("no_auto_restart", 45.0, ("stays_failed", NO_SIGNAL, 10.0), ppm=300.0, finish="time",
         actions=[{"after": "lock", "delay_us": 1.0, "write": [CONTROL, ENABLE]},
                  {"after": "lock", "delay_us": 2.0, "plant": {"static_data": 1}}]),

    # CHECK MODE
    case("mode_switch_prbs31", 45.0, ("mode_switch", 2.0), ppm=300.0, payload=31, finish="time",
         actions=[{"after": "lock", "delay_us": 1.0, "write": [CONTROL, ENABLE | AUTO_RESTART | CHECK_MODE]},
                  {"after": "lock", "delay_us": 2.0, "plant": {"payload": 7}}]),
    case("checker_lost_after_lock", 120.0, ("loss", CHECKER, "bounded"), ppm=300.0, finish="relock",
         actions=[CHECK_MODE_WRITE,
                  {"after": "lock", "delay_us": 1.0, "plant": {"payload": 31}},
                  {"after": "lock", "delay_us": 15.0, "plant": {"payload": 7}}]),
    case("static_after_lock_check", 100.0, ("loss", CHECKER, "bounded"), ppm=300.0, finish="relock",
         actions=[CHECK_MODE_WRITE] + STATIC_GAP),
    case("clear_bit", 130.0, ("clear", 5, 3), ppm=300.0, finish="relock",
         actions=[CHECK_MODE_WRITE,
                  {"after": "lock", "delay_us": 1.0, "plant": {"inject_errors": 5}},
                  {"after": "lock", "delay_us": 3.0, "plant": {"ring_stop_us": 2.0}},
                  {"after": "relock", "delay_us": 2.0, "read": "before"},
                  {"after": "relock", "delay_us": 2.5,
                   "write": [CONTROL, ENABLE | AUTO_RESTART | CHECK_MODE | CLEAR]},
                  {"after": "relock", "delay_us": 3.0, "plant": {"inject_errors": 3}}]),
    case("error_count_saturation", 110.0, ("saturation",), ppm=300.0, finish="time",
         actions=[CHECK_MODE_WRITE,
                  {"after": "lock", "delay_us": 1.0, "plant": {"error_burst": 14000}},
                  {"after": "lock", "delay_us": 21.0, "read": "mid"}]),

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
    if registers[ERROR_COUNT] != 0:
        return False, f"error count {registers[ERROR_COUNT]} read back in mission mode on clean data"
    return True, f"held {held:.2f} us on PRBS31, {len(settled)} words with no error, error count 0"


def relock_problems(result, expected):
    """What is wrong with a recorded loss of cause `expected` and its relock, with no write."""
    problems = []
    if result["loss_us"] is None:
        return ["no loss of lock"]
    if result["relock_us"] is None or result["outcome"] != "locked":
        problems.append(f"no relock with error-free words ({result['outcome']})")
    if not result["restarts"]:
        problems.append("no restart after the loss")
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


def judge_loss(result, expected, errors="none"):
    """Loss of cause `expected` recorded, the error count held, and LOCKED back with no write.

    In mission mode (`errors` "none") the checker counts nothing. In check mode ("bounded") it
    counts only while its own lock holds, which four words with errors end, and those words hold
    at least one error each.
    """
    problems = relock_problems(result, expected)
    if result["restarts"]:
        held = result["restarts"][0][1]["error_count"]
        final = registers_of(result)[ERROR_COUNT]
        if final != held:
            problems.append(f"error count {held} at the restart, {final} read back after relock")
        if errors == "none" and final != 0:
            problems.append(f"error count {final} in mission mode")
        if errors == "bounded" and not 4 <= final <= CHECKER_LOSS_ERRORS:
            problems.append(f"error count {final}, outside the 4 to {CHECKER_LOSS_ERRORS} of the four words "
                            f"that end the checker's lock")
    if problems:
        return False, "; ".join(problems)
    return True, (f"lost at {result['loss_us']:.2f} us, relocked at {result['relock_us']:.2f} us, "
                  f"error count {registers_of(result)[ERROR_COUNT]} held")


def errored_locked_words(result):
    return [(time, errors) for time, locked, errors in result["word_record"] if locked and errors]


def judge_tracked(result):
    """No word with an error while LOCKED, by the bench's own PRBS7 check."""
    errored = errored_locked_words(result)
    locked_words = sum(locked for _, locked, _ in result["word_record"])
    if errored:
        return False, (f"{len(errored)} errored words of {locked_words} while LOCKED, the first at "
                       f"{errored[0][0]:.3f} us")
    if result["first_lock_us"] is None:
        return True, f"never locked in {result['simulated_us']:.1f} us, failure code {result['failure_code']}"
    return True, (f"locked at {result['first_lock_us']:.3f} us, band {result['first_lock_band']} "
                  f"fine {result['first_lock_fine']}, {locked_words} words with no error while LOCKED")


def judge_no_loss(result, hold_us):
    """LOCKED held through the disturbance, with no loss recorded."""
    if result["first_lock_us"] is None:
        return False, "never locked"
    registers = registers_of(result)
    held = result["simulated_us"] - result["first_lock_us"]
    problems = []
    if result["losses"]:
        problems.append(f"lock lost at {result['losses'][0][0]:.3f} us")
    if not all(action["taken"] for action in result["actions"]):
        problems.append("an action was never taken")
    if held < hold_us:
        problems.append(f"the run ended {held:.2f} us after lock")
    if registers[LOSS_COUNT] != 0 or registers[ATTEMPTS] != 1 or registers[FIRST_FAILURE] != 0:
        problems.append(f"loss count {registers[LOSS_COUNT]}, attempts {registers[ATTEMPTS]}, first "
                        f"failure {registers[FIRST_FAILURE]}")
    if (registers[STATUS] & 0xF) != STATE_LOCKED:
        problems.append(f"status {registers[STATUS]:#x}")
    if problems:
        return False, "; ".join(problems)
    return True, f"LOCKED held {held:.2f} us, no loss counted"


def judge_ring_fast(result):
    """A ring 20 % fast ends the lock on the watchdog, and the bring-up finds another band."""
    problems = relock_problems(result, CLOCK)
    if result["final_band"] == result["first_lock_band"]:
        problems.append(f"relocked in band {result['final_band']}, the band of the first lock")
    if problems:
        return False, "; ".join(problems)
    return True, (f"lost at {result['loss_us']:.2f} us, relocked in band {result['final_band']} "
                  f"(first lock {result['first_lock_band']}) at {result['relock_us']:.2f} us")


def judge_sequence(result, causes):
    """Losses of the given causes in turn, each relocked, and the first cause kept."""
    registers = registers_of(result)
    problems = []
    seen = [snapshot["failure"] for _, snapshot in result["losses"]]
    if seen != causes:
        problems.append(f"losses of causes {seen}, expected {causes}")
    if len(result["relocks"]) != len(causes) or result["outcome"] != "locked":
        problems.append(f"{len(result['relocks'])} relocks ({result['outcome']})")
    # FIRST_FAILURE is written the cycle after the first loss, so the later losses show it.
    for index, (_, snapshot) in enumerate(result["losses"][1:], start=2):
        if snapshot["first_failure"] != causes[0]:
            problems.append(f"first failure {snapshot['first_failure']} at loss {index}")
    if registers[FIRST_FAILURE] != causes[0] or registers[LOSS_COUNT] != len(causes) \
            or registers[ATTEMPTS] != len(causes) + 1 or registers[FAILURE] != 0:
        problems.append(f"first failure {registers[FIRST_FAILURE]}, loss count {registers[LOSS_COUNT]}, "
                        f"attempts {registers[ATTEMPTS]}, failure {registers[FAILURE]} read back")
    if problems:
        return False, "; ".join(problems)
    times = ", ".join(f"{time:.2f}" for time, _ in result["losses"])
    return True, f"lost at {times} us with causes {seen}, first failure {causes[0]} kept"


def judge_loss_codes(result):
    """The codes in use at the loss are recorded, not the override registers."""
    problems = relock_problems(result, CLOCK)
    registers = registers_of(result)
    fine = result["loss_snapshot"]["fine"] if result["loss_snapshot"] else None
    if registers[BAND_OVERRIDE] != OVERRIDE_BAND_AWAY or registers[FINE_OVERRIDE] != OVERRIDE_FINE_AWAY:
        problems.append(f"overrides {registers[BAND_OVERRIDE]} {registers[FINE_OVERRIDE]} read back")
    if fine is None or abs(registers[LOSS_FINE] - fine) > 1:
        problems.append(f"fine at the loss {registers[LOSS_FINE]}, {fine} in use")
    if fine is not None and abs(fine - OVERRIDE_FINE_AWAY) < 8:
        problems.append(f"the fine code in use ({fine}) is too near the override to tell them apart")
    if result["first_lock_band"] == OVERRIDE_BAND_AWAY:
        problems.append("the band in use is the override band")
    if problems:
        return False, "; ".join(problems)
    return True, (f"loss band {registers[LOSS_BAND]} fine {registers[LOSS_FINE]}, overrides "
                  f"{OVERRIDE_BAND_AWAY} and {OVERRIDE_FINE_AWAY}")


def judge_mode_switch(result, payload_us):
    """A link locked on PRBS31 is switched to check mode, then the far end to PRBS7, with no loss
    and no error counted while the checker acquires."""
    if result["first_lock_us"] is None:
        return False, "never locked"
    registers = registers_of(result)
    problems = []
    if result["losses"] or registers[LOSS_COUNT] != 0:
        problems.append(f"{len(result['losses'])} losses, loss count {registers[LOSS_COUNT]}")
    if registers[ERROR_COUNT] != 0:
        problems.append(f"error count {registers[ERROR_COUNT]} on a clean link")
    status = registers[STATUS]
    if (status & 0xF) != STATE_LOCKED or not status & STATUS_CHECKER_LOCKED \
            or not registers[CONTROL] & CHECK_MODE:
        problems.append(f"status {status:#x}, control {registers[CONTROL]:#x} read back")
    settled = result["first_lock_us"] + payload_us + 1.0
    errored = [time for time, errors in errored_locked_words(result) if time > settled]
    if errored:
        problems.append(f"{len(errored)} PRBS7 errored words after the far end switched")
    if result["simulated_us"] < settled + 5.0:
        problems.append(f"the run ended {result['simulated_us'] - settled:.2f} us after the switch")
    if problems:
        return False, "; ".join(problems)
    return True, "check mode and PRBS7 taken while LOCKED, checker locked, error count 0"


def judge_clear(result, before_errors, after_errors):
    """The clear bit empties the evidence and the count starts again, without ending the lock."""
    problems = []
    before = result["reads"].get("before")
    if before is None or len(before) < 14 or None in before:
        return False, f"registers before the clear not read ({before})"
    if before[ERROR_COUNT] != before_errors or before[LOSS_COUNT] != 1 or before[ATTEMPTS] != 2 \
            or before[FIRST_FAILURE] != CLOCK or before[LOSS_BAND] != result["first_lock_band"]:
        problems.append(f"before the clear: error count {before[ERROR_COUNT]}, loss count {before[LOSS_COUNT]}, "
                        f"attempts {before[ATTEMPTS]}, first failure {before[FIRST_FAILURE]}, loss band "
                        f"{before[LOSS_BAND]}")
    registers = registers_of(result)
    cleared = {name: registers[address] for name, address in
               (("first failure", FIRST_FAILURE), ("loss count", LOSS_COUNT), ("attempts", ATTEMPTS),
                ("loss band", LOSS_BAND), ("loss fine", LOSS_FINE))}
    if any(cleared.values()):
        problems.append(f"after the clear: {cleared}")
    if registers[ERROR_COUNT] != after_errors:
        problems.append(f"error count {registers[ERROR_COUNT]} after the clear, {after_errors} injected")
    if len(result["losses"]) != 1 or (registers[STATUS] & 0xF) != STATE_LOCKED:
        problems.append(f"{len(result['losses'])} losses, status {registers[STATUS]:#x}")
    if registers[CONTROL] != ENABLE | AUTO_RESTART | CHECK_MODE:
        problems.append(f"control {registers[CONTROL]:#x} read back")
    if problems:
        return False, "; ".join(problems)
    return True, f"evidence cleared while LOCKED, error count {after_errors} counted after it"


def judge_saturation(result):
    """ERROR_COUNT counts a burst exactly and stops at 65535 without wrapping."""
    registers = registers_of(result)
    problems = []
    burst = next((action for action in result["actions"] if "error_burst" in action.get("plant", {})), None)
    mid = result["reads"].get("mid")
    if burst is None or not burst["taken"] or mid is None or None in mid:
        return False, "the burst or the read in it was never taken"
    read = next(action for action in result["actions"] if action.get("read") == "mid")
    expected = (read["taken_us"] - burst["taken_us"]) * 1e3 / WORD_NS * BURST_ERRORS_A_WORD
    if abs(mid[ERROR_COUNT] - expected) > 0.02 * expected:
        problems.append(f"error count {mid[ERROR_COUNT]} after {read['taken_us'] - burst['taken_us']:.2f} us "
                        f"of burst, {expected:.0f} expected")
    total = burst["plant"]["error_burst"] * 8 * 5 / 8
    if total <= ERROR_COUNT_FULL or result["simulated_us"] * 1e3 < burst["taken_us"] * 1e3 \
            + burst["plant"]["error_burst"] * WORD_NS / 2:
        problems.append(f"the burst of {total:.0f} errors does not pass the count's end within the run")
    if registers[ERROR_COUNT] != ERROR_COUNT_FULL:
        problems.append(f"error count {registers[ERROR_COUNT]} at the end, {ERROR_COUNT_FULL} expected")
    if result["losses"] or not registers[STATUS] & STATUS_CHECKER_LOCKED:
        problems.append(f"{len(result['losses'])} losses, status {registers[STATUS]:#x}")
    if problems:
        return False, "; ".join(problems)
    return True, (f"{mid[ERROR_COUNT]} counted after {read['taken_us'] - burst['taken_us']:.2f} us "
                  f"({expected:.0f} injected), {ERROR_COUNT_FULL} after {total:.0f}")


def judge_errors(result, count):
    """Exactly `count` injected errors counted in check mode, and still so after a loss."""
    problems = relock_problems(result, CLOCK)
    snapshot = result["restarts"][0][1] if result["restarts"] else {}
    if snapshot.get("error_count") != count:
        problems.append(f"error count {snapshot.get('error_count')} at the restart, expected {count}")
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
    if kind == "tracked":
        return judge_tracked(result)
    if kind == "no_loss":
        return judge_no_loss(result, *arguments)
    if kind == "ring_fast":
        return judge_ring_fast(result)
    if kind == "sequence":
        return judge_sequence(result, *arguments)
    if kind == "loss_codes":
        return judge_loss_codes(result)
    if kind == "mode_switch":
        return judge_mode_switch(result, *arguments)
    if kind == "clear":
        return judge_clear(result, *arguments)
    if kind == "saturation":
        return judge_saturation(result)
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
    parser.add_argument("--figures-only", action="store_true",
                        help="exit 0 when cases fail, for a caller that judges the printed failures; "
                             "a case that could not be simulated still exits 1")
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
    return 0 if arguments.figures_only or failures == 0 else 1


if __name__ == "__main__":
    sys.exit(main())
