#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# model.py -- model bench: block runs, parameters, model in Icarus
# ---------------------------------------------------------------------------
"""Model bench of the Zanotch macro at one sign-off corner.

The model's parameters come from block runs of their own. The whole
circuit's gain is taken only to compare with the model's.
"""

import cmath
import math
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
STDCELL = "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"

TONES = [("5200", 5.20e9), ("3490", 3.49e9), ("3500", 3.50e9), ("3510", 3.51e9)]
BLOCKS = ["gm", "share", "share_off", "load"]


class BenchError(Exception):
    pass


# ---------------------------------------------------------------------------
# Reading simulator output
# ---------------------------------------------------------------------------

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
# ngspice reports a failed analysis or measure on lines such as these
FAILURE = re.compile(r"^\s*(error\b|.*simulation interrupted|.*aborted|.*timestep too small)",
                     re.IGNORECASE)


def read_figures(text, names, source):
    """Values of `names` from lines "name = number". Each must appear once
    and be finite."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        name = match.group(1)
        if name in found:
            raise BenchError(f"{source}: {name} printed twice")
        try:
            value = float(match.group(2))
        except ValueError:
            raise BenchError(f"{source}: {name} is not a number: {match.group(2)}")
        if not math.isfinite(value):
            raise BenchError(f"{source}: {name} is not finite")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"{source}: no {', '.join(missing)}")
    return found


def check_log(text, source):
    for line in text.splitlines():
        if FAILURE.match(line):
            raise BenchError(f"{source}: {line.strip()}")


def read_wrdata(path, names, frequencies):
    """Real vectors `names` from a wrdata file, which holds the frequency
    and the value of each vector in turn, one row a frequency."""
    try:
        with open(path) as handle:
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise BenchError(f"{path}: {error.strerror}")
    if len(rows) != len(frequencies):
        raise BenchError(f"{path}: {len(rows)} rows, expected {len(frequencies)}")

    columns = 2 * len(names)
    vectors = {name: [] for name in names}
    for number, (fields, frequency) in enumerate(zip(rows, frequencies), 1):
        if len(fields) != columns:
            raise BenchError(f"{path}:{number}: {len(fields)} fields, expected {columns}")
        try:
            numbers = [float(field) for field in fields]
        except ValueError:
            raise BenchError(f"{path}:{number}: not a number")
        if not all(math.isfinite(x) for x in numbers):
            raise BenchError(f"{path}:{number}: not finite")
        if any(abs(numbers[k] - frequency) > 1e-6 * frequency for k in range(0, columns, 2)):
            raise BenchError(f"{path}:{number}: frequency is not {frequency:g} Hz")
        for k, name in enumerate(names):
            vectors[name].append(numbers[2 * k + 1])
    return vectors


def block_figures(wanted, image):
    """Complex figures of every block, one per tone of TONES, from the
    vectors of the wanted and the image run."""
    blocks = {}
    for block in BLOCKS:
        real = wanted[block + "_re"] + image[block + "_re"]
        imaginary = wanted[block + "_im"] + image[block + "_im"]
        blocks[block] = [complex(a, b) for a, b in zip(real, imaginary)]
    return blocks


# ---------------------------------------------------------------------------
# Parameter file
# ---------------------------------------------------------------------------

def parameter_lines(corner, codes, blocks, taus):
    """The model's parameter file. blocks maps each of BLOCKS to one complex
    figure per tone of TONES."""
    lines = [
        f"# written by benches/model.py, the model bench of signoff/zanotch.toml, at corner {corner}",
        "# gm in A/V, share in A/A, load in Ohm, each as magnitude and phase in degrees",
        "",
        f"{'cap_code':<20} {codes['cap_code']:.0f}",
        f"{'tail_code':<20} {codes['tail_code']:.0f}",
        f"{'tau_load_ns':<20} {taus['tau_load_ns']:.6g}",
        f"{'tau_pair_ns':<20} {taus['tau_pair_ns']:.6g}",
    ]
    for block in BLOCKS:
        lines.append("")
        for (tag, _), value in zip(TONES, blocks[block]):
            lines.append(f"{block + '_' + tag + '_mag':<20} {abs(value):.9g}")
            lines.append(f"{block + '_' + tag + '_deg':<20} {math.degrees(cmath.phase(value)):.6f}")
    return "\n".join(lines) + "\n"


def gain_error_db(model_db, circuit_db):
    return abs(model_db - circuit_db)


def top_level_params(path):
    """The coil values of the top level, its .param line."""
    try:
        with open(path) as handle:
            for line in handle:
                if line.startswith(".param") and "lb=" in line:
                    return line.strip()
    except OSError as error:
        raise BenchError(f"{path}: {error.strerror}")
    raise BenchError(f"{path}: no .param line with the coil values")


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

def write_deck(folder, name, title, lines, body):
    path = os.path.join(folder, name + ".sp")
    with open(path, "w") as handle:
        handle.write(title + "\n")
        for line in lines:
            handle.write(line + "\n")
        handle.write(f".include {os.path.join(ROOT, 'benches', body)}\n.end\n")
    return path


def start_ngspice(folder, deck):
    log = open(os.path.splitext(deck)[0] + ".log", "w")
    process = subprocess.Popen(["ngspice", "-b", deck], cwd=folder, stdout=log,
                               stderr=subprocess.STDOUT, env=dict(os.environ, ROOT=ROOT))
    return process, log


def finish_ngspice(started, names):
    process, log = started
    process.wait()
    log.close()
    with open(log.name) as handle:
        text = handle.read()
    check_log(text, log.name)
    if process.returncode != 0:
        raise BenchError(f"{log.name}: ngspice exit status {process.returncode}")
    return read_figures(text, names, log.name)


def run_model(folder, params, codes):
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    stdcell = os.path.join(pdk, STDCELL)
    image = os.path.join(folder, "model.vvp")
    compile_log = os.path.join(folder, "iverilog.log")
    command = ["iverilog", "-g2012", "-s", "model_tb", "-o", image,
               f"-DMODEL_PARAMS=\"{params}\"",
               f"-Pmodel_tb.CAP_TRIM={codes['cap_code']:.0f}",
               f"-Pmodel_tb.TAIL_TRIM={codes['tail_code']:.0f}",
               os.path.join(ROOT, "benches", "model_tb.sv"),
               os.path.join(ROOT, "model", "zanotch_model.sv"),
               os.path.join(ROOT, "rtl", "sequencer.sv"),
               "-l", os.path.join(stdcell, "sg13g2_stdcell.v"),
               "-l", os.path.join(stdcell, "sg13g2_udp.v")]
    with open(compile_log, "w") as log:
        if subprocess.run(command, stdout=log, stderr=subprocess.STDOUT).returncode != 0:
            raise BenchError(f"{compile_log}: iverilog failed")

    run_log = os.path.join(folder, "model.log")
    result = subprocess.run(["vvp", "-n", image], capture_output=True, text=True)
    with open(run_log, "w") as log:
        log.write(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"\b(FATAL|ERROR)\b", result.stdout + result.stderr):
        raise BenchError(f"{run_log}: the model stopped")
    return read_figures(result.stdout, ["gain_db", "rejection_db", "wakeup_us"], run_log)


def main():
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        corner = os.environ["SIGNOFF_CORNER"]
    except KeyError as error:
        print(f"model.py: {error.args[0]} is not set", file=sys.stderr)
        return 1

    try:
        common = [f".include {header}", f".include {netlist}"]

        # whole circuit, trimmed
        deck = write_deck(folder, "circuit", "Zanotch model bench: whole circuit, trimmed",
                          common, "model_circuit.spice")
        circuit = finish_ngspice(start_ngspice(folder, deck),
                                 ["cap_code", "tail_code", "iref_pair_v", "circuit_gain_db"])

        # blocks at the trimmed codes
        fixed = common + [
            top_level_params(os.path.join(ROOT, "spice", "zanotch.spice")),
            f".param cap_code={circuit['cap_code']:.0f} tail_code={circuit['tail_code']:.0f}"
            f" iref_pair_v={circuit['iref_pair_v']:.6g}",
        ]
        blocks_deck = write_deck(folder, "blocks", "Zanotch model bench: block figures",
                                 fixed, "model_blocks.spice")
        settling_deck = write_deck(folder, "settling", "Zanotch model bench: time constants",
                                   fixed, "model_settling.spice")
        names = [block + part for block in BLOCKS for part in ("_re", "_im")]
        for data in ("model_wanted.txt", "model_image.txt"):
            if os.path.exists(os.path.join(folder, data)):
                os.remove(os.path.join(folder, data))
        blocks_run = start_ngspice(folder, blocks_deck)
        settling_run = start_ngspice(folder, settling_deck)
        blocks_run[0].wait()
        settling_run[0].wait()
        finish_ngspice(blocks_run, [])
        taus = finish_ngspice(settling_run, ["tau_load_ns", "tau_pair_ns"])
        if min(taus.values()) <= 0:
            raise BenchError("settling.log: a time constant is not positive")

        wanted = read_wrdata(os.path.join(folder, "model_wanted.txt"), names, [TONES[0][1]])
        image = read_wrdata(os.path.join(folder, "model_image.txt"), names,
                            [frequency for _, frequency in TONES[1:]])
        blocks = block_figures(wanted, image)

        # parameters and model
        params = os.path.join(folder, "params.txt")
        with open(params, "w") as handle:
            handle.write(parameter_lines(corner, circuit, blocks, taus))
        model = run_model(folder, params, circuit)
    except BenchError as error:
        print(f"model.py: {error}", file=sys.stderr)
        return 1

    print(f"gain_error_db = {gain_error_db(model['gain_db'], circuit['circuit_gain_db']):.4f}")
    for name in ("gain_db", "rejection_db", "wakeup_us"):
        print(f"{name} = {model[name]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
