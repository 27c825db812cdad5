# ---------------------------------------------------------------------------
# test_tones.py -- known-answer tests of the tone measurements
# ---------------------------------------------------------------------------
import math
import os
import random
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
import tones  # noqa: E402
from figures import figures  # noqa: E402

SCRIPT = os.path.join(HERE, "..", "benches", "tones.py")
CASES = os.path.join(HERE, "cases")


def uneven_grid(stop, step, seed):
    rng = random.Random(seed)
    times = [0.0]
    while times[-1] < stop:
        times.append(min(stop, times[-1] + step * rng.uniform(0.5, 1.5)))
    return times


def write_wrdata(path, times, *vectors):
    with open(path, "w") as handle:
        for k, t in enumerate(times):
            handle.write(" ".join(f"{t:.15e} {v[k]:.15e}" for v in vectors) + "\n")


def run_script(*args):
    return subprocess.run([sys.executable, SCRIPT, *args], capture_output=True, text=True)


# ---------------------------------------------------------------------------
# Projection
# ---------------------------------------------------------------------------

class Projection(unittest.TestCase):
    def test_two_tones_are_separated(self):
        times = uneven_grid(200e-9, 2e-12, 1)
        values = [0.3 * math.cos(2 * math.pi * 5.2e9 * t + 0.4)
                  + 0.003 * math.sin(2 * math.pi * 3.5e9 * t) + 0.1 for t in times]
        wanted = tones.tone_amplitude(times, values, 5.2e9, 100e-9, 200e-9)
        image = tones.tone_amplitude(times, values, 3.5e9, 100e-9, 200e-9)
        self.assertAlmostEqual(wanted, 0.3, delta=0.3e-3)
        self.assertAlmostEqual(image, 0.003, delta=0.03e-3)

    def test_mean_of_ramp(self):
        times = uneven_grid(100e-9, 1e-9, 2)
        values = [t * 1e9 for t in times]
        self.assertAlmostEqual(tones.mean(times, values, 20e-9, 60e-9), 40.0, places=6)

    def test_window_outside_data_fails(self):
        times = [0.0, 1e-9, 2e-9]
        with self.assertRaises(tones.DataError):
            tones.tone_amplitude(times, [0, 1, 0], 1e9, 0.0, 3e-9)


# ---------------------------------------------------------------------------
# Settling
# ---------------------------------------------------------------------------

class Settling(unittest.TestCase):
    def test_late_dip_counts(self):
        envelope = [(10, 0.1), (20, 1.0), (30, 0.5), (40, 1.0), (50, 1.0)]
        self.assertEqual(tones.settling_time(envelope, 1.0, 1.0), 40)

    def test_early_dip_does_not(self):
        envelope = [(10, 0.5), (20, 1.0), (30, 1.0), (40, 1.0), (50, 1.0)]
        self.assertEqual(tones.settling_time(envelope, 1.0, 1.0), 20)

    def test_overshoot_counts(self):
        envelope = [(10, 1.5), (20, 1.0), (30, 1.0)]
        self.assertEqual(tones.settling_time(envelope, 1.0, 1.0), 20)

    def test_never_settles_fails(self):
        with self.assertRaises(tones.DataError):
            tones.settling_time([(10, 1.0), (20, 0.5)], 1.0, 1.0)


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

