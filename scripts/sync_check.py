#!/usr/bin/env python3
import argparse
import json
import re
import sys

MODULE_NAME = re.compile(r"^(?:\$paramod\\)?([A-Za-z_][A-Za-z0-9_]*)")
FINE_FLOPS = ("$_DFF_", "$_DFFE_", "$_SDFF_", "$_SDFFE_", "$_SDFFCE_", "$_DFFSR_", "$_DFFSRE_",
              "$_ALDFF_", "$_ALDFFE_")
COARSE_FLOPS = {"$dff", "$dffe", "$adff", "$adffe", "$sdff", "$sdffe", "$sdffce", "$dffsr",
                "$dffsre", "$aldff", "$aldffe"}

# First stage, second stage and input of each chain, by their names in the RTL
CHAINS = {
    "sync_bit": (("stage", "level_sync", "level"), "sync_bit"),
    "reset_sync": (("stage", "rst_n_sync", None), "reset_sync"),
    "freq_acquire": (("gray_stage", "gray_sync", "gray_div"), "gray"),
}


class InputError(Exception):
    pass


# NETLIST

class Netlist:
    def __init__(self, path):
        try:
            with open(path) as handle:
                design = json.load(handle)
        except OSError as error:
            raise InputError(f"{path}: cannot open ({error.strerror})") from None
        except (UnicodeDecodeError, json.JSONDecodeError) as error:
            raise InputError(f"{path}: not a JSON netlist ({error})") from None
        modules = design.get("modules") if isinstance(design, dict) else None
        if not isinstance(modules, dict) or not modules:
            raise InputError(f"{path}: holds no module")
        tops = [name for name, module in modules.items() if "top" in module.get("attributes", {})]
        if len(modules) == 1:
            tops = list(modules)
        if len(tops) != 1:
            raise InputError(f"{path}: {len(tops)} top modules, expected a flattened netlist with one")
        module = modules[tops[0]]
        try:
            self.read(module)
        except (AttributeError, KeyError, TypeError, ValueError) as error:
            raise InputError(f"{path}: malformed module {tops[0]} ({error!r})") from None

    def read(self, module):
        self.cells = module.get("cells", {})
        self.drivers = {}
        self.loads = {}
        self.names = {}
        self.hidden = set()
        self.scopes = []

        # Top-level ports drive or load their bits like cells
        for name, port in module.get("ports", {}).items():
            for bit in port["bits"]:
                if port["direction"] == "input":
                    self.drivers[bit] = ("port", name)
                else:
                    self.loads.setdefault(bit, []).append(("port", name))

        for name, cell in self.cells.items():
            if cell["type"] == "$scopeinfo":
                path = tuple(cell["attributes"].get("hdlname", name).split())
                self.scopes.append((path, MODULE_NAME.match(cell["attributes"]["module"]).group(1)))
                continue
            for port, bits in cell["connections"].items():
                direction = cell["port_directions"][port]
                for bit in bits:
                    if direction == "output":
                        self.drivers[bit] = (name, port)
                    else:
                        self.loads.setdefault(bit, []).append((name, port))

        # Hierarchical names from hdlname, so that the flatten separator does not matter
        for name, net in module.get("netnames", {}).items():
            hdlname = net.get("attributes", {}).get("hdlname")
            path = tuple(hdlname.split()) if hdlname else tuple(name.split("."))
            self.names[path] = net["bits"]
            if net.get("hide_name"):
                self.hidden.add(path)
        self.scopes.sort()

    def net(self, scope, name):
        return self.names.get(scope + (name,))

    def label(self, bit):
        """A public name of a bit, the shortest, or else the kind of cell that drives it."""
        if isinstance(bit, str):
            return f"constant {bit}"
        found = [(len(path), ".".join(path), bits.index(bit), len(bits))
                 for path, bits in self.names.items() if bit in bits and path not in self.hidden]
        if found:
            _, name, index, width = min(found)
            return name if width == 1 else f"{name}[{index}]"
        driver = self.drivers.get(bit)
        if driver and driver[0] != "port":
            return f"the output of a {self.cells[driver[0]]['type']} cell"
        return f"bit {bit}"


# FLOPS

def flop(netlist, bit):
    """The flip-flop that drives a bit, as (name, cell), or None."""
    driver = netlist.drivers.get(bit)
    if driver is None or driver[0] == "port" or driver[1] != "Q":
        return None
    cell = netlist.cells[driver[0]]
    kind = cell["type"]
    if kind.startswith(FINE_FLOPS) or kind in COARSE_FLOPS:
        return driver[0], cell
    return None


