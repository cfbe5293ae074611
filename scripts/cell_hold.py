# ----------------------------------------------------------------------------
# cell_hold.py  switches that hold stored nodes for the operating point
# ----------------------------------------------------------------------------
"""Lines that hold nodes at 0 or VDD while ngspice finds the operating
point of a bench, in place of .ic. ngspice rebuilds the matrix row of each
.ic node at every Newton iteration of the operating point, so a bench of
about 100 .ic nodes spent 3 to 4 s of CPU more on it (design notes 12.5).
Each switch is given "on", so it holds from the first iteration, and opens
in the first picosecond of the transient; open, it leaks under 2 fA.
check_held makes sure that every held node exists: a switch on a wrong
name makes ngspice a new node that holds nothing, with no warning."""

import re
from pathlib import Path


class HoldError(ValueError):
    pass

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


def _lines(text):
    """Lines with continuations joined, comments dropped, in lower case."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].lower()
        elif line and not line.startswith("*"):
            lines.append(line.lower())
    return lines


def _nets(words):
    return [word for word in words if "=" not in word]


def circuit(text):
    """{subcircuit: (ports, inner nets, {instance: subcircuit})}, and the
    top level's instances under the name None."""
    found, name, ports, nets, placed = {}, None, set(), set(), {}
    for line in _lines(text):
        words = line.split()
        if words[0] == ".subckt" and len(words) > 1:
            name, ports, nets, placed = words[1], set(_nets(words[2:])), set(), {}
        elif words[0] == ".ends":
            if name:
                found[name] = (ports, nets - ports, placed)
            name, placed = None, {}
        elif words[0][0] in "xmcrdqsvbe" and len(words) > 2:
            if words[0][0] == "x":
                cell = _nets(words)[-1]
                (placed if name else found.setdefault(None, (set(), set(), {}))[2])[words[0]] = cell
                nets.update(_nets(words)[1:-1])
            else:
                nets.update(_nets(words)[1:3 if words[0][0] in "cr" else 5])
    return found


def check_held(deck, sources=""):
    """Raises HoldError unless every node that a hold switch of the deck
    names, as INSTANCE.INSTANCE...NET, is an inner net of the subcircuit
    that the last instance places. sources holds the subcircuits that the
    deck takes from elsewhere."""
    known = circuit(sources + "\n" + deck)
    top = known.get(None, (set(), set(), {}))[2]
    for line in _lines(deck):
        words = line.split()
        if not words[0].startswith("shold_"):
            continue
        if len(words) < 2:
            raise HoldError(f"unreadable hold switch {line!r}")
        *path, net = words[1].split(".")
        if not path:
            raise HoldError(f"hold switch {words[0]} holds {words[1]}, a net of the top level")
        placed, cell = top, None
        for instance in path:
            cell = placed.get(instance)
            if cell is None or cell not in known:
                raise HoldError(f"hold switch {words[0]}: no instance {instance} of a known subcircuit")
            placed = known[cell][2]
        if net not in known[cell][1]:
            raise HoldError(f"hold switch {words[0]}: {cell} has no inner net {net}")


def included(text, root):
    """The text of every file that a deck includes, its includes' too, with
    $ROOT read as root."""
    texts, seen = [], set()
    pending = [text]
    while pending:
        for match in re.finditer(r"^\.include\s+\"?([^\s\"]+)", pending.pop(), re.M | re.I):
            path = Path(match.group(1).replace("$ROOT", str(root)))
            if path.is_file() and path.resolve() not in seen:
                seen.add(path.resolve())
                body = path.read_text(errors="replace")
                texts.append(body)
                pending.append(body)
    return "\n".join(texts)
