import json
import os
import re
import shutil
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
CASES = os.path.join(ROOT, "tests", "cases", "rtl")
SCRIPT = os.path.join(ROOT, "scripts", "sync_check.py")
PATCH = os.path.join(ROOT, "tests", "faults", "sync_bit_one_stage.patch")

# A make run inside make test would otherwise join its job server.
ENVIRONMENT = {name: value for name, value in os.environ.items()
               if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}


def start_rtl_check(folder, *settings):
    return subprocess.Popen(["make", "--no-print-directory", "-f", "rtl/build.mk", "rtl-check",
                             f"RTL_PYTHON={sys.executable}", *settings],
                            cwd=folder, env=ENVIRONMENT, text=True,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT)


def finish(process):
    output, _ = process.communicate()
    return process.returncode, output


class Folder(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def check_case(self, top, *files):
        """make rtl-check on a case design, run from the project root into the temporary folder."""
        sources = " ".join(os.path.join(CASES, name) for name in files)
        return finish(start_rtl_check(ROOT, f"RTL_SOURCES={sources}", f"RTL_TOP={top}",
                                      f"RTL_BUILD={self.folder.name}"))

    def check_file(self, path):
        result = subprocess.run([sys.executable, SCRIPT, path], capture_output=True, text=True)
        return result.returncode, result.stdout + result.stderr


# SYNCHRONISERS

class Structure(Folder):
    def test_two_flops_pass(self):
        code, output = self.check_case("case_top", "case_top.sv", "sync_bit_good.sv")
        self.assertEqual(code, 0, output)
        self.assertIn("sync_bit flag_synchroniser: stage then level_sync on target_clk, from flag\n", output)
        self.assertIn("sync_bit sd_synchroniser: stage then level_sync on target_clk, from sd\n", output)
        self.assertIn("reset_sync target_reset: stage then rst_n_sync on target_clk\n", output)
        self.assertIn("gray acquire[2]: gray_stage then gray_sync on target_clk", output)
        self.assertIn("sync_check: 2 sync_bit, 1 reset_sync and 3 Gray bits checked", output)
        self.assertNotIn("FAIL", output)

    def test_one_stage_fails(self):
        code, output = self.check_case("case_top", "case_top.sv", "sync_bit_one_stage.sv")
        self.assertNotEqual(code, 0)
        self.assertIn("FAIL sync_bit flag_synchroniser: no first stage (stage not found)", output)
        self.assertIn("FAIL sync_bit sd_synchroniser: no first stage (stage not found)", output)
        self.assertIn("reset_sync target_reset: stage then rst_n_sync", output)
        self.assertIn("sync_check: FAIL 2 violation(s) in 2 sync_bit, 1 reset_sync and 3 Gray bits", output)

    def test_gate_between_stages_fails(self):
        code, output = self.check_case("case_top", "case_top.sv", "sync_bit_gate.sv")
        self.assertNotEqual(code, 0)
        for instance in ("flag_synchroniser", "sd_synchroniser"):
            self.assertIn(f"FAIL sync_bit {instance}: the second stage takes the output of a $_NOT_ cell", output)
            self.assertIn(f"FAIL sync_bit {instance}: the first stage also drives 1 other load(s)", output)

    def test_second_load_fails(self):
        # Only the flag synchroniser's probe is connected, so the other one keeps a single load.
        code, output = self.check_case("case_top", "case_top.sv", "sync_bit_second_load.sv")
        self.assertNotEqual(code, 0)
        self.assertIn("FAIL sync_bit flag_synchroniser: the first stage also drives 1 other load(s)", output)
        self.assertIn("sync_bit sd_synchroniser: stage then level_sync on target_clk, from sd\n", output)
        self.assertIn("sync_check: FAIL 1 violation(s)", output)

    def test_gray_bit_past_its_first_stage_fails(self):
        code, output = self.check_case("case_top", "case_top.sv", "sync_bit_good.sv")
        self.assertEqual(code, 0, output)
        path = os.path.join(self.folder.name, "flat.json")
        with open(path) as handle:
            design = json.load(handle)
        module = design["modules"]["case_top"]
        nets = {net["attributes"].get("hdlname"): net["bits"] for net in module["netnames"].values()}
        for cell in module["cells"].values():
            if cell["connections"].get("Q") == [nets["acquire gray_sync"][1]]:
                cell["connections"]["D"] = [nets["acquire gray_div"][1]]
        with open(path, "w") as handle:
            json.dump(design, handle)

        code, output = self.check_file(path)
        self.assertEqual(code, 1)
        self.assertIn("FAIL gray acquire[1]: the second stage takes gray[1], not the first stage", output)
        self.assertIn("gray acquire[2]: gray_stage then gray_sync", output)
        self.assertIn("sync_check: FAIL 1 violation(s) in 2 sync_bit, 1 reset_sync and 3 Gray bits", output)

    def test_input_from_receiving_domain_fails(self):
        code, output = self.check_case("case_input", "case_input.sv")
        self.assertNotEqual(code, 0)
        self.assertIn("FAIL sync_bit both_synchroniser: the input both_synchroniser.level comes from logic", output)
        self.assertIn("FAIL sync_bit held_synchroniser: the input held comes from a flip-flop of the receiving clock",
                      output)
        self.assertIn("sync_check: FAIL no instance of reset_sync, freq_acquire found", output)

    def test_no_synchroniser_fails(self):
        code, output = self.check_case("case_none", "case_none.sv")
        self.assertNotEqual(code, 0)
        self.assertIn("sync_check: FAIL no synchroniser found", output)


# UNREADABLE NETLISTS

class Netlist(Folder):
    def test_garbled_fails(self):
        code, output = self.check_file(os.path.join(CASES, "garbled.json"))
        self.assertEqual(code, 1)
        self.assertIn("garbled.json: not a JSON netlist", output)

    def test_empty_fails(self):
        code, output = self.check_file(os.path.join(CASES, "empty.json"))
        self.assertEqual(code, 1)
        self.assertIn("empty.json: not a JSON netlist", output)

    def test_missing_fails(self):
        code, output = self.check_file(os.path.join(self.folder.name, "absent.json"))
        self.assertEqual(code, 1)
        self.assertIn("absent.json: cannot open", output)


# PLANTED FAULT

class Fault(Folder):
    def test_patch_fails_and_clean_copy_passes(self):
        copies = {}
        for name in ("clean", "patched"):
            copy = os.path.join(self.folder.name, name)
            shutil.copytree(os.path.join(ROOT, "rtl"), os.path.join(copy, "rtl"))
            os.makedirs(os.path.join(copy, "scripts"))
            shutil.copy(SCRIPT, os.path.join(copy, "scripts"))
            copies[name] = copy
        with open(PATCH) as handle:
            subprocess.run(["patch", "-p1", "--quiet"], cwd=copies["patched"], stdin=handle, check=True)

        runs = {name: start_rtl_check(copy) for name, copy in copies.items()}
        code, clean = finish(runs["clean"])
        patched_code, patched = finish(runs["patched"])

        self.assertEqual(code, 0, clean)
        count = int(re.search(r"^sync_check: (\d+) sync_bit, ", clean, re.MULTILINE).group(1))
        self.assertGreater(count, 0)
        self.assertNotEqual(patched_code, 0)
        self.assertEqual(len(re.findall(r"FAIL sync_bit \S+: no first stage", patched)), count, patched)
        self.assertIn("mapped with no latch", patched)


if __name__ == "__main__":
    unittest.main()
