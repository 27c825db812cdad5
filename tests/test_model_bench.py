# ---------------------------------------------------------------------------
# test_model_bench.py -- known-answer tests of the model bench and model
# ---------------------------------------------------------------------------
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
VECTORS = [block + part for block in ("gm", "share", "share_off", "load") for part in ("_re", "_im")]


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
# Channels and rejection
# ---------------------------------------------------------------------------

class Channels(unittest.TestCase):
    def test_frequencies(self):
        self.assertEqual(model.channel_hz(36), (5.18e9, 3.48e9))
        wanted, image = model.channel_hz(64)
        self.assertAlmostEqual(wanted, 5.32e9)
        self.assertAlmostEqual(image, 3.62e9)

    def test_window(self):
        window = model.window_hz(3.5e9)
        self.assertEqual(len(window), 21)
        self.assertAlmostEqual(window[0], 3.49e9)
        self.assertAlmostEqual(window[10], 3.50e9)
        self.assertAlmostEqual(window[-1], 3.51e9)

    def test_rejection_takes_highest_image_either_edge(self):
        self.assertAlmostEqual(model.rejection_db(30.0, [-10.0, -25.0, -14.0]), 40.0)
        self.assertAlmostEqual(model.rejection_db(30.0, [-14.0, -25.0, -10.0]), 40.0)
        self.assertAlmostEqual(model.rejection_db(30.0, [-25.0, 2.0, -25.0]), 28.0)

    def test_no_image_fails(self):
        with self.assertRaises(model.BenchError):
            model.rejection_db(30.0, [])

    def test_grid_codes(self):
        self.assertEqual(model.grid_codes(56),
                         [0, 16, 32, 48, 56, 64, 80, 96, 112, 127])
        self.assertEqual(model.grid_codes(16), [0, 16, 32, 48, 64, 80, 96, 112, 127])
        with self.assertRaises(model.BenchError):
            model.grid_codes(128)


class Bands(unittest.TestCase):
    def test_rows_in_frequency_order(self):
        image = {name: [float(k) for k in range(25)] for name in model.BAND_VECTORS}
        wanted = {name: [100.0 + k for k in range(25)] for name in model.BAND_VECTORS}
        image["load_im"][3] = -7.0
        rows = model.band_rows(image, wanted)
        self.assertEqual(len(rows), 50)
        self.assertEqual(rows[0][0], 3.44e9)
        self.assertEqual(rows[3][8], -7.0)
        self.assertAlmostEqual(rows[25][0], 5.12e9)
        self.assertEqual(rows[25][1:], [100.0] * 8)
        self.assertTrue(all(a[0] < b[0] for a, b in zip(rows, rows[1:])))


# ---------------------------------------------------------------------------
# Bank and trap fits
# ---------------------------------------------------------------------------

def bank_pf(code):
    return 2.0 + 0.02 * code


def bank_ohm(code):
    return 0.1 + 0.002 * code


def core_impedance(frequency, code, tail):
    """A coil and pair that differ with code and tail, for the known answers."""
    return complex(0.5 - 0.03 * tail + 0.001 * code, 2 * math.pi * frequency * 1e-9)


class Bank(unittest.TestCase):
    def vectors(self, ca_pf=4.0):
        omega = 2 * math.pi * model.BANK_HZ
        vectors = {"y_re": [], "y_im": [], "ca_re": [], "ca_im": []}
        for code in range(model.CODES):
            admittance = 1 / model.series_impedance(model.BANK_HZ, bank_ohm(code), bank_pf(code))
            vectors["y_re"].append(admittance.real)
            vectors["y_im"].append(admittance.imag)
            vectors["ca_re"].append(1e-6)
            vectors["ca_im"].append(omega * ca_pf * 1e-12)
        return vectors

    def test_known_answer(self):
        bank, ca_pf = model.bank_figures(self.vectors())
        self.assertAlmostEqual(ca_pf, 4.0, places=9)
        for code in (0, 1, 64, 127):
            self.assertAlmostEqual(bank[code][0], bank_ohm(code), places=9)
            self.assertAlmostEqual(bank[code][1], bank_pf(code), places=9)

    def test_inductive_code_fails(self):
        vectors = self.vectors()
        vectors["y_im"][5] = -vectors["y_im"][5]
        with self.assertRaisesRegex(model.BenchError, "code 5"):
            model.bank_figures(vectors)

    def test_negative_ca_fails(self):
        with self.assertRaises(model.BenchError):
            model.bank_figures(self.vectors(ca_pf=-4.0))


