import unittest

from closed_loop import code


class Signal:
    def __init__(self, text):
        self.value = text


class SignalRead(unittest.TestCase):

    def test_known_values(self):
        self.assertEqual(code(Signal("0101")), 5)
        self.assertEqual(code(Signal("1010")), 10)
        self.assertEqual(code(Signal("1")), 1)
        self.assertEqual(code(Signal("0")), 0)
        # weak levels read as the strong ones
        self.assertEqual(code(Signal("L1H0")), 6)

    def test_unknown_bits_give_none(self):
        for text in ("x", "z", "01x0", "1Z00", "U", "W", "-", ""):
            self.assertIsNone(code(Signal(text)), text)


if __name__ == "__main__":
    unittest.main()
