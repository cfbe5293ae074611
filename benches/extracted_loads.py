# ----------------------------------------------------------------------------
# extracted_loads.py  runs a bench deck with the extracted line loads
# ----------------------------------------------------------------------------
"""Runs a bench deck with the drawn cells and the line loads of the
extracted array.

Cells. A deck draws its cells as subcircuits named after the drawn cell that
each one stands for: sedf10t_rRcC is the cell at row R and column C of the
array16x16 subcircuit in $SIGNOFF_NETLIST, sedf10t_worst the cell with the
most wiring on its two stored nodes, and sedf10t_worst_columnK and
sedf10t_worst_rowK the K-th other cell (K = 1 to 15, in order) of that
cell's column and row. Each is written into the run as the extracted
devices of that cell, with their drawn junctions, and every wiring
capacitor on its own nodes: a coupling to its own lines or to another of its
own nodes stays a coupling, one to any other net is grounded.

Lines. The deck names its loads {c_bl}, {c_wl}, {c_vvss}, {c_wla} and
{c_wlb}: for each kind, the heaviest line's wiring, summed over every
capacitor on it except the couplings to the nodes of its own cells (which
the drawn cells carry), counted as if to ground, plus the run to the
undrawn periphery of spice/wires.spice. {c_bl_cell} and the like are the
largest coupling of a line to the nodes of one of its cells, for the cells
that a deck leaves out. Device junctions and gates are not in any load: the
deck draws the cells and drivers on each line as transistors. A run with
--at load_scale=K (SIGNOFF_LOAD_SCALE) scales every load and every wiring
capacitor of the drawn cells by K, for the crossings of passives against
transistors.

The deck runs in $SIGNOFF_DIR after $SIGNOFF_HEADER and $SIGNOFF_NETLIST,
with the start-up file that signoff names in $SPICE_USERINIT_DIR (one
thread), and every measure it prints is printed again as "name = number",
with ngspice's CPU seconds and peak memory.
The script exits non-zero when ngspice fails, a measure fails, a load or a
drawn cell is missing or unreadable, or a switch that holds a node for the
operating point names a net that its instance does not have.
"""

import argparse
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import cell_hold  # noqa: E402
import wires_netlist  # noqa: E402

ARRAY = "array16x16"
KINDS = ("BL", "WL", "VVSS", "WLA", "WLB")
LINES = 16
DEVICES = 10
CELL_NODE = re.compile(r"^xrow(\d+)_xcol(\d+)_(\w+)$", re.IGNORECASE)
DRAWN = re.compile(r"\bsedf10t_(r\d+c\d+|worst(?:_column\d+|_row\d+)?)\b", re.IGNORECASE)
DRAWN_NAME = re.compile(r"^(?:r(\d+)c(\d+)|worst(?:_(column|row)(\d+))?)$", re.IGNORECASE)
PORTS = ("BL", "WL", "WLA", "WLB", "VVSS", "VDD", "VSS")
RAILS = {"VDDA": "VDD", "VSSA": "VSS"}
MEASURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")
FAILED = (
    re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*failed", re.IGNORECASE),
    re.compile(r"^\s*\.meas\w*\s+\w+\s+([A-Za-z_][A-Za-z0-9_]*)\b.*failed", re.IGNORECASE),
)


ERROR = re.compile(r"^\s*(error|fatal)\b(?!:?\s*measure)|simulation\(s\) aborted|timestep too small", re.IGNORECASE)


class LoadError(Exception):
    pass


def farads(text):
    """A SPICE value with an optional scale suffix, in farads."""
    scales = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)F?", text, re.IGNORECASE)
    if not match:
        raise LoadError(f"unreadable capacitance {text!r}")
    return float(match.group(1)) * scales.get(match.group(2).lower(), 1.0)


def subcircuit(text, name):
    """Lines of one .subckt, continuation lines joined."""
    lines, inside = [], False
    for raw in text.splitlines():
        line = raw.strip()
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == name:
            inside = True
            lines.append(line)
        elif inside and words[0].lower() == ".ends":
            return lines
        elif inside and line.startswith("+"):
            lines[-1] += " " + line[1:]
        elif inside:
            lines.append(line)
    raise LoadError(f"no complete .subckt {name} in the netlist")


def wiring(lines):
    """Total wiring capacitance on each net, in farads."""
    total = {}
    for line in lines[1:]:
        words = line.split()
        if not words[0].upper().startswith("C"):
            continue
        if len(words) < 4:
            raise LoadError(f"unreadable capacitor line {line!r}")
        value = farads(words[3])
        for net in words[1:3]:
            total[net] = total.get(net, 0.0) + value
    return total


def line_loads(text, scale=1.0):
    """Heaviest line of each kind, in fF, with the periphery run added."""
    total = wiring(subcircuit(text, ARRAY))
    periphery = {kind: femto for kind, femto, _ in wires_netlist.LOADS}
    loads = {}
    for kind in KINDS:
        nets = [f"{kind}{index}" for index in range(LINES)]
        missing = [net for net in nets if net not in total]
        if missing:
            raise LoadError(f"no wiring capacitance on {', '.join(missing)}")
        loads[kind] = scale * (max(total[net] for net in nets) * 1e15 + periphery[kind])
    return loads


