#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# merge_fingers.py -- parallel fingers of an extracted netlist as one device
# ---------------------------------------------------------------------------
# Magic extracts a multi-finger MOS device finger by finger and a MIM array
# unit by unit. The pair cell then holds 582 devices, and ngspice's operating point of the whole macro
# fails at some trim codes (design notes, "Operating point with the
# pair extracted"). This script writes the same netlist with every group of
# parallel fingers as one device of the finger's own w and l and m = the
# number of fingers, which is how the kit's model multiplies a device:
#
#   fingers in parallel   same model, gate, bulk and {drain, source},
#                         same w, l and every other parameter but the
#                         junction ones
#   ad, as, pd, ps        the group's totals divided by m, each finger's
#                         drain and source taken as the group's first
#                         finger's
#   other devices         (MIM units) in parallel when their terminals are
#                         the same in the same order and every parameter
#                         is equal
#   shorted dummies       a device whose terminals are all one net carries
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
    """(name, terminals, model, params) of an X or M line."""
    fields = line.split()
    names = [f for f in fields if "=" not in f]
    if len(names) < 4 or names != fields[:len(names)]:
        raise NetlistError(f"device is not 'name nets model name=value...': {line}")
    params = {}
    for field in fields[len(names):]:
        key, value = field.split("=", 1)
        params[key.lower()] = value
    if "m" in params:
        raise NetlistError(f"device already multiplied: {line}")
    for key in ("w", "l"):
        if key not in params:
            raise NetlistError(f"device without {key}: {line}")
        number(params[key])
    mos = len(names) == 6
    for key in JUNCTION:
        if mos and key not in params:
            raise NetlistError(f"MOS device without {key}: {line}")
        if key in params:
            number(params[key])
    return names[0], names[1:-1], names[-1], params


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
            name, terminals, model, params = parse_device(line)
            if len(set(terminals)) == 1:
                continue
            others = tuple(sorted((k, v) for k, v in params.items() if k not in JUNCTION))
            if len(terminals) == 4:
                d, g, s, b = terminals
                key = (model, g, b, frozenset((d, s)), others)
            else:
                key = (model, tuple(terminals), others)
            if key not in groups:
                groups[key] = []
                order.append(key)
                kept.append(("group", key))
            groups[key].append((name, terminals, params))
        else:
            raise NetlistError(f"unknown line: {line}")

    out = []
    for kind, item in kept:
        if kind == "line":
            out.append(item)
            continue
        fingers = groups[item]
        name, terminals, first = fingers[0]
        m = len(fingers)
        rest = " ".join(f"{k}={v}" for k, v in first.items() if k not in JUNCTION)
        if len(terminals) != 4:
            out.append(f"{name} {' '.join(terminals)} {item[0]} {rest} m={m}")
            continue
        drain, gate, source, bulk = terminals
        total = dict.fromkeys(JUNCTION, 0.0)
        for _, (d, _, _, _), params in fingers:
            same = d == drain
            total["ad"] += number(params["ad" if same else "as"])
            total["pd"] += number(params["pd" if same else "ps"])
            total["as"] += number(params["as" if same else "ad"])
            total["ps"] += number(params["ps" if same else "pd"])
        junction = " ".join(f"{k}={total[k] / m:.6g}" for k in JUNCTION)
        out.append(f"{name} {drain} {gate} {source} {bulk} {item[0]} {rest} {junction} m={m}")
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
