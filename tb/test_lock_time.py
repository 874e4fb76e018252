import math
import unittest

from lock_time import lock_time_us

WORD_US = 16 / 1500.0   # one 16-bit word at 1.5 Gb/s


def record(locked_from=None, errors_at=(), words=3000, unlocked_at=()):
    samples = []
    for index in range(words):
        locked = int(locked_from is not None and index >= locked_from and index not in unlocked_at)
        samples.append(((index + 1) * WORD_US, locked, 2 if index in errors_at else 0))
    return samples


class LockTime(unittest.TestCase):

    def test_known_answer(self):
        time, locked = lock_time_us(record(locked_from=1500), 60.0)
        self.assertTrue(locked)
        self.assertAlmostEqual(time, 1501 * WORD_US, places=9)

    def test_error_after_lock_does_not_count(self):
        # The lock at word 500 sees an error 10 words on; the checker stays locked and never
        # rises again, so there is no lock.
        time, locked = lock_time_us(record(locked_from=500, errors_at={510}), 60.0)
        self.assertFalse(locked)
        self.assertEqual(time, 60.0)

    def test_relock_after_error_counts_from_the_second_rise(self):
        samples = record(locked_from=500, errors_at={510}, unlocked_at=set(range(600, 800)))
        time, locked = lock_time_us(samples, 60.0)
        self.assertTrue(locked)
        self.assertAlmostEqual(time, 801 * WORD_US, places=9)

    def test_good_lock_before_a_broken_one(self):
        samples = record(locked_from=200, errors_at={2500}, unlocked_at={1400})
        time, locked = lock_time_us(samples, 60.0)
        self.assertTrue(locked)
        self.assertAlmostEqual(time, 201 * WORD_US, places=9)

    def test_lock_too_short_before_the_end(self):
        time, locked = lock_time_us(record(locked_from=2100), 60.0)
        self.assertFalse(locked)
        self.assertEqual(time, 60.0)

    def test_exactly_the_required_words(self):
        self.assertTrue(lock_time_us(record(locked_from=2000), 60.0)[1])
        self.assertFalse(lock_time_us(record(locked_from=2001), 60.0)[1])

    def test_never_locked_prints_the_limit(self):
        self.assertEqual(lock_time_us(record(), 45.0), (45.0, False))

    def test_lock_after_the_limit(self):
        self.assertEqual(lock_time_us(record(locked_from=1500), 10.0), (10.0, False))

    def test_garbled_input_fails(self):
        good = record(locked_from=10, words=20)
        cases = {
            "empty": [],
            "nan time": [(math.nan, 0, 0)] + good,
            "time backwards": good[:5] + [good[3]] + good[5:],
            "locked is 2": good[:5] + [(good[5][0], 2, 0)] + good[6:],
            "negative errors": good[:5] + [(good[5][0], 1, -1)] + good[6:],
            "text field": good[:5] + [(good[5][0], "1", 0)] + good[6:],
            "short row": good[:5] + [(good[5][0], 1)] + good[6:],
        }
        for name, samples in cases.items():
            with self.subTest(name):
                with self.assertRaises(ValueError):
                    lock_time_us(samples, 60.0, required_words=5)
        for limit in (0, -1, math.inf, "60"):
            with self.subTest(limit=limit):
                with self.assertRaises(ValueError):
                    lock_time_us(good, limit)


if __name__ == "__main__":
    unittest.main()