class WakeupScript(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = os.path.join(self.folder.name, "wakeup.txt")

    def tearDown(self):
        self.folder.cleanup()

    def make(self, wanted, image, turn_on, ready_rise=520e-9, ready_fall=2e-6,
             image_early=None, image_until=0.0, stop=1.0e-6):
        """image_early replaces the image amplitude before image_until."""
        times = uneven_grid(stop, 9e-12, 3)
        output, power, ready = [], [], []
        for t in times:
            gain = min(1.0, max(0.0, (t - turn_on) / 50e-9))
            amplitude = image_early if image_early is not None and t < image_until else image
            output.append(gain * (wanted * math.sin(2 * math.pi * 5.2e9 * t)
                                  + amplitude * math.sin(2 * math.pi * 3.5e9 * t)))
            power.append(0.012 * gain)
            ready.append(min(1.0, max(0.0, (t - ready_rise) / 1e-9 + 0.5))
                         if t < ready_fall else 0.0)
        write_wrdata(self.path, times, output, power, ready)

    # A 20 ns window on a 9 ps grid leaks about 1e-4 of the wanted tone into
    # the image, so figures of the ready window are held to 0.2 dB.
    def wakeup(self):
        result = run_script("wakeup", self.path, "--enable-ns", "100")
        self.assertEqual(result.returncode, 0, result.stderr)
        return figures(result.stdout)

    def test_known_answer(self):
        self.make(0.2, 0.002, 400e-9)
        values = self.wakeup()
        self.assertAlmostEqual(values["rejection_db"], 40.0, delta=0.05)
        self.assertAlmostEqual(values["power_mw"], 12.0, delta=0.01)
        # full gain at 450 ns, within 1 dB from 400 + 0.891 * 50 = 444.6 ns, so the 450 ns window end
        self.assertAlmostEqual(values["wakeup_us"], 0.35, delta=1e-6)
        self.assertAlmostEqual(values["ready_us"], 0.42, delta=1e-5)
        self.assertAlmostEqual(values["rejection_at_ready_db"], 40.0, delta=0.2)

    def test_swapped_tones_give_negative_rejection(self):
        self.make(0.002, 0.2, 400e-9)
        values = self.wakeup()
        self.assertAlmostEqual(values["rejection_db"], -40.0, delta=0.05)
        self.assertAlmostEqual(values["rejection_at_ready_db"], -40.0, delta=0.2)

    def test_image_still_high_when_ready_rises(self):
        # the image falls tenfold exactly 20 ns after ready, so a longer window would read higher
        self.make(0.2, 0.002, 400e-9, image_early=0.02, image_until=540e-9)
        values = self.wakeup()
        self.assertAlmostEqual(values["rejection_at_ready_db"], 20.0, delta=0.2)
        self.assertAlmostEqual(values["rejection_db"], 40.0, delta=0.05)

    def test_image_settled_before_ready(self):
        self.make(0.2, 0.002, 400e-9, image_early=0.02, image_until=500e-9)
        self.assertAlmostEqual(self.wakeup()["rejection_at_ready_db"], 40.0, delta=0.2)

    def test_falling_edge_is_not_ready(self):
        # ready rises at 300 ns and falls at 650 ns, while the image is high from 600 ns on
        self.make(0.2, 0.02, 200e-9, ready_rise=300e-9, ready_fall=650e-9,
                  image_early=0.002, image_until=600e-9)
        values = self.wakeup()
        self.assertAlmostEqual(values["ready_us"], 0.20, delta=1e-5)
        self.assertAlmostEqual(values["rejection_at_ready_db"], 40.0, delta=0.2)
        self.assertAlmostEqual(values["rejection_db"], 20.0, delta=0.05)

    def test_bench_schedule(self):
        # the wakeup bench's 0.8 us run, enable at 50 ns, ready near 512 ns
        self.make(0.2, 0.002, 250e-9, ready_rise=512e-9, stop=0.8e-6)
        result = run_script("wakeup", self.path, "--enable-ns", "50", "--final-ns", "200")
        self.assertEqual(result.returncode, 0, result.stderr)
        values = figures(result.stdout)
        self.assertAlmostEqual(values["wakeup_us"], 0.25, delta=1e-6)
        self.assertAlmostEqual(values["ready_us"], 0.462, delta=1e-5)
        self.assertAlmostEqual(values["rejection_db"], 40.0, delta=0.05)
        self.assertAlmostEqual(values["power_mw"], 12.0, delta=0.01)

    def test_final_window_length(self):
        # the image falls tenfold at 700 ns, so the last 100 ns read 40 dB and
        # the last 200 ns an image of 0.011 on average, 25.19 dB
        self.make(0.2, 0.002, 250e-9, ready_rise=512e-9, image_early=0.02,
                  image_until=700e-9, stop=0.8e-6)
        for final_ns, expected in (("100", 40.0), ("200", 25.19)):
            result = run_script("wakeup", self.path, "--enable-ns", "50", "--final-ns", final_ns)
            self.assertEqual(result.returncode, 0, result.stderr)
            self.assertAlmostEqual(figures(result.stdout)["rejection_db"], expected, delta=0.05)

    def test_ready_window_into_final_window_fails(self):
        # ready at 590 ns leaves its 20 ns window open after 600 ns
        self.make(0.2, 0.002, 250e-9, ready_rise=590e-9, stop=0.8e-6)
        result = run_script("wakeup", self.path, "--enable-ns", "50", "--final-ns", "200")
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")

    def test_ready_never_rising_fails(self):
        self.make(0.2, 0.002, 400e-9, ready_rise=2e-6)
        result = run_script("wakeup", self.path, "--enable-ns", "100")
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")

    def test_ready_inside_final_window_fails(self):
        self.make(0.2, 0.002, 400e-9, ready_rise=790e-9)
        result = run_script("wakeup", self.path, "--enable-ns", "100")
        self.assertNotEqual(result.returncode, 0)

    def test_missing_file_fails(self):
        result = run_script("wakeup", os.path.join(self.folder.name, "none.txt"), "--enable-ns", "100")
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")

    def test_garbled_file_fails(self):
        result = run_script("wakeup", os.path.join(CASES, "wakeup_garbled.txt"), "--enable-ns", "100")
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")

    def test_short_file_fails(self):
        result = run_script("wakeup", os.path.join(CASES, "wakeup_one_column.txt"), "--enable-ns", "100")
        self.assertNotEqual(result.returncode, 0)


class Iip3Script(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = os.path.join(self.folder.name, "iip3.txt")

    def tearDown(self):
        self.folder.cleanup()

    def make(self, lower, upper):
        times = uneven_grid(200e-9, 9e-12, 4)
        output = [0.1 * (math.sin(2 * math.pi * 5.20e9 * t) + math.sin(2 * math.pi * 5.22e9 * t))
                  + lower * math.sin(2 * math.pi * 5.18e9 * t)
                  + upper * math.sin(2 * math.pi * 5.24e9 * t) for t in times]
        write_wrdata(self.path, times, output)

    def iip3(self):
        result = run_script("iip3", self.path, "--input-dbm", "-30")
        self.assertEqual(result.returncode, 0, result.stderr)
        return figures(result.stdout)["iip3_dbm"]

    def test_worst_product_lower(self):
        # 40 dB below the tones, so IIP3 = -30 + 20
        self.make(0.001, 0.0001)
        self.assertAlmostEqual(self.iip3(), -10.0, delta=0.02)

    def test_worst_product_upper(self):
        self.make(0.0001, 0.001)
        self.assertAlmostEqual(self.iip3(), -10.0, delta=0.02)

    def test_missing_file_fails(self):
        result = run_script("iip3", os.path.join(self.folder.name, "none.txt"), "--input-dbm", "-30")
        self.assertNotEqual(result.returncode, 0)


class TwoToneScript(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = os.path.join(self.folder.name, "two_tone.txt")

    def tearDown(self):
        self.folder.cleanup()

    def make(self, wanted_out, image_out, wanted_emf=0.02, image_emf=0.0632456, stop=40e-9):
        """Output tones settle over the first 10 ns; the source is steady."""
        times = uneven_grid(stop, 5e-12, 5)
        output, source = [], []
        for t in times:
            settle = min(1.0, t / 10e-9)
            output.append(settle * (wanted_out * math.sin(2 * math.pi * 5.2e9 * t + 1.0)
                                    + image_out * math.cos(2 * math.pi * 3.5e9 * t)) + 0.7)
            source.append(wanted_emf * math.sin(2 * math.pi * 5.2e9 * t)
                          + image_emf * math.sin(2 * math.pi * 3.5e9 * t))
        write_wrdata(self.path, times, output, source)

    def two_tone(self, *args):
        result = run_script("two_tone", self.path, *args)
        self.assertEqual(result.returncode, 0, result.stderr)
        return figures(result.stdout)

    def test_known_answer(self):
        # gain 20 log(0.3 / 0.01) = 29.54 dB, image 20 log(0.002 / 0.0316) = -23.98 dB
        self.make(0.3, 0.002)
        values = self.two_tone()
        self.assertAlmostEqual(values["wanted_gain_db"], 29.542, delta=0.01)
        # interpolation on the uneven grid leaks about 0.4 % of the wanted tone
        self.assertAlmostEqual(values["image_gain_db"], -23.979, delta=0.06)
        self.assertAlmostEqual(values["rejection_db"], 53.521, delta=0.06)

    def test_swapped_tones_give_negative_rejection(self):
        self.make(0.002, 0.3, wanted_emf=0.0632456, image_emf=0.02)
        self.assertAlmostEqual(self.two_tone()["rejection_db"], -53.521, delta=0.06)

    def test_settling_is_left_out(self):
        # the last 20 ns miss the ramp, a 40 ns span takes a quarter of it
        self.make(0.3, 0.002)
        whole = self.two_tone("--span-ns", "40")
        self.assertLess(whole["wanted_gain_db"], 29.542 - 0.5)

    def test_missing_image_in_source_fails(self):
        self.make(0.3, 0.002, image_emf=0.0)
        result = run_script("two_tone", self.path)
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")

    def test_one_column_fails(self):
        result = run_script("two_tone", os.path.join(CASES, "wakeup_one_column.txt"))
        self.assertNotEqual(result.returncode, 0)

    def test_missing_file_fails(self):
        result = run_script("two_tone", os.path.join(self.folder.name, "none.txt"))
        self.assertNotEqual(result.returncode, 0)


if __name__ == "__main__":
    unittest.main()