def cell_of(net):
    """(row, column, node) of a cell's own node, or None."""
    match = CELL_NODE.match(net)
    if not match:
        return None
    return int(match.group(1)), int(match.group(2)), match.group(3).lower()


def own_lines(row, column):
    """The array's nets that a cell reaches, by its port names."""
    nets = {f"BL{column}": "BL", f"WL{row}": "WL", f"WLA{column}": "WLA",
            f"WLB{column}": "WLB", f"VVSS{row}": "VVSS"}
    nets.update(RAILS)
    return nets


class DrawnCell:
    """One cell of the extracted array, with its nets named as the schematic's."""

    def __init__(self, row, column):
        self.row, self.column = row, column
        self.devices, self.capacitors = [], []
        self.wiring = {}

    def local(self, net, foreign):
        """The cell's name for an array net; foreign says what the others become."""
        place = cell_of(net)
        if place:
            if place[:2] == (self.row, self.column):
                return place[2]
            return foreign(net)
        port = own_lines(self.row, self.column).get(net)
        return port if port else foreign(net)

    def text(self, name, scale=1.0):
        def refuse(net):
            raise LoadError(f"device of cell row {self.row}, column {self.column} on net {net}")

        lines = [f".subckt {name} {' '.join(PORTS)}",
                 f"* drawn cell at row {self.row}, column {self.column} of the extracted {ARRAY}"]
        for device, nets, rest in self.devices:
            local = " ".join(self.local(net, refuse) for net in nets)
            lines.append(f"{device} {local} {rest}")
        for capacitor, nets, value in self.capacitors:
            first, second = (self.local(net, lambda net: "VSS") for net in nets)
            lines.append(f"{capacitor} {first} {second} {scale * value:.6g}")
        lines.append(f".ends {name}")
        return "\n".join(lines)


def drawn_cells(text):
    """Every cell of the extracted array by (row, column): its devices and the
    capacitors on its own nodes."""
    lines = subcircuit(text, ARRAY)
    cells = {}

    def cell(row, column):
        if (row, column) not in cells:
            cells[(row, column)] = DrawnCell(row, column)
        return cells[(row, column)]

    for line in lines[1:]:
        words = line.split()
        kind = words[0][0].upper()
        if kind == "X":
            if len(words) < 6:
                raise LoadError(f"unreadable device line {line!r}")
            nets = words[1:5]
            places = {place[:2] for place in map(cell_of, nets) if place}
            if len(places) > 1:
                raise LoadError(f"device {words[0]} joins the cells {sorted(places)}")
            if places:
                cell(*places.pop()).devices.append((words[0], nets, " ".join(words[5:])))
        elif kind == "C":
            if len(words) < 4:
                raise LoadError(f"unreadable capacitor line {line!r}")
            value = farads(words[3])
            for net in words[1:3]:
                place = cell_of(net)
                if place:
                    owner = cell(*place[:2])
                    owner.wiring[place[2]] = owner.wiring.get(place[2], 0.0) + value
            for place in {place[:2] for place in map(cell_of, words[1:3]) if place}:
                cell(*place).capacitors.append((words[0], words[1:3], value))
    for (row, column), found in cells.items():
        if len(found.devices) != DEVICES:
            raise LoadError(f"cell row {row}, column {column} has {len(found.devices)} devices, "
                            f"not {DEVICES}")
    return cells


def worst_cell(cells):
    """The cell with the most wiring on Q and QB, the nodes that a write
    swings; of equal ones (to 1 aF), the first by row and column."""
    if not cells:
        raise LoadError(f"no drawn cell in {ARRAY}")

    def load(place):
        wiring = cells[place].wiring
        for node in ("q", "qb"):
            if node not in wiring:
                raise LoadError(f"cell row {place[0]}, column {place[1]} has no wiring on {node}")
        return round((wiring["q"] + wiring["qb"]) * 1e18)

    return min(cells, key=lambda place: (-load(place), place))


def resolve(name, cells, worst):
    """(row, column) that a deck's drawn-cell name stands for."""
    match = DRAWN_NAME.match(name)
    if not match:
        raise LoadError(f"no drawn cell is named sedf10t_{name}")
    if match.group(1) is not None:
        place = int(match.group(1)), int(match.group(2))
    elif match.group(3) is None:
        place = worst
    else:
        index = int(match.group(4))
        if not 1 <= index < LINES:
            raise LoadError(f"sedf10t_{name}: the worst cell has {LINES - 1} others in its {match.group(3)}")
        if match.group(3).lower() == "column":
            place = [(row, worst[1]) for row in range(LINES) if row != worst[0]][index - 1]
        else:
            place = [(worst[0], column) for column in range(LINES) if column != worst[1]][index - 1]
    if place not in cells:
        raise LoadError(f"sedf10t_{name}: no cell at row {place[0]}, column {place[1]} in {ARRAY}")
    return place


