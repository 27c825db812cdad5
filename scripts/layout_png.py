# ---------------------------------------------------------------------------
# layout_png.py -- generates the datasheet PNGs of the drawn cells
# ---------------------------------------------------------------------------
# Run in KLayout's batch mode from the project's root:
#     klayout -zz -r scripts/layout_png.py -rd cell=negr_pair
# gds and png may be given with -rd as well, in place of the cell's defaults.

import os
import sys

import pya

WIDTH_PX = 800
MARGIN = 0.03

# layer purposes left out of the picture
HIDDEN_PURPOSES = ("boundary", "nofill", "noqrc", "OPC", "iOPC", "net", "lvs", "block")


def setting(name, default=None):
    value = globals().get(name, default)
    if value is None:
        sys.exit(f"layout_png.py: give -rd {name}=...")
    return value


def main():
    cell = setting("cell")
    gds = setting("gds", f"build/layout/{cell}.gds")
    png = setting("png", f"doc/layout_{cell}.png")
    lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                       "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    if not os.path.isfile(gds):
        sys.exit(f"layout_png.py: no {gds}")

    # view of the top cell, every level shown
    view = pya.LayoutView()
    view.load_layout(gds, False)
    view.load_layer_props(lyp)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("default-text-size", "1")
    view.max_hier()

    # drawn layers only
    layer = view.begin_layers()
    while not layer.at_end():
        properties = layer.current()
        if properties.name.split(".")[-1] in HIDDEN_PURPOSES:
            properties.visible = False
        layer.next()

    # the image keeps the cell's aspect ratio
    layout = view.cellview(0).layout()
    top = view.cellview(0).cell
    box = top.dbbox()
    if box.empty():
        sys.exit(f"layout_png.py: {gds} holds an empty top cell")
    box = box.enlarged(MARGIN * max(box.width(), box.height()))
    height_px = max(1, round(WIDTH_PX * box.height() / box.width()))

    os.makedirs(os.path.dirname(png) or ".", exist_ok=True)
    view.save_image_with_options(png, WIDTH_PX, height_px, 0, 0, 0, box, False)
    print(f"{png}: {top.name}, {box.width():.1f} x {box.height():.1f} um, "
          f"{WIDTH_PX} x {height_px} px, {layout.dbu} um dbu")


main()
