#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# model.py -- model bench: block runs, parameters, model in Icarus
# ---------------------------------------------------------------------------
"""Model bench of the Zanotch macro at one sign-off corner.

The model's parameters come from block runs of their own. The whole
circuit, trimmed for channels 40, 36 and 64, is taken only to compare with
the model at the same codes.
"""

import math
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
STDCELL = "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"

# 802.11a channel n sits at 5000 + 5 n MHz, and its image 1.7 GHz below
IMAGE_OFFSET_HZ = 1.7e9
CHANNELS = [40, 36, 64]

# block grids: both bands at 10 MHz for the input stage, node and load, and
# three frequencies in each band for the trap, from its 40 MHz sweep
IMAGE_BAND_HZ = [3.44e9 + 10e6 * k for k in range(25)]
WANTED_BAND_HZ = [5.12e9 + 10e6 * k for k in range(25)]
BAND_VECTORS = ["gm_re", "gm_im", "node_re", "node_im", "pass_re", "pass_im",
                "load_re", "load_im"]
TRAP_SWEEP_HZ = [3.44e9 + 40e6 * k for k in range(49)]
CORE_HZ = [3.44e9, 3.56e9, 3.68e9, 5.12e9, 5.24e9, 5.36e9]
BANK_HZ = 3.56e9
CODES = 128
TAILS = 32
GRID_STEP = 16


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


def channel_hz(channel):
    """Wanted and image centre frequencies of an 802.11a channel."""
    wanted = 5e9 + 5e6 * channel
    return wanted, wanted - IMAGE_OFFSET_HZ


def window_hz(image_hz):
    """The 21 frequencies of the image window, 1 MHz apart."""
    return [image_hz - 10e6 + 1e6 * k for k in range(21)]


def rejection_db(wanted_db, image_db):
    """Wanted gain less the highest gain across the image window."""
    if not image_db:
        raise BenchError("no image gain")
    return wanted_db - max(image_db)


def grid_codes(trimmed):
    """Cap codes of the trap's run: every GRID_STEP, both ends and the
    trimmed code."""
    if not 0 <= trimmed < CODES:
        raise BenchError(f"cap code {trimmed} is outside the bank")
    return sorted(set(range(0, CODES, GRID_STEP)) | {CODES - 1, trimmed})


def band_rows(image, wanted):
    """Rows of frequency and the band vectors, image band first."""
    rows = []
    for frequencies, vectors in ((IMAGE_BAND_HZ, image), (WANTED_BAND_HZ, wanted)):
        for k, frequency in enumerate(frequencies):
            rows.append([frequency] + [vectors[name][k] for name in BAND_VECTORS])
    return rows


def bank_figures(vectors):
    """Series resistance (Ohm) and capacitance (pF) at y for every cap code,
    and C_a (pF) as the mean over the codes, from the bank's run."""
    omega = 2 * math.pi * BANK_HZ
    bank = []
    for code in range(CODES):
        admittance = complex(vectors["y_re"][code], vectors["y_im"][code])
        if admittance == 0:
            raise BenchError(f"bank: no admittance at code {code}")
        impedance = 1 / admittance
        if impedance.imag >= 0:
            raise BenchError(f"bank: code {code} is not capacitive")
        bank.append((impedance.real, -1e12 / (omega * impedance.imag)))
    capacitances = [vectors["ca_im"][code] / omega for code in range(CODES)]
    ca_pf = 1e12 * sum(capacitances) / CODES
    if ca_pf <= 0:
        raise BenchError("bank: C_a is not positive")
    return bank, ca_pf


def series_impedance(frequency, ohm, pf):
    return ohm + 1 / (2j * math.pi * frequency * pf * 1e-12)


def trap_cores(vectors, codes, bank, ca_pf):
    """Impedance of the coil and the pair at CORE_HZ, for each grid code and
    tail code (TAILS is the pair off): the trap's impedance less C_a and the
    bank's series figures at that code."""
    rows_per_run = len(TRAP_SWEEP_HZ)
    expected = rows_per_run * len(codes) * (TAILS + 1)
    if len(vectors["z_re"]) != expected or len(vectors["z_im"]) != expected:
        raise BenchError(f"trap: {len(vectors['z_re'])} rows, expected {expected}")
    picks = [round((frequency - TRAP_SWEEP_HZ[0]) / 40e6) for frequency in CORE_HZ]
    cores = {}
    run = 0
    for code in codes:
        for tail in range(TAILS + 1):
            values = []
            for pick, frequency in zip(picks, CORE_HZ):
                row = run * rows_per_run + pick
                trap = complex(vectors["z_re"][row], vectors["z_im"][row])
                values.append(trap - series_impedance(frequency, *bank[code])
                              - series_impedance(frequency, 0.0, ca_pf))
            cores[code, tail] = values
            run += 1
    return cores


