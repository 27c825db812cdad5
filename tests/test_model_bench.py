# ---------------------------------------------------------------------------
# test_model_bench.py -- known-answer tests of the model bench and model
# ---------------------------------------------------------------------------
import cmath
import math
import os
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.join(HERE, "..")
sys.path.insert(0, os.path.join(ROOT, "benches"))
import model  # noqa: E402

CASES = os.path.join(HERE, "cases")
IMAGE_HZ = [3.49e9, 3.50e9, 3.51e9]
VECTORS = [block + part for block in model.BLOCKS for part in ("_re", "_im")]


# ---------------------------------------------------------------------------
# Simulator output
# ---------------------------------------------------------------------------

class Figures(unittest.TestCase):
    def test_known_answer(self):
        text = "notch_hz = 3.5e9\ncap_code = 58\n  tail_code = 20\ncircuit_gain_db = 30.0223\n"
        found = model.read_figures(text, ["cap_code", "tail_code", "circuit_gain_db"], "log")
        self.assertEqual(found, {"cap_code": 58.0, "tail_code": 20.0, "circuit_gain_db": 30.0223})

    def test_missing_figure_fails(self):
        with self.assertRaisesRegex(model.BenchError, "no circuit_gain_db"):
            model.read_figures("cap_code = 58\n", ["cap_code", "circuit_gain_db"], "log")

    def test_empty_figure_fails(self):
        with self.assertRaises(model.BenchError):
            model.read_figures("circuit_gain_db = \n", ["circuit_gain_db"], "log")

    def test_garbled_figure_fails(self):
        for value in ("3O.1", "nan", "inf"):
            with self.assertRaises(model.BenchError):
                model.read_figures(f"circuit_gain_db = {value}\n", ["circuit_gain_db"], "log")

    def test_figure_printed_twice_fails(self):
        with self.assertRaisesRegex(model.BenchError, "twice"):
            model.read_figures("tau_pair_ns = 9\ntau_pair_ns = 8\n", ["tau_pair_ns"], "log")


class Log(unittest.TestCase):
    def test_clean_log_passes(self):
        model.check_log("Warning: redefinition of .subckt diodevdd_2kv, ignored\n"
                        "cap_code = 58\n", "log")

    def test_failures_are_caught(self):
        for line in ("Error: &gain[0]: no such variable.",
                     "Error on line 378 or its substitute:",
                     "    Simulation interrupted due to error!",
                     "doAnalyses: TRAN:  Timestep too small; time = 2.1e-08",
                     "tran simulation(s) aborted"):
            with self.assertRaises(model.BenchError, msg=line):
                model.check_log("cap_code = 58\n" + line + "\n", "log")


# ---------------------------------------------------------------------------
# Block figures
# ---------------------------------------------------------------------------

class Wrdata(unittest.TestCase):
    def test_known_answer(self):
        vectors = model.read_wrdata(os.path.join(CASES, "model_image.txt"), VECTORS, IMAGE_HZ)
        self.assertEqual(vectors["gm_re"], [0.1, 0.11, 0.12])
        self.assertEqual(vectors["share_im"], [0.02, 0.004, 0.03])
        self.assertEqual(vectors["load_im"], [-18.0, -18.5, -19.0])

    def test_complex_figures(self):
        image = model.read_wrdata(os.path.join(CASES, "model_image.txt"), VECTORS, IMAGE_HZ)
        wanted = {name: [float(k + 1)] for k, name in enumerate(VECTORS)}
        blocks = model.block_figures(wanted, image)
        self.assertEqual(blocks["gm"][0], complex(1, 2))
        self.assertEqual(blocks["load"][0], complex(7, 8))
        self.assertEqual(blocks["share"][3], complex(0.001, 0.03))
        self.assertEqual(blocks["share_off"][1], complex(0.3, -0.1))

    def test_garbled_file_fails(self):
        with self.assertRaisesRegex(model.BenchError, "not a number"):
            model.read_wrdata(os.path.join(CASES, "model_image_garbled.txt"), VECTORS, IMAGE_HZ)

    def test_missing_row_fails(self):
        with self.assertRaisesRegex(model.BenchError, "2 rows"):
            model.read_wrdata(os.path.join(CASES, "model_image_short.txt"), VECTORS, IMAGE_HZ)

    def test_wrong_frequency_fails(self):
        with self.assertRaisesRegex(model.BenchError, "frequency"):
            model.read_wrdata(os.path.join(CASES, "model_image.txt"), VECTORS,
                              [3.49e9, 3.51e9, 3.50e9])

    def test_missing_file_fails(self):
        with self.assertRaises(model.BenchError):
            model.read_wrdata(os.path.join(CASES, "model_none.txt"), VECTORS, IMAGE_HZ)


class Environment(unittest.TestCase):
    def test_missing_environment_fails(self):
        environment = {key: value for key, value in os.environ.items()
                       if not key.startswith("SIGNOFF_")}
        result = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "model.py")],
                                capture_output=True, text=True, env=environment)
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")


class GainError(unittest.TestCase):
    def test_both_orders(self):
        self.assertAlmostEqual(model.gain_error_db(29.8, 30.0), 0.2)
        self.assertAlmostEqual(model.gain_error_db(30.0, 29.8), 0.2)


