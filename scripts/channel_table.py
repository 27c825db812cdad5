#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# channel_table.py -- trim table per channel from signoff values
# ---------------------------------------------------------------------------
# Usage: channel_table.py VALUES.csv TABLE.md
import csv
import math
import sys

CHANNELS = (36, 40, 44, 48, 52, 56, 60, 64)
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
ROWS = {
    "channel_cap_code": "cap",
    "channel_tail_code": "tail",
    "channel_rejection": "rejection",
}
CODE_RANGE = {"cap": 127, "tail": 31}
IF_HZ = 0.85e9


class TableError(Exception):
    pass


def wanted_ghz(channel):
    return (5e9 + 5e6 * channel) / 1e9


def image_ghz(channel):
    return wanted_ghz(channel) - 2 * IF_HZ / 1e9


def parse_where(where):
    # "CORNER channel=N", as signoff sim writes a run of --at channel=...;
    # N may come back as a float (36.0)
    fields = where.split()
    if len(fields) != 2 or not fields[1].startswith("channel="):
        raise TableError(f"unexpected place {where!r}")
    try:
        channel = float(fields[1][len("channel="):])
    except ValueError:
        raise TableError(f"unexpected channel in {where!r}") from None
    if not math.isfinite(channel) or channel != int(channel):
        raise TableError(f"unexpected channel in {where!r}")
    return fields[0], int(channel)


def parse_value(text, row, where):
    try:
        value = float(text)
    except ValueError:
        raise TableError(f"{row} at {where}: unreadable value {text!r}") from None
    if not math.isfinite(value):
        raise TableError(f"{row} at {where}: value {text!r}")
    return value


def read_values(path, channels=CHANNELS, corners=CORNERS):
    """Return {(corner, channel): {"cap", "tail", "rejection"}}."""
    found = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        for field in ("row", "where", "value"):
            if reader.fieldnames is None or field not in reader.fieldnames:
                raise TableError(f"{path}: no column {field!r}")
        for record in reader:
            key = ROWS.get(record["row"])
            if key is None:
                continue
            corner, channel = parse_where(record["where"])
            value = parse_value(record["value"], record["row"], record["where"])
            entry = found.setdefault((corner, channel), {})
            if key in entry:
                raise TableError(f"{record['row']} twice at {record['where']}")
            if key in CODE_RANGE:
                if value != int(value) or not 0 <= value <= CODE_RANGE[key]:
                    raise TableError(f"{record['row']} at {record['where']}: {value} is no code")
                value = int(value)
            entry[key] = value

    for corner in corners:
        for channel in channels:
            entry = found.get((corner, channel), {})
            for key in ROWS.values():
                if key not in entry:
                    raise TableError(f"no {key} for channel {channel} at {corner}")
    return found


def worst(values, channels=CHANNELS, corners=CORNERS):
    """Lowest rejection and smallest cap-code margin, with where they occur."""
    rejection = min(((values[(c, n)]["rejection"], c, n) for c in corners for n in channels))
    margin = min(((min(values[(c, n)]["cap"], 127 - values[(c, n)]["cap"]), c, n)
                  for c in corners for n in channels))
    return rejection, margin


def table(values, channels=CHANNELS, corners=CORNERS):
    lines = [
        "Each cell gives the cap code, the tail code and the image rejection in dB "
        "found by the trim search for that channel at that corner.",
        "",
        "| Channel | Wanted (GHz) | Image (GHz) | " + " | ".join(corners) + " |",
        "|---|---|---|" + "---|" * len(corners),
    ]
    for channel in channels:
        cells = []
        for corner in corners:
            entry = values[(corner, channel)]
            cells.append(f"{entry['cap']} / {entry['tail']} / {entry['rejection']:.1f}")
        lines.append(f"| {channel} | {wanted_ghz(channel):.2f} | {image_ghz(channel):.2f} | "
                     + " | ".join(cells) + " |")
    (rejection, r_corner, r_channel), (margin, m_corner, m_channel) = worst(values, channels, corners)
    lines += [
        "",
        f"Lowest rejection: {rejection:.1f} dB (channel {r_channel}, {r_corner}). "
        f"Smallest distance of a cap code from the end of the bank: {margin} codes "
        f"(channel {m_channel}, {m_corner}).",
    ]
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) != 3:
        print("usage: channel_table.py VALUES.csv TABLE.md", file=sys.stderr)
        return 2
    try:
        text = table(read_values(argv[1]))
    except (OSError, TableError) as error:
        print(f"channel_table: {error}", file=sys.stderr)
        return 1
    with open(argv[2], "w") as handle:
        handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
