"""Draws doc/vco_core_layout.png from build/gds/vco_core.gds (made by layout/vco_core.py, `make layout`).

Renders the drawn layout with KLayout's own viewer and the kit's layer colours, with no hierarchy
limit, so that the PNG shows the layout as drawn. A caption names the commit of layout/vco_core.py
that drew it (with "+" when the script differs from that commit) and the cell's size:

    KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout $PYTHON_EXE -m cobandlock.layout_plot [GDS] [PNG] [WIDTH]
"""
import os
import subprocess
import sys

import klayout.db as db
import klayout.lay as lay

KIT = os.environ.get("KLAYOUT_PATH") or os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout")
LYP = os.path.join(KIT, "tech", "sg13g2.lyp")
# layers left out of the picture: markers and texts the kit's PCells draw for their own tools
HIDDEN = {(51, 0), (52, 0), (63, 0), (40, 0), (111, 0), (28, 0), (128, 0)}
CAPTION = (255, 0)   # a layer of the picture alone


def drawn_by():
    """The commit of the layout script, from git."""
    def git(*args):
        return subprocess.run(["git", *args], capture_output=True, text=True).stdout.strip()
    commit = git("log", "-1", "--format=%h", "--", "layout/vco_core.py") or "uncommitted"
    dirty = git("status", "--porcelain", "--", "layout/vco_core.py")
    return commit + ("+" if dirty else "")


def main(gds="build/gds/vco_core.gds", png="doc/vco_core_layout.png", width=1400):
    layout = db.Layout()
    layout.read(gds)
    top = layout.top_cell()
    size = top.dbbox()
    caption = (f"{top.name}: drawn layout, layout/vco_core.py at {drawn_by()}, "
               f"{size.width():.1f} x {size.height():.1f} um")
    top.shapes(layout.layer(*CAPTION)).insert(db.DText(caption, db.DTrans(size.left, size.top + 0.03 * size.height())))
    tmp = png + ".gds"
    layout.write(tmp)
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(tmp, True)
    os.remove(tmp)
    view.load_layer_props(LYP)
    view.max_hier()
    for props in view.each_layer():
        if (props.source_layer, props.source_datatype) in HIDDEN:
            props.visible = False
    caption = lay.LayerPropertiesNode()
    caption.source = "%d/%d" % CAPTION
    caption.frame_color = 0x000000
    view.insert_layer(view.end_layers(), caption)
    view.zoom_fit()
    box = view.box()
    height = int(width * box.height() / box.width())
    os.makedirs(os.path.dirname(png) or ".", exist_ok=True)
    view.save_image_with_options(png, int(width), height, 0, 0, 0, db.DBox(), False)
    print(f"wrote {png} ({width} x {height} px) from {gds}")


if __name__ == "__main__":
    args = sys.argv[1:]
    main(*(args[:2]), *( [int(args[2])] if len(args) > 2 else []))
