# ----------------------------------------------------------------------------
# test_extracted_loads.py  line loads read from an extracted array
# ----------------------------------------------------------------------------
import pytest

import extracted_loads
import wires_netlist

KINDS = extracted_loads.KINDS


def netlist(extra=(), skip=None):
    """An array subcircuit with known wiring: line k of each kind has k fF
    to VSSA, and BL3 also couples 2.5 fF to WLA3."""
    ports = " ".join(f"{kind}{index}" for kind in KINDS for index in range(16))
    lines = [f".subckt array16x16 {ports} VDDA VSSA"]
    count = 0
    for kind in KINDS:
        for index in range(16):
            if f"{kind}{index}" == skip:
                continue
            lines.append(f"Cw{count} {kind}{index} VSSA {index}f")
            count += 1
    lines.append(f"Cw{count} BL3 WLA3 2.5e-15")
    lines += list(extra)
    lines.append("X0 BL0 WL0 X VSSA sky130_fd_pr__nfet_01v8 w=0.56 l=0.15")
    lines.append(".ends array16x16")
    lines.append(".subckt other A")
    lines.append("C1 BL0 VSSA 1p")
    lines.append(".ends other")
    return "\n".join(lines) + "\n"


def periphery(kind):
    return {name: femto for name, femto, _ in wires_netlist.LOADS}[kind]


def test_heaviest_line_of_each_kind_with_its_periphery_run():
    loads = extracted_loads.line_loads(netlist())
    for kind in ("WL", "VVSS", "WLB"):
        assert loads[kind] == pytest.approx(15 + periphery(kind))
    assert loads["BL"] == pytest.approx(15 + periphery("BL"))


def test_coupling_counts_on_both_nets():
    heavy = netlist(extra=["Cw900 BL3 WLA3 20f"])
    loads = extracted_loads.line_loads(heavy)
    # BL3: 3 + 2.5 + 20 fF beats BL15 at 15 fF
    assert loads["BL"] == pytest.approx(25.5 + periphery("BL"))
    assert loads["WLA"] == pytest.approx(25.5 + periphery("WLA"))


def test_only_the_array_subcircuit_is_read():
    loads = extracted_loads.line_loads(netlist())
    assert loads["BL"] < 100


def test_scale_suffixes():
    assert extracted_loads.farads("3.5e-15") == pytest.approx(3.5e-15)
    assert extracted_loads.farads("3.5f") == pytest.approx(3.5e-15)
    assert extracted_loads.farads("0.2p") == pytest.approx(2e-13)


def test_line_with_no_wiring_fails():
    with pytest.raises(extracted_loads.LoadError):
        extracted_loads.line_loads(netlist(skip="VVSS7"))


def test_missing_subcircuit_fails():
    with pytest.raises(extracted_loads.LoadError):
        extracted_loads.line_loads(".subckt other A\n.ends other\n")


def test_garbled_capacitor_fails():
    with pytest.raises(extracted_loads.LoadError):
        extracted_loads.line_loads(netlist(extra=["Cw901 BL1 VSSA lots"]))


def test_measures_are_read_and_a_failed_one_has_no_value():
    log = "t_write0_ns         =  2.35720e+00\nnoise line\n"
    assert extracted_loads.figures(log) == {"t_write0_ns": pytest.approx(2.3572)}
    failed = extracted_loads.figures(
        "Error: measure  tx  when(WHEN) : out of interval\n"
        " .meas tran tx when v(a)=5 rise=1 failed!\n"
        "ty                  =   failed\n" + log)
    assert failed["tx"] is None and failed["ty"] is None
    assert failed["t_write0_ns"] == pytest.approx(2.3572)


def test_an_ngspice_error_raises():
    with pytest.raises(extracted_loads.LoadError):
        extracted_loads.figures("Error: unknown subckt: x1 a b nosuch\n")
    with pytest.raises(extracted_loads.LoadError):
        extracted_loads.figures("doAnalyses: TRAN:  Timestep too small; time = 1e-9\n")


def test_run_needs_the_signoff_environment(tmp_path):
    with pytest.raises(extracted_loads.LoadError):
        extracted_loads.run(tmp_path / "deck.sp", {})


def test_scale_multiplies_every_load():
    plain = extracted_loads.line_loads(netlist())
    heavy = extracted_loads.line_loads(netlist(), 1.2)
    for kind in KINDS:
        assert heavy[kind] == pytest.approx(1.2 * plain[kind])
