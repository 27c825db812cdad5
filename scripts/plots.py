#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# plots.py -- datasheet curves from the plots run
# ---------------------------------------------------------------------------
# Usage: plots.py CURVES_RUN WAKEUP_RUN OUT_FOLDER RUN_NAME
# Each run is the --out folder of `signoff sim benches/plots.toml`.
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
import tones  # noqa: E402

plt = None

CORNERS = ("tt", "ss_hot", "ff_cold")
STYLE = {"tt": "-", "ss_hot": "--", "ff_cold": ":"}
WAKEUP_CORNER = "tt"
ENABLE_NS = 50.0
WINDOW_NS = 10.0
SIZE = (6.0, 3.4)
DPI = 110


def run_file(run, bench, corner, name):
    return os.path.join(run, "spec", bench, corner, name)


def read_codes(path):
    codes, rejection = [], []
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise tones.DataError(f"{path}: {error.strerror}")
    for number, line in enumerate(lines, 1):
        if not line.strip() or line.startswith("*"):
            continue
        fields = line.split()
        if len(fields) != 2:
            raise tones.DataError(f"{path}:{number}: expected code and rejection")
        codes.append(int(fields[0]))
        rejection.append(float(fields[1]))
    if len(codes) < 2:
        raise tones.DataError(f"{path}: no data")
    return codes, rejection


def finish(figure, axes, title, run_name, path, legend="best"):
    axes.set_title(f"{title}\n({run_name})", fontsize=9)
    axes.grid(True, linewidth=0.4)
    axes.legend(fontsize=8, loc=legend)
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


def gain_and_match(run, out, run_name):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        freq, (gain, s11) = tones.read_wrdata(run_file(run, "curves", corner, "curves_ac.txt"), 2)
        ghz = [f / 1e9 for f in freq]
        axes.plot(ghz, gain, "C0" + STYLE[corner], label=f"gain, {corner}")
        axes.plot(ghz, s11, "C3" + STYLE[corner], label=f"S11, {corner}")
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("dB")
    finish(figure, axes, "Gain and S11 after trim", run_name, os.path.join(out, "plot_gain_s11.png"))


def noise_figure(run, out, run_name):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        freq, (nf,) = tones.read_wrdata(run_file(run, "curves", corner, "curves_nf.txt"), 1)
        axes.plot([f / 1e9 for f in freq], nf, "C0" + STYLE[corner], label=corner)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("noise figure (dB)")
    finish(figure, axes, "Noise figure after trim", run_name, os.path.join(out, "plot_nf.png"))


def rejection_codes(run, out, run_name):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        codes, rejection = read_codes(run_file(run, "curves", corner, "curves_codes.txt"))
        axes.plot(codes, rejection, "C0" + STYLE[corner], marker=".", label=corner)
    axes.axhline(35, color="k", linewidth=0.6, label="limit, 35 dB")
    axes.set_ylim(30, None)
    axes.set_xlabel("cap_trim code")
    axes.set_ylabel("image rejection (dB)")
    finish(figure, axes, "Image rejection near the trimmed code", run_name,
           os.path.join(out, "plot_rejection_codes.png"), legend="lower center")


def wakeup(run, out, run_name):
    folder = run_file(run, "wakeup", WAKEUP_CORNER, "")
    times, (output, _power, _ready) = tones.read_wrdata(os.path.join(folder, "wakeup.txt"), 3)
    enable_times, enables = tones.read_wrdata(os.path.join(folder, "wakeup_enables.txt"), 4)

    window = WINDOW_NS * 1e-9
    centres, rejection = [], []
    start = ENABLE_NS * 1e-9
    while start + window <= times[-1]:
        try:
            rejection.append(tones.rejection(times, output, 5.2e9, 3.5e9, start, start + window))
            centres.append((start + window / 2) * 1e6)
        except tones.DataError:
            pass
        start += window

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.0, 4.6), sharex=True,
                                          gridspec_kw={"height_ratios": [1, 2]})
    labels = ("bias_en", "load_en", "negr_en", "ready")
    for k, (label, values) in enumerate(zip(labels, enables)):
        upper.plot([t * 1e6 for t in enable_times], [v + 1.5 * k for v in values], label=label)
    upper.set_yticks([])
    upper.set_ylim(-0.3, 1.5 * len(labels) + 0.8)
    upper.legend(fontsize=7, ncol=4, loc="upper left")
    upper.set_title(f"Wake-up at {WAKEUP_CORNER}\n({run_name})", fontsize=9)
    lower.plot(centres, rejection, "C0.-", label=f"rejection, {WINDOW_NS:.0f} ns windows")
    lower.axhline(35, color="k", linewidth=0.6, label="limit, 35 dB")
    lower.set_xlabel("time (us)")
    lower.set_ylabel("rejection (dB)")
    lower.grid(True, linewidth=0.4)
    lower.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(os.path.join(out, "plot_wakeup.png"), dpi=DPI)
    plt.close(figure)


def main(argv):
    if len(argv) != 5:
        print("usage: plots.py CURVES_RUN WAKEUP_RUN OUT_FOLDER RUN_NAME", file=sys.stderr)
        return 2
    curves, wakeup_run, out, run_name = argv[1:]

    # matplotlib only for drawing, so the readers load without it
    global plt
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    try:
        gain_and_match(curves, out, run_name)
        noise_figure(curves, out, run_name)
        rejection_codes(curves, out, run_name)
        wakeup(wakeup_run, out, run_name)
    except (tones.DataError, ValueError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
