# ---------------------------------------------------------------------------
# test_image_sweep.py -- readers and figures of the image-level sweep
# ---------------------------------------------------------------------------
import os
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))
import image_sweep  # noqa: E402

CASES = os.path.join(HERE, "cases")


def write_run(top, folder, level, rejection, gain):
    path = os.path.join(top, "spec", "two_tone", folder)
    os.makedirs(path)
    with open(os.path.join(path, "run.sp"), "w") as handle:
        handle.write(f"title\n.param wanted_dbm=-30 image_dbm=-20\n.param image_dbm={level}\n")
    with open(os.path.join(path, "post.log"), "w") as handle:
        handle.write(f"rejection_db = {rejection}\nwanted_gain_db = {gain}\n"
                     f"image_gain_db = {gain - rejection}\n")


class Readers(unittest.TestCase):
    def test_known_figures(self):
        figures = image_sweep.read_figures(os.path.join(CASES, "two_tone_post.log"))
        self.assertEqual(figures["rejection_db"], 41.2585)
        self.assertEqual(figures["wanted_gain_db"], 27.945)
        self.assertEqual(figures["image_gain_db"], -13.3135)

    def test_garbled_short_and_missing_fail(self):
        for name in ("two_tone_post_garbled.log", "two_tone_post_short.log", "no_such_file.log"):
            with self.assertRaises(image_sweep.DataError):
                image_sweep.read_figures(os.path.join(CASES, name))

    def test_last_level_counts(self):
        with tempfile.TemporaryDirectory() as top:
            write_run(top, "tt", -35, 50.0, 29.0)
            self.assertEqual(image_sweep.read_level(
                os.path.join(top, "spec", "two_tone", "tt", "run.sp")), -35.0)


class Compression(unittest.TestCase):
    def test_interpolated_onset(self):
        # 1 dB down from 29 dB lies halfway from -20 to -15 dBm
        levels = [-40, -30, -20, -15, -10]
        gains = [29.0, 28.9, 28.6, 27.4, 25.0]
        self.assertAlmostEqual(image_sweep.compression_level(levels, gains), -17.5, places=6)

    def test_order_of_levels_does_not_matter(self):
        levels = [-10, -15, -20, -30, -40]
        gains = [25.0, 27.4, 28.6, 28.9, 29.0]
        self.assertAlmostEqual(image_sweep.compression_level(levels, gains), -17.5, places=6)

    def test_rising_gain_is_not_compression(self):
        self.assertIsNone(image_sweep.compression_level([-40, -20, -10], [29.0, 29.5, 30.5]))

    def test_one_level_fails(self):
        with self.assertRaises(image_sweep.DataError):
            image_sweep.compression_level([-40], [29.0])


class Sweep(unittest.TestCase):
    def make(self, top, skip=None):
        for corner, offset in (("tt", 0.0), ("ff_cold", -8.0)):
            for level in image_sweep.LEVELS:
                if (corner, level) == skip:
                    continue
                write_run(top, f"{corner}_image_dbm={level:g}", level,
                          50.0 + offset + 0.5 * level / 10, 29.0 + min(0.0, -(level + 20) / 5))

    def test_table_by_corner_and_level(self):
        with tempfile.TemporaryDirectory() as top:
            self.make(top)
            sweep = image_sweep.collect(top)
            self.assertEqual([level for level, _ in sweep["tt"]], sorted(image_sweep.LEVELS))
            self.assertAlmostEqual(dict(sweep["ff_cold"])[-20.0]["rejection_db"], 41.0)
            text = image_sweep.table(sweep)
            self.assertIn("| -20 dBm | 49.0 dB | 29.00 dB | 41.0 dB | 29.00 dB |", text)
            # 1 dB down at -15 dBm, where the gain is 28 dB
            self.assertIn("tt: wanted gain 1 dB down at an image of -15.0 dBm", text)

    def test_missing_level_fails(self):
        with tempfile.TemporaryDirectory() as top:
            self.make(top, skip=("ff_cold", -25.0))
            with self.assertRaises(image_sweep.DataError):
                image_sweep.collect(top)

    def test_missing_run_folder_fails(self):
        with self.assertRaises(image_sweep.DataError):
            image_sweep.collect(os.path.join(CASES, "no_such_run"))


if __name__ == "__main__":
    unittest.main()
