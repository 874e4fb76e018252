#!/usr/bin/env python3
"""Runs the reset test of nitideye_logic in Icarus and prints its two figures."""

import argparse
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^(unknown_outputs|outputs_checked) = (\d+)$")
SIMULATION_LIMIT_S = 300

# The models' flops switch one unit (1 ns) after the clock edge and their gates have no delay, so
# the clock tree of a routed netlist adds no race against the data.
NETLIST_DEFINES = ["-DFUNCTIONAL", "-DUNIT_DELAY=#1"]


def cpu_seconds():
    """User and system seconds of this process and every child that it has waited for."""
    total = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        usage = resource.getrusage(who)
        total += usage.ru_utime + usage.ru_stime
    return total


def design_sources():
    package = ROOT / "rtl" / "logic_pkg.sv"
    others = [path for path in sorted((ROOT / "rtl").glob("*.sv")) if path != package]
    return [package] + others


def cell_models():
    """The kit's functional Verilog models of sky130_fd_sc_hd."""
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise RuntimeError("PDK_ROOT is not set, so the cell models cannot be found")
    models = Path(pdk_root) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
    return [models / "primitives.v", models / "sky130_fd_sc_hd.v"]


def netlist_sources(netlist):
    """Sources and defines that stand a gate netlist in for the RTL."""
    return cell_models() + [Path(netlist)], NETLIST_DEFINES


def run(sources, work, defines=()):
    """Compile and run; return the figures as a dictionary. Raises RuntimeError on any failure."""
    work.mkdir(parents=True, exist_ok=True)
    for source in sources:
        if not Path(source).is_file():
            raise RuntimeError(f"source {source} does not exist")
    image = work / "reset_test.vvp"
    image.unlink(missing_ok=True)
    compile_run = subprocess.run(
        ["iverilog", "-g2012", "-s", "reset_test", "-o", str(image)] + list(defines)
        + [str(path) for path in sources] + [str(ROOT / "tb" / "reset_test.sv")],
        capture_output=True, text=True)
    (work / "compile.log").write_text(compile_run.stdout + compile_run.stderr)
    if compile_run.returncode != 0:
        raise RuntimeError(f"iverilog failed:\n{compile_run.stderr.strip()}")
    try:
        simulation = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True,
                                    timeout=SIMULATION_LIMIT_S)
    except subprocess.TimeoutExpired as error:
        raise RuntimeError(f"vvp did not finish in {SIMULATION_LIMIT_S} s") from error
    (work / "simulation.log").write_text(simulation.stdout + simulation.stderr)
    if simulation.returncode != 0:
        raise RuntimeError(f"vvp exited with {simulation.returncode}")
    figures = {}
    for line in simulation.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            if match.group(1) in figures:
                raise RuntimeError(f"{match.group(1)} printed twice")
            figures[match.group(1)] = int(match.group(2))
    if set(figures) != {"unknown_outputs", "outputs_checked"}:
        raise RuntimeError(f"the simulation printed {sorted(figures)} instead of both figures")
    if figures["outputs_checked"] == 0:
        raise RuntimeError("no output bit was checked")
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", required=True, help="folder for the image and logs")
    design = parser.add_mutually_exclusive_group()
    design.add_argument("--sources", nargs="+", help="design files instead of rtl/*.sv")
    design.add_argument("--netlist", help="gate netlist (such as the flow's 6_final.v) instead of rtl/*.sv")
    arguments = parser.parse_args()
    defines = []
    try:
        if arguments.netlist:
            sources, defines = netlist_sources(arguments.netlist)
        elif arguments.sources:
            sources = [Path(path) for path in arguments.sources]
        else:
            sources = design_sources()
        figures = run(sources, Path(arguments.work), defines)
    except RuntimeError as error:
        print(f"reset_test: {error}", file=sys.stderr)
        return 1
    print(f"unknown_outputs = {figures['unknown_outputs']}")
    print(f"outputs_checked = {figures['outputs_checked']}")
    print(f"cpu_seconds = {cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
