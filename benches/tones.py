#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# tones.py -- tone amplitudes from ngspice transient data
# ---------------------------------------------------------------------------
"""Figures of the wakeup, iip3 and two-tone benches from ngspice wrdata files.

A tone's amplitude is the projection of the waveform on cos and sin over a
window holding a whole number of periods of every tone present, so tones,
harmonics and intermodulation products on that grid do not leak into each
other. Samples are joined by straight lines and each segment is integrated
in closed form, so uneven time steps cost no accuracy.
"""

import argparse
import bisect
import math
import sys


class DataError(Exception):
    pass


# ---------------------------------------------------------------------------
# Input
# ---------------------------------------------------------------------------

def read_wrdata(path, columns):
    """Read a wrdata file of `columns` vectors, each written as scale, value."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise DataError(f"{path}: {error.strerror}")

    times = []
    values = [[] for _ in range(columns)]
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2 * columns:
            raise DataError(f"{path}:{number}: expected {2 * columns} fields, got {len(fields)}")
        try:
            numbers = [float(field) for field in fields]
        except ValueError:
            raise DataError(f"{path}:{number}: not a number")
        if any(not math.isfinite(x) for x in numbers):
            raise DataError(f"{path}:{number}: not finite")
        scale = numbers[0]
        if any(abs(numbers[2 * k] - scale) > 1e-18 for k in range(columns)):
            raise DataError(f"{path}:{number}: vectors on different time scales")
        if times and scale <= times[-1]:
            raise DataError(f"{path}:{number}: time does not increase")
        times.append(scale)
        for k in range(columns):
            values[k].append(numbers[2 * k + 1])

    if len(times) < 2:
        raise DataError(f"{path}: no data")
    return times, values


# ---------------------------------------------------------------------------
# Tone projection
# ---------------------------------------------------------------------------

def _segment_integrals(t0, t1, v0, v1, omega):
    """Integrals of v cos(wt) and v sin(wt) over one straight segment."""
    h = t1 - t0
    slope = (v1 - v0) / h
    s0, c0 = math.sin(omega * t0), math.cos(omega * t0)
    s1, c1 = math.sin(omega * t1), math.cos(omega * t1)
    # parts: int (v0 + slope (t - t0)) cos(wt) dt
    cos_part = (v1 * s1 - v0 * s0) / omega + slope * (c1 - c0) / omega ** 2
    sin_part = -(v1 * c1 - v0 * c0) / omega + slope * (s1 - s0) / omega ** 2
    return cos_part, sin_part


def _window(times, start, stop):
    if not times[0] <= start < stop <= times[-1]:
        raise DataError(f"window {start:g} to {stop:g} s lies outside the data")
    first = max(1, bisect.bisect_right(times, start))
    last = min(len(times) - 1, bisect.bisect_left(times, stop))
    return range(first, last + 1)


def tone_amplitude(times, values, frequency, start, stop):
    """Peak amplitude of one tone over [start, stop]."""
    omega = 2 * math.pi * frequency
    cos_sum = sin_sum = 0.0
    for k in _window(times, start, stop):
        ta, tb = times[k - 1], times[k]
        va, vb = values[k - 1], values[k]
        if ta < start:
            va = va + (vb - va) * (start - ta) / (tb - ta)
            ta = start
        if tb > stop:
            vb = va + (vb - va) * (stop - ta) / (tb - ta)
            tb = stop
        if tb <= ta:
            continue
        c, s = _segment_integrals(ta, tb, va, vb, omega)
        cos_sum += c
        sin_sum += s
    span = stop - start
    return 2.0 * math.hypot(cos_sum, sin_sum) / span


def mean(times, values, start, stop):
    """Time average over [start, stop], samples joined by straight lines."""
    total = 0.0
    for k in _window(times, start, stop):
        ta, tb = max(times[k - 1], start), min(times[k], stop)
        if tb <= ta:
            continue
        slope = (values[k] - values[k - 1]) / (times[k] - times[k - 1])
        va = values[k - 1] + slope * (ta - times[k - 1])
        vb = values[k - 1] + slope * (tb - times[k - 1])
        total += 0.5 * (va + vb) * (tb - ta)
    return total / (stop - start)


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def settling_time(envelope, final, tolerance_db):
    """End of the first window from which every later window stays within
    tolerance_db of final. envelope is a list of (window_end, amplitude)."""
    if final <= 0:
        raise DataError("final amplitude is zero")
    settled_at = None
    for window_end, amplitude in envelope:
        inside = amplitude > 0 and abs(20 * math.log10(amplitude / final)) <= tolerance_db
        if inside and settled_at is None:
            settled_at = window_end
        elif not inside:
            settled_at = None
    if settled_at is None:
        raise DataError("the tone never settles within tolerance")
    return settled_at


def rise_time(times, level, threshold=0.5):
    """First time that level crosses threshold upward, by linear interpolation."""
    for k in range(1, len(times)):
        if level[k - 1] < threshold <= level[k]:
            share = (threshold - level[k - 1]) / (level[k] - level[k - 1])
            return times[k - 1] + share * (times[k] - times[k - 1])
    raise DataError("ready never rises")


def rejection(times, output, wanted, image, start, stop):
    image_amplitude = tone_amplitude(times, output, image, start, stop)
    if image_amplitude <= 0:
        raise DataError("image tone amplitude is zero")
    return 20 * math.log10(tone_amplitude(times, output, wanted, start, stop) / image_amplitude)


def wakeup_figures(times, output, power, ready, enable_time, wanted, image, window,
                   final_span, ready_span):
    # Window ends are counted back from the last sample, because stepping
    # forward by the window can overshoot it by a rounding error.
    stop = times[-1]
    count = int(math.floor((stop - times[0]) / window + 1e-6))
    envelope = []
    for k in range(count):
        end = stop - (count - 1 - k) * window
        start = max(times[0], end - window)
        envelope.append((end, tone_amplitude(times, output, wanted, start, end)))

    final_start = stop - final_span
    final = tone_amplitude(times, output, wanted, final_start, stop)
    settled = settling_time(envelope, final, 1.0)

    # ready's window must close before the final one opens
    ready_time = rise_time(times, ready)
    if ready_time + ready_span > final_start:
        raise DataError("ready rises too late for its window")

    return {
        "wakeup_us": (settled - enable_time) * 1e6,
        "rejection_db": rejection(times, output, wanted, image, final_start, stop),
        "power_mw": mean(times, power, final_start, stop) * 1e3,
        "ready_us": (ready_time - enable_time) * 1e6,
        "rejection_at_ready_db": rejection(times, output, wanted, image,
                                           ready_time, ready_time + ready_span),
    }


def iip3_figure(times, output, low, high, input_dbm, start, stop):
    spacing = high - low
    fundamental = min(tone_amplitude(times, output, f, start, stop) for f in (low, high))
    intermod = max(tone_amplitude(times, output, f, start, stop)
                   for f in (low - spacing, high + spacing))
    if intermod <= 0:
        raise DataError("third-order product is zero")
    return input_dbm + 10 * math.log10(fundamental / intermod)


def two_tone_figures(times, output, source, wanted, image, start, stop):
    """Gains from the source's EMF over two to the output, and their difference.

    The source is projected like the output, so the gains need no tone levels."""
    frequencies = {"wanted": wanted, "image": image}
    emfs = {name: tone_amplitude(times, source, frequency, start, stop)
            for name, frequency in frequencies.items()}
    gains = {}
    for name, frequency in frequencies.items():
        # a tone under 1 % of the other is only the other's leakage
        emf = emfs[name]
        if emf <= 0.01 * max(emfs.values()):
            raise DataError(f"{name} tone is missing from the source")
        amplitude = tone_amplitude(times, output, frequency, start, stop)
        if amplitude <= 0:
            raise DataError(f"{name} tone amplitude is zero")
        gains[name] = 20 * math.log10(amplitude / (emf / 2))
    return {
        "rejection_db": gains["wanted"] - gains["image"],
        "wanted_gain_db": gains["wanted"],
        "image_gain_db": gains["image"],
    }


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    sub = parser.add_subparsers(dest="mode", required=True)

    wake = sub.add_parser("wakeup")
    wake.add_argument("data")
    wake.add_argument("--enable-ns", type=float, required=True)
    wake.add_argument("--wanted-ghz", type=float, default=5.2)
    wake.add_argument("--image-ghz", type=float, default=3.5)
    wake.add_argument("--window-ns", type=float, default=10.0)
    wake.add_argument("--final-ns", type=float, default=200.0)
    wake.add_argument("--ready-ns", type=float, default=20.0)

    third = sub.add_parser("iip3")
    third.add_argument("data")
    third.add_argument("--low-ghz", type=float, default=5.20)
    third.add_argument("--high-ghz", type=float, default=5.22)
    third.add_argument("--input-dbm", type=float, required=True)
    third.add_argument("--span-ns", type=float, default=100.0)

    pair = sub.add_parser("two_tone")
    pair.add_argument("data")
    pair.add_argument("--wanted-ghz", type=float, default=5.2)
    pair.add_argument("--image-ghz", type=float, default=3.5)
    pair.add_argument("--span-ns", type=float, default=20.0)

    args = parser.parse_args(argv)
    try:
        if args.mode == "wakeup":
            times, (output, power, ready) = read_wrdata(args.data, 3)
            figures = wakeup_figures(times, output, power, ready, args.enable_ns * 1e-9,
                                     args.wanted_ghz * 1e9, args.image_ghz * 1e9,
                                     args.window_ns * 1e-9, args.final_ns * 1e-9,
                                     args.ready_ns * 1e-9)
        elif args.mode == "two_tone":
            times, (output, source) = read_wrdata(args.data, 2)
            stop = times[-1]
            figures = two_tone_figures(times, output, source, args.wanted_ghz * 1e9,
                                       args.image_ghz * 1e9, stop - args.span_ns * 1e-9, stop)
        else:
            times, (output,) = read_wrdata(args.data, 1)
            stop = times[-1]
            figures = {"iip3_dbm": iip3_figure(times, output, args.low_ghz * 1e9,
                                               args.high_ghz * 1e9, args.input_dbm,
                                               stop - args.span_ns * 1e-9, stop)}
    except DataError as error:
        print(f"tones.py: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
