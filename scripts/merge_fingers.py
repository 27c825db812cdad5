#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# merge_fingers.py -- parallel fingers of an extracted netlist as one device
# ---------------------------------------------------------------------------
# Magic extracts a multi-finger MOS device finger by finger. The pair cell
# then holds 582 devices, and ngspice's operating point of the whole macro
# fails at some trim codes (design notes, "Operating point with the
# extracted pair"). This script writes the same netlist with every group of
# parallel fingers as one device of the finger's own w and l and m = the
# number of fingers, which is how the kit's model multiplies a device:
#
#   fingers in parallel   same model, gate, bulk and {drain, source},
#                         same w, l and every other parameter but the
#                         junction ones
#   ad, as, pd, ps        the group's totals divided by m, each finger's
#                         drain and source taken as the group's first
#                         finger's
#   shorted dummies       a device whose four terminals are one net carries
#                         no current and no charge, and is left out
#
# Every other line (capacitors, .subckt, .ends, comments) is kept as it is.
# Usage: merge_fingers.py EXTRACTED.spice MERGED.spice
import sys

JUNCTION = ("ad", "as", "pd", "ps")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
         "k": 1e3, "meg": 1e6, "g": 1e9}


class NetlistError(Exception):
    pass


def number(text):
    """A SPICE number with an optional scale letter."""
    low = text.lower()
    for suffix in ("meg", "f", "p", "n", "u", "m", "k", "g"):
        if low.endswith(suffix):
            return float(low[:-len(suffix)]) * SCALE[suffix]
    return float(low)


def logical_lines(text):
    """Lines with their '+' continuations joined."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+"):
            if not lines:
                raise NetlistError("continuation before any line")
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def parse_device(line):
    """(name, d, g, s, b, model, params) of an X or M line."""
    fields = line.split()
    if len(fields) < 6:
        raise NetlistError(f"device with too few fields: {line}")
    params = {}
    for field in fields[6:]:
        if "=" not in field:
            raise NetlistError(f"device field is no name=value: {line}")
        key, value = field.split("=", 1)
        params[key.lower()] = value
    for key in ("w", "l") + JUNCTION:
        if key not in params:
            raise NetlistError(f"device without {key}: {line}")
        number(params[key])
    if "m" in params:
        raise NetlistError(f"device already multiplied: {line}")
    return fields[0], *fields[1:6], params


def merge(text):
    lines = logical_lines(text)
    kept, groups, order = [], {}, []
    for line in lines:
        head = line[:1].upper()
        if not line.strip() or head == "*":
            kept.append(("line", line))
        elif line.lower().startswith((".subckt", ".ends")):
            kept.append(("line", line))
        elif head == "C":
            if len(line.split()) != 4:
                raise NetlistError(f"capacitor is not 'C a b value': {line}")
            number(line.split()[3])
            kept.append(("line", line))
        elif head in ("X", "M"):
            name, d, g, s, b, model, params = parse_device(line)
            if d == g == s == b:
                continue
            others = tuple(sorted((k, v) for k, v in params.items() if k not in JUNCTION))
            key = (model, g, b, frozenset((d, s)), others)
            if key not in groups:
                groups[key] = []
                order.append(key)
                kept.append(("group", key))
            groups[key].append((name, d, s, params))
        else:
            raise NetlistError(f"unknown line: {line}")

    out = []
    for kind, item in kept:
        if kind == "line":
            out.append(item)
            continue
        fingers = groups[item]
        name, drain, source, first = fingers[0]
        model, gate, bulk = item[0], item[1], item[2]
        total = dict.fromkeys(JUNCTION, 0.0)
        for _, d, _, params in fingers:
            same = d == drain
            total["ad"] += number(params["ad" if same else "as"])
            total["pd"] += number(params["pd" if same else "ps"])
            total["as"] += number(params["as" if same else "ad"])
            total["ps"] += number(params["ps" if same else "pd"])
        m = len(fingers)
        rest = " ".join(f"{k}={v}" for k, v in first.items() if k not in JUNCTION)
        junction = " ".join(f"{k}={total[k] / m:.6g}" for k in JUNCTION)
        out.append(f"{name} {drain} {gate} {source} {bulk} {model} {rest} {junction} m={m}")
    return "\n".join(out) + "\n"


def main(argv):
    if len(argv) != 3:
        print("usage: merge_fingers.py EXTRACTED.spice MERGED.spice", file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as handle:
            text = handle.read()
        merged = merge(text)
    except (OSError, NetlistError, ValueError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    if ".subckt" not in merged.lower():
        print("merge_fingers: no .subckt in the netlist", file=sys.stderr)
        return 1
    with open(argv[2], "w") as handle:
        handle.write("* Generated by scripts/merge_fingers.py from Magic's extraction: "
                     "parallel fingers as m, shorted dummies left out\n")
        handle.write(merged)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
