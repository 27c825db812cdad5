#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# layout.sh -- draw one cell from its Magic Tcl script
# ---------------------------------------------------------------------------
set -euo pipefail

script=$(realpath "$1")
cell=$(basename "$script" .tcl)
out=build/layout
mkdir -p "$out"
rm -f "$out/$cell.mag" "$out/$cell.gds"

# Magic runs in the output folder, so the script's save and gds write land there
rcfile=$PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
(cd "$out" && magic -dnull -noconsole -rcfile "$rcfile" "$script" < /dev/null > "$cell.log" 2>&1) || {
    tail -n 20 "$out/$cell.log" >&2
    exit 1
}

# a script that stops early leaves no layout
for view in mag gds; do
    [ -s "$out/$cell.$view" ] || { echo "layout.sh: no $out/$cell.$view" >&2; tail -n 20 "$out/$cell.log" >&2; exit 1; }
done

# Magic leaves EXTBlock off its poly resistors
python3 scripts/extblock.py "$out/$cell.gds" > /dev/null
