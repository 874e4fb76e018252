#!/usr/bin/env python3
"""Lock of nitideye_logic on the plant from reset, with data at a given offset."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from bench import SimulationError, build, run_case   # noqa: E402
from lock_time import lock_time_us                   # noqa: E402
from logic_bench import FIRST_FAILURE                # noqa: E402
from plant import Plant, PlantError                  # noqa: E402

# RELOCK
# The static input starts once the first lock has shown its error-free words (1000 words, 10.7 us),
# lasts 5 us, and the relock is timed from the return of the data.
STATIC_START_US = 11.0
STATIC_US = 5.0
RELOCK_LIMIT_US = 120.0


def parameter(path, key):
    for line in Path(path).read_text().splitlines():
        if "=" in line and not line.lstrip().startswith("#"):
            name, value = line.split("=", 1)
            if name.strip() == key:
                return float(value)
    raise PlantError(f"{path} has no {key}")


def relock_figures(result):
    """Time from the return of data to LOCKED again, or the time to the end of the run without it."""
    if result["first_lock_us"] is None:
        return None, None
    data_back = result["first_lock_us"] + STATIC_START_US + STATIC_US
    if result["relock_us"] is not None and result["relock_us"] >= data_back:
        return result["relock_us"] - data_back, result["registers"][FIRST_FAILURE]
    return max(0.0, result["simulated_us"] - data_back), result["registers"][FIRST_FAILURE]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--plant", required=True, help="plant parameter file")
    parser.add_argument("--ppm", type=float, required=True, help="data rate offset")
    parser.add_argument("--work", required=True, help="folder for the build, logs and trace")
    parser.add_argument("--limit_us", type=float, default=60.0, help="simulated time limit")
    parser.add_argument("--relock", action="store_true",
                        help="after the lock, 5 us of static input, then the relock")
    arguments = parser.parse_args()

    work = Path(arguments.work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    settings = {"plant": arguments.plant, "ppm": arguments.ppm, "limit_us": arguments.limit_us}
    if arguments.relock:
        settings.update(limit_us=max(arguments.limit_us, RELOCK_LIMIT_US), finish="relock_state",
                        lock_limit_us=arguments.limit_us,
                        actions=[{"after": "lock", "delay_us": STATIC_START_US, "plant": {"static_data": 1}},
                                 {"after": "lock", "delay_us": STATIC_START_US + STATIC_US,
                                  "plant": {"static_data": 0}}])
    try:
        vote_step = (parameter(arguments.plant, "ring_vote_late_pct")
                     - parameter(arguments.plant, "ring_vote_early_pct")) / 2.0
        Plant(arguments.plant).close()
        runner = build(work)
        result = run_case(runner, work, "lock", settings)
    except (SimulationError, PlantError, OSError, ValueError) as error:
        print(f"lock: {error}", file=sys.stderr)
        return 1

    (work / "trace.csv").write_bytes((work / "lock" / "trace.csv").read_bytes())
    lock_time, locked = lock_time_us(result["word_record"], arguments.limit_us)
    first_band = result["first_lock_band"]
    print(f"lock_time_us = {lock_time:.3f}")
    print(f"lock_band = {first_band if locked and first_band is not None else result['final_band']}")
    print(f"lock_fine = {result['first_lock_fine'] if locked else result['final_fine']}")
    print(f"locked = {int(locked)}")
    print(f"vote_step_pct = {vote_step:g}")
    print(f"failure_code = {result['failure_code']}")
    if arguments.relock:
        relock_time, cause = relock_figures(result)
        print(f"relock_time_us = {arguments.limit_us if relock_time is None else relock_time:.3f}")
        print(f"relock_loss_code = {cause if cause is not None else -1}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
