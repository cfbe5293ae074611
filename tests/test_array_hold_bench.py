# ----------------------------------------------------------------------------
# test_array_hold_bench.py  the array hold bench checks what it sets
# ----------------------------------------------------------------------------
import re

import array_hold_bench

DECK = array_hold_bench.bench()


def initial_states():
    """Node voltage set by .ic, as 'vdd' or '0', for every named node."""
    states = {}
    for line in DECK.splitlines():
        if line.startswith(".ic "):
            for node, value in re.findall(r"v\((\S+?)\)=(\S+)", line):
                states[node] = "vdd" if value == "{vdd}" else value
    return states


def held_terms():
    """The (high, low) measure names of every cell counted as held."""
    text = DECK.replace("\n+ ", " ")
    return re.findall(r"\((\w+)-(\w+) > 0\.8\*vdd\)", text)


def test_every_cell_is_set_and_counted_once():
    states = initial_states()
    assert len(states) == 2 * 256
    terms = held_terms()
    assert len(terms) == 256
    assert len({high.split("_", 1)[1] for high, _ in terms}) == 256


def test_held_counts_the_node_that_was_set_high():
    states = initial_states()
    for high, low in held_terms():
        side_high, r, c = high.split("_")
        side_low = low.split("_")[0]
        assert states[f"xarray.xrow{r}_xcol{c}_{side_high}"] == "vdd"
        assert states[f"xarray.xrow{r}_xcol{c}_{side_low}"] == "0"


def test_pattern_is_a_checkerboard():
    states = initial_states()
    for r in range(16):
        for c in range(16):
            q = states[f"xarray.xrow{r}_xcol{c}_q"]
            assert q == ("vdd" if (r + c) % 2 else "0")
            assert states[f"xarray.xrow{r}_xcol{c}_qb"] != q


def test_each_measure_reads_its_own_node():
    for side, r, c, node in re.findall(r"\.meas tran (qb?)_(\d+)_(\d+) find v\((\S+)\)", DECK):
        assert node == f"xarray.xrow{r}_xcol{c}_{side}"


def test_lines_sit_at_their_hold_levels():
    levels = dict(re.findall(r"^xb([a-z]+\d+) (\S+) 0 0 vbench vbench \1 ", DECK, re.M))
    assert len(levels) == 80
    for line, level in levels.items():
        name = line.rstrip("0123456789")
        assert level == ("vbench" if name in ("vvss", "bl") else "0")


def test_leakage_is_averaged_over_the_last_microsecond():
    assert ".tran 10n 3u" in DECK
    assert ".meas tran i_array avg i(vssa) from=2u to=3u" in DECK
    assert "leak_na_per_bit param='1e9*i_array/256'" in DECK
