#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# netlist.sh -- xschem leaf cell to SPICE subcircuit
# ---------------------------------------------------------------------------
set -euo pipefail

schematic=$1
cell=$(basename "$schematic" .sch)
out=build/netlist/$cell.spice
mkdir -p build/netlist

# xschem with no ~/.xschem can exit 1 and write nothing, so give it its own.
home=$(mktemp -d)
trap 'rm -rf "$home"' EXIT
mkdir -p "$home/.xschem"

rm -f "$out"
HOME=$home xschem --rcfile "$PDK_ROOT/ihp-sg13g2/libs.tech/xschem/xschemrc" -n -s -q -x \
    --tcl 'set top_is_subckt 1; set netlist_dir build/netlist; set undo_type memory' \
    "$schematic" > "build/netlist/$cell.log" 2>&1 || {
    cat "build/netlist/$cell.log" >&2
    echo "netlist.sh: xschem failed on $schematic" >&2
    exit 1
}

if ! grep -qi "^\.subckt $cell " "$out" 2>/dev/null; then
    echo "netlist.sh: no subcircuit $cell in $out" >&2
    exit 1
fi
