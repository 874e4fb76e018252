import unittest

from logic_bench import judge_failure, judge_lock, judge_nearest_band
from prbs7_monitor import Prbs7Monitor

WORD_US = 16 / 1500.0


def prbs7_bits(count, seed=0x7F):
    bits = [(seed >> (6 - index)) & 1 for index in range(7)]
    while len(bits) < count:
        bits.append(bits[-7] ^ bits[-6])
    return bits[:count]


def words_of(bits, reverse=False):
    words = []
    for start in range(0, len(bits) - 15, 16):
        chunk = bits[start:start + 16]
        if reverse:
            chunk = chunk[::-1]
        words.append(sum(bit << index for index, bit in enumerate(chunk)))
    return words


def record(lock_from, words=2000):
    return [((index + 1) * WORD_US, int(index >= lock_from), 0) for index in range(words)]


class Monitor(unittest.TestCase):

    def test_clean_stream(self):
        monitor = Prbs7Monitor()
        self.assertEqual(sum(monitor.errors(word) for word in words_of(prbs7_bits(1600))), 0)

    def test_one_wrong_bit_counts_three(self):
        bits = prbs7_bits(1600)
        bits[500] ^= 1
        monitor = Prbs7Monitor()
        self.assertEqual(sum(monitor.errors(word) for word in words_of(bits)), 3)

    def test_bit_order_swapped_within_words(self):
        monitor = Prbs7Monitor()
        errors = sum(monitor.errors(word) for word in words_of(prbs7_bits(1600), reverse=True))
        self.assertGreater(errors, 200)

    def test_garbled_word_fails(self):
        for word in (-1, 1 << 16, 1.5, None, True):
            with self.subTest(word=word), self.assertRaises(ValueError):
                Prbs7Monitor().errors(word)


class Judges(unittest.TestCase):

    def test_lock_passes(self):
        passed, reason = judge_lock({"word_record": record(300), "failure_code": 0, "outcome": "locked",
                                     "lock_band": 9, "lock_fine": 117}, 60.0)
        self.assertTrue(passed, reason)
        self.assertIn("3.211 us", reason)

    def test_lock_with_a_failure_code_fails(self):
        passed, _ = judge_lock({"word_record": record(300), "failure_code": 5, "outcome": "failure",
                                "lock_band": 9, "lock_fine": 117}, 60.0)
        self.assertFalse(passed)

    def test_time_out_is_a_failed_case(self):
        result = {"word_record": record(5000), "failure_code": 0, "outcome": "limit"}
        self.assertFalse(judge_lock(result, 60.0)[0])
        self.assertFalse(judge_failure(dict(result, simulated_us=60.0), 60.0, 4)[0])

    def test_failure_code(self):
        result = {"word_record": record(5000), "outcome": "failure", "simulated_us": 30.0}
        self.assertTrue(judge_failure(dict(result, failure_code=4), 60.0, 4)[0])
        self.assertFalse(judge_failure(dict(result, failure_code=5), 60.0, 4)[0])
        self.assertFalse(judge_failure(dict(result, failure_code=4, word_record=record(100)), 60.0, 4)[0])

    def test_nearest_band_in_both_orders(self):
        below = [700e6 + 10e6 * band for band in range(32)]   # band 5 at 750 MHz
        below[4], below[5], below[6] = 746e6, 757e6, 770e6    # band 4 is nearer
        above = list(below)
        above[4], above[5] = 740e6, 753e6                     # band 5 is nearer
        self.assertTrue(judge_nearest_band({"band_searched": 4, "band_frequencies_hz": below})[0])
        self.assertFalse(judge_nearest_band({"band_searched": 5, "band_frequencies_hz": below})[0])
        self.assertTrue(judge_nearest_band({"band_searched": 5, "band_frequencies_hz": above})[0])
        self.assertFalse(judge_nearest_band({"band_searched": 4, "band_frequencies_hz": above})[0])
        self.assertFalse(judge_nearest_band({"band_searched": None, "band_frequencies_hz": above})[0])


if __name__ == "__main__":
    unittest.main()
