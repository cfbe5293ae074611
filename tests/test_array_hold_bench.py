# ----------------------------------------------------------------------------
# test_array_hold_bench.py  the hold benches count what feeds the array
# ----------------------------------------------------------------------------
import re

import pytest

import array_hold_bench

DECK = array_hold_bench.bench()
MACRO = array_hold_bench.macro_bench()
AVERAGE = re.compile(r"^\.meas tran (\w+)\s+avg (\S+) ", re.M)


def joined(deck):
    return deck.replace("\n+ ", " ")


def params(deck):
    """The param measures in deck order, as (name, expression)."""
    return re.findall(r"^\.meas tran (\w+)\s+param='([^']*)'", joined(deck), re.M)


def evaluate(deck, averages, vdd=1.65):
    """Every param measure, from the given averages; a measure that ngspice
    would fail stays out, so whatever uses it fails here too."""
    values = dict(averages, vdd=vdd)
    for name, expression in params(deck):
        values[name] = eval(expression.replace("+ +", "+"), {"__builtins__": {}}, dict(values))
    return values


def end_states(flipped=()):
    """Stored nodes at the end as the start set them, with the cells in
    flipped, given as (row, column), the other way round."""
    values = {}
    for r in range(16):
        for c in range(16):
            one = ((r + c) % 2 == 1) != ((r, c) in flipped)
            values[f"q_{r}_{c}"], values[f"qb_{r}_{c}"] = (1.65, 0.0) if one else (0.0, 1.65)
    return values


def supplies(**currents):
    return dict(end_states(), **currents)


def initial_states():
    """Node voltage that a hold switch sets for the operating point, as
    'vdd' or '0', for every array node."""
    states = {}
    for node, level in re.findall(r"^shold_\w+ (xarray\.\S+) (hold_high|0) hold_on 0 hold_sw on$", DECK, re.M):
        states[node] = "vdd" if level == "hold_high" else "0"
    return states


def held_terms():
    """The (high, low) measure names of every cell counted as held."""
    return re.findall(r"\((\w+)-(\w+) > 0\.8\*vdd\)", joined(DECK))


# ============================================================================
# the array alone
# ============================================================================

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


def test_lines_sit_at_their_hold_levels_as_in_the_macro():
    drivers = re.findall(r"^xd([a-z]+)(\d+) \1\2 (\S+) (\S+) \4 sky130_fd_pr__(\w+)_01v8 ", DECK, re.M)
    assert len(drivers) == 80
    assert len({(line, i) for line, i, _, _, _ in drivers}) == 80
    for line, _, gate, source, kind in drivers:
        if line == "vvss":
            assert (gate, source, kind) == ("0", "line_high", "pfet")
        else:
            assert (gate, source, kind) == ("gate_on", "line_low", "nfet")
    assert re.search(r"^vhigh\s+line_high 0 \{vdd\}$", DECK, re.M)
    assert re.search(r"^vlow\s+line_low\s+0 0$", DECK, re.M)


def test_leakage_is_averaged_over_the_last_microsecond():
    assert ".tran 10n 3000n" in DECK
    windows = {name: line for name, line in re.findall(r"^\.meas tran (\w+)\s+(avg .*)$", DECK, re.M)}
    assert set(windows) == {"i_vdda", "i_vhigh", "i_vssa", "i_vlow"}
    for line in windows.values():
        assert line.endswith("from=2000n to=3000n")


def test_array_current_of_known_supplies():
    # 5 nA from VDDA and 3 nA from the VVSS lines; 7 and 1 nA leave
    values = evaluate(DECK, supplies(i_vdda=-5e-9, i_vhigh=-3e-9, i_vssa=7e-9, i_vlow=1e-9))
    assert values["leak_na_per_bit"] == pytest.approx(8.0 / 256)
    assert values["vvss_na_per_bit"] == pytest.approx(3.0 / 256)
    assert values["vssa_na_per_bit"] == pytest.approx(7.0 / 256)
    assert values["kcl_error_pct"] == pytest.approx(0.0)


def test_array_current_follows_each_supply_alone():
    one = evaluate(DECK, supplies(i_vdda=-5e-9, i_vhigh=-1e-9, i_vssa=5e-9, i_vlow=1e-9))
    other = evaluate(DECK, supplies(i_vdda=-1e-9, i_vhigh=-5e-9, i_vssa=5e-9, i_vlow=1e-9))
    assert one["leak_na_per_bit"] == pytest.approx(other["leak_na_per_bit"])
    assert one["vvss_na_per_bit"] == pytest.approx(1.0 / 256)
    assert other["vvss_na_per_bit"] == pytest.approx(5.0 / 256)
    unbalanced = evaluate(DECK, supplies(i_vdda=-5e-9, i_vhigh=-5e-9, i_vssa=5e-9, i_vlow=0.0))
    assert unbalanced["kcl_error_pct"] == pytest.approx(50.0)


def test_a_failed_supply_measure_fails_the_figure():
    with pytest.raises(NameError):
        evaluate(DECK, supplies(i_vdda=-5e-9, i_vssa=5e-9, i_vlow=1e-9))


