# ----------------------------------------------------------------------------
# layout_picture.py  draws the routed sequencer into a PNG
# ----------------------------------------------------------------------------
"""python layout_picture.py IN.gds OUT.png [PIXELS]

Draws the flow's 6_final.gds with the kit's layer colours: diffusion,
poly, local interconnect and metals one to four. Metal five holds only
the power straps and would hide the cells.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))

from plot_layout import draw  # noqa: E402

SHOWN = {(65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20)}


def plot(gds, png, pixels=600):
    draw(gds, png, SHOWN, pixels)


if __name__ == "__main__":
    plot(sys.argv[1], sys.argv[2], *(int(v) for v in sys.argv[3:4]))
