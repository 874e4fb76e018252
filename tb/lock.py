#!/usr/bin/env python3
"""Lock of nitideye_logic on the plant from reset, with data at a given offset."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from bench import SimulationError, build, run_case   # noqa: E402
from lock_time import lock_time_us                   # noqa: E402
from plant import Plant, PlantError                  # noqa: E402


def parameter(path, key):
    for line in Path(path).read_text().splitlines():
        if "=" in line and not line.lstrip().startswith("#"):
            name, value = line.split("=", 1)
            if name.strip() == key:
                return float(value)
    raise PlantError(f"{path} has no {key}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--plant", required=True, help="plant parameter file")
    parser.add_argument("--ppm", type=float, required=True, help="data rate offset")
    parser.add_argument("--work", required=True, help="folder for the build, logs and trace")
    parser.add_argument("--limit_us", type=float, default=60.0, help="simulated time limit")
    arguments = parser.parse_args()

    work = Path(arguments.work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    try:
        vote_step = parameter(arguments.plant, "ring_vote_step_pct")
        Plant(arguments.plant).close()
        runner = build(work)
        result = run_case(runner, work, "lock", {"plant": arguments.plant, "ppm": arguments.ppm,
                                                 "limit_us": arguments.limit_us})
    except (SimulationError, PlantError, OSError, ValueError) as error:
        print(f"lock: {error}", file=sys.stderr)
        return 1

    (work / "trace.csv").write_bytes((work / "lock" / "trace.csv").read_bytes())
    lock_time, locked = lock_time_us(result["word_record"], arguments.limit_us)
    print(f"lock_time_us = {lock_time:.3f}")
    print(f"lock_band = {result['lock_band'] if locked else result['final_band']}")
    print(f"lock_fine = {result['lock_fine'] if locked else result['final_fine']}")
    print(f"locked = {int(locked)}")
    print(f"vote_step_pct = {vote_step:g}")
    print(f"failure_code = {result['failure_code']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
