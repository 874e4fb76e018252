"""Build and run of the closed-loop cocotb test, one simulation a case."""

import json
import os
import sys
from pathlib import Path

from cocotb_tools.check_results import get_results
from cocotb_tools.runner import get_runner

ROOT = Path(__file__).resolve().parent.parent
TB = ROOT / "tb"
RTL_PACKAGE = ROOT / "rtl" / "logic_pkg.sv"


def rtl_sources():
    sources = sorted((ROOT / "rtl").glob("*.sv"))
    if RTL_PACKAGE not in sources:
        raise FileNotFoundError(f"{RTL_PACKAGE} is missing")
    return [RTL_PACKAGE] + [path for path in sources if path != RTL_PACKAGE]


def build(work):
    runner = get_runner("icarus")
    runner.build(sources=rtl_sources(), hdl_toplevel="nitideye_logic", build_dir=work / "sim_build",
                 timescale=("1ns", "1ps"), build_args=["-g2012"], always=True)
    return runner


class SimulationError(RuntimeError):
    pass


def run_case(runner, work, name, settings):
    """Run one case and return its result dictionary. Raises SimulationError when it did not run."""
    case_dir = work / name
    case_dir.mkdir(parents=True, exist_ok=True)
    for stale in ("result.json", "results.xml"):
        (case_dir / stale).unlink(missing_ok=True)
    settings = dict(settings, work=str(case_dir))
    settings["plant"] = str(Path(settings["plant"]).resolve())
    (case_dir / "case.json").write_text(json.dumps(settings, indent=1))
    environment = {
        "NITIDEYE_CASE": str(case_dir / "case.json"),
        "PYTHONPATH": os.pathsep.join([str(TB)] + sys.path),
    }
    if "NITIDEYE_PLANT_LIBRARY" in os.environ:
        environment["NITIDEYE_PLANT_LIBRARY"] = os.environ["NITIDEYE_PLANT_LIBRARY"]
    try:
        results = runner.test(hdl_toplevel="nitideye_logic", test_module="closed_loop",
                              build_dir=work / "sim_build", test_dir=case_dir,
                              results_xml=str(case_dir / "results.xml"), extra_env=environment,
                              log_file=case_dir / "sim.log")
        tests, failed = get_results(Path(results))
    except (SystemExit, RuntimeError, OSError) as error:
        raise SimulationError(f"case {name}: simulation did not run ({error})") from error
    if tests != 1 or failed:
        raise SimulationError(f"case {name}: the cocotb test failed, see {case_dir / 'sim.log'}")
    result_file = case_dir / "result.json"
    if not result_file.is_file():
        raise SimulationError(f"case {name}: no result was written")
    result = json.loads(result_file.read_text())
    words = []
    with open(case_dir / "words.csv") as handle:
        next(handle)
        for line in handle:
            time, locked, errors = line.strip().split(",")
            words.append((float(time), int(locked), int(errors)))
    result["word_record"] = words
    return result
