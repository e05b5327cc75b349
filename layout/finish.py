# ============================================================================
# finish.py  EXTBlock over the rppd feed, and the layout plot
# ============================================================================
"""Adds EXTBlock to the GDS that Magic writes, and renders the plot.

    python3 layout/finish.py build/layout/magic.gds build/layout/ermo_vco.gds
    python3 layout/finish.py --plot build/layout/ermo_vco.gds doc/ermo_vco_layout.png
"""
import os
import sys

import klayout.db as db
import klayout.lay as lay

GATPOLY = (5, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)

LAYER_PROPERTIES = os.path.join(
    os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

# Magic's EXTBlock rule: every poly shape of a resistor, grown 0.18 um
EXTBLOCK_GROW_UM = 0.18


def add_extblock(source, target):
    layout = db.Layout()
    layout.read(source)
    top = layout.top_cell()
    poly = db.Region(top.begin_shapes_rec(layout.layer(*GATPOLY)))
    body = db.Region(top.begin_shapes_rec(layout.layer(*POLYRES)))
    grow = int(round(EXTBLOCK_GROW_UM / layout.dbu))
    block = (poly.interacting(body) + body).merged().sized(grow)
    top.shapes(layout.layer(*EXTBLOCK)).insert(block)
    layout.write(target)


def plot(source, target):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(source, True)
    view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()
    view.zoom_fit()
    box = view.cellview(0).layout().top_cell().dbbox()
    view.save_image(target, 1000, round(1000 * box.height() / box.width()))


if __name__ == "__main__":
    if sys.argv[1] == "--plot":
        plot(sys.argv[2], sys.argv[3])
    else:
        add_extblock(sys.argv[1], sys.argv[2])
