# ---------------------------------------------------------------------------
# test_pd_from_on.py -- the pd_from_on bench's measurement on known waveforms
# ---------------------------------------------------------------------------
import os
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
from figures import figures  # noqa: E402

BENCH = os.path.join(HERE, "..", "benches", "pd_from_on.sp")


def control_section():
    with open(BENCH) as handle:
        text = handle.read()
    return text[text.index(".control"):text.index(".endc") + len(".endc")]


# The rails draw 50 uA except from 2.9 to 3.95 us, where vcc draws 0.4 uA
# and vdd 0.6 uA. With bias_en falling at 910 ns the window is 2.91 to
# 3.91 us. A window from bias_en's rise or from enable's fall would take in
# some of the 50 uA.
def stub(ready="pulse", bias_fall=910e-9):
    lines = [
        "pd_from_on measurement on known waveforms",
        "Vcc      vcc 0 1.8",
        "Vdd      vdd 0 1.2",
        "Icc      vcc 0 pwl(0 50u 2.9u 50u 2.901u 0.4u 3.95u 0.4u 3.951u 50u)",
        "Idd      vdd 0 pwl(0 50u 2.9u 50u 2.901u 0.6u 3.95u 0.6u 3.951u 50u)",
        "Venable  enable 0 pwl(0 0 50n 0 51n 1.2 700n 1.2 701n 0)",
        f"Vbias    bias_en 0 pwl(0 0 110n 0 111n 1.2 {bias_fall:g} 1.2 {bias_fall + 1e-9:g} 0)",
    ]
    if ready == "pulse":
        lines.append("Vready   ready 0 pwl(0 0 510n 0 511n 1.2 760n 1.2 761n 0)")
    elif ready == "low":
        lines.append("Vready   ready 0 0")
    return "\n".join(lines) + "\n" + control_section() + "\n.end\n"


class Measurement(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()

    def tearDown(self):
        self.folder.cleanup()

    def run_deck(self, deck):
        path = os.path.join(self.folder.name, "stub.sp")
        with open(path, "w") as handle:
            handle.write(deck)
        result = subprocess.run(["ngspice", "-b", path], capture_output=True, text=True,
                                cwd=self.folder.name, timeout=120)
        named = "\n".join(line for line in result.stdout.splitlines()
                          if line.split("=")[0].strip() in ("current_ua", "ready_ns", "sequence_ns"))
        return result, named

    def assert_fails(self, deck):
        result, named = self.run_deck(deck)
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("current_ua", named)

    def test_known_answer(self):
        result, named = self.run_deck(stub())
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        values = figures(named)
        self.assertAlmostEqual(values["current_ua"], 1.0, delta=0.01)
        self.assertAlmostEqual(values["ready_ns"], 510.5, delta=0.1)
        self.assertAlmostEqual(values["sequence_ns"], 210.0, delta=0.1)

    def test_window_follows_the_sequence_end(self):
        # bias_en falling 200 ns early moves the window onto the 50 uA step
        result, named = self.run_deck(stub(bias_fall=710e-9))
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        self.assertGreater(figures(named)["current_ua"], 5.0)

    def test_ready_never_rising_fails(self):
        self.assert_fails(stub(ready="low"))

    def test_missing_ready_fails(self):
        self.assert_fails(stub(ready="missing"))

    def test_bias_never_falling_fails(self):
        self.assert_fails(stub(bias_fall=5e-6))

    def test_window_after_run_fails(self):
        self.assert_fails(stub(bias_fall=1.5e-6))


if __name__ == "__main__":
    unittest.main()
