# ----------------------------------------------------------------------------
# test_stimulus.py  vector parsing, timing and read checks of stimulus.py
# ----------------------------------------------------------------------------
import re

import pytest

import stimulus

INIT = "".join(f"init {row} 0000\n" for row in range(16))


def pwl_value(deck, net, time_ns):
    """Value of a generated PWL source at a time, by linear interpolation."""
    line = next(line for line in deck.splitlines() if line.startswith(f"v{net} "))
    if "pwl" not in line:
        return line.split()[-1]
    body = re.search(r"pwl\((.*)\)", line).group(1).split()
    points = [(float(body[i].rstrip("n")), body[i + 1]) for i in range(0, len(body), 2)]
    value = points[0][1]
    for time, level in points:
        if time <= time_ns:
            value = level
    return value


def test_parse_reads_every_statement():
    init, cycles, stop = stimulus.parse(INIT + "W 3 1 a\nhigh 100\nR 3 1 a\nstop 500\n")
    assert init == [0] * 16
    assert cycles[0] == ("W", 3, 1, 0xA, None)
    assert cycles[1] == ("R", 3, 1, 0xA, 100.0)
    assert cycles[2] == ("R", 3, 1, None, None)
    assert stop == 500.0


def test_timeline_stretches_a_long_high_cycle():
    _, cycles, _ = stimulus.parse(INIT + "W 0 0 0\nhigh 1000\nW 1 0 0\nW 2 0 0\n")
    edges, highs, end = stimulus.timeline(cycles, 50.0)
    assert edges == [50.0, 100.0, 1125.0]
    assert highs == [25.0, 1000.0, 25.0]
    assert end == 1175.0


def test_address_and_data_reach_their_cycle():
    deck = stimulus.generate(INIT + "W 5 2 9\nR 10 1 -\n", "case")
    # inputs settle half a period before the rising edge at 50 ns, then change again
    assert pwl_value(deck, "addr0", 30.0) == "{vdd}"
    assert pwl_value(deck, "addr2", 30.0) == "{vdd}"
    assert pwl_value(deck, "addr1", 30.0) == "0"
    assert pwl_value(deck, "wsel1", 30.0) == "{vdd}"
    assert pwl_value(deck, "din0", 30.0) == "{vdd}"
    assert pwl_value(deck, "din1", 30.0) == "0"
    assert pwl_value(deck, "we", 30.0) == "{vdd}"
    assert pwl_value(deck, "we", 80.0) == "0"
    assert pwl_value(deck, "addr1", 80.0) == "{vdd}"
    assert pwl_value(deck, "addr0", 80.0) == "0"


def test_read_checks_compare_each_bit_its_own_way():
    deck = stimulus.generate(INIT + "R 0 0 5\n", "case")
    assert "rd0b0 > 0.5*vdd" in deck and "rd0b1 < 0.5*vdd" in deck
    assert "rd0b2 > 0.5*vdd" in deck and "rd0b3 < 0.5*vdd" in deck
    # sampled a quarter period after the next rising edge (100 ns)
    assert "find v(cap_q0) at=112.5000n" in deck
    assert ".meas tran bit_errors param='4-bits_right'" in deck


def test_initial_state_sets_both_nodes():
    deck = stimulus.generate(INIT.replace("init 2 0000", "init 2 8001") + "W 0 0 0\n", "case", view="schematic")
    assert "v(xmacro.xarray.xrow2.xcol0.q)={vdd}" in deck
    assert "v(xmacro.xarray.xrow2.xcol0.qb)=0" in deck
    assert "v(xmacro.xarray.xrow2.xcol15.q)={vdd}" in deck
    assert "v(xmacro.xarray.xrow2.xcol1.q)=0" in deck


def test_disturb_holds_cells_by_switches():
    deck = stimulus.generate(INIT.replace("init 2 0000", "init 2 8001") + "W 0 0 0\n", "case", disturb=True)
    assert ".ic " not in deck
    assert "xmacro.xarray.xrow2_xcol0_q hold_high hold_on 0 hold_sw on" in deck
    assert "xmacro.xarray.xrow2_xcol0_qb 0 hold_on 0 hold_sw on" in deck
    assert "xmacro.xarray.xrow2_xcol1_q 0 hold_on 0 hold_sw on" in deck
    assert ".model hold_sw sw" in deck
    assert len(re.findall(r"^shold_", deck, re.MULTILINE)) == 512


def test_disturb_watches_only_unwritten_cells():
    deck = stimulus.generate(INIT + "W 0 1 f\n", "case", disturb=True)
    assert "hs0c1q" not in deck and "hs0c5q" not in deck
    assert "hs0c0q max" in deck and "hs1c1qb min" in deck
    assert ".meas tran cells_watched param='252'" in deck


@pytest.mark.parametrize("text", [
    INIT + "W 16 0 0\n",
    INIT + "W 0 4 0\n",
    INIT + "W 0 0 10\n",
    INIT + "X 0 0 0\n",
    INIT + "W 0 0\n",
    INIT + "W 0 0 zz\n",
    INIT.replace("init 7 0000\n", "") + "W 0 0 0\n",
    INIT,
])
def test_bad_vectors_fail(text):
    with pytest.raises(stimulus.VectorError):
        stimulus.parse(text)


def test_command_line_fails_on_a_garbled_file(tmp_path):
    (tmp_path / "bad.vec").write_text(INIT + "W 0 0 q\n")
    assert stimulus.main(["stimulus.py", str(tmp_path / "bad.vec"), str(tmp_path / "out.spice")]) == 1


def test_cell_nodes_follow_the_array_view():
    flat = stimulus.generate(INIT + "R 0 0 0\n", "case", view="extracted")
    nested = stimulus.generate(INIT + "R 0 0 0\n", "case", view="schematic")
    assert "v(xmacro.xarray.xrow3_xcol12_qb)=" in flat
    assert "xrow3.xcol12" not in flat
    assert "v(xmacro.xarray.xrow3.xcol12.qb)=" in nested
    assert "xrow3_xcol12" not in nested


def test_unknown_array_view_fails():
    with pytest.raises(stimulus.VectorError):
        stimulus.generate(INIT + "R 0 0 0\n", "case", view="layout")
