import tempfile
import unittest
from pathlib import Path

import reset_test

CASES = Path(__file__).resolve().parent.parent / "tests" / "cases" / "logic"


class ResetTest(unittest.TestCase):

    def setUp(self):
        self.scratch = tempfile.TemporaryDirectory()
        self.work = Path(self.scratch.name)

    def tearDown(self):
        self.scratch.cleanup()

    def test_design_has_every_output_known(self):
        figures = reset_test.run(reset_test.design_sources(), self.work)
        self.assertEqual(figures, {"unknown_outputs": 0, "outputs_checked": 51})

    def test_known_count_of_unknown_bits(self):
        # 8 unreset bits of fine, 3 floating bits of failure, word_valid x only after release
        figures = reset_test.run([CASES / "unknown_outputs_stub.sv"], self.work)
        self.assertEqual(figures, {"unknown_outputs": 12, "outputs_checked": 51})

    def test_garbled_source_fails(self):
        with self.assertRaises(RuntimeError):
            reset_test.run([CASES / "garbled_logic.sv"], self.work)

    def test_missing_source_fails(self):
        with self.assertRaises(RuntimeError):
            reset_test.run([CASES / "no_such_file.sv"], self.work)


if __name__ == "__main__":
    unittest.main()
