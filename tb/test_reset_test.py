import subprocess
import sys
import tempfile
import time
import unittest
from pathlib import Path

import reset_test

CASES = Path(__file__).resolve().parent.parent / "tests" / "cases" / "logic"
FLOW_CASES = Path(__file__).resolve().parent.parent / "tests" / "cases" / "flow"


class ResetTest(unittest.TestCase):

    def setUp(self):
        self.scratch = tempfile.TemporaryDirectory()
        self.work = Path(self.scratch.name)

    def tearDown(self):
        self.scratch.cleanup()

    def test_design_has_every_output_known(self):
        figures = reset_test.run(reset_test.design_sources(), self.work)
        self.assertEqual(figures, {"unknown_outputs": 0, "outputs_checked": 52})

    def test_known_count_of_unknown_bits(self):
        # 8 unreset bits of fine, 4 floating bits of failure, word_valid x only after release
        figures = reset_test.run([CASES / "unknown_outputs_stub.sv"], self.work)
        self.assertEqual(figures, {"unknown_outputs": 13, "outputs_checked": 52})

    def test_garbled_source_fails(self):
        with self.assertRaises(RuntimeError):
            reset_test.run([CASES / "garbled_logic.sv"], self.work)

    def test_missing_source_fails(self):
        with self.assertRaises(RuntimeError):
            reset_test.run([CASES / "no_such_file.sv"], self.work)

    def test_netlist_counts_unknown_cell_output(self):
        # failure[0] comes from a toggle flop with no reset in the kit's cell models
        sources, defines = reset_test.netlist_sources(FLOW_CASES / "reset_netlist_stub.v")
        figures = reset_test.run(sources, self.work, defines)
        self.assertEqual(figures, {"unknown_outputs": 1, "outputs_checked": 52})

    def test_missing_netlist_fails(self):
        sources, defines = reset_test.netlist_sources(FLOW_CASES / "no_such_netlist.v")
        with self.assertRaises(RuntimeError):
            reset_test.run(sources, self.work, defines)


class CpuSeconds(unittest.TestCase):

    # Each test burns 0.5 s by the process clock, plus two ticks because the kernel can round user
    # and system time down to a tick each.
    def test_waited_for_child_is_counted(self):
        before = reset_test.cpu_seconds()
        subprocess.run([sys.executable, "-c", "import time\nwhile time.process_time() < 0.52:\n    pass"],
                       check=True)
        burnt = reset_test.cpu_seconds() - before
        self.assertGreaterEqual(burnt, 0.5)
        self.assertLess(burnt, 1.5)

    def test_own_time_is_counted(self):
        before = reset_test.cpu_seconds()
        start = time.process_time()
        while time.process_time() - start < 0.52:
            pass
        burnt = reset_test.cpu_seconds() - before
        self.assertGreaterEqual(burnt, 0.5)
        self.assertLess(burnt, 1.5)


if __name__ == "__main__":
    unittest.main()
