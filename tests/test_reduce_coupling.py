# ----------------------------------------------------------------------------
# test_reduce_coupling.py  grounding of negligible array couplings
# ----------------------------------------------------------------------------
import pytest

import reduce_coupling

NETLIST = """* test array
.subckt array16x16 BL0 WLA0 Q VDDA VSSA
X0 Q WLA0 X VSSA sky130_fd_pr__nfet_01v8 w=0.56 l=0.15
Cw0 BL0 VSSA 10f
Cw1 WLA0 VSSA 10f
Cw2 Q VSSA 1f
Cw3 BL0 WLA0 0.1f
Cw4 WLA0 Q 0.1f
Cw5 Q VDDA 0.5f
.ends array16x16
"""


def capacitors(text):
    return {line.split()[0]: line.split()[1:4] for line in text.splitlines() if line.startswith("C")}


def test_coupling_small_for_both_nets_goes_to_ground():
    text, kept, grounded = reduce_coupling.reduce(NETLIST)
    caps = capacitors(text)
    # 0.1 fF is 1% of BL0 (10.1) and of WLA0 (10.2): grounded on both
    assert "Cw3" not in caps
    # 0.1 fF is 6% of Q (1.6 fF): kept
    assert "Cw4" in caps
    assert (kept, grounded) == (5, 1)
    added = {words[0]: reduce_coupling.farads(words[2]) for name, words in caps.items() if name.startswith("Cg")}
    assert added == {"BL0": pytest.approx(0.1e-15), "WLA0": pytest.approx(0.1e-15)}


def test_total_capacitance_of_every_net_is_kept():
    def totals(text):
        total = {}
        for first, second, value in capacitors(text).values():
            for net in (first, second):
                total[net] = total.get(net, 0.0) + reduce_coupling.farads(value)
        return total
    before, after = totals(NETLIST), totals(reduce_coupling.reduce(NETLIST)[0])
    for net in ("BL0", "WLA0", "Q"):
        assert after[net] == pytest.approx(before[net])


def test_devices_and_ends_are_kept():
    text, _, _ = reduce_coupling.reduce(NETLIST)
    assert "X0 Q WLA0 X VSSA" in text
    assert text.rstrip().endswith(".ends array16x16")


def test_garbled_or_empty_input_fails():
    with pytest.raises(reduce_coupling.ReduceError):
        reduce_coupling.reduce(NETLIST.replace("0.1f\nCw4", "lots\nCw4"))
    with pytest.raises(reduce_coupling.ReduceError):
        reduce_coupling.reduce(".subckt a B\n.ends a\n")
