# ---------------------------------------------------------------------------
# hbt_gds.py -- npn13G2 cells from the kit's PCell
# ---------------------------------------------------------------------------
# Run from the project's root:
#     python3 scripts/hbt_gds.py 10 5
# Each emitter count becomes build/hbt/npn13G2_nxN.gds, top cell npn13G2_nxN.

import os
import sys

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
KLAYOUT_PYTHON = os.path.join(PDK_ROOT, "ihp-sg13g2/libs.tech/klayout/python")
sys.path[:0] = [KLAYOUT_PYTHON,
                os.path.join(KLAYOUT_PYTHON, "pycell4klayout-api/source/python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

OUT = "build/hbt"


def write_hbt(emitters):
    name = f"npn13G2_nx{emitters}"
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    device = layout.create_cell("npn13G2", "SG13_dev", {"Nx": emitters})
    if device is None:
        sys.exit("hbt_gds.py: the kit's SG13_dev library has no npn13G2")
    top.insert(db.CellInstArray(device.cell_index(), db.Trans()))
    top.flatten(True)

    path = os.path.join(OUT, f"{name}.gds")
    layout.write(path)
    box = top.dbbox()
    print(f"{path}: {box.width():.2f} x {box.height():.2f} um, "
          f"x {box.left:.3f} to {box.right:.3f}, y {box.bottom:.3f} to {box.top:.3f}")


def main():
    os.makedirs(OUT, exist_ok=True)
    for emitters in sys.argv[1:] or ["10", "5"]:
        write_hbt(int(emitters))


main()
