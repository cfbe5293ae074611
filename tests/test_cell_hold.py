# ----------------------------------------------------------------------------
# test_cell_hold.py  switches that hold stored nodes for the operating point
# ----------------------------------------------------------------------------
import pytest

import cell_hold


def test_each_node_goes_to_its_level():
    lines = cell_hold.hold_lines([("xcell.q", 1), ("xcell.qb", 0)])
    assert lines == ["shold_xcell_q xcell.q hold_high hold_on 0 hold_sw on",
                     "shold_xcell_qb xcell.qb 0 hold_on 0 hold_sw on"]


def test_switches_open_after_the_first_picosecond():
    assert "vhold_on   hold_on   0 pwl(0 1 1p 0)" in cell_hold.HEADER
    assert "vt=0.5" in cell_hold.HEADER and "roff=1e15" in cell_hold.HEADER


def test_a_node_held_twice_fails():
    with pytest.raises(ValueError):
        cell_hold.hold_lines([("xcell.q", 1), ("xcell.q", 0)])
