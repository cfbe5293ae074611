# ----------------------------------------------------------------------------
# stimulus.py  turns a vector file into macro bench sources
# ----------------------------------------------------------------------------
"""Writes the SPICE include that drives a macro bench from a vector file.

The include holds ideal PWL sources on the nets stim_clk, stim_rst_n,
stim_addr0..3, stim_wsel0..1, stim_we and stim_din0..3, which the bench feeds
through kit buffers; .ic lines that set every cell's Q and QB, named as in
the flat extracted array or in the schematic's row subcircuits; one measure for
every bit read, taken from the capture flops' outputs cap_q0..3 a quarter
period after the rising edge that follows the read; and the figures
bits_checked, bits_right and bit_errors (bits checked less bits right, so a
measure that fails counts as an error). With --disturb it adds the largest
excursion of any cell that no write touches, as disturb_pct of VDD, and
holds every cell's Q and QB with a switch in place of the .ic lines
(scripts/cell_hold.py), since the half-select bench starts from a DC
operating point. Each measured
node gets a .save line, so the bench saves no other nodes unless it asks
for them.

Timing: the clock rises at the start of each cycle and stays high for half a
period unless the vector file says otherwise. Inputs change half a period
before their rising edge. A read in the last cycle gets one more read of the
same word so that its data is captured.
"""

import argparse
import sys

import cell_hold

ROWS = 16
COLUMNS = 16
WORDS = 4
BITS = 4
EDGE_NS = 0.1
CHUNK = 16


class VectorError(ValueError):
    pass


def parse(text):
    """Returns (init rows, cycles, stop_ns); a cycle is (op, row, word, data, high_ns)."""
    init = [None] * ROWS
    cycles = []
    stop_ns = 0.0
    high_ns = None
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split("#", 1)[0].split()
        if not line:
            continue
        try:
            key = line[0]
            if key == "init" and len(line) == 3:
                row, value = int(line[1]), int(line[2], 16)
                if not 0 <= row < ROWS or not 0 <= value < 1 << COLUMNS:
                    raise VectorError("init out of range")
                init[row] = value
            elif key in ("W", "R") and len(line) == 4:
                row, word = int(line[1]), int(line[2])
                data = None if line[3] == "-" and key == "R" else int(line[3], 16)
                if not 0 <= row < ROWS or not 0 <= word < WORDS:
                    raise VectorError("address out of range")
                if data is not None and not 0 <= data < 1 << BITS:
                    raise VectorError("data out of range")
                cycles.append((key, row, word, data, high_ns))
                high_ns = None
            elif key == "high" and len(line) == 2:
                high_ns = float(line[1])
            elif key == "stop" and len(line) == 2:
                stop_ns = float(line[1])
            else:
                raise VectorError("unknown statement")
        except ValueError as error:
            raise VectorError(f"line {number}: {raw.strip()!r}: {error}") from None
    if any(row is None for row in init):
        raise VectorError("every row needs an init line")
    if not cycles:
        raise VectorError("no cycles")
    if cycles[-1][0] == "R":
        op, row, word, _, _ = cycles[-1]
        cycles.append(("R", row, word, None, None))
    return init, cycles, stop_ns


def column(word, bit):
    return BITS * bit + word


def timeline(cycles, period_ns):
    """Rising edge and clock high time of every cycle, and the end time."""
    edges, highs = [], []
    time = period_ns
    for cycle in cycles:
        high = cycle[4] if cycle[4] is not None else period_ns / 2
        edges.append(time)
        highs.append(high)
        time += max(period_ns, high + period_ns / 2)
    return edges, highs, time


def pwl(name, points):
    body = " ".join(f"{t:.4f}n {v}" for t, v in points)
    return f"v{name} stim_{name} 0 pwl(0 0 {body})"


def level(bit):
    return "{vdd}" if bit else "0"


def sources(cycles, edges, highs, period_ns):
    lines = []
    clock = []
    for edge, high in zip(edges, highs):
        clock += [(edge, 0), (edge + EDGE_NS, "{vdd}"), (edge + high, "{vdd}"), (edge + high + EDGE_NS, 0)]
    lines.append(pwl("clk", clock))
    lines.append(pwl("rst_n", [(period_ns / 2, 0), (period_ns / 2 + EDGE_NS, "{vdd}")]))

    def bus(name, width, value_of):
        for bit in range(width):
            net = f"{name}{bit}" if width > 1 else name
            points, previous = [], 0
            for edge, cycle in zip(edges, cycles):
                value = (value_of(cycle) >> bit) & 1
                if value != previous:
                    change = edge - period_ns / 2
                    points += [(change, level(previous)), (change + EDGE_NS, level(value))]
                    previous = value
            lines.append(pwl(net, points) if points else f"v{net} stim_{net} 0 0")

    bus("addr", 4, lambda c: c[1])
    bus("wsel", 2, lambda c: c[2])
    bus("we", 1, lambda c: 1 if c[0] == "W" else 0)
    bus("din", 4, lambda c: c[3] if c[0] == "W" else 0)
    return lines


# cell nodes in each view of the array
# The schematic keeps the row and cell subcircuits; the extracted array is
# flat, and its internal nets carry the schematic's path with underscores.
NODE_FORMATS = {
    "schematic": "v({prefix}.xrow{row}.xcol{col}.{node})",
    "extracted": "v({prefix}.xrow{row}_xcol{col}_{node})",
}


def cell_node(prefix, row, col, node, view="extracted"):
    return NODE_FORMATS[view].format(prefix=prefix, row=row, col=col, node=node)


