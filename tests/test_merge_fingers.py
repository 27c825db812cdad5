# ---------------------------------------------------------------------------
# test_merge_fingers.py -- known-answer tests of the finger merge
# ---------------------------------------------------------------------------
import os
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))
import merge_fingers  # noqa: E402

SCRIPT = os.path.join(HERE, "..", "scripts", "merge_fingers.py")
CASES = os.path.join(HERE, "cases")

# Three fingers of one device, drain and source alternating, with unequal
# junctions, then a shorted dummy and a capacitor.
THREE_FINGERS = """\
.subckt pair x y vss
X0 x g vss vss sg13_lv_nmos ad=1p pd=2u as=3p ps=4u w=5u l=0.13u
X1 vss g x vss sg13_lv_nmos ad=5p pd=6u as=7p ps=8u w=5u l=0.13u
X2 x g vss vss sg13_lv_nmos ad=9p pd=10u as=11p ps=12u w=5u l=0.13u
X3 vss vss vss vss sg13_lv_nmos ad=1p pd=1u as=1p ps=1u w=5u l=0.13u
Cw0 x y 1e-15
.ends pair
"""


def devices(text):
    found = {}
    for line in text.splitlines():
        if line.startswith("X"):
            fields = line.split()
            names = [f for f in fields if "=" not in f]
            params = dict(f.split("=") for f in fields[len(names):])
            found[fields[0]] = (names[1:], params)
    return found


class MergeTest(unittest.TestCase):
    def test_three_fingers(self):
        merged = devices(merge_fingers.merge(THREE_FINGERS))
        self.assertEqual(list(merged), ["X0"])
        nets, params = merged["X0"]
        self.assertEqual(nets, ["x", "g", "vss", "vss", "sg13_lv_nmos"])
        self.assertEqual(params["m"], "3")
        self.assertEqual(params["w"], "5u")
        # x's junction: X0's drain, X1's source, X2's drain
        self.assertAlmostEqual(float(params["ad"]), (1 + 7 + 9) / 3 * 1e-12, delta=1e-16)
        self.assertAlmostEqual(float(params["pd"]), (2 + 8 + 10) / 3 * 1e-6, delta=1e-10)
        self.assertAlmostEqual(float(params["as"]), (3 + 5 + 11) / 3 * 1e-12, delta=1e-16)
        self.assertAlmostEqual(float(params["ps"]), (4 + 6 + 12) / 3 * 1e-6, delta=1e-10)

    def test_drain_first_in_either_order(self):
        # the same fingers with the reversed one first: drain and source swap
        text = THREE_FINGERS.replace("X0 x g vss", "X9 x g vss")
        lines = text.splitlines()
        lines[1], lines[2] = lines[2], lines[1]
        nets, params = devices(merge_fingers.merge("\n".join(lines)))["X1"]
        self.assertEqual(nets[0], "vss")
        self.assertAlmostEqual(float(params["as"]), (1 + 7 + 9) / 3 * 1e-12, delta=1e-16)
        self.assertAlmostEqual(float(params["ad"]), (3 + 5 + 11) / 3 * 1e-12, delta=1e-16)

    def test_other_sizes_stay_apart(self):
        text = THREE_FINGERS.replace("X2 x g vss vss sg13_lv_nmos ad=9p pd=10u as=11p ps=12u w=5u",
                                     "X2 x g vss vss sg13_lv_nmos ad=9p pd=10u as=11p ps=12u w=2u")
        merged = devices(merge_fingers.merge(text))
        self.assertEqual(sorted(merged), ["X0", "X2"])
        self.assertEqual(merged["X0"][1]["m"], "2")
        self.assertEqual(merged["X2"][1]["m"], "1")

    def test_gate_and_bulk_stay_apart(self):
        text = THREE_FINGERS.replace("X1 vss g x vss", "X1 vss h x vss")
        merged = devices(merge_fingers.merge(text))
        self.assertEqual(sorted(merged), ["X0", "X1"])

    def test_capacitors_and_ports_kept(self):
        text = merge_fingers.merge(THREE_FINGERS)
        self.assertIn("Cw0 x y 1e-15", text)
        self.assertTrue(text.startswith(".subckt pair x y vss"))
        self.assertNotIn("X3", text)

    def test_continuation_joined(self):
        text = THREE_FINGERS.replace(" w=5u l=0.13u\nX1", "\n+ w=5u l=0.13u\nX1")
        self.assertEqual(devices(merge_fingers.merge(text))["X0"][1]["m"], "3")

    def test_garbled_fails(self):
        for bad in ("R1 x y 1k\n",
                    "X0 x g vss vss sg13_lv_nmos ad=1p pd=2u w=5u l=0.13u\n",
                    "X0 x g vss vss sg13_lv_nmos ad=1p pd=2u as=3p ps=4u w=5q l=0.13u\n",
                    "X0 x g vss vss sg13_lv_nmos ad=1p pd=2u as=3p ps=4u w=5u l=0.13u m=2\n",
                    "Cw0 x y\n"):
            with self.assertRaises((merge_fingers.NetlistError, ValueError)):
                merge_fingers.merge(bad)

    def test_capacitor_units(self):
        text = """\
.subckt bank y sw vss
X0 y sw cap_cmim l=3.4u w=3.4u
X1 y sw cap_cmim l=3.4u w=3.4u
X2 sw y cap_cmim l=3.4u w=3.4u
X3 y sw cap_cmim l=5u w=3.4u
X4 y y cap_cmim l=3.4u w=3.4u
.ends bank
"""
        merged = devices(merge_fingers.merge(text))
        self.assertEqual(sorted(merged), ["X0", "X2", "X3"])
        self.assertEqual(merged["X0"][1]["m"], "2")
        self.assertEqual(merged["X2"][0][:2], ["sw", "y"])
        self.assertEqual(merged["X3"][1]["m"], "1")

    def test_command_fails_on_missing_and_garbled_input(self):
        with tempfile.TemporaryDirectory() as folder:
            out = os.path.join(folder, "out.spice")
            for source in (os.path.join(folder, "missing.spice"),
                           os.path.join(CASES, "garbled.spice")):
                run = subprocess.run([sys.executable, SCRIPT, source, out],
                                     capture_output=True, text=True)
                self.assertNotEqual(run.returncode, 0, source)
                self.assertFalse(os.path.exists(out))

    def test_command_writes_generated_header(self):
        with tempfile.TemporaryDirectory() as folder:
            source = os.path.join(folder, "in.spice")
            out = os.path.join(folder, "out.spice")
            with open(source, "w") as handle:
                handle.write(THREE_FINGERS)
            run = subprocess.run([sys.executable, SCRIPT, source, out],
                                 capture_output=True, text=True)
            self.assertEqual(run.returncode, 0, run.stderr)
            with open(out) as handle:
                self.assertIn("Generated by scripts/merge_fingers.py", handle.readline())


if __name__ == "__main__":
    unittest.main()
