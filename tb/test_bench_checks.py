import unittest

from logic_bench import (CHECK_MODE, CHECKER, CLOCK, ENABLE, AUTO_RESTART, NO_SIGNAL, OVERRIDE_BAND_AWAY,
                         OVERRIDE_FINE_AWAY, STATIC, judge_clear, judge_errors, judge_failure, judge_lock,
                         judge_loss, judge_loss_codes, judge_mode_switch, judge_nearest_band, judge_no_loss,
                         judge_payload, judge_ring_fast, judge_saturation, judge_sequence, judge_stays_failed,
                         judge_tracked)
from lock import relock_figures
from prbs7_monitor import Prbs31Monitor, Prbs7Monitor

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


def prbs31_bits(count):
    bits = [1] * 31
    while len(bits) < count:
        bits.append(bits[-31] ^ bits[-28])
    return bits[:count]


def registers(**values):
    """Read-back of the 14 registers, zero except where named."""
    names = ["control", "band_override", "fine_override", "status", "failure", "error_count",
             "band", "fine", "first_failure", "loss_count", "attempts", "loss_band", "loss_fine",
             "watchdog_count"]
    return [values.get(name, 0) for name in names]


def relock_result(cause, held=7, final=7, **register_values):
    """A run that locked in band 12, lost the lock at 30 us and locked again at 55 us."""
    defaults = dict(first_failure=cause, loss_count=1, attempts=2, loss_band=12, error_count=final,
                    status=0x16)
    defaults.update(register_values)
    return {"loss_us": 30.0, "relock_us": 55.0, "outcome": "locked", "first_lock_band": 12,
            "loss_snapshot": {"error_count": held, "fine": 140}, "registers": registers(**defaults),
            "restarts": [(32.7, {"error_count": held})], "word_record": record(300), "final_band": 12}


