# ----------------------------------------------------------------------------
# cell_hold.py  switches that hold stored nodes for the operating point
# ----------------------------------------------------------------------------
"""Lines that hold nodes at 0 or VDD while ngspice finds the operating
point of a bench, in place of .ic. ngspice rebuilds the matrix row of each
.ic node at every Newton iteration of the operating point, so a bench of
about 100 .ic nodes spent 3 to 4 s of CPU more on it (design notes 12.5).
Each switch is given "on", so it holds from the first iteration, and opens
in the first picosecond of the transient; open, it leaks under 2 fA."""

HEADER = """vhold_on   hold_on   0 pwl(0 1 1p 0)
vhold_high hold_high 0 {vdd}
.model hold_sw sw vt=0.5 vh=0 ron=1 roff=1e15"""


def switch_name(node):
    return "shold_" + node.replace(".", "_")


def hold_lines(levels):
    """The switch lines for (node, high) pairs, the node named as in the
    deck (xcell.q) and high true for VDD; the sources and the model come
    once, in HEADER."""
    lines = []
    for node, high in levels:
        level = "hold_high" if high else "0"
        lines.append(f"{switch_name(node)} {node} {level} hold_on 0 hold_sw on")
    names = [line.split()[0] for line in lines]
    if len(set(names)) != len(names):
        raise ValueError("a node is held twice")
    return lines
