# ----------------------------------------------------------------------------
# plot_layout.py  draws a cell of a GDS into a PNG
# ----------------------------------------------------------------------------
"""python plot_layout.py IN.gds CELL OUT.png [PIXELS]

Draws the cell with the kit's layer colours, front-end and the first two
metals only, with every level of the hierarchy shown. `make pictures` writes
doc/sedf10t_layout.png and doc/array16x16_layout.png with it.
"""

import os
import sys

import klayout.lay as lay

SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (66, 44), (67, 20), (67, 44),
         (68, 20), (68, 44), (69, 20)}


def draw(gds, png, shown, pixels, cell_name=None):
    """Draws cell_name, or the layout's one top cell, with the layers in
    shown (layer, datatype) visible and every level of the hierarchy."""
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, True)
    layout = view.cellview(index).layout()
    if cell_name is None:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise SystemExit(f"plot_layout: {gds} has {len(tops)} top cells")
        view.cellview(index).cell = tops[0]
    else:
        view.cellview(index).cell = layout.cell(cell_name)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"],
                                       "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    layers = view.begin_layers()
    while not layers.at_end():
        props = layers.current()
        props.visible = (props.source_layer, props.source_datatype) in shown
        view.set_layer_properties(layers, props)
        layers.next()
    view.max_hier()
    view.zoom_fit()
    box = view.box()
    height = int(pixels * box.height() / box.width())
    view.save_image(png, pixels, height)


def plot(gds, cell_name, png, pixels=900):
    draw(gds, png, SHOWN, pixels, cell_name)


if __name__ == "__main__":
    plot(sys.argv[1], sys.argv[2], sys.argv[3], *(int(v) for v in sys.argv[4:5]))
