#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# image_sweep.py -- rejection against image level, table and curve
# ---------------------------------------------------------------------------
# Usage: image_sweep.py SWEEP_RUN OUT_FOLDER PLOT RUN_NAME
# SWEEP_RUN is the --out folder of `signoff sim benches/image_sweep.toml`.
# Tested with the pyenv python3 and matplotlib from pip.
import math
import os
import re
import sys

CORNERS = ("tt", "ff_cold")
LEVELS = (-40.0, -35.0, -30.0, -25.0, -20.0, -15.0, -10.0)
STYLE = {"tt": "-", "ff_cold": ":"}
FIGURES = ("rejection_db", "wanted_gain_db", "image_gain_db")
COMPRESSION_DB = 1.0
SIZE = (6.0, 3.4)
DPI = 110

plt = None


class DataError(Exception):
    pass


# ---------------------------------------------------------------------------
# Input
# ---------------------------------------------------------------------------

def read_figures(path):
    """The bench's figures from one run's post.log ("name = number" lines)."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise DataError(f"{path}: {error.strerror}")
    figures = {}
    for line in lines:
        match = re.match(r"^\s*(\w+)\s*=\s*(\S+)\s*$", line)
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise DataError(f"{path}: {match.group(1)} is not a number")
        if not math.isfinite(value):
            raise DataError(f"{path}: {match.group(1)} is not finite")
        figures[match.group(1)] = value
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise DataError(f"{path}: no {', '.join(missing)}")
    return figures


def read_level(path):
    """Image level of one run, the last image_dbm given to its deck."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise DataError(f"{path}: {error.strerror}")
    levels = re.findall(r"^\s*\.param\b.*?\bimage_dbm\s*=\s*([-+0-9.eE]+)", text, re.M | re.I)
    if not levels:
        raise DataError(f"{path}: no image_dbm")
    return float(levels[-1])


def collect(run):
    """{corner: [(level, figures)]} sorted by level, from every two_tone run."""
    top = os.path.join(run, "spec", "two_tone")
    try:
        folders = sorted(os.listdir(top))
    except OSError as error:
        raise DataError(f"{top}: {error.strerror}")
    sweep = {}
    for folder in folders:
        corner = next((name for name in CORNERS if folder == name or folder.startswith(name + "_")
                       or folder.startswith(name + " ") or folder.startswith(name + ",")), None)
        if corner is None:
            continue
        path = os.path.join(top, folder)
        level = read_level(os.path.join(path, "run.sp"))
        sweep.setdefault(corner, []).append((level, read_figures(os.path.join(path, "post.log"))))
    for corner in CORNERS:
        points = sweep.get(corner, [])
        levels = sorted(level for level, _ in points)
        if levels != sorted(LEVELS):
            raise DataError(f"{top}: image levels at {corner} are {levels}, not {list(LEVELS)}")
        points.sort(key=lambda point: point[0])
    return sweep


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def compression_level(levels, gains, drop_db=COMPRESSION_DB):
    """Image level at which the wanted gain has fallen drop_db below its value
    at the lowest level, interpolated; None if it never does."""
    if len(levels) != len(gains) or len(levels) < 2:
        raise DataError("compression needs two or more levels")
    points = sorted(zip(levels, gains))
    target = points[0][1] - drop_db
    for (low, gain_low), (high, gain_high) in zip(points, points[1:]):
        if gain_high <= target < gain_low:
            return low + (high - low) * (gain_low - target) / (gain_low - gain_high)
    return None


def table(sweep):
    levels = sorted({level for points in sweep.values() for level, _ in points})
    header = "| Image level |" + "".join(f" {corner} rejection | {corner} wanted gain |"
                                         for corner in CORNERS)
    lines = [header, "|---" * (1 + 2 * len(CORNERS)) + "|"]
    for level in levels:
        row = f"| {level:g} dBm |"
        for corner in CORNERS:
            figures = dict(sweep[corner]).get(level)
            if figures is None:
                row += " - | - |"
            else:
                row += f" {figures['rejection_db']:.1f} dB | {figures['wanted_gain_db']:.2f} dB |"
        lines.append(row)
    lines.append("")
    for corner in CORNERS:
        levels_here = [level for level, _ in sweep[corner]]
        gains = [figures["wanted_gain_db"] for _, figures in sweep[corner]]
        onset = compression_level(levels_here, gains)
        where = f"{onset:.1f} dBm" if onset is not None else f"above {max(levels_here):g} dBm"
        lines.append(f"{corner}: wanted gain {COMPRESSION_DB:g} dB down at an image of {where}")
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------
# Curve
# ---------------------------------------------------------------------------

def curve(sweep, path, run_name):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        levels = [level for level, _ in sweep[corner]]
        axes.plot(levels, [figures["rejection_db"] for _, figures in sweep[corner]],
                  STYLE[corner], marker="o", markersize=3, label=f"rejection, {corner}")
    axes.axhline(35.0, color="grey", linewidth=0.8, label="limit at -20 dBm")
    axes.set_xlabel("Image level at 3.5 GHz (dBm), wanted tone -30 dBm at 5.2 GHz")
    axes.set_ylabel("Image rejection (dB)")
    axes.set_title(f"Image rejection against image level\n({run_name})", fontsize=9)
    axes.grid(True, linewidth=0.4)
    axes.legend(fontsize=8, loc="lower left")
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


def main(argv):
    if len(argv) != 5:
        print("usage: image_sweep.py SWEEP_RUN OUT_FOLDER PLOT RUN_NAME", file=sys.stderr)
        return 2
    run, out, plot, run_name = argv[1:]

    try:
        sweep = collect(run)
        text = table(sweep)
    except DataError as error:
        print(f"image_sweep: {error}", file=sys.stderr)
        return 1
    os.makedirs(out, exist_ok=True)
    with open(os.path.join(out, "image_sweep.md"), "w") as handle:
        handle.write(f"{run_name}\n\n{text}")
    sys.stdout.write(text)

    # matplotlib only for drawing, so the readers load without it
    global plt
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    curve(sweep, plot, run_name)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