# ---------------------------------------------------------------------------
# Parameter file
# ---------------------------------------------------------------------------

def parameter_lines(corner, codes, taus, ca_pf, bands, bank, cores):
    """The model's parameter file."""
    lines = [
        f"# written by benches/model.py, the model bench of signoff/zanotch.toml, at corner {corner}",
        "# gm in A/V, node and load in Ohm, pass in A/A, each as real and imaginary parts",
        "# bank: series Ohm and pF at y; core: coil and pair in Ohm at core_hz, tail 32 off",
        "",
        f"{'cap_code':<14} {codes['cap_code']:.0f}",
        f"{'tail_code':<14} {codes['tail_code']:.0f}",
        f"{'tau_load_ns':<14} {taus['tau_load_ns']:.6g}",
        f"{'tau_pair_ns':<14} {taus['tau_pair_ns']:.6g}",
        f"{'trap_ca_pf':<14} {ca_pf:.9g}",
        f"{'core_hz':<14} " + " ".join(f"{frequency:.6g}" for frequency in CORE_HZ),
        "",
    ]
    for row in bands:
        lines.append(f"{'band':<6} {row[0]:.6g} " + " ".join(f"{value:.9g}" for value in row[1:]))
    lines.append("")
    for code, (ohm, pf) in enumerate(bank):
        lines.append(f"{'bank':<6} {code:<3} {ohm:.9g} {pf:.9g}")
    lines.append("")
    for (code, tail), values in sorted(cores.items()):
        parts = " ".join(f"{value.real:.9g} {value.imag:.9g}" for value in values)
        lines.append(f"{'core':<6} {code:<3} {tail:<2} {parts}")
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
    """ngspice on a deck, its output in DECK.log and its messages in DECK.err.
    The two are kept apart because ngspice's notes on stderr can land in the
    middle of an echoed figure."""
    base = os.path.splitext(deck)[0]
    log = open(base + ".log", "w")
    err = open(base + ".err", "w")
    process = subprocess.Popen(["ngspice", "-b", deck], cwd=folder, stdout=log, stderr=err,
                               env=dict(os.environ, ROOT=ROOT))
    return process, log, err


def finish_ngspice(started, names):
    process, log, err = started
    process.wait()
    log.close()
    err.close()
    with open(log.name) as handle:
        text = handle.read()
    with open(err.name) as handle:
        messages = handle.read()
    check_log(messages, err.name)
    check_log(text, log.name)
    if process.returncode != 0:
        raise BenchError(f"{log.name}: ngspice exit status {process.returncode}")
    return read_figures(text, names, log.name)


def remove(folder, name):
    path = os.path.join(folder, name)
    if os.path.exists(path):
        os.remove(path)


def start_circuit(folder, common, channel):
    wanted, image = channel_hz(channel)
    data = f"circuit_{channel}_image.txt"
    remove(folder, data)
    control = [".control", f"set wanted_hz = {wanted:.6g}", f"set image_hz = {image:.6g}",
               f"set image_file = {data}", ".endc"]
    deck = write_deck(folder, f"circuit_{channel}",
                      f"Zanotch model bench: whole circuit, trimmed for channel {channel}",
                      common + control, "model_circuit.spice")
    return start_ngspice(folder, deck)


def finish_circuit(folder, started, channel):
    """Codes, reference and figures of one channel's circuit run."""
    figures = finish_ngspice(started, ["cap_code", "tail_code", "iref_pair_v", "circuit_gain_db"])
    image = read_wrdata(os.path.join(folder, f"circuit_{channel}_image.txt"), ["image_db"],
                        window_hz(channel_hz(channel)[1]))
    figures["circuit_rejection_db"] = rejection_db(figures["circuit_gain_db"], image["image_db"])
    return figures


def start_blocks(folder, fixed, run, name, codes=None):
    lines = fixed + [f".param block_run={run}"]
    if codes is not None:
        lines += [".control", "set grid_codes = ( " + " ".join(str(code) for code in codes) + " )",
                  ".endc"]
    deck = write_deck(folder, name, f"Zanotch model bench: block run {name}", lines,
                      "model_blocks.spice")
    return start_ngspice(folder, deck)


