# ----------------------------------------------------------------------------
# array16x16.py  draws the SEDF10T cell and the 16 x 16 array
# ----------------------------------------------------------------------------
"""Writes the array's GDS: python array16x16.py OUT.gds [ROWS COLUMNS].

The cell is drawn once, in um from its lower left corner, and tiled with
mirrored neighbours. Rows alternate upright and flipped, so that a row shares
its BL contacts with the row below or above and its WLA and WLB contacts and
nwell with the other. Columns alternate upright and mirrored, so that a cell
shares its VVSS contact, WL poly contact and VSS contacts with the cell
beside it. Shapes on a shared edge are drawn whole in both cells and
coincide.

The halves of the cell are mirror images but for the cross-couple straps,
which cross on metal 1 at two heights.

Tap columns (nwell tap to VDDA, substrate tap to VSSA) stand at both ends of
every row and between columns, at edges that share no VVSS contact (after an
even column). Their places follow from the kit's latch-up reach: as few tap
columns as keep every diffusion within TAP_REACH of a tap contact of its
kind, spread as evenly as those edges allow. In the 16 x 16 array they stand
after columns 4 and 10, and no diffusion lies more than 10.2 um from a tap
contact of its kind.
"""

import functools
import sys

import klayout.db as db

# layers
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
MET1_LABEL = (68, 5)
VIA = (68, 44)
MET2 = (69, 20)
MET2_LABEL = (69, 5)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)

# cell and tap column
W = 3.51
H = 3.68
T = 1.08

# latch-up reach
# The kit's rules LU.2 and LU.3 (Magic's sky130A.tech) keep every N
# diffusion less than 15 um from a substrate tap and every P diffusion less
# than 15 um from an nwell tap, measured from the tap's contact.
TAP_REACH = 15.0

# row lines on metal 1
WL_RAIL = (0.30, 0.53)
VVSS_RAIL = (0.82, 1.05)
VSS_RAIL = (1.635, 1.865)
VDD_RAIL = (2.995, 3.225)

# column lines on metal 2
BL_X = 0.555
WLA_X = 1.54
WLB_X = W - WLA_X
X = W / 2

