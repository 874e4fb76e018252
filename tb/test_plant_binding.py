import math
import os
import unittest
from pathlib import Path

from plant import DEFAULT_LIBRARY, Plant, PlantError

IDEAL = Path(__file__).resolve().parent.parent / "tests" / "cases" / "model" / "plant_ideal.txt"
LIBRARY = Path(os.environ.get("NITIDEYE_PLANT_LIBRARY") or DEFAULT_LIBRARY)
STOPPED_WORD_PS = 8 * 666.667


class PlantBinding(unittest.TestCase):

    # A missing library fails every test here, because make test-logic builds it first.
    def setUp(self):
        self.assertTrue(LIBRARY.is_file(), f"plant library {LIBRARY} is not built (make plant-lib)")
        self.plant = Plant(IDEAL)

    def tearDown(self):
        self.plant.close()

    def words(self, count, plant=None):
        plant = plant or self.plant
        return [plant.word(15, 128, 1) for _ in range(count)]

    def test_signal_detect_follows_the_data_and_can_be_latched(self):
        self.assertEqual(self.plant.signal_detect(), 0)
        self.words(4)
        self.assertEqual(self.plant.signal_detect(), 1)
        self.plant.set("zero_input", 1)
        self.words(12)
        self.assertEqual(self.plant.signal_detect(), 0)
        self.plant.set("sd_latched", 1)
        self.assertEqual(self.plant.signal_detect(), 1)
        self.plant.set("sd_latched", 0)
        self.assertEqual(self.plant.signal_detect(), 0)

    def test_ring_stop_waits_one_word_a_call(self):
        self.words(5)
        time_ps = self.plant.time_ps()
        self.plant.set("ring_stop_us", 0.0533)
        results = self.words(11)
        self.assertEqual(results[:10], [None] * 10)
        self.assertIsNotNone(results[10])
        self.assertTrue(math.isclose(self.plant.time_ps(), time_ps + 10 * STOPPED_WORD_PS + results[10][2]))
        self.plant.set("ring_scale", 0)
        self.assertIsNone(self.plant.word(15, 128, 1))
        self.assertAlmostEqual(self.plant.period_ps(), STOPPED_WORD_PS, places=6)
        self.assertEqual(self.plant.signal_detect(), 1)

    def test_injected_errors_flip_bit_3(self):
        with Plant(IDEAL) as reference:
            clean = self.words(40, reference)
        self.plant.set("inject_errors", 3)
        words = self.words(40)
        flipped = [index for index, (word, ideal) in enumerate(zip(words, clean)) if word[0] != ideal[0]]
        self.assertEqual(flipped, [0, 8, 16])
        self.assertTrue(all(words[index][0] ^ clean[index][0] == 8 for index in flipped))

    def test_bad_settings_are_refused(self):
        for option, value in [("payload", 8), ("static_data", 2), ("inject_errors", 2.5),
                              ("inject_errors", -1), ("ring_stop_us", 0), ("ring_stop_us", math.nan),
                              ("slicer_offset_e1_mv", math.nan), ("sd_threshold_mvppd", 80), ("sd_latched", 2),
                              ("ring_stopped_us", 1)]:
            with self.subTest(option=option, value=value):
                with self.assertRaisesRegex(PlantError, option):
                    self.plant.set(option, value)

    def test_closed_plant_has_no_signal_detect(self):
        self.plant.close()
        with self.assertRaisesRegex(PlantError, "null plant"):
            self.plant.signal_detect()


if __name__ == "__main__":
    unittest.main()
