#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# test_cell_pins.py -- kit pin order in the synthesised netlist
# ---------------------------------------------------------------------------

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
NETLIST = ROOT / "build" / "synth" / "sequencer.spice"
KIT_SPICE = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / \
    "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

PORTS = ["clk", "rst_n", "enable", "bias_en", "load_en", "negr_en", "ready", "VDD", "VSS"]
FLOPS = 11


class PinError(Exception):
    pass


def read_kit(path):
    if not path.is_file():
        raise PinError(f"kit netlist missing: {path}")
    ports = {}
    for line in path.read_text().splitlines():
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            ports[fields[1]] = fields[2:]
    if not ports:
        raise PinError(f"no .subckt in {path}")
    return ports


def read_instances(path, kit):
    if not path.is_file():
        raise PinError(f"netlist missing: {path}")
    instances = []
    inside = False
    closed = False
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            if fields[1:] != ["sequencer"] + PORTS:
                raise PinError(f"line {number}: ports are {fields[2:]}, want {PORTS}")
            inside = True
        elif keyword == ".ends":
            if not inside:
                raise PinError(f"line {number}: .ends before .subckt")
            inside = False
            closed = True
        elif keyword.startswith("x") and inside:
            cell = fields[-1]
            nets = fields[1:-1]
            if cell not in kit:
                raise PinError(f"line {number}: {cell} is not a kit cell")
            if len(nets) != len(kit[cell]):
                raise PinError(f"line {number}: {cell} has {len(nets)} pins, kit has {len(kit[cell])}")
            instances.append((number, cell, dict(zip(kit[cell], nets))))
        else:
            raise PinError(f"line {number}: cannot parse '{line.strip()}'")
    if not closed:
        raise PinError("no complete .subckt sequencer")
    return instances


def expect(number, pins, pin, net):
    if pins.get(pin) != net:
        raise PinError(f"line {number}: {pin} on {pins.get(pin)}, want {net}")


def check(netlist, kit_spice=KIT_SPICE):
    kit = read_kit(kit_spice)
    instances = read_instances(netlist, kit)
    gates = 0
    stops = 0
    flops = 0
    for number, cell, pins in instances:
        expect(number, pins, "VDD", "VDD")
        expect(number, pins, "VSS", "VSS")
        if cell == "sg13g2_lgcp_1":
            gates += 1
            expect(number, pins, "GCLK", "gated_clk")
            expect(number, pins, "CLK", "stoppable_clk")
            expect(number, pins, "GATE", "awake")
        if pins.get("X") == "stoppable_clk":
            stops += 1
            expect(number, pins, "A", "clk")
            expect(number, pins, "B", "awake")
        if cell.startswith("sg13g2_dfrbp"):
            flops += 1
            expect(number, pins, "CLK", "gated_clk")
            expect(number, pins, "RESET_B", "rst_n")
            if pins.get("Q") == "sync_first":
                expect(number, pins, "D", "enable")
    if (gates, stops, flops) != (1, 1, FLOPS):
        raise PinError(f"{gates} clock gates, {stops} clock stops, {flops} flops; want 1, 1, {FLOPS}")
    return len(instances)


# ---------------------------------------------------------------------------
# Cases
# ---------------------------------------------------------------------------

def run_case(name, netlist, should_pass, kit_spice=KIT_SPICE):
    try:
        count = check(netlist, kit_spice)
        outcome = f"pass, {count} instances"
        passed = True
    except PinError as error:
        outcome = f"fail, {error}"
        passed = False
    good = passed == should_pass
    print(f"{'ok  ' if good else 'MISS'} {name}: {outcome}")
    return good


def main():
    results = [
        run_case("synthesised netlist", NETLIST, True),
        run_case("Liberty pin order", CASES / "liberty_order.spice", False),
        run_case("clock and data swapped", CASES / "swapped_clock.spice", False),
        run_case("supplies swapped", CASES / "swapped_supplies.spice", False),
        run_case("garbled line", CASES / "garbled.spice", False),
        run_case("missing netlist", CASES / "no_such_file.spice", False),
        run_case("missing kit netlist", NETLIST, False, CASES / "no_such_kit.spice"),
    ]
    return 0 if all(results) else 1


if __name__ == "__main__":
    sys.exit(main())