class TopLevel(unittest.TestCase):
    def test_coil_values(self):
        line = model.top_level_params(os.path.join(ROOT, "spice", "zanotch.spice"))
        self.assertTrue(line.startswith(".param"))
        for name in ("lb=", "le=", "lload=", "ltrap="):
            self.assertIn(name, line)

    def test_missing_file_fails(self):
        with self.assertRaises(model.BenchError):
            model.top_level_params(os.path.join(CASES, "model_none.spice"))


# ---------------------------------------------------------------------------
# Parameter file and the model in Icarus
# ---------------------------------------------------------------------------

def polar(magnitude, degrees):
    return cmath.rect(magnitude, math.radians(degrees))


def blocks_with_image_shares(first, middle, last):
    return {
        "gm": [polar(0.1, 30)] + [polar(0.1, 0)] * 3,
        "share": [polar(0.5, -60), first, middle, last],
        "share_off": [polar(0.25, -60)] + [polar(0.3, 0)] * 3,
        "load": [polar(200, 90)] + [polar(100, 0)] * 3,
    }


def run_model(text, cap_trim=58, tail_trim=20):
    """Figures that model_tb prints on the parameter file `text`, or None
    if the model stops."""
    stdcell = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), model.STDCELL)
    with tempfile.TemporaryDirectory() as folder:
        params = os.path.join(folder, "params.txt")
        image = os.path.join(folder, "model.vvp")
        with open(params, "w") as handle:
            handle.write(text)
        built = subprocess.run(
            ["iverilog", "-g2012", "-s", "model_tb", "-o", image,
             f"-DMODEL_PARAMS=\"{params}\"",
             f"-Pmodel_tb.CAP_TRIM={cap_trim}", f"-Pmodel_tb.TAIL_TRIM={tail_trim}",
             os.path.join(ROOT, "benches", "model_tb.sv"),
             os.path.join(ROOT, "model", "zanotch_model.sv"),
             os.path.join(ROOT, "rtl", "sequencer.sv"),
             "-l", os.path.join(stdcell, "sg13g2_stdcell.v"),
             "-l", os.path.join(stdcell, "sg13g2_udp.v")],
            capture_output=True, text=True)
        if built.returncode != 0:
            raise AssertionError(built.stdout + built.stderr)
        result = subprocess.run(["vvp", "-n", image], capture_output=True, text=True)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        return None
    return model.read_figures(result.stdout, ["gain_db", "rejection_db", "wakeup_us"], "vvp")


CODES = {"cap_code": 58, "tail_code": 20}
TAUS = {"tau_load_ns": 10.0, "tau_pair_ns": 10.0}


class ParameterFile(unittest.TestCase):
    def test_magnitude_and_phase(self):
        text = model.parameter_lines("tt", CODES, {
            "gm": [complex(0, -2)] * 4,
            "share": [complex(-1, 0)] * 4,
            "share_off": [complex(3, 4)] * 4,
            "load": [complex(1, 1)] * 4,
        }, TAUS)
        values = dict(line.split() for line in text.splitlines()
                      if line and not line.startswith("#"))
        self.assertEqual(float(values["gm_5200_mag"]), 2.0)
        self.assertEqual(float(values["gm_3490_deg"]), -90.0)
        self.assertEqual(float(values["share_3510_deg"]), 180.0)
        self.assertEqual(float(values["share_off_3500_mag"]), 5.0)
        self.assertAlmostEqual(float(values["load_5200_deg"]), 45.0)
        self.assertEqual(float(values["tau_pair_ns"]), 10.0)
        self.assertTrue(text.startswith("# written by benches/model.py"))


class ModelRun(unittest.TestCase):
    def test_known_answer(self):
        # wanted: 0.1 * 0.5 * 200 = 10, so 20 dB. Image: 0.1 * 0.01 * 100 =
        # 0.1, so -20 dB and 40 dB of rejection. With the pair off the wanted
        # tone is 6 dB low and reaches 1 dB of final after 1.526 tau_pair,
        # and negr_en rises 360 ns after enable.
        blocks = blocks_with_image_shares(polar(0.01, 10), polar(0.001, 0), polar(0.002, -10))
        figures = run_model(model.parameter_lines("tt", CODES, blocks, TAUS))
        self.assertAlmostEqual(figures["gain_db"], 20.0, delta=0.001)
        self.assertAlmostEqual(figures["rejection_db"], 40.0, delta=0.001)
        self.assertAlmostEqual(figures["wakeup_us"], 0.3753, delta=0.0015)

    def test_highest_image_either_edge(self):
        for shares in ((polar(0.01, 0), polar(0.001, 0), polar(0.004, 0)),
                       (polar(0.004, 0), polar(0.001, 0), polar(0.01, 0))):
            figures = run_model(model.parameter_lines("tt", CODES,
                                                      blocks_with_image_shares(*shares), TAUS))
            self.assertAlmostEqual(figures["rejection_db"], 40.0, delta=0.001)

    def test_missing_parameter_stops(self):
        text = model.parameter_lines("tt", CODES, blocks_with_image_shares(
            polar(0.01, 0), polar(0.001, 0), polar(0.002, 0)), TAUS)
        lines = [line for line in text.splitlines() if not line.startswith("tau_pair_ns")]
        self.assertIsNone(run_model("\n".join(lines) + "\n"))

    def test_garbled_parameter_stops(self):
        text = model.parameter_lines("tt", CODES, blocks_with_image_shares(
            polar(0.01, 0), polar(0.001, 0), polar(0.002, 0)), TAUS)
        self.assertIsNone(run_model(text.replace("tail_code            20",
                                                 "tail_code            2O")))


if __name__ == "__main__":
    unittest.main()