CELL = {
    DIFF: [
        # read buffer M9, M10; VVSS bar across the left edge
        (0.275, -0.145, 0.835, 0.81),
        (-0.145, 0.81, 0.835, 1.06),
        # pull-downs M3, M6 and write access M8, M7
        (-0.145, 1.33, 1.39, 2.17),
        (1.39, 1.61, W - 1.39, 2.17),
        (W - 1.39, 1.33, W + 0.145, 2.17),
        # pull-ups M2, M5 and power gates M1, M4
        (0.605, 2.69, W - 0.605, 3.11),
        (1.215, 2.69, W - 1.215, 3.53),
    ],
    POLY: [
        # WL: M9
        (-0.165, 0.14, 0.965, 0.29),
        (-0.165, 0.105, 0.165, 0.375),
        # QB: M10, riser, M3 and block, M2
        (0.145, 0.585, 0.965, 0.735),
        (0.91, 0.585, 1.06, 1.20),
        (0.14, 1.20, 1.14, 2.615),
        (0.89, 2.56, 1.14, 3.24),
        # Q: M6 and block, M5
        (W - 1.14, 1.20, W - 0.14, 2.615),
        (W - 1.14, 2.56, W - 0.89, 3.24),
        # WLA: M8, M1; WLB: M7, M4
        # The power gates of two rows stand 0.3 um apart, too close for a
        # contact, so each line reaches its contact by an arm over the pull-ups.
        (WLA_X - 0.075, 1.48, WLA_X + 0.075, H),
        (0.635, H - 0.075, WLA_X + 0.075, H + 0.075),
        (0.635, H - 0.135, 0.965, H + 0.135),
        (WLB_X - 0.075, 1.48, WLB_X + 0.075, H),
        (WLB_X - 0.075, H - 0.075, W - 0.635, H + 0.075),
        (W - 0.965, H - 0.135, W - 0.635, H + 0.135),
    ],
    LICON: [
        (BL_X - 0.085, -0.085, BL_X + 0.085, 0.085),      # BL
        (BL_X - 0.085, 0.345, BL_X + 0.085, 0.515),       # X, read side
        (-0.085, 0.85, 0.085, 1.02),                      # VVSS
        (-0.085, 0.155, 0.085, 0.325),                    # WL poly
        (-0.085, 1.665, 0.085, 1.835),                    # VSS
        (1.195, 1.665, 1.365, 1.835),                     # Q
        (X - 0.085, 1.665, X + 0.085, 1.835),             # X, write side
        (W - 1.365, 1.665, W - 1.195, 1.835),             # QB
        (W - 0.085, 1.665, W + 0.085, 1.835),             # VSS
        (0.665, 2.815, 0.835, 2.985),                     # Q
        (X - 0.085, 3.025, X + 0.085, 3.195),             # VDD
        (W - 0.835, 2.815, W - 0.665, 2.985),             # QB
        (0.2, 2.36, 0.37, 2.53),                          # QB poly
        (W - 0.37, 2.36, W - 0.2, 2.53),                  # Q poly
        (0.715, H - 0.085, 0.885, H + 0.085),             # WLA poly
        (W - 0.885, H - 0.085, W - 0.715, H + 0.085),     # WLB poly
    ],
    NPC: [
        (-0.185, 0.0, 0.185, 0.425),
        (0.0, 2.26, 0.47, 2.63),
        (W - 0.47, 2.26, W, 2.63),
        (0.615, H - 0.185, 0.985, H + 0.185),
        (W - 0.985, H - 0.185, W - 0.615, H + 0.185),
    ],
    LI: [
        (BL_X - 0.17, -0.085, BL_X + 0.17, 0.085),        # BL
        (-0.165, 0.155, 0.165, 0.50),                     # WL
        (-0.17, 0.85, 0.17, 1.02),                        # VVSS
        (-0.085, 1.58, 0.085, 1.92),                      # VSS
        (W - 0.085, 1.58, W + 0.085, 1.92),               # VSS
        (X - 0.085, 2.945, X + 0.085, 3.275),             # VDD
        # X
        (BL_X - 0.17, 0.345, X + 0.085, 0.515),
        (X - 0.085, 0.345, X + 0.085, 1.92),
        # Q drains
        (1.195, 1.585, 1.365, 2.53),
        (0.665, 2.36, 1.365, 2.53),
        (0.665, 2.36, 0.835, 3.065),
        # QB drains
        (W - 1.365, 1.585, W - 1.195, 2.53),
        (W - 1.365, 2.36, W - 0.665, 2.53),
        (W - 0.835, 2.36, W - 0.665, 3.065),
        # gates
        (0.2, 2.05, 0.37, 2.61),                          # QB
        (W - 0.37, 2.28, W - 0.2, 2.67),                  # Q
        (0.715, H - 0.17, 0.885, H + 0.17),               # WLA
        (W - 0.885, H - 0.17, W - 0.715, H + 0.17),       # WLB
    ],
    MCON: [
        (BL_X - 0.085, -0.085, BL_X + 0.085, 0.085),      # BL
        (-0.085, 0.33, 0.085, 0.50),                      # WL
        (-0.085, 0.85, 0.085, 1.02),                      # VVSS
        (-0.085, 1.665, 0.085, 1.835),                    # VSS
        (W - 0.085, 1.665, W + 0.085, 1.835),             # VSS
        (0.2, 2.05, 0.37, 2.22),                          # QB gates
        (W - 1.365, 2.05, W - 1.195, 2.22),               # QB drains
        (0.665, 2.42, 0.835, 2.59),                       # Q drains
        (W - 0.37, 2.42, W - 0.2, 2.59),                  # Q gates
        (X - 0.085, 3.025, X + 0.085, 3.195),             # VDD
        (0.715, H - 0.085, 0.885, H + 0.085),             # WLA
        (W - 0.885, H - 0.085, W - 0.715, H + 0.085),     # WLB
    ],
    MET1: [
        (-0.145, WL_RAIL[0], W + 0.145, WL_RAIL[1]),
        (-0.145, VVSS_RAIL[0], W + 0.145, VVSS_RAIL[1]),
        (-0.145, VSS_RAIL[0], W + 0.145, VSS_RAIL[1]),
        (-0.145, VDD_RAIL[0], W + 0.145, VDD_RAIL[1]),
        # cross-couple straps
        (0.14, 2.02, W - 1.135, 2.25),                    # QB
        (0.605, 2.39, W - 0.14, 2.62),                    # Q
        # to metal 2
        (BL_X - 0.13, -0.16, BL_X + 0.13, 0.16),
        (0.655, H - 0.16, WLA_X + 0.13, H + 0.16),
        (WLB_X - 0.13, H - 0.16, W - 0.655, H + 0.16),
    ],
    VIA: [
        (BL_X - 0.075, -0.075, BL_X + 0.075, 0.075),
        (WLA_X - 0.075, H - 0.075, WLA_X + 0.075, H + 0.075),
        (WLB_X - 0.075, H - 0.075, WLB_X + 0.075, H + 0.075),
    ],
    MET2: [
        (BL_X - 0.07, 0.0, BL_X + 0.07, H),
        (WLA_X - 0.07, 0.0, WLA_X + 0.07, H),
        (WLB_X - 0.07, 0.0, WLB_X + 0.07, H),
        (BL_X - 0.13, -0.16, BL_X + 0.13, 0.16),
        (WLA_X - 0.13, H - 0.16, WLA_X + 0.13, H + 0.16),
        (WLB_X - 0.13, H - 0.16, WLB_X + 0.13, H + 0.16),
    ],
    NWELL: [(0.0, 2.51, W, H)],
    NSDM: [(-0.27, -0.27, W + 0.27, 2.51)],
    PSDM: [(0.0, 2.51, W, H)],
}