def initial_conditions(init, prefix, view):
    lines = []
    for row, value in enumerate(init):
        parts = []
        for col in range(COLUMNS):
            bit = (value >> col) & 1
            parts.append(f"{cell_node(prefix, row, col, 'q', view)}={level(bit)}")
            parts.append(f"{cell_node(prefix, row, col, 'qb', view)}={level(1 - bit)}")
        lines.append(".ic " + " ".join(parts))
    return lines


def hold_switches(init, prefix, view):
    """A switch from every cell's Q and QB to its stored level, with their
    sources and model, for a bench that starts from a DC operating point."""
    levels = []
    for row, value in enumerate(init):
        for col in range(COLUMNS):
            bit = (value >> col) & 1
            for node, high in (("q", bit), ("qb", 1 - bit)):
                levels.append((cell_node(prefix, row, col, node, view)[2:-1], high))
    return [cell_hold.HEADER] + cell_hold.hold_lines(levels)


def summed(name, terms):
    """A sum of many measures in chunks, so no line grows too long."""
    lines, partial = [], []
    for index in range(0, len(terms), CHUNK):
        part = f"{name}_{index // CHUNK}"
        lines.append(f".meas tran {part} param='{'+'.join(terms[index:index + CHUNK])}'")
        partial.append(part)
    lines.append(f".meas tran {name} param='{'+'.join(partial) if partial else '0'}'")
    return lines


def read_checks(cycles, edges, period_ns):
    lines, right = [], []
    for index, (op, row, word, data, _) in enumerate(cycles):
        if op != "R" or data is None:
            continue
        sample = edges[index + 1] + period_ns / 4
        for bit in range(BITS):
            name = f"rd{index}b{bit}"
            lines.append(f".meas tran {name} find v(cap_q{bit}) at={sample:.4f}n")
            compare = ">" if (data >> bit) & 1 else "<"
            lines.append(f".meas tran ok{index}b{bit} param='{name} {compare} 0.5*vdd ? 1 : 0'")
            right.append(f"ok{index}b{bit}")
    lines.append(".save " + " ".join(f"v(cap_q{bit})" for bit in range(BITS)))
    lines += summed("bits_right", right)
    lines.append(f".meas tran bits_checked param='{len(right)}'")
    lines.append(f".meas tran bit_errors param='{len(right)}-bits_right'")
    return lines, len(right)


def disturb_checks(init, cycles, edges, end_ns, prefix, view):
    written = {(row, column(word, bit)) for op, row, word, _, _ in cycles if op == "W" for bit in range(BITS)}
    start = edges[0]
    lines, excursions, nodes = [], [], []
    for row in range(ROWS):
        for col in range(COLUMNS):
            if (row, col) in written:
                continue
            bit = (init[row] >> col) & 1
            for node, high in (("q", bit), ("qb", 1 - bit)):
                name = f"hs{row}c{col}{node}"
                kind = "min" if high else "max"
                nodes.append(cell_node(prefix, row, col, node, view))
                lines.append(f".meas tran {name} {kind} {nodes[-1]} from={start:.4f}n to={end_ns:.4f}n")
                excursions.append(f"(vdd-{name})" if high else name)
    for index in range(0, len(nodes), CHUNK):
        lines.append(".save " + " ".join(nodes[index:index + CHUNK]))
    maxima = []
    for index in range(0, len(excursions), CHUNK):
        part = f"hsmax_{index // CHUNK}"
        expression = excursions[index]
        for term in excursions[index + 1:index + CHUNK]:
            expression = f"max({expression},{term})"
        lines.append(f".meas tran {part} param='{expression}'")
        maxima.append(part)
    expression = maxima[0]
    for term in maxima[1:]:
        expression = f"max({expression},{term})"
    lines.append(f".meas tran disturb_v param='{expression}'")
    lines.append(".meas tran disturb_pct param='100*disturb_v/vdd'")
    lines.append(f".meas tran cells_watched param='{len(excursions) // 2}'")
    return lines


def generate(text, name, period_ns=50.0, prefix="xmacro.xarray", disturb=False, view="extracted"):
    if view not in NODE_FORMATS:
        raise VectorError(f"unknown array view {view!r}")
    init, cycles, stop_ns = parse(text)
    edges, highs, end_ns = timeline(cycles, period_ns)
    end_ns += stop_ns
    lines = [
        f"* {name} stimulus for the {view} array, generated by scripts/stimulus.py from tests/cases/{name}.vec",
        f".param t_end={end_ns:.4f}n t_period={period_ns}n",
    ]
    lines += [f".param tc{index}={edge:.4f}n" for index, edge in enumerate(edges)]
    lines += sources(cycles, edges, highs, period_ns)
    lines += hold_switches(init, prefix, view) if disturb else initial_conditions(init, prefix, view)
    checks, count = read_checks(cycles, edges, period_ns)
    if count:
        lines += checks
    if disturb:
        lines += disturb_checks(init, cycles, edges, end_ns, prefix, view)
    return "\n".join(lines) + "\n"


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("vectors")
    parser.add_argument("output")
    parser.add_argument("--period-ns", type=float, default=50.0)
    parser.add_argument("--prefix", default="xmacro.xarray")
    parser.add_argument("--disturb", action="store_true")
    parser.add_argument("--view", choices=sorted(NODE_FORMATS), default="extracted",
                        help="array netlist whose cell nodes the .ic lines name")
    args = parser.parse_args(argv[1:])
    name = args.vectors.rsplit("/", 1)[-1].rsplit(".", 1)[0]
    with open(args.vectors) as handle:
        text = handle.read()
    try:
        result = generate(text, name, args.period_ns, args.prefix, args.disturb, args.view)
    except VectorError as error:
        print(f"stimulus: {args.vectors}: {error}", file=sys.stderr)
        return 1
    with open(args.output, "w") as handle:
        handle.write(result)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