class Trap(unittest.TestCase):
    def test_core_known_answer(self):
        codes = [0, 56, 127]
        bank = [(bank_ohm(code), bank_pf(code)) for code in range(model.CODES)]
        vectors = {"z_re": [], "z_im": []}
        for code in codes:
            for tail in range(model.TAILS + 1):
                for frequency in model.TRAP_SWEEP_HZ:
                    trap = (core_impedance(frequency, code, tail)
                            + model.series_impedance(frequency, *bank[code])
                            + model.series_impedance(frequency, 0.0, 4.0))
                    vectors["z_re"].append(trap.real)
                    vectors["z_im"].append(trap.imag)
        cores = model.trap_cores(vectors, codes, bank, 4.0)
        self.assertEqual(len(cores), 3 * (model.TAILS + 1))
        for code, tail in ((0, 0), (56, 20), (127, 32), (56, 31)):
            for frequency, value in zip(model.CORE_HZ, cores[code, tail]):
                expected = core_impedance(frequency, code, tail)
                self.assertAlmostEqual(value.real, expected.real, places=6)
                self.assertAlmostEqual(value.imag, expected.imag, places=6)

    def test_short_trap_run_fails(self):
        with self.assertRaisesRegex(model.BenchError, "10 rows"):
            model.trap_cores({"z_re": [0.0] * 10, "z_im": [0.0] * 10}, [0, 127],
                             [(0.1, 2.0)] * model.CODES, 4.0)


# ---------------------------------------------------------------------------
# Parameter file and the model in Icarus
# ---------------------------------------------------------------------------

GM = 0.1
NODE = 10.0
LOAD = 100.0
CA_PF = 4.0
TAUS = {"tau_load_ns": 10.0, "tau_pair_ns": 10.0}


def trap_impedance(frequency, code, tail):
    return (core_impedance(frequency, 0, tail)
            + model.series_impedance(frequency, bank_ohm(code), bank_pf(code))
            + model.series_impedance(frequency, 0.0, CA_PF))


def expected_gain(frequency, code, tail):
    trap = trap_impedance(frequency, code, tail)
    return abs(GM * LOAD * trap / (trap + NODE))


def expected_db(channel, code, tail):
    wanted, image = model.channel_hz(channel)
    gain = 20 * math.log10(expected_gain(wanted, code, tail))
    images = [20 * math.log10(expected_gain(frequency, code, tail))
              for frequency in model.window_hz(image)]
    return gain, model.rejection_db(gain, images)


def known_parameters(codes=None):
    """A parameter file whose gain follows a series trap of 1 nH, 4 pF, the
    bank and a tail-dependent loss into a 10 Ohm node, so gain = 10 share."""
    row = [GM, 0.0, NODE, 0.0, 1.0, 0.0, LOAD, 0.0]
    bands = [[frequency] + row for frequency in model.IMAGE_BAND_HZ + model.WANTED_BAND_HZ]
    bank = [(bank_ohm(code), bank_pf(code)) for code in range(model.CODES)]
    cores = {(code, tail): [core_impedance(frequency, 0, tail) for frequency in model.CORE_HZ]
             for code in model.grid_codes(56) for tail in range(model.TAILS + 1)}
    return model.parameter_lines("tt", codes or {"cap_code": 56, "tail_code": 20}, TAUS,
                                 CA_PF, bands, bank, cores)


