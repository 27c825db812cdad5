# ---------------------------------------------------------------------------
# test_channel_table.py -- known-answer tests of the channel trim table
# ---------------------------------------------------------------------------
import os
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))
import channel_table  # noqa: E402

SCRIPT = os.path.join(HERE, "..", "scripts", "channel_table.py")
VALUES = os.path.join(HERE, "cases", "channel_values.csv")
GARBLED = os.path.join(HERE, "cases", "channel_values_garbled.csv")


def case_lines():
    with open(VALUES) as handle:
        return handle.read().splitlines()


def write_case(lines):
    handle = tempfile.NamedTemporaryFile("w", suffix=".csv", delete=False)
    handle.write("\n".join(lines) + "\n")
    handle.close()
    return handle.name


def replace(lines, row, where, value):
    prefix = f"{row},{where},"
    found = [i for i, line in enumerate(lines) if line.startswith(prefix)]
    assert len(found) == 1, prefix
    fields = lines[found[0]].split(",")
    fields[2] = value
    lines[found[0]] = ",".join(fields)
    return lines


class KnownAnswer(unittest.TestCase):
    def setUp(self):
        self.values = channel_table.read_values(VALUES)
        self.text = channel_table.table(self.values)

    def test_frequencies(self):
        # low-side LO: the image lies 1.7 GHz below the wanted channel
        self.assertIn("| 36 | 5.18 | 3.48 |", self.text)
        self.assertIn("| 64 | 5.32 | 3.62 |", self.text)

    def test_cells(self):
        self.assertEqual(self.values[("tt", 36)], {"cap": 68, "tail": 10, "rejection": 50.0})
        self.assertIn("| 36 | 5.18 | 3.48 | 68 / 10 / 50.0 |", self.text)
        self.assertEqual(self.values[("ss_cold", 64)], {"cap": 12, "tail": 12, "rejection": 51.7})

    def test_channel_as_float(self):
        lines = [line.replace(" channel=52,", " channel=52.0,") for line in case_lines()]
        path = write_case(lines)
        try:
            values = channel_table.read_values(path)
        finally:
            os.unlink(path)
        self.assertEqual(values[("tt", 52)], self.values[("tt", 52)])

    def test_worst(self):
        (rejection, corner, channel), (margin, m_corner, m_channel) = channel_table.worst(self.values)
        self.assertEqual((rejection, corner, channel), (41.25, "ff_cold", 48))
        self.assertEqual((margin, m_corner, m_channel), (12, "ss_cold", 64))
        self.assertIn("Lowest rejection: 41.2 dB (channel 48, ff_cold)", self.text)
        self.assertIn("12 codes (channel 64, ss_cold)", self.text)


class WorstInBothOrders(unittest.TestCase):
    def test_rejection_moves(self):
        lines = replace(case_lines(), "channel_rejection", "ss_hot channel=60", "40.0")
        path = write_case(lines)
        try:
            (rejection, corner, channel), _ = channel_table.worst(channel_table.read_values(path))
        finally:
            os.unlink(path)
        self.assertEqual((rejection, corner, channel), (40.0, "ss_hot", 60))

    def test_margin_from_the_top_end(self):
        lines = replace(case_lines(), "channel_cap_code", "ff_hot channel=36", "120")
        path = write_case(lines)
        try:
            _, (margin, corner, channel) = channel_table.worst(channel_table.read_values(path))
        finally:
            os.unlink(path)
        self.assertEqual((margin, corner, channel), (7, "ff_hot", 36))


class BadInput(unittest.TestCase):
    def run_script(self, path):
        with tempfile.TemporaryDirectory() as folder:
            out = os.path.join(folder, "table.md")
            result = subprocess.run([sys.executable, SCRIPT, path, out],
                                    capture_output=True, text=True)
            return result.returncode, os.path.exists(out)

    def test_missing_file(self):
        self.assertNotEqual(self.run_script(os.path.join(HERE, "cases", "no_such.csv"))[0], 0)

    def test_missing_channel(self):
        lines = [line for line in case_lines() if not line.startswith("channel_rejection,ff_hot channel=52,")]
        path = write_case(lines)
        try:
            with self.assertRaises(channel_table.TableError):
                channel_table.read_values(path)
            code, written = self.run_script(path)
        finally:
            os.unlink(path)
        self.assertNotEqual(code, 0)
        self.assertFalse(written)

    def test_garbled_case(self):
        with self.assertRaises(channel_table.TableError):
            channel_table.read_values(GARBLED)
        self.assertNotEqual(self.run_script(GARBLED)[0], 0)

    def test_unreadable_and_bad_values(self):
        for row, where, value in (("channel_rejection", "tt channel=40", "abc"),
                                  ("channel_rejection", "tt channel=40", "nan"),
                                  ("channel_cap_code", "tt channel=40", "12.5"),
                                  ("channel_cap_code", "tt channel=40", "128"),
                                  ("channel_tail_code", "tt channel=40", "-1")):
            path = write_case(replace(case_lines(), row, where, value))
            try:
                with self.assertRaises(channel_table.TableError, msg=value):
                    channel_table.read_values(path)
            finally:
                os.unlink(path)

    def test_duplicate(self):
        lines = case_lines()
        lines.append(lines[1])
        path = write_case(lines)
        try:
            with self.assertRaises(channel_table.TableError):
                channel_table.read_values(path)
        finally:
            os.unlink(path)


if __name__ == "__main__":
    unittest.main()
