# ----------------------------------------------------------------------------
# test_read_window_bench.py  the read-window bench holds what it claims
# ----------------------------------------------------------------------------
import os
import re

import read_window_bench

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def cell_lines(deck):
    return [line.split() for line in deck.splitlines() if re.match(r"xr\d+c\d+ ", line)]


def stored_q(deck):
    """Q of every cell, from the switch that holds it for the operating point."""
    values = {}
    for name, level in re.findall(r"^shold_\w+ (xr\d+c\d+)\.q (hold_high|0) hold_on 0 hold_sw on$", deck, re.M):
        values[name] = 1 if level == "hold_high" else 0
    return values


def stored_qb(deck):
    return {name: 1 if level == "hold_high" else 0
            for name, level in re.findall(r"^shold_\w+ (xr\d+c\d+)\.qb (hold_high|0) hold_on", deck, re.M)}


def test_committed_deck_is_generated():
    with open(os.path.join(ROOT, "benches", "read_window.sp")) as handle:
        assert handle.read() == read_window_bench.deck()


def test_column_under_test_holds_sixteen_cells():
    cells = cell_lines(read_window_bench.deck())
    on_bl0 = [cell for cell in cells if cell[1] == "bl0"]
    assert len(on_bl0) == 16
    assert sorted(cell[2] for cell in on_bl0) == sorted(f"wl{row}" for row in range(16))
    # each cell sits on its own row's WL and VVSS
    for cell in cells:
        row = cell[0][2:].split("c")[0]
        assert cell[2] == f"wl{row}" and cell[5] == f"vvss{row}"


def test_read_rows_are_full():
    cells = cell_lines(read_window_bench.deck())
    for row in (read_window_bench.READ_ZERO_ROW, read_window_bench.READ_ONE_ROW):
        assert sorted(cell[1] for cell in cells if cell[2] == f"wl{row}") == sorted(f"bl{c}" for c in range(16))


def test_stored_data_and_complements():
    deck = read_window_bench.deck()
    q = stored_q(deck)
    assert len(q) == len(cell_lines(deck))
    qb = stored_qb(deck)
    for name, bit in q.items():
        assert qb[name] == 1 - bit
    zero, one = read_window_bench.READ_ZERO_ROW, read_window_bench.READ_ONE_ROW
    assert q[f"xr{zero}c0"] == 0 and q[f"xr{one}c0"] == 1
    # every other cell of column 0 stores 1, the value that leaks onto BL
    assert all(q[f"xr{row}c0"] == 1 for row in range(16) if row != zero)
    # the row read first stores 0 in all 16 columns, so VVSS sinks 16 currents
    assert all(q[f"xr{zero}c{col}"] == 0 for col in range(16))


def seconds(text, period):
    """A PWL time of the deck, as first + K*period + X or a plain number, in s."""
    text = text.strip("{}").replace("first", repr(read_window_bench.FIRST_NS * 1e-9)).replace("period", repr(period))
    return eval(re.sub(r"([\d.]+)n", r"(\1e-9)", text))


def test_addresses_select_the_read_rows():
    deck = read_window_bench.deck()
    # the address sources must land on row 5 before the first edge and on
    # row 10 before the second, at every period
    for period in (12e-9, 18e-9, 30e-9, 60e-9):
        levels = {}
        for bit in range(4):
            line = next(l for l in deck.splitlines() if l.startswith(f"vaddr{bit}"))
            points = re.findall(r"(\{[^}]*\}|[\d.]+n) (\{vdd\}|0)", line)

            def at(time):
                value = 0
                for when, level in points:
                    if seconds(when, period) <= time:
                        value = 1 if level == "{vdd}" else 0
                return value
            first_edge = read_window_bench.FIRST_NS * 1e-9
            levels[bit] = (at(first_edge - 0.2e-9), at(first_edge + period - 0.2e-9))
        first = sum(levels[bit][0] << bit for bit in range(4))
        second = sum(levels[bit][1] << bit for bit in range(4))
        assert (first, second) == (read_window_bench.READ_ZERO_ROW, read_window_bench.READ_ONE_ROW)


def test_trip_ramp_ends_before_reset_and_forces_nothing_after():
    deck = read_window_bench.deck()
    line = next(l for l in deck.splitlines() if l.startswith("vtrip"))
    points = re.findall(r"([\d.]+)n (-1|0|\{vdd\})", line)
    assert points[-1][1] == "-1"
    assert float(points[-1][0]) < read_window_bench.RESET_NS < read_window_bench.FIRST_NS
    assert "btrip 0 bl0 i = v(trip_force) > 0 ?" in deck