def snapshot(failure, first_failure, error_count=0):
    return {"failure": failure, "first_failure": first_failure, "error_count": error_count}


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

    def test_prbs31_clean_and_one_wrong_bit(self):
        bits = prbs31_bits(3200)
        monitor = Prbs31Monitor()
        self.assertEqual(sum(monitor.errors(word) for word in words_of(bits)), 0)
        bits[1000] ^= 1
        monitor = Prbs31Monitor()
        self.assertEqual(sum(monitor.errors(word) for word in words_of(bits)), 3)

    def test_prbs7_reads_prbs31_as_errors(self):
        monitor = Prbs7Monitor()
        errors = sum(monitor.errors(word) for word in words_of(prbs31_bits(3200)))
        self.assertGreater(errors, 600)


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

    def test_failure_code_and_attempts(self):
        result = {"word_record": record(5000), "outcome": "attempts", "simulated_us": 30.0,
                  "failure_code": 4, "registers": registers(failure=4, first_failure=4, attempts=3)}
        self.assertTrue(judge_failure(result, 60.0, 4, 3)[0])
        self.assertFalse(judge_failure(result, 60.0, 4, 4)[0])
        self.assertFalse(judge_failure(dict(result, failure_code=5), 60.0, 4, 3)[0])
        self.assertFalse(judge_failure(dict(result, word_record=record(100)), 60.0, 4, 3)[0])
        wrong_first = dict(result, registers=registers(failure=4, first_failure=1, attempts=3))
        self.assertFalse(judge_failure(wrong_first, 60.0, 4, 3)[0])
        unread = dict(result, registers=registers(failure=4, first_failure=4, attempts=3)[:8])
        with self.assertRaises(ValueError):
            judge_failure(unread, 60.0, 4, 3)

    def test_payload_held(self):
        switch = 20.0 + 1.0
        words = [(switch + 0.01 * index, 0) for index in range(3000)]
        result = {"first_lock_us": 20.0, "loss_us": None, "simulated_us": 45.0, "prbs31_words": words,
                  "registers": registers(status=0x16)}
        self.assertTrue(judge_payload(result, 1.0, 20.0)[0])
        self.assertFalse(judge_payload(dict(result, simulated_us=40.0), 1.0, 20.0)[0])
        self.assertFalse(judge_payload(dict(result, loss_us=30.0), 1.0, 20.0)[0])
        self.assertFalse(judge_payload(dict(result, first_lock_us=None), 1.0, 20.0)[0])
        errored = list(words)
        errored[500] = (errored[500][0], 3)
        self.assertFalse(judge_payload(dict(result, prbs31_words=errored), 1.0, 20.0)[0])
        # errors before the payload has settled are not held against it
        early = [(switch + 0.5, 40)] + words
        self.assertTrue(judge_payload(dict(result, prbs31_words=early), 1.0, 20.0)[0])

    def test_loss_with_its_cause_and_held_count(self):
        # mission mode counts nothing
        self.assertTrue(judge_loss(relock_result(STATIC, held=0, final=0), STATIC)[0])
        self.assertFalse(judge_loss(relock_result(STATIC, held=7, final=7), STATIC)[0])
        self.assertFalse(judge_loss(relock_result(STATIC, held=0, final=0), CLOCK)[0])
        self.assertFalse(judge_loss(relock_result(STATIC, held=0, final=0, loss_count=2), STATIC)[0])
        self.assertFalse(judge_loss(relock_result(STATIC, held=0, final=0, loss_band=13), STATIC)[0])
        self.assertFalse(judge_loss(dict(relock_result(STATIC, held=0, final=0), relock_us=None,
                                         outcome="limit"), STATIC)[0])
        self.assertFalse(judge_loss(dict(relock_result(STATIC, held=0, final=0), loss_us=None), STATIC)[0])
        self.assertFalse(judge_loss(dict(relock_result(STATIC, held=0, final=0), restarts=[]), STATIC)[0])
        # check mode counts the words that ended the checker's lock, 4 to 64 errors, held
        self.assertTrue(judge_loss(relock_result(CHECKER, held=34, final=34), CHECKER, "bounded")[0])
        self.assertTrue(judge_loss(relock_result(CHECKER, held=4, final=4), CHECKER, "bounded")[0])
        self.assertTrue(judge_loss(relock_result(CHECKER, held=64, final=64), CHECKER, "bounded")[0])
        self.assertFalse(judge_loss(relock_result(CHECKER, held=3, final=3), CHECKER, "bounded")[0])
        self.assertFalse(judge_loss(relock_result(CHECKER, held=65, final=65), CHECKER, "bounded")[0])
        self.assertFalse(judge_loss(relock_result(CHECKER, held=34, final=0), CHECKER, "bounded")[0])
        self.assertFalse(judge_loss(relock_result(CHECKER, held=34, final=68), CHECKER, "bounded")[0])

    def test_error_count_exact(self):
        self.assertTrue(judge_errors(relock_result(CLOCK, held=5, final=5), 5)[0])
        self.assertFalse(judge_errors(dict(relock_result(CLOCK, held=5, final=5), restarts=[]), 5)[0])
        self.assertFalse(judge_errors(relock_result(CLOCK, held=5, final=5), 8)[0])
        self.assertFalse(judge_errors(relock_result(CLOCK, held=10, final=10), 5)[0])
        self.assertFalse(judge_errors(relock_result(CLOCK, held=5, final=0), 5)[0])
        self.assertFalse(judge_errors(relock_result(NO_SIGNAL, held=5, final=5), 5)[0])

    def test_tracked(self):
        clean = {"word_record": record(300), "first_lock_us": 3.2, "first_lock_band": 9,
                 "first_lock_fine": 160, "simulated_us": 60.0, "failure_code": 0}
        self.assertTrue(judge_tracked(clean)[0])
        errored = list(clean["word_record"])
        errored[1200] = (errored[1200][0], 1, 2)
        self.assertFalse(judge_tracked(dict(clean, word_record=errored))[0])
        # errors before LOCKED are not held against it, nor is a loop that never locks
        early = list(clean["word_record"])
        early[100] = (early[100][0], 0, 9)
        self.assertTrue(judge_tracked(dict(clean, word_record=early))[0])
        never = dict(clean, word_record=record(5000), first_lock_us=None, failure_code=9)
        self.assertIn("failure code 9", judge_tracked(never)[1])

    def no_loss_result(self, **changes):
        result = {"first_lock_us": 27.0, "simulated_us": 40.0, "losses": [],
                  "actions": [{"taken": True}], "registers": registers(attempts=1, status=0x16)}
        return dict(result, **changes)

    def test_no_loss(self):
        self.assertTrue(judge_no_loss(self.no_loss_result(), 5.0)[0])
        self.assertFalse(judge_no_loss(self.no_loss_result(losses=[(28.0, snapshot(7, 0))]), 5.0)[0])
        self.assertFalse(judge_no_loss(self.no_loss_result(actions=[{"taken": False}]), 5.0)[0])
        self.assertFalse(judge_no_loss(self.no_loss_result(simulated_us=30.0), 5.0)[0])
        self.assertFalse(judge_no_loss(self.no_loss_result(registers=registers(attempts=1, loss_count=1,
                                                                               status=0x16)), 5.0)[0])
        self.assertFalse(judge_no_loss(self.no_loss_result(registers=registers(attempts=1, status=0x17)), 5.0)[0])
        self.assertFalse(judge_no_loss(self.no_loss_result(first_lock_us=None), 5.0)[0])

    def test_ring_fast_finds_another_band(self):
        self.assertTrue(judge_ring_fast(dict(relock_result(CLOCK, held=0, final=0), final_band=6))[0])
        self.assertFalse(judge_ring_fast(relock_result(CLOCK, held=0, final=0))[0])
        self.assertFalse(judge_ring_fast(dict(relock_result(NO_SIGNAL, held=0, final=0), final_band=6))[0])

    def sequence_result(self, causes, first_at_second):
        losses = [(30.0, snapshot(causes[0], 0)), (60.0, snapshot(causes[1], first_at_second))]
        return {"losses": losses, "relocks": [55.0, 85.0], "outcome": "locked",
                "registers": registers(first_failure=first_at_second, loss_count=2, attempts=3)}

    def test_sequence_keeps_the_first_cause(self):
        self.assertTrue(judge_sequence(self.sequence_result([NO_SIGNAL, CLOCK], NO_SIGNAL), [NO_SIGNAL, CLOCK])[0])
        self.assertTrue(judge_sequence(self.sequence_result([CLOCK, NO_SIGNAL], CLOCK), [CLOCK, NO_SIGNAL])[0])
        # the causes in the other order, and a first failure overwritten by the second loss
        self.assertFalse(judge_sequence(self.sequence_result([CLOCK, NO_SIGNAL], CLOCK), [NO_SIGNAL, CLOCK])[0])
        self.assertFalse(judge_sequence(self.sequence_result([NO_SIGNAL, CLOCK], CLOCK), [NO_SIGNAL, CLOCK])[0])
        one = dict(self.sequence_result([NO_SIGNAL, CLOCK], NO_SIGNAL), relocks=[55.0])
        self.assertFalse(judge_sequence(one, [NO_SIGNAL, CLOCK])[0])

    def test_loss_codes_are_the_codes_in_use(self):
        overrides = dict(band_override=OVERRIDE_BAND_AWAY, fine_override=OVERRIDE_FINE_AWAY,
                         held=0, final=0)
        self.assertTrue(judge_loss_codes(relock_result(CLOCK, loss_fine=140, **overrides))[0])
        self.assertTrue(judge_loss_codes(relock_result(CLOCK, loss_fine=141, **overrides))[0])
        self.assertFalse(judge_loss_codes(relock_result(CLOCK, loss_fine=OVERRIDE_FINE_AWAY, **overrides))[0])
        self.assertFalse(judge_loss_codes(relock_result(CLOCK, loss_fine=140, loss_band=OVERRIDE_BAND_AWAY,
                                                        **overrides))[0])
        self.assertFalse(judge_loss_codes(relock_result(CLOCK, loss_fine=140, held=0, final=0))[0])

    def mode_switch_result(self, **register_values):
        defaults = dict(status=0x36, control=ENABLE | AUTO_RESTART | CHECK_MODE)
        defaults.update(register_values)
        return {"first_lock_us": 27.0, "simulated_us": 45.0, "losses": [], "word_record": record(300),
                "registers": registers(**defaults)}

    def test_mode_switch(self):
        self.assertTrue(judge_mode_switch(self.mode_switch_result(), 2.0)[0])
        self.assertFalse(judge_mode_switch(self.mode_switch_result(error_count=750), 2.0)[0])
        self.assertFalse(judge_mode_switch(self.mode_switch_result(status=0x16), 2.0)[0])
        self.assertFalse(judge_mode_switch(self.mode_switch_result(control=ENABLE | AUTO_RESTART), 2.0)[0])
        self.assertFalse(judge_mode_switch(self.mode_switch_result(loss_count=1), 2.0)[0])
        self.assertFalse(judge_mode_switch(dict(self.mode_switch_result(), simulated_us=33.0), 2.0)[0])

    def clear_result(self, before=None, **register_values):
        defaults = dict(status=0x36, control=ENABLE | AUTO_RESTART | CHECK_MODE, error_count=3)
        defaults.update(register_values)
        if before is None:
            before = registers(error_count=5, loss_count=1, attempts=2, first_failure=CLOCK, loss_band=12,
                               loss_fine=140)
        return {"first_lock_band": 12, "losses": [(30.0, snapshot(CLOCK, 0))], "reads": {"before": before},
                "registers": registers(**defaults)}

    def test_clear(self):
        self.assertTrue(judge_clear(self.clear_result(), 5, 3)[0])
        self.assertFalse(judge_clear(self.clear_result(), 3, 5)[0])
        self.assertFalse(judge_clear(self.clear_result(error_count=8), 5, 3)[0])
        self.assertFalse(judge_clear(self.clear_result(loss_count=1), 5, 3)[0])
        self.assertFalse(judge_clear(self.clear_result(attempts=2), 5, 3)[0])
        self.assertFalse(judge_clear(self.clear_result(loss_fine=140), 5, 3)[0])
        self.assertFalse(judge_clear(self.clear_result(before=registers(error_count=5)), 5, 3)[0])
        self.assertFalse(judge_clear(dict(self.clear_result(), reads={}), 5, 3)[0])
        self.assertFalse(judge_clear(self.clear_result(before=[None] * 14), 5, 3)[0])

    def saturation_result(self, mid_count, final_count):
        burst = {"plant": {"error_burst": 14000}, "taken": True, "taken_us": 28.0}
        read = {"read": "mid", "taken": True, "taken_us": 48.0}
        return {"actions": [{"write": [0, 1], "taken": True, "taken_us": 0.2}, burst, read],
                "reads": {"mid": registers(error_count=mid_count)}, "losses": [], "simulated_us": 105.0,
                "registers": registers(error_count=final_count, status=0x36)}

    def test_saturation(self):
        # 20 us of a burst of 10 errors a word is 18750 errors
        self.assertTrue(judge_saturation(self.saturation_result(18760, 0xFFFF))[0])
        self.assertFalse(judge_saturation(self.saturation_result(2 * 18750, 0xFFFF))[0])
        self.assertFalse(judge_saturation(self.saturation_result(18750 // 2, 0xFFFF))[0])
        self.assertFalse(judge_saturation(self.saturation_result(18760, 70000 - 65536))[0])
        short = dict(self.saturation_result(18760, 0xFFFF), simulated_us=90.0)
        self.assertFalse(judge_saturation(short)[0])
        unread = dict(self.saturation_result(18760, 0xFFFF), reads={})
        self.assertFalse(judge_saturation(unread)[0])

    def test_stays_failed(self):
        states = [(20.0, 6, 0), (30.0, 7, STATIC)]
        result = {"loss_us": 30.0, "relock_us": None, "states": states, "simulated_us": 45.0,
                  "registers": registers(status=0x07, failure=STATIC, first_failure=STATIC,
                                         attempts=1, loss_count=1, control=0b1)}
        self.assertTrue(judge_stays_failed(result, STATIC, 10.0)[0])
        self.assertFalse(judge_stays_failed(result, CLOCK, 10.0)[0])
        self.assertFalse(judge_stays_failed(dict(result, simulated_us=35.0), STATIC, 10.0)[0])
        restarted = dict(result, states=states + [(33.0, 1, STATIC)])
        self.assertFalse(judge_stays_failed(restarted, STATIC, 10.0)[0])
        self.assertFalse(judge_stays_failed(dict(result, loss_us=None), STATIC, 10.0)[0])
        auto = dict(result, registers=registers(status=0x07, failure=STATIC, first_failure=STATIC,
                                                attempts=1, loss_count=1, control=0b100001))
        self.assertFalse(judge_stays_failed(auto, STATIC, 10.0)[0])

    def test_relock_time(self):
        # lock at 20 us, static from 31 to 36 us, LOCKED again at 58.5 us
        result = {"first_lock_us": 20.0, "relock_us": 58.5, "simulated_us": 58.6,
                  "registers": registers(first_failure=STATIC)}
        self.assertEqual(relock_figures(result), (22.5, STATIC))
        never = dict(result, relock_us=None, simulated_us=120.0)
        self.assertEqual(relock_figures(never), (84.0, STATIC))
        self.assertEqual(relock_figures(dict(result, first_lock_us=None)), (None, None))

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
