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


# hold switches
HELD_NETLIST = """.subckt cell BL WL VDD VSS
XM1 q qb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XM2 qb q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1
.ends cell
"""


def held_deck(node):
    return "\n".join(["title", "xc0 bl0 wl0 vdd 0 cell", "xtop 0 pair",
                      f"shold_one {node} hold_high hold_on 0 hold_sw on", ".end"])


PAIR = """.subckt pair VSS
xa bla wla vdd VSS cell
.ends pair
"""


def test_a_switch_on_an_inner_net_passes():
    cell_hold.check_held(held_deck("xc0.q"), HELD_NETLIST)
    cell_hold.check_held(held_deck("xc0.qb"), HELD_NETLIST)
    # through two levels, as the macro places its array
    cell_hold.check_held(held_deck("xtop.xa.q"), HELD_NETLIST + PAIR)


@pytest.mark.parametrize("node", ["xc0.qq", "xc0.bl", "xc1.q", "xc0", "x.xc0.q", "xtop.xb.q"])
def test_a_switch_that_holds_nothing_fails(node):
    # a wrong net, a port (named by the outer net in ngspice), a missing
    # instance, no net, and a path that cannot be checked
    with pytest.raises(cell_hold.HoldError):
        cell_hold.check_held(held_deck(node), HELD_NETLIST + PAIR)
