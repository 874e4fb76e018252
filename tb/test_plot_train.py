import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import plot_train   # noqa: E402

HEADER = "time_us,band,fine,cdr_en,phase_ui,state\n"
GOOD = HEADER + "0.01,16,128,0,0.2500,1\n0.02,16,128,0,0.1000,2\n0.03,9,117,1,-0.0500,5\n"


class PlotTrain(unittest.TestCase):

    def setUp(self):
        self.scratch = tempfile.TemporaryDirectory()
        self.folder = Path(self.scratch.name)

    def tearDown(self):
        self.scratch.cleanup()

    def write(self, text):
        path = self.folder / "trace.csv"
        path.write_text(text)
        return path

    def test_known_trace(self):
        columns = plot_train.read_trace(self.write(GOOD))
        self.assertEqual(columns["band"], [16, 16, 9])
        self.assertEqual(columns["fine"], [128, 128, 117])
        self.assertEqual(columns["phase_ui"], [0.25, 0.1, -0.05])
        out = self.folder / "train.png"
        plot_train.plot(columns, out, "known trace")
        self.assertEqual(out.read_bytes()[:8], b"\x89PNG\r\n\x1a\n")

    def test_garbled_traces_fail(self):
        cases = {
            "empty": "",
            "no header": GOOD.split("\n", 1)[1],
            "one sample": HEADER + "0.01,16,128,0,0.25,1\n",
            "empty field": GOOD + "0.04,,117,1,0.0,5\n",
            "text field": GOOD + "0.04,9,abc,1,0.0,5\n",
            "short row": GOOD + "0.04,9,117,1,0.0\n",
            "time backwards": GOOD + "0.02,9,117,1,0.0,5\n",
            "not finite": GOOD + "0.04,9,117,1,nan,5\n",
        }
        for name, text in cases.items():
            with self.subTest(name), self.assertRaises(ValueError):
                plot_train.read_trace(self.write(text))
        with self.assertRaises(ValueError):
            plot_train.read_trace(self.folder / "missing.csv")


if __name__ == "__main__":
    unittest.main()
