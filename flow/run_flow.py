#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# run_flow.py -- sequencer through the stock OpenROAD flow
# ---------------------------------------------------------------------------

import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
STAGE_PATH = Path("ihp-sg13g2") / "sequencer" / "base"
CORNERS = ("slow", "fast")
ROUTE_METRIC = "detailedroute__route__drc_errors"
SLACK_TOLERANCE_NS = 2e-4


class ReportError(Exception):
    pass


# ---------------------------------------------------------------------------
# Report parsing
# ---------------------------------------------------------------------------

def read_report(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"{path}: {error.strerror}") from None


def route_violations(metrics_text, drc_text):
    try:
        metrics = json.loads(metrics_text)
    except json.JSONDecodeError as error:
        raise ReportError(f"route metrics are not JSON ({error})") from None
    count = metrics.get(ROUTE_METRIC) if isinstance(metrics, dict) else None
    if isinstance(count, bool) or not isinstance(count, int) or count < 0:
        raise ReportError(f"route metrics hold no count under {ROUTE_METRIC}")

    # The metric and the router's own list of markers must agree.
    listed = len(re.findall(r"^\s*violation type:", drc_text, re.MULTILINE))
    if listed != count:
        raise ReportError(f"the route metric gives {count} violations, the DRC report lists {listed}")
    return count


def corner_sections(text):
    sections = {}
    corner = None
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*Corner:\s*(\S+)\s*", line)
        if match:
            corner = match.group(1)
            if corner in sections:
                raise ReportError(f"line {number}: corner {corner} appears twice")
            sections[corner] = {}
            continue
        match = re.fullmatch(r"\s*worst slack (max|min) (\S+)\s*", line)
        if not match or corner is None:
            raise ReportError(f"line {number}: unexpected '{line.strip()}'")
        side, text_value = match.groups()
        try:
            value = float(text_value)
        except ValueError:
            raise ReportError(f"line {number}: slack '{text_value}' is not a number") from None
        if not math.isfinite(value):
            raise ReportError(f"line {number}: no timed path at corner {corner} ({text_value})")
        if side in sections[corner]:
            raise ReportError(f"line {number}: worst slack {side} appears twice at corner {corner}")
        sections[corner][side] = value

    for corner in CORNERS:
        if corner not in sections:
            raise ReportError(f"no section for corner {corner}")
        missing = [side for side in ("max", "min") if side not in sections[corner]]
        if missing:
            raise ReportError(f"corner {corner} has no worst slack {' or '.join(missing)}")
    return sections


def check_finish_metrics(sections, metrics_text):
    # The corners' worst setup and hold slack must give back the final
    # report's own figures over both corners, sign included.
    try:
        metrics = json.loads(metrics_text)
    except json.JSONDecodeError as error:
        raise ReportError(f"final metrics are not JSON ({error})") from None
    for side, key in (("max", "finish__timing__setup__ws"), ("min", "finish__timing__hold__ws")):
        flow_value = metrics.get(key) if isinstance(metrics, dict) else None
        if (isinstance(flow_value, bool) or not isinstance(flow_value, (int, float))
                or not math.isfinite(flow_value)):
            raise ReportError(f"final metrics hold no number under {key}")
        worst = min(sections[corner][side] for corner in CORNERS)
        if abs(worst - flow_value) > SLACK_TOLERANCE_NS:
            raise ReportError(f"worst slack {side} over the corners is {worst:.4f} ns, "
                              f"the final metrics give {flow_value:.4f} ns")


def corner_slack(sections, corner):
    return min(sections[corner].values())


# ---------------------------------------------------------------------------
# Figures of one flow run
# ---------------------------------------------------------------------------

def figures(work):
    logs = work / "logs" / STAGE_PATH
    reports = work / "reports" / STAGE_PATH

    def violations():
        return route_violations(read_report(logs / "5_2_route.json"),
                                read_report(reports / "5_route_drc.rpt"))

    def slack(corner):
        def read():
            sections = corner_sections(read_report(reports / "6_corner_slack.rpt"))
            check_finish_metrics(sections, read_report(logs / "6_report.json"))
            return f"{corner_slack(sections, corner):.4f}"
        return read

    return [
        ("route_violations", violations),
        ("slack_slow_ns", slack("slow")),
        ("slack_fast_ns", slack("fast")),
    ]


def print_figures(work):
    status = 0
    for name, read in figures(work):
        try:
            value = read()
        except ReportError as error:
            print(f"run_flow.py: {name}: {error}", file=sys.stderr)
            status = 1
            continue
        print(f"{name} = {value}")
    return status


# ---------------------------------------------------------------------------
# Flow run
# ---------------------------------------------------------------------------

def run_flow(work):
    # Each run starts empty, so no figure is left from an earlier one.
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    log = work / "flow.log"
    command = ["make", "-C", str(FLOW_HOME), f"DESIGN_CONFIG={HERE / 'config.mk'}",
               f"WORK_HOME={work}", "NUM_CORES=2"]
    with open(log, "w") as handle:
        result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = log.read_text(errors="replace").splitlines()[-30:]
        print("\n".join(tail), file=sys.stderr)
        print(f"run_flow.py: the flow stopped with status {result.returncode}, see {log}", file=sys.stderr)
        return False
    return True


def main():
    parser = argparse.ArgumentParser(description="Run the sequencer through the OpenROAD flow and print its figures.")
    parser.add_argument("--reports", metavar="WORK", type=Path,
                        help="read the figures of a finished run in WORK and run nothing")
    args = parser.parse_args()

    if args.reports:
        return print_figures(args.reports)

    if os.environ.get("SIGNOFF_DIR"):
        work = Path(os.environ["SIGNOFF_DIR"]) / "orfs"
    else:
        work = ROOT / "build" / "flow"
    if not run_flow(work.resolve()):
        return 1
    return print_figures(work.resolve())


if __name__ == "__main__":
    sys.exit(main())
