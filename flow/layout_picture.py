# ----------------------------------------------------------------------------
# layout_picture.py  draws the routed sequencer into a PNG
# ----------------------------------------------------------------------------
"""python layout_picture.py IN.gds OUT.png [PIXELS]

Draws the flow's 6_final.gds with the kit's layer colours: diffusion,
poly, local interconnect and metals one to four. Metal five holds only
the power straps and would hide the cells.
"""

import os
import sys

import klayout.db as db
import klayout.lay as lay

SHOWN = {(65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20)}


def plot(gds, png, pixels=600):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, True)
    layout = view.cellview(index).layout()
    tops = layout.top_cells()
    if len(tops) != 1:
        raise SystemExit(f"layout_picture: {gds} has {len(tops)} top cells")
    view.cellview(index).cell = tops[0]
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"],
                                       "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    layers = view.begin_layers()
    while not layers.at_end():
        props = layers.current()
        props.visible = (props.source_layer, props.source_datatype) in SHOWN
        view.set_layer_properties(layers, props)
        layers.next()
    view.max_hier()
    view.zoom_fit()
    box = view.box()
    height = int(pixels * box.height() / box.width())
    view.save_image(png, pixels, height)


if __name__ == "__main__":
    plot(sys.argv[1], sys.argv[2], *(int(v) for v in sys.argv[3:4]))
