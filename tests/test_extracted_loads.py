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


# ---- drawn cells ----

def cell_lines(row, col, q_femto, qb_femto, skip_device=None, stray_net=None, neighbour=False):
    """The ten devices of one drawn cell, and its wiring: q_femto and
    qb_femto to VSSA, 0.5 fF from Q to QB, 60 aF from Q to its WLA, 30 aF
    from X to its BL, and with neighbour 70 aF from Q to the Q of the cell on
    its right."""
    n = f"xrow{row}_xcol{col}_"
    bl, wl, wla, wlb, vvss = f"BL{col}", f"WL{row}", f"WLA{col}", f"WLB{col}", f"VVSS{row}"
    pfet, nfet = "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__nfet_01v8"
    devices = [
        (f"{n}pq {wla} VDDA VDDA {pfet}", "w=0.84 l=0.15"),
        (f"{n}pqb {wlb} VDDA VDDA {pfet}", "w=0.84 l=0.15"),
        (f"{n}q {n}qb {n}pq VDDA {pfet}", "w=0.42 l=0.25"),
        (f"{n}qb {n}q {n}pqb VDDA {pfet}", "w=0.42 l=0.25"),
        (f"{n}q {n}qb VSSA VSSA {nfet}", "w=0.84 l=1"),
        (f"{n}qb {n}q VSSA VSSA {nfet}", "w=0.84 l=1"),
        (f"{n}q {wla} {n}x VSSA {nfet}", "w=0.56 l=0.15"),
        (f"{n}qb {wlb} {n}x VSSA {nfet}", "w=0.56 l=0.15"),
        (f"{stray_net or bl} {wl} {n}x VSSA {nfet}", "w=0.56 l=0.15"),
        (f"{n}x {n}qb {vvss} VSSA {nfet}", "w=0.56 l=0.15"),
    ]
    lines = []
    for index, (nets, size) in enumerate(devices):
        if index != skip_device:
            lines.append(f"Xd{row}_{col}_{index} {nets} ad=0.1 pd=1 as=0.1 ps=1 {size}")
    lines += [
        f"Cq{row}_{col} {n}q VSSA {q_femto}f",
        f"Cqb{row}_{col} {n}qb VSSA {qb_femto}f",
        f"Cx{row}_{col} {n}x VSSA 0.4f",
        f"Cqq{row}_{col} {n}q {n}qb 0.5f",
        f"Cwla{row}_{col} {n}q {wla} 60e-18",
        f"Cbl{row}_{col} {n}x {bl} 30e-18",
    ]
    if neighbour:
        lines.append(f"Cnb{row}_{col} {n}q xrow{row}_xcol{col + 1}_q 70e-18")
    return lines


def array(cells):
    """The line netlist with the given cell lines added inside the array."""
    return netlist(extra=[line for lines in cells for line in lines])


def test_drawn_cell_has_its_devices_and_wiring():
    cells = extracted_loads.drawn_cells(array([cell_lines(0, 0, 1.0, 1.2, neighbour=True),
                                               cell_lines(0, 1, 1.0, 1.0)]))
    cell = cells[(0, 0)]
    assert len(cell.devices) == 10
    # Q: 1.0 to VSSA, 0.5 to QB, 0.06 to WLA, 0.07 to the neighbour
    assert cell.wiring["q"] == pytest.approx(1.63e-15)
    assert cell.wiring["qb"] == pytest.approx(1.7e-15)
    text = cell.text("sedf10t_r0c0")
    assert text.splitlines()[0] == ".subckt sedf10t_r0c0 BL WL WLA WLB VVSS VDD VSS"
    assert "Xd0_0_9 x qb VVSS VSS sky130_fd_pr__nfet_01v8" in text
    assert "Xd0_0_8 BL WL x VSS" in text
    # own couplings stay couplings, the neighbour's is grounded
    assert "Cqq0_0 q qb 5e-16" in text
    assert "Cwla0_0 q WLA 6e-17" in text
    assert "Cnb0_0 q VSS 7e-17" in text
    assert cell.text("x", scale=2.0).count("Cqq0_0 q qb 1e-15") == 1


def test_worst_cell_in_both_orders():
    light, heavy = cell_lines(0, 0, 1.0, 1.2), cell_lines(1, 0, 1.1, 1.3)
    for order in ([light, heavy], [heavy, light]):
        cells = extracted_loads.drawn_cells(array(order))
        assert extracted_loads.worst_cell(cells) == (1, 0)
    # of equal cells, the first by row and column
    for order in ([cell_lines(3, 2, 1, 1), cell_lines(2, 5, 1, 1)],
                  [cell_lines(2, 5, 1, 1), cell_lines(3, 2, 1, 1)]):
        cells = extracted_loads.drawn_cells(array(order))
        assert extracted_loads.worst_cell(cells) == (2, 5)


