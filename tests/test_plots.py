# ---------------------------------------------------------------------------
# test_plots.py -- readers of the datasheet plots
# ---------------------------------------------------------------------------
import os
import sys
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))
import plots  # noqa: E402

CASES = os.path.join(HERE, "cases")


class CodesTest(unittest.TestCase):
    def test_known_codes(self):
        codes, rejection = plots.read_codes(os.path.join(CASES, "plots_codes.txt"))
        self.assertEqual(codes, [46, 47, 48])
        self.assertEqual(rejection, [41.0966, 41.519, 42.6964])

    def test_garbled_and_missing_fail(self):
        for name in ("plots_codes_garbled.txt", "no_such_file.txt", "wakeup_one_column.txt"):
            with self.assertRaises((plots.tones.DataError, ValueError)):
                plots.read_codes(os.path.join(CASES, name))


if __name__ == "__main__":
    unittest.main()