def run_model(text, codes):
    """Figures that model_tb prints on the parameter file `text`, or None
    if the model stops."""
    stdcell = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), model.STDCELL)
    with tempfile.TemporaryDirectory() as folder:
        params = os.path.join(folder, "params.txt")
        image = os.path.join(folder, "model.vvp")
        with open(params, "w") as handle:
            handle.write(text)
        parameters = [f"-Pmodel_tb.{name}_{channel}={value}"
                      for channel, (cap, tail) in codes.items()
                      for name, value in (("CAP", cap), ("TAIL", tail))]
        built = subprocess.run(
            ["iverilog", "-g2012", "-s", "model_tb", "-o", image,
             f"-DMODEL_PARAMS=\"{params}\""] + parameters +
            [os.path.join(ROOT, "benches", "model_tb.sv"),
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
    return model.read_figures(result.stdout, model.MODEL_FIGURES, "vvp")


# Each channel's image sits near its notch at these codes. The 5.2 GHz
# channel's code is off the grid of known_parameters, as are the others.
CODES = {40: (114, 20), 36: (119, 17), 64: (87, 26)}


class ParameterFile(unittest.TestCase):
    def test_layout(self):
        text = known_parameters()
        lines = [line.split() for line in text.splitlines() if line and not line.startswith("#")]
        names = [words[0] for words in lines]
        self.assertEqual(names.count("band"), 50)
        self.assertEqual(names.count("bank"), 128)
        self.assertEqual(names.count("core"), 10 * 33)
        bank = [words for words in lines if words[0] == "bank"]
        self.assertEqual(int(bank[64][1]), 64)
        self.assertAlmostEqual(float(bank[64][3]), bank_pf(64))
        core = [words for words in lines if words[0] == "core"]
        self.assertEqual((core[0][1], core[0][2]), ("0", "0"))
        self.assertEqual((core[-1][1], core[-1][2]), ("127", "32"))
        self.assertAlmostEqual(float(core[1][3]), 0.47)
        self.assertTrue(text.startswith("# written by benches/model.py"))


class ModelRun(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.figures = run_model(known_parameters(), CODES)

    def test_default_channel(self):
        gain, rejection = expected_db(40, *CODES[40])
        self.assertAlmostEqual(self.figures["gain_db"], gain, delta=0.01)
        self.assertAlmostEqual(self.figures["rejection_db"], rejection, delta=0.01)

    def test_channels_follow_codes(self):
        for channel in (36, 64):
            gain, rejection = expected_db(channel, *CODES[channel])
            self.assertAlmostEqual(self.figures[f"channel{channel}_gain_db"], gain, delta=0.01)
            self.assertAlmostEqual(self.figures[f"channel{channel}_rejection_db"], rejection,
                                   delta=0.01)

    def test_codes_move_the_notch(self):
        # a channel at another channel's codes loses rejection
        moved = run_model(known_parameters(), {40: (114, 20), 36: (87, 26), 64: (119, 17)})
        for channel in (36, 64):
            self.assertLess(moved[f"channel{channel}_rejection_db"],
                            self.figures[f"channel{channel}_rejection_db"] - 10)

    def test_missing_bank_code_stops(self):
        text = "\n".join(line for line in known_parameters().splitlines()
                         if not line.startswith("bank   77 "))
        self.assertIsNone(run_model(text + "\n", CODES))

    def test_missing_core_row_stops(self):
        text = "\n".join(line for line in known_parameters().splitlines()
                         if not line.startswith("core   64  5 "))
        self.assertIsNone(run_model(text + "\n", CODES))

    def test_garbled_parameter_stops(self):
        text = known_parameters().replace("tail_code      20", "tail_code      2O")
        self.assertIsNone(run_model(text, CODES))


if __name__ == "__main__":
    unittest.main()