def test_names_resolve_around_the_worst_cell():
    lines = [cell_lines(row, col, 1.0, 1.2) for row in range(16) for col in (0, 1)]
    lines.append(cell_lines(4, 1, 1.5, 1.5))
    lines.remove(cell_lines(4, 1, 1.0, 1.2))
    cells = extracted_loads.drawn_cells(array(lines))
    worst = extracted_loads.worst_cell(cells)
    assert worst == (4, 1)
    resolve = extracted_loads.resolve
    assert resolve("worst", cells, worst) == (4, 1)
    assert resolve("worst_column1", cells, worst) == (0, 1)
    assert resolve("worst_column4", cells, worst) == (3, 1)
    assert resolve("worst_column5", cells, worst) == (5, 1)
    assert resolve("worst_column15", cells, worst) == (15, 1)
    assert resolve("worst_row1", cells, worst) == (4, 0)
    assert resolve("r7c0", cells, worst) == (7, 0)
    for bad in ("worst_row2", "worst_column16", "worst_column0", "r16c0", "r1c9", "best"):
        with pytest.raises(extracted_loads.LoadError):
            resolve(bad, cells, worst)


def test_deck_gets_the_cells_it_names():
    cells = extracted_loads.drawn_cells(array([cell_lines(0, 0, 1, 1), cell_lines(1, 0, 2, 2)]))
    deck = "title\nxa bl0 wl0 a b c vdd 0 sedf10t_worst\nxb bl0 wl1 a b c vdd 0 sedf10t_r0c0\n"
    text, worst = extracted_loads.drawn_text(deck, cells)
    assert worst == (1, 0)
    assert ".subckt sedf10t_worst " in text and ".subckt sedf10t_r0c0 " in text
    assert "row 1, column 0" in text.split(".ends sedf10t_r0c0")[1]
    with pytest.raises(extracted_loads.LoadError):
        extracted_loads.drawn_text("title\nxa a b c d e f g sedf10t\n", cells)


def test_line_loads_leave_the_drawn_couplings_to_the_cells():
    cells_text = array([cell_lines(0, 0, 1, 1), cell_lines(1, 0, 1, 1)])
    loads, _ = extracted_loads.bench_loads(cells_text)
    # BL0 has 0 fF to VSSA and 30 aF to each cell's X; WLA15 is the heaviest
    # WLA at 15 fF, and WLA0 gives 60 aF to each cell's Q
    assert loads["BL_cell"] == pytest.approx(0.03)
    assert loads["WLA_cell"] == pytest.approx(0.06)
    assert loads["WLA"] == pytest.approx(15 + periphery("WLA"))
    assert loads["BL"] == pytest.approx(15 + periphery("BL"))
    assert loads["WL_cell"] == 0 and loads["VVSS_cell"] == 0
    plain = extracted_loads.line_loads(cells_text)
    assert plain["WLA"] == pytest.approx(15 + periphery("WLA"))


def test_own_couplings_are_taken_off_the_heaviest_line():
    heavy = netlist(extra=cell_lines(0, 15, 1, 1) + ["Cw950 WLA15 VSSA 1f"])
    loads, _ = extracted_loads.bench_loads(heavy)
    # WLA15: 15 + 1 fF of wiring, 60 aF to the cell's Q carried by the cell
    assert loads["WLA"] == pytest.approx(16 + periphery("WLA"))
    assert extracted_loads.line_loads(heavy)["WLA"] == pytest.approx(16.06 + periphery("WLA"))


def test_garbled_cells_fail():
    # a coupling to a cell that has no devices
    with pytest.raises(extracted_loads.LoadError):
        extracted_loads.drawn_cells(array([cell_lines(0, 0, 1, 1, neighbour=True)]))
    with pytest.raises(extracted_loads.LoadError):
        extracted_loads.drawn_cells(array([cell_lines(0, 0, 1, 1, skip_device=3)]))
    cells = extracted_loads.drawn_cells(array([cell_lines(0, 0, 1, 1, stray_net="BL1")]))
    with pytest.raises(extracted_loads.LoadError):
        cells[(0, 0)].text("sedf10t_r0c0")
    joined = cell_lines(0, 0, 1, 1)
    joined[0] = joined[0].replace("VDDA VDDA", "xrow0_xcol1_q VDDA", 1)
    with pytest.raises(extracted_loads.LoadError):
        extracted_loads.drawn_cells(array([joined]))
    no_q = [line for line in cell_lines(0, 0, 1, 1)
            if not line.startswith(("Cq0_0", "Cqq0_0", "Cwla0_0"))]
    cells = extracted_loads.drawn_cells(array([no_q]))
    with pytest.raises(extracted_loads.LoadError):
        extracted_loads.worst_cell(cells)
    with pytest.raises(extracted_loads.LoadError):
        extracted_loads.worst_cell({})