def run_model(folder, params, channels):
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    stdcell = os.path.join(pdk, STDCELL)
    image = os.path.join(folder, "model.vvp")
    compile_log = os.path.join(folder, "iverilog.log")
    codes = []
    for channel in CHANNELS:
        for name, key in (("CAP", "cap_code"), ("TAIL", "tail_code")):
            codes.append(f"-Pmodel_tb.{name}_{channel}={channels[channel][key]:.0f}")
    command = ["iverilog", "-g2012", "-s", "model_tb", "-o", image,
               f"-DMODEL_PARAMS=\"{params}\""] + codes + [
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
    return read_figures(result.stdout, MODEL_FIGURES, run_log)


MODEL_FIGURES = ["gain_db", "rejection_db", "wakeup_us", "channel36_gain_db",
                 "channel36_rejection_db", "channel64_gain_db", "channel64_rejection_db"]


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
        for data in ("model_band.txt", "model_bank.txt", "model_trap.txt"):
            remove(folder, data)

        # whole circuit, trimmed for each channel, two runs at a time
        channels = {}
        first = start_circuit(folder, common, CHANNELS[0])
        second = start_circuit(folder, common, CHANNELS[1])
        circuit = channels[CHANNELS[0]] = finish_circuit(folder, first, CHANNELS[0])

        # blocks at this corner, the trap around the trimmed codes
        fixed = common + [
            top_level_params(os.path.join(ROOT, "spice", "zanotch.spice")),
            f".param cap_code={circuit['cap_code']:.0f} tail_code={circuit['tail_code']:.0f}"
            f" iref_pair_v={circuit['iref_pair_v']:.6g}",
        ]
        codes = grid_codes(int(circuit["cap_code"]))
        trap_run = start_blocks(folder, fixed, 3, "trap", codes)
        channels[CHANNELS[1]] = finish_circuit(folder, second, CHANNELS[1])
        third = start_circuit(folder, common, CHANNELS[2])
        finish_ngspice(trap_run, [])

        band_run = start_blocks(folder, fixed, 1, "bands")
        finish_ngspice(band_run, [])
        bank_run = start_blocks(folder, fixed, 2, "bank")
        finish_ngspice(bank_run, [])
        settling_deck = write_deck(folder, "settling", "Zanotch model bench: time constants",
                                   fixed, "model_settling.spice")
        settling_run = start_ngspice(folder, settling_deck)
        taus = finish_ngspice(settling_run, ["tau_load_ns", "tau_pair_ns"])
        if min(taus.values()) <= 0:
            raise BenchError("settling.log: a time constant is not positive")
        channels[CHANNELS[2]] = finish_circuit(folder, third, CHANNELS[2])

        # block figures
        band = read_wrdata(os.path.join(folder, "model_band.txt"), BAND_VECTORS,
                           IMAGE_BAND_HZ + WANTED_BAND_HZ)
        split = len(IMAGE_BAND_HZ)
        bands = band_rows({name: values[:split] for name, values in band.items()},
                          {name: values[split:] for name, values in band.items()})
        bank, ca_pf = bank_figures(read_wrdata(os.path.join(folder, "model_bank.txt"),
                                               ["y_re", "y_im", "ca_re", "ca_im"],
                                               [BANK_HZ] * CODES))
        trap = read_wrdata(os.path.join(folder, "model_trap.txt"), ["z_re", "z_im"],
                           TRAP_SWEEP_HZ * (len(codes) * (TAILS + 1)))
        cores = trap_cores(trap, codes, bank, ca_pf)

        # parameters and model
        params = os.path.join(folder, "params.txt")
        with open(params, "w") as handle:
            handle.write(parameter_lines(corner, circuit, taus, ca_pf, bands, bank, cores))
        model = run_model(folder, params, channels)
    except BenchError as error:
        print(f"model.py: {error}", file=sys.stderr)
        return 1

    print(f"gain_error_db = {gain_error_db(model['gain_db'], circuit['circuit_gain_db']):.4f}")
    for name in ("gain_db", "rejection_db", "wakeup_us"):
        print(f"{name} = {model[name]:.4f}")
    print(f"circuit_rejection_db = {circuit['circuit_rejection_db']:.4f}")
    for channel in CHANNELS[1:]:
        figures = channels[channel]
        print(f"model_channel{channel}_rejection_db = {model[f'channel{channel}_rejection_db']:.4f}")
        print(f"circuit_channel{channel}_rejection_db = {figures['circuit_rejection_db']:.4f}")
        print(f"model_channel{channel}_gain_db = {model[f'channel{channel}_gain_db']:.4f}")
        print(f"circuit_channel{channel}_gain_db = {figures['circuit_gain_db']:.4f}")
        print(f"channel{channel}_cap_code = {figures['cap_code']:.0f}")
        print(f"channel{channel}_tail_code = {figures['tail_code']:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
