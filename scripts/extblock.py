# ---------------------------------------------------------------------------
# extblock.py -- adds EXTBlock to Magic's rppd and rhigh cells
# ---------------------------------------------------------------------------
# Run from the project's root on a GDS that Magic wrote:
#     python3 scripts/extblock.py build/layout/lna_core.gds
# Magic's IHP technology writes poly resistors without EXTBlock (111/0), which
# the kit's DRC deck requires. It is drawn as the kit's PCells draw it: the
# resistor's poly grown by 0.18 um, joined with its salicide block.

import sys

import klayout.db as db

GATPOLY  = (5, 0)
SALBLOCK = (28, 0)
POLYRES  = (128, 0)
EXTBLOCK = (111, 0)
GROWTH_UM = 0.18


def main():
    path = sys.argv[1]
    layout = db.Layout()
    layout.read(path)
    layer = {name: layout.layer(*pair) for name, pair in
             (("poly", GATPOLY), ("salblock", SALBLOCK), ("polyres", POLYRES), ("extblock", EXTBLOCK))}
    growth = round(GROWTH_UM / layout.dbu)

    count = 0
    for cell in layout.each_cell():
        marker = db.Region(cell.shapes(layer["polyres"]))
        if marker.is_empty() or not cell.shapes(layer["extblock"]).is_empty():
            continue
        poly = db.Region(cell.shapes(layer["poly"])) + marker
        block = poly.merged().sized(growth) + db.Region(cell.shapes(layer["salblock"]))
        cell.shapes(layer["extblock"]).insert(block.merged())
        count += 1

    if count:
        layout.write(path)
    print(f"{path}: EXTBlock added in {count} cell(s)")


main()