def clock(cell):
    """Clock bit and edge of a flip-flop."""
    if cell["type"] in COARSE_FLOPS:
        return cell["connections"]["CLK"][0], str(cell["parameters"].get("CLK_POLARITY", "1"))[-1]
    return cell["connections"]["C"][0], cell["type"].split("_")[2][0]


def data(cell):
    return cell["connections"]["D"][0]


# CHAINS

def check_pair(netlist, first_bit, second_bit, source_bit=None):
    """Problems of one two-flop chain, and its clock and source for the printout."""
    first = flop(netlist, first_bit)
    second = flop(netlist, second_bit)
    if first is None:
        return ["the first stage is not a flip-flop"], None
    if second is None:
        return ["the second stage is not a flip-flop"], None

    problems = []
    if data(second[1]) != first_bit:
        problems.append(f"the second stage takes {netlist.label(data(second[1]))}, not the first stage")
    others = [load for load in netlist.loads.get(first_bit, []) if load != (second[0], "D")]
    if others:
        problems.append(f"the first stage also drives {len(others)} other load(s)")
    if clock(first[1]) != clock(second[1]):
        problems.append("the two stages are on different clocks or edges")

    if source_bit is not None:
        if data(first[1]) != source_bit:
            problems.append(f"the first stage takes {netlist.label(data(first[1]))}, not the input")
        source = netlist.drivers.get(source_bit)
        launch = flop(netlist, source_bit)
        if source is None or (source[0] != "port" and launch is None):
            problems.append(f"the input {netlist.label(source_bit)} comes from logic, not a flip-flop or port")
        elif launch is not None and clock(launch[1]) == clock(first[1]):
            problems.append(f"the input {netlist.label(source_bit)} comes from a flip-flop of the receiving clock")
    return problems, clock(first[1])[0]


def check(netlist):
    """Print one line a synchroniser and return the count of each kind and the violations."""
    counts = {kind: 0 for _, kind in CHAINS.values()}
    violations = 0
    found = sorted((list(counts).index(CHAINS[module][1]), scope, module)
                   for scope, module in netlist.scopes if module in CHAINS)

    for _, scope, module in found:
        names, kind = CHAINS[module]
        nets = [netlist.net(scope, name) if name else None for name in names]
        width = max(len(net) for net in nets if net) if any(nets) else 1
        for bit in range(width):
            counts[kind] += 1
            title = f"{kind} {'.'.join(scope)}" + (f"[{bit}]" if kind == "gray" else "")
            problems = [f"no {role} ({name} not found)"
                        for role, name, net in zip(("first stage", "second stage", "input"), names, nets)
                        if name and (net is None or len(net) <= bit)]
            first, second, source = (net[bit] if net else None for net in nets)
            if not problems:
                problems, clock_bit = check_pair(netlist, first, second, source)
            if problems:
                violations += len(problems)
                for problem in problems:
                    print(f"sync_check: FAIL {title}: {problem}")
            else:
                origin = f", from {netlist.label(source)}" if source is not None else ""
                print(f"{title}: {names[0]} then {names[1]} on {netlist.label(clock_bit)}{origin}")
    return counts, violations


def main():
    parser = argparse.ArgumentParser(description="Check the two-flop synchronisers of a flattened Yosys JSON netlist.")
    parser.add_argument("netlist")
    parser.add_argument("--require", action="append", default=[], choices=sorted(CHAINS), metavar="MODULE",
                        help="fail unless the netlist holds an instance of this module")
    arguments = parser.parse_args()

    try:
        netlist = Netlist(arguments.netlist)
    except InputError as error:
        print(f"sync_check: FAIL {error}")
        return 1

    try:
        counts, violations = check(netlist)
    except (AttributeError, IndexError, KeyError, TypeError, ValueError) as error:
        print(f"sync_check: FAIL {arguments.netlist}: malformed cell ({error!r})")
        return 1
    summary = f"{counts['sync_bit']} sync_bit, {counts['reset_sync']} reset_sync and {counts['gray']} Gray bits"
    if not any(counts.values()):
        print(f"sync_check: FAIL no synchroniser found in {arguments.netlist}")
        return 1
    absent = [module for module in arguments.require if counts[CHAINS[module][1]] == 0]
    if absent:
        print(f"sync_check: FAIL no instance of {', '.join(absent)} found")
    if violations:
        print(f"sync_check: FAIL {violations} violation(s) in {summary}")
    if absent or violations:
        return 1
    print(f"sync_check: {summary} checked, two flops in series in each")
    return 0


if __name__ == "__main__":
    sys.exit(main())