def test_cells_held_counts_a_flipped_cell_out():
    currents = dict(i_vdda=-5e-9, i_vhigh=-3e-9, i_vssa=7e-9, i_vlow=1e-9)
    assert evaluate(DECK, supplies(**currents))["cells_held"] == 256
    flipped = dict(end_states({(0, 0), (15, 14)}), **currents)
    assert evaluate(DECK, flipped)["cells_held"] == 254


# ============================================================================
# the macro
# ============================================================================

def macro_averages(drain=None):
    """Supplies of a known macro in hold, and every drain term of the VVSS
    drivers, zero unless drain gives it."""
    averages = {"i_vdd": -100e-9, "i_vdda": -5e-9, "i_vssa": 7e-9,
                "i_vlone_vdd1": -20e-12, "i_vlone_high1": -4e-12,
                "i_vlone_vdd0": -18e-12, "i_vlone_high0": -18e-12}
    for i in range(16):
        for device, _, _ in array_hold_bench.VVSS_DEVICES:
            for term, _ in array_hold_bench.DRAIN_TERMS:
                averages[f"vvss{i}_{device}_{term}"] = drain(i, device, term) if drain else 0.0
    return averages


def test_every_driver_term_is_averaged_on_its_own_device():
    found = dict(AVERAGE.findall(MACRO))
    saved = MACRO.split(".meas tran")[0]
    for i in range(16):
        for device, kind, _ in array_hold_bench.VVSS_DEVICES:
            for term, _ in array_hold_bench.DRAIN_TERMS:
                vector = f"@m.xmacro.xrowdec.xrow{i}.{device}.msky130_fd_pr__{kind}_01v8[{term}]"
                assert found[f"vvss{i}_{device}_{term}"] == vector
                assert vector in saved


def test_averages_cover_the_last_microsecond():
    names = [name for name, _ in AVERAGE.findall(MACRO)]
    assert len(names) == 7 + 16 * 3 * 4
    for name in names:
        assert re.search(rf"^\.meas tran {name}\s+avg \S+ from={{t_end-1u}} to={{t_end}}$", MACRO, re.M)


def test_vvss_current_of_known_drivers():
    # XM15 gives 200 pA out of its drain plus 1 pA of junction leakage,
    # XM9 and XM10 sink 10 and 20 pA: 171 pA a row into the array
    def drain(i, device, term):
        table = {("xm15", "id"): 200e-12, ("xm15", "ibd"): -1e-12,
                 ("xm9", "id"): 10e-12, ("xm10", "id"): 19e-12, ("xm10", "isub"): 1e-12}
        return table.get((device, term), 0.0)

    values = evaluate(MACRO, macro_averages(drain))
    assert values["i_vvss0"] == pytest.approx(171e-12)
    assert values["i_vvss"] == pytest.approx(16 * 171e-12)
    assert values["leak_na_per_bit"] == pytest.approx((5e-9 + 16 * 171e-12) * 1e9 / 256)
    assert values["vvss_na_per_bit"] == pytest.approx(16 * 171e-3 / 256)
    assert values["vssa_na_per_bit"] == pytest.approx(7.0 / 256)
    assert values["macro_na_per_bit"] == pytest.approx(105.0 / 256)


def test_each_row_counts_once_and_in_its_own_sign():
    def source(i, device, term):
        return (i + 1) * 1e-12 if (device, term) == ("xm15", "id") else 0.0

    values = evaluate(MACRO, macro_averages(source))
    for i in range(16):
        assert values[f"i_vvss{i}"] == pytest.approx((i + 1) * 1e-12)
    assert values["i_vvss"] == pytest.approx(136e-12)

    def sink(i, device, term):
        return (i + 1) * 1e-12 if (device, term) == ("xm9", "id") else 0.0

    assert evaluate(MACRO, macro_averages(sink))["i_vvss"] == pytest.approx(-136e-12)


def test_array_current_follows_vdda_and_vvss_alone():
    def source(i, device, term):
        return 1e-9 / 16 if (device, term) == ("xm15", "id") else 0.0

    one = macro_averages(source)
    other = dict(macro_averages(source), i_vdda=-1e-9, i_vssa=1e-9)
    assert evaluate(MACRO, one)["leak_na_per_bit"] == pytest.approx(6.0 / 256)
    assert evaluate(MACRO, other)["leak_na_per_bit"] == pytest.approx(2.0 / 256)


def test_lone_cells_sum_both_of_their_supplies():
    values = evaluate(MACRO, macro_averages())
    assert values["cell_leak1_na"] == pytest.approx(0.024)
    assert values["cell_leak0_na"] == pytest.approx(0.036)
    assert values["cell_leak_na"] == pytest.approx(0.030)


def test_a_failed_driver_measure_fails_the_figure():
    averages = macro_averages()
    del averages["vvss7_xm10_ibd"]
    with pytest.raises(NameError):
        evaluate(MACRO, averages)


def test_unknown_device_kind_is_refused():
    with pytest.raises(ValueError):
        array_hold_bench.drain_current("x", "xmacro.xm1", "bjt", "from=0 to=1")