# tap column, its two metal-2 lines joining every row's supply rails
VSSA_X = 0.30
VDDA_X = 0.78

TAP_COLUMN = {
    TAP: [
        (0.415, 1.54, T - 0.415, 1.96),                   # substrate
        (0.415, 2.90, T - 0.415, 3.32),                   # nwell
    ],
    LICON: [
        (0.455, 1.665, 0.625, 1.835),
        (0.455, 3.025, 0.625, 3.195),
    ],
    LI: [
        (0.455, 1.58, 0.625, 1.92),
        (0.455, 2.94, 0.625, 3.28),
    ],
    MCON: [
        (0.455, 1.665, 0.625, 1.835),
        (0.455, 3.025, 0.625, 3.195),
    ],
    MET1: [
        (0.0, WL_RAIL[0], T, WL_RAIL[1]),
        (0.0, VVSS_RAIL[0], T, VVSS_RAIL[1]),
        (0.0, VSS_RAIL[0], T, VSS_RAIL[1]),
        (0.0, VDD_RAIL[0], T, VDD_RAIL[1]),
        (VSSA_X - 0.13, 1.59, VSSA_X + 0.13, 1.91),
        (VDDA_X - 0.13, 2.95, VDDA_X + 0.13, 3.27),
    ],
    VIA: [
        (VSSA_X - 0.075, 1.675, VSSA_X + 0.075, 1.825),
        (VDDA_X - 0.075, 3.035, VDDA_X + 0.075, 3.185),
    ],
    MET2: [
        (VSSA_X - 0.07, 0.0, VSSA_X + 0.07, H),
        (VDDA_X - 0.07, 0.0, VDDA_X + 0.07, H),
        (VSSA_X - 0.13, 1.59, VSSA_X + 0.13, 1.91),
        (VDDA_X - 0.13, 2.95, VDDA_X + 0.13, 3.27),
    ],
    NWELL: [(0.0, 2.51, T, H)],
    PSDM: [(0.27, 1.415, T - 0.27, 2.085)],
    NSDM: [(0.0, 2.085, T, H)],
}


def draw(layout, name, shapes):
    cell = layout.create_cell(name)
    for layer, boxes in shapes.items():
        index = layout.layer(*layer)
        for box in boxes:
            cell.shapes(index).insert(db.DBox(*box))
    return cell


def tap_columns(columns, most):
    """Columns after which a tap column stands: the fewest that leave no
    more than most cells between two taps, with the largest gap as small
    as it can be and the gaps as even as they can be. A tap may stand only
    after an even column, where the neighbours share no VVSS contact."""
    legal = range(0, columns - 1, 2)

    @functools.lru_cache(maxsize=None)
    def best(start):
        # (taps, largest gap, sum of squared gaps, taps after) from column start
        if columns - start <= most:
            return (0, columns - start, (columns - start) ** 2, ())
        options = []
        for c in legal:
            gap = c + 1 - start
            if c >= start and gap <= most:
                taps, largest, squares, after = best(c + 1)
                options.append((taps + 1, max(largest, gap), squares + gap * gap, (c,) + after))
        if not options:
            raise ValueError(f"no tap placement leaves at most {most} cells between taps")
        return min(options)

    return list(best(0)[3])


