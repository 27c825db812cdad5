# ---------------------------------------------------------------------------
# test_logic_run.py -- the logic bench's figures from known logs
# ---------------------------------------------------------------------------
# tb/logic/run.sh is run in a scratch tree with stand-ins for verilator,
# iverilog and vvp on PATH, which print the logs given here, so that what is
# tested is how run.sh reads and adds the figures of the RTL run, the
# gate-level run and the reset test, and what it refuses.
import os
import shutil
import stat
import subprocess
import sys
import tempfile
import time
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
from figures import figures  # noqa: E402

RUN = os.path.join(HERE, "..", "tb", "logic", "run.sh")

CHECKS = ["power_up_order", "power_down_order", "restart_during_count", "reset_from_every_state",
          "clock_stop_after_12_cycles", "enable_with_clock_high", "random_enable",
          "pair_needs_bias_and_load", "ready_when_settled"]

# Each stand-in reads the log named by an environment variable.
VERILATOR = """#!/bin/sh
# stand-in: the built bench prints $FAKE_RTL_LOG
while [ $# -gt 0 ]; do
    case "$1" in --Mdir) shift; mdir=$1 ;; -o) shift; out=$1 ;; esac
    shift
done
mkdir -p "$mdir"
printf '#!/bin/sh\\ncat "$FAKE_RTL_LOG"\\n' > "$mdir/$out"
chmod +x "$mdir/$out"
"""
IVERILOG = """#!/bin/sh
# stand-in: the built file names its top module
while [ $# -gt 0 ]; do
    case "$1" in -s) shift; top=$1 ;; -o) shift; out=$1 ;; esac
    shift
done
echo "$top" > "$out"
"""
VVP = """#!/bin/sh
# stand-in: prints the gate-level log or the reset test's log for +enable=N
top=$(cat "$2")
case "$top" in
    logic_bench) cat "$FAKE_GATE_LOG" ;;
    reset_test) case "$3" in +enable=0) cat "$FAKE_RESET_0" ;; *) cat "$FAKE_RESET_1" ;; esac ;;
esac
"""


def bench_log(failures, cases=None, failures_lines=1):
    """A logic bench log with the given failure count and case counts."""
    cases = cases or {name: 10 + index for index, name in enumerate(CHECKS)}
    lines = [f"FAIL power_up_order, case {k}: out of order" for k in range(failures)]
    lines.append(f"{'check':<28} {'cases':>6} {'failed':>7}")
    for name in CHECKS:
        lines.append(f"{name:<28} {cases[name]:6d} {0:7d}")
    lines += [f"failures = {failures}"] * failures_lines
    return "\n".join(lines) + "\n"


class LogicRun(unittest.TestCase):

    def setUp(self):
        self.root = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, self.root)
        for folder in ["model", "rtl", "build/synth", "bin", "work", "logs"]:
            os.makedirs(os.path.join(self.root, folder))
        self.write("model/params_tt.txt", "tau_load_ns 34\n")
        self.write("rtl/sequencer.sv", "module sequencer(); endmodule\n")
        past = time.time() - 100
        os.utime(os.path.join(self.root, "rtl/sequencer.sv"), (past, past))
        self.write("build/synth/sequencer.v",
                   "module sequencer(clk);\n  sg13g2_dfrbpq_1 flop (.CLK(clk));\nendmodule\n")
        for name, text in [("verilator", VERILATOR), ("iverilog", IVERILOG), ("vvp", VVP)]:
            path = self.write(f"bin/{name}", text)
            os.chmod(path, os.stat(path).st_mode | stat.S_IEXEC)
        self.logs = {"FAKE_RTL_LOG": bench_log(0), "FAKE_GATE_LOG": bench_log(0),
                     "FAKE_RESET_0": "unknown_outputs = 0\n", "FAKE_RESET_1": "unknown_outputs = 0\n"}

    def write(self, name, text):
        path = os.path.join(self.root, name)
        with open(path, "w") as handle:
            handle.write(text)
        return path

    def run_bench(self):
        env = dict(os.environ, SIGNOFF_DIR=os.path.join(self.root, "work"), PDK_ROOT=self.root,
                   PATH=os.path.join(self.root, "bin") + os.pathsep + os.environ["PATH"])
        for name, text in self.logs.items():
            env[name] = self.write(f"logs/{name}", text)
        return subprocess.run(["bash", os.path.abspath(RUN)], cwd=self.root, env=env,
                              capture_output=True, text=True)

    def figures_of(self, result):
        self.assertEqual(result.returncode, 0, result.stderr)
        return figures("\n".join(line for line in result.stdout.splitlines()
                                 if " = " in line and not line.startswith(("FAIL", "note"))))

    def test_failures_add_in_either_order(self):
        for rtl, gates in [(3, 5), (5, 3)]:
            with self.subTest(rtl=rtl, gates=gates):
                self.logs["FAKE_RTL_LOG"] = bench_log(rtl)
                self.logs["FAKE_GATE_LOG"] = bench_log(gates)
                values = self.figures_of(self.run_bench())
                self.assertEqual(values["rtl_failures"], rtl)
                self.assertEqual(values["gate_failures"], gates)
                self.assertEqual(values["failures"], 8)

    def test_unknown_outputs_add(self):
        self.logs["FAKE_RESET_0"] = "unknown_outputs = 1\n"
        self.logs["FAKE_RESET_1"] = "unknown_outputs = 2\n"
        self.assertEqual(self.figures_of(self.run_bench())["unknown_outputs"], 3)

    def test_gate_run_with_other_cases_fails(self):
        cases = {name: 10 + index for index, name in enumerate(CHECKS)}
        cases["random_enable"] += 1
        self.logs["FAKE_GATE_LOG"] = bench_log(0, cases)
        result = self.run_bench()
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("other cases", result.stderr)

    def test_check_without_cases_fails(self):
        cases = {name: 10 for name in CHECKS}
        cases["enable_with_clock_high"] = 0
        self.logs["FAKE_RTL_LOG"] = bench_log(0, cases)
        self.logs["FAKE_GATE_LOG"] = bench_log(0, cases)
        self.assertNotEqual(self.run_bench().returncode, 0)

    def test_missing_or_doubled_figure_fails(self):
        for failures_lines in [0, 2]:
            with self.subTest(failures_lines=failures_lines):
                self.logs["FAKE_GATE_LOG"] = bench_log(1, failures_lines=failures_lines)
                result = self.run_bench()
                self.assertNotEqual(result.returncode, 0)
                self.assertIn("failures = N", result.stderr)

    def test_garbled_reset_figure_fails(self):
        self.logs["FAKE_RESET_1"] = "unknown_outputs = x\n"
        self.assertNotEqual(self.run_bench().returncode, 0)

    def test_missing_netlist_fails(self):
        os.remove(os.path.join(self.root, "build/synth/sequencer.v"))
        result = self.run_bench()
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("missing", result.stderr)

    def test_stale_netlist_fails(self):
        now = time.time()
        os.utime(os.path.join(self.root, "rtl/sequencer.sv"), (now + 100, now + 100))
        result = self.run_bench()
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("older", result.stderr)

    def test_unmapped_netlist_fails(self):
        self.write("build/synth/sequencer.v",
                   "module sequencer(clk);\n  sg13g2_dfrbpq_1 flop (.CLK(clk));\n"
                   "  always @(posedge clk) ;\nendmodule\n")
        result = self.run_bench()
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("not mapped", result.stderr)


if __name__ == "__main__":
    unittest.main()