def bench_loads(text, scale=1.0):
    """Line loads of a deck that draws its cells: for each kind in fF, the
    heaviest line's wiring without the couplings to its own cells' nodes,
    with the periphery run, and the largest such coupling of one cell."""
    total = wiring(subcircuit(text, ARRAY))
    cells = drawn_cells(text)
    periphery = {kind: femto for kind, femto, _ in wires_netlist.LOADS}
    coupling = {}
    for (row, column), found in cells.items():
        for _, nets, value in found.capacitors:
            for net in nets:
                if found.local(net, lambda net: None) in KINDS:
                    key = (net, row, column)
                    coupling[key] = coupling.get(key, 0.0) + value
    loads = {}
    for kind in KINDS:
        nets = [f"{kind}{index}" for index in range(LINES)]
        missing = [net for net in nets if net not in total]
        if missing:
            raise LoadError(f"no wiring capacitance on {', '.join(missing)}")
        own, single = [], [0.0]
        for net in nets:
            shares = [value for (line, _, _), value in coupling.items() if line == net]
            own.append(total[net] - sum(shares))
            single += shares
        loads[kind] = scale * (max(own) * 1e15 + periphery[kind])
        loads[f"{kind}_cell"] = scale * max(single) * 1e15
    return loads, cells


def drawn_text(deck, cells, scale=1.0):
    """Subcircuits of every drawn cell that the deck names, and the place of
    the worst one."""
    worst = worst_cell(cells)
    names = sorted({match.group(1).lower() for match in DRAWN.finditer(deck)})
    if not names:
        raise LoadError("the deck draws no cell of the extracted array")
    texts = [cells[resolve(name, cells, worst)].text(f"sedf10t_{name}", scale) for name in names]
    return "\n".join(texts), worst


def figures(log):
    """Measures printed by ngspice, a failed one as None; an error raises."""
    values = {}
    for line in log.splitlines():
        if ERROR.search(line):
            raise LoadError(f"ngspice: {line.strip()[:200]}")
        for pattern in FAILED:
            failed = pattern.match(line)
            if failed:
                values[failed.group(1)] = None
        match = MEASURE.match(line)
        if match and match.group(1) not in values:
            values[match.group(1)] = float(match.group(2))
    return values


def run(deck_path, environment):
    try:
        header = environment["SIGNOFF_HEADER"]
        netlist = environment["SIGNOFF_NETLIST"]
        folder = Path(environment["SIGNOFF_DIR"])
        environment["SPICE_USERINIT_DIR"]
    except KeyError as error:
        raise LoadError(f"{error.args[0]} is not set") from None
    try:
        scale = float(environment.get("SIGNOFF_LOAD_SCALE", "1"))
    except ValueError:
        raise LoadError(f"load_scale {environment['SIGNOFF_LOAD_SCALE']!r} is no number") from None
    if not scale > 0:
        raise LoadError(f"load_scale {scale} is not positive")
    extraction = Path(netlist).read_text()
    loads, cells = bench_loads(extraction, scale)
    deck = Path(deck_path).read_text()
    drawn, worst = drawn_text(deck, cells, scale)
    title, _, body = deck.partition("\n")
    params = " ".join(f"c_{kind.lower()}={femto:.4f}f" for kind, femto in loads.items())
    text = "\n".join([
        title,
        f".include {header}",
        f".include {netlist}",
        f".param {params}",
        "",
        "* drawn cells, from the extracted array by benches/extracted_loads.py",
        drawn,
        "",
        body,
    ])
    try:
        cell_hold.check_held(text, Path(netlist).read_text())
    except cell_hold.HoldError as error:
        raise LoadError(str(error)) from None
    (folder / "run.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    if result.returncode != 0:
        raise LoadError(f"ngspice exited with {result.returncode}; see {folder / 'run.log'}")
    values = figures(log)
    if not any(value is not None for value in values.values()):
        raise LoadError(f"ngspice printed no measure; see {folder / 'run.log'}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    values["cpu_s"] = used.ru_utime + used.ru_stime
    values["peak_mb"] = used.ru_maxrss / 1024
    wiring = cells[worst].wiring
    loads["drawn_row"], loads["drawn_column"] = worst
    for node in ("q", "qb", "x"):
        loads[f"drawn_{node}"] = scale * wiring.get(node, 0.0) * 1e15
    return loads, values


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("deck")
    args = parser.parse_args(argv[1:])
    try:
        loads, values = run(args.deck, os.environ)
    except (LoadError, OSError) as error:
        print(f"extracted_loads: {error}", file=sys.stderr)
        return 1
    for name, value in loads.items():
        if name.startswith("drawn_"):
            unit = "" if name in ("drawn_row", "drawn_column") else "_ff"
            print(f"{name}{unit} = {value:.4g}")
        else:
            print(f"c_{name.lower()}_ff = {value:.4f}")
    for name, value in values.items():
        print(f"{name} = failed" if value is None else f"{name} = {value:.6g}")
    failed = [name for name, value in values.items() if value is None]
    if failed:
        print(f"extracted_loads: failed measures: {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