def column_origins(columns, taps_after):
    """Left edges of the cell columns and of the tap columns."""
    cells, taps = [], [0.0]
    x = T
    for c in range(columns):
        cells.append(x)
        x += W
        if c in taps_after:
            taps.append(x)
            x += T
    taps.append(x)
    return cells, taps


def span(boxes, x, mirrored):
    """x ranges of boxes drawn in a cell at x, mirrored or not."""
    return [(x + W - right, x + W - left) if mirrored else (x + left, x + right)
            for left, _, right, _ in boxes]


def tap_distance(cells, taps):
    """Largest distance from any diffusion to the nearest tap contact of its
    kind, P diffusion (in the nwell) to an nwell tap and N diffusion to a
    substrate tap, within one row; rows repeat it mirrored."""
    worst = 0.0
    for well, contact in ((True, TAP_COLUMN[LICON][1]), (False, TAP_COLUMN[LICON][0])):
        diffusions = [box for box in CELL[DIFF] if (box[1] >= CELL[NWELL][0][1]) == well]
        for c, x in enumerate(cells):
            for (left, right), (_, bottom, _, top) in zip(span(diffusions, x, c % 2 == 1), diffusions):
                nearest = min(
                    (max(0.0, t + contact[0] - right, left - t - contact[2]) ** 2
                     + max(0.0, contact[1] - top, bottom - contact[3]) ** 2) ** 0.5
                    for t in taps)
                worst = max(worst, nearest)
    return worst


def array(rows, columns, name):
    layout = db.Layout()
    layout.dbu = 0.001
    bitcell = draw(layout, "sedf10t", CELL)
    tap = draw(layout, "sedf10t_tap", TAP_COLUMN)
    top = layout.create_cell(name)
    # as many cells between taps as the reach allows from the nearer contact
    most = int(2 * (TAP_REACH - (T - TAP_COLUMN[LICON][0][2])) // W)
    cells, taps = column_origins(columns, tap_columns(columns, most))
    reach = tap_distance(cells, taps)
    assert reach < TAP_REACH, f"a diffusion lies {reach:.2f} um from its tap, over {TAP_REACH} um"

    # odd rows flipped, odd columns mirrored
    def place(cell, x, r, mirrored):
        flipped = r % 2 == 1
        code = {(False, False): db.DTrans.R0, (True, False): db.DTrans.M90,
                (False, True): db.DTrans.M0, (True, True): db.DTrans.R180}
        origin = (x + (W if mirrored else 0.0), (r + flipped) * H)
        top.insert(db.DCellInstArray(cell.cell_index(),
                                     db.DTrans(code[(mirrored, flipped)], *origin)))

    for r in range(rows):
        for c in range(columns):
            place(bitcell, cells[c], r, c % 2 == 1)
        for x in taps:
            place(tap, x, r, False)

    # An odd row count leaves the last nwell open at the top edge.
    if rows % 2:
        strip = db.DBox(0.0, rows * H, taps[-1] + T, rows * H + 0.05)
        top.shapes(layout.layer(*NWELL)).insert(strip)

    # port labels
    def label(layer, text, x, y):
        top.shapes(layout.layer(*layer)).insert(db.DText(text, x, y))

    for c in range(columns):
        for line, x in (("BL", BL_X), ("WLA", WLA_X), ("WLB", WLB_X)):
            label(MET2_LABEL, f"{line}{c}", cells[c] + (W - x if c % 2 else x), H / 2)
    for r in range(rows):
        for line, rail in (("WL", WL_RAIL), ("VVSS", VVSS_RAIL)):
            y = sum(rail) / 2
            label(MET1_LABEL, f"{line}{r}", T / 2, (r + 1) * H - y if r % 2 else r * H + y)
    label(MET2_LABEL, "VDDA", VDDA_X, H / 2)
    label(MET2_LABEL, "VSSA", VSSA_X, H / 2)
    return layout


if __name__ == "__main__":
    out = sys.argv[1] if len(sys.argv) > 1 else "build/gds/array16x16.gds"
    rows, columns = (int(v) for v in sys.argv[2:4]) if len(sys.argv) > 3 else (16, 16)
    name = "array16x16" if (rows, columns) == (16, 16) else f"array{rows}x{columns}"
    array(rows, columns, name).write(out)
