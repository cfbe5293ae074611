# ----------------------------------------------------------------------------
# read_window_bench.py  writes the read-window bench of one column
# ----------------------------------------------------------------------------
"""Writes benches/read_window.sp: column 0 with its 16 cells, the two read
rows in full, and every periphery block that times a read, driven by the
synthesised sequencer, with the accesses as close together as their windows
allow."""

import sys

import cell_hold

ROWS = 16
COLUMNS = 16
READ_ZERO_ROW = 5
READ_ONE_ROW = 10
EDGE_NS = 0.1
RESET_NS = 13.0
FIRST_NS = 17.0
LOW_NS = 3.0
CAPTURE_NS = 2.5

# Period of the bench's clock, by supply: each access's windows close a few
# ns before the next edge (the row read_window_whole holds it), at 1.2 V too.
# The clock falls, and the inputs change, LOW_NS before the next edge, after
# every window has closed, as at 20 MHz: falling 15 ns after the edge at ss,
# inside the access, moved the sequencer's windows by up to 0.17 ns. At
# 1.35 V the period stays 50 ns, since a write 30 ns after the last one moved
# its window by up to 74 ps at ss.
PERIOD = "{vdd > 1.6 ? 12n : (vdd > 1.45 ? 18n : (vdd > 1.3 ? 50n : 60n))}"
ACCESSES = 3

# The measured switching point of the mux and latch path as a share of VDD,
# highest of benches/latch_switch.sp over every corner and 30 samples (0.721
# at fs, sample 20), rounded up.
SWITCH_HIGH = 0.73

# Ramp of BL0 up and back down, in reset, for the trip of its own inverter.
TRIP_START_NS = 0.5
TRIP_RAMP_NS = 6.0


def level(bit):
    return "{vdd}" if bit else "0"


def at(cycle, offset=0.0):
    """A time cycle periods after the first edge, plus offset ns."""
    text = f"first+{cycle:g}*period"
    if offset:
        text += f"{offset:+g}n"
    return "{" + text + "}"


def pwl(name, points):
    """A source of (time, level) points; a time is a number of ns or text."""
    body = " ".join(f"{t:g}n {v}" if isinstance(t, (int, float)) else f"{t} {v}" for t, v in points)
    return f"v{name:<6} stim_{name:<6} 0 pwl(0 0 {body})"


def bus_points(values):
    """Edges of one input that changes at the falling clock edge before each
    access, or in reset before the first."""
    points, previous = [], 0
    for cycle, value in enumerate(values):
        if value != previous:
            if cycle == 0:
                points += [(RESET_NS / 2, level(previous)), (RESET_NS / 2 + EDGE_NS, level(value))]
            else:
                points += [(at(cycle, -LOW_NS), level(previous)),
                           (at(cycle, EDGE_NS - LOW_NS), level(value))]
            previous = value
    return points


def stored(row, col):
    """Q of every cell: 0 is the value whose read pulls BL down."""
    if row == READ_ZERO_ROW:
        return 0
    if row == READ_ONE_ROW:
        return 0 if 1 <= col <= 3 else 1
    return 1


def cells():
    """(row, column) of every cell: all of column 0 and of the two read rows."""
    placed = [(row, 0) for row in range(ROWS)]
    placed += [(row, col) for row in (READ_ZERO_ROW, READ_ONE_ROW) for col in range(1, COLUMNS)]
    return sorted(placed)


def line_load(kind, drawn):
    """Wire load of a line that carries drawn of its 16 cells."""
    if drawn == ROWS:
        return f"{{c_{kind}}}"
    return f"{{c_{kind}+{ROWS - drawn}*c_{kind}_cell}}"


def measures():
    """The bench's measures, on the nets of the sequencer's outputs, BL0, the
    first sense block and the first capture flop."""
    trip_end = TRIP_START_NS + 2 * TRIP_RAMP_NS
    return f"""* trip of the inverter on BL0
.meas tran trip_rise find v(bl0) when v(xsense0.sense0)=v(bl0) cross=1 from={TRIP_START_NS:g}n to={trip_end:g}n
.meas tran trip_fall find v(bl0) when v(xsense0.sense0)=v(bl0) cross=2 from={TRIP_START_NS:g}n to={trip_end:g}n
.meas tran trip_mv     param='(trip_rise + trip_fall)/2*1e3'
.meas tran trip_lag_mv param='(trip_rise - trip_fall)/2*1e3'

* setup margin, read of 0
* From the latch node rising through the highest switching point to the
* latch's own enable falling through 90%, where latch_switch.sp reads the
* node. sense_margin_ns runs from the inverter's output at 50% to SAE at
* 50% on the sequencer's pin, for comparison with earlier runs.
.meas tran t_latch_rise when v(xsense0.latch)={{switch_high*vdd}} rise=1 td={at(0)}
.meas tran t_latch_shut when v(xsense0.sae_local)={{0.9*vdd}} fall=1 td={at(0)}
.meas tran t_sense_rise when v(xsense0.sense0)={{vdd/2}} rise=1 td={at(0)}
.meas tran t_sae_close  when v(sae)={{vdd/2}} fall=1 td={at(0)}
.meas tran setup_ns        param='(t_latch_shut - t_latch_rise)*1e9'
.meas tran sense_margin_ns param='(t_sae_close - t_sense_rise)*1e9'

* margin of the read of 1
* BL0 where the latch's own enable has fallen through 10% in the second read,
* the end of the close, less this sample's trip. BL0 only droops through
* the read, so no earlier instant is lower. latch_close_mv is the latch node
* at the same instant, bl_droop_mv the bitline's fall from VDD.
.meas tran bl_close    find v(bl0)           when v(xsense0.sae_local)={{0.1*vdd}} fall=1 td={at(1)}
.meas tran latch_close find v(xsense0.latch) when v(xsense0.sae_local)={{0.1*vdd}} fall=1 td={at(1)}
.meas tran one_margin_mv  param='bl_close*1e3 - trip_mv'
.meas tran latch_close_mv param='latch_close*1e3'
.meas tran bl_droop_mv    param='(vdd - bl_close)*1e3'

* whole accesses
* Each read ends when the sequencer turns the word's pull-down back on (tap
* 10); whole_ns is the least time from there to the next edge.
.meas tran t_end0 when v(wpd0)={{vdd/2}} rise=1 td={at(0)}
.meas tran t_end1 when v(wpd0)={{vdd/2}} rise=1 td={at(1)}
.meas tran whole_ns param='min(first + period - t_end0, first + 2*period - t_end1)*1e9'

* captured data
.meas tran q_read0 find v(cap_q0) at={at(1, CAPTURE_NS)}
.meas tran q_read1 find v(cap_q0) at={at(2, CAPTURE_NS)}
.meas tran ok_read0 param='q_read0 < 0.5*vdd ? 1 : 0'
.meas tran ok_read1 param='q_read1 > 0.5*vdd ? 1 : 0'
.meas tran bits_right   param='ok_read0 + ok_read1'
.meas tran bits_checked param='2'
.meas tran bit_errors   param='bits_checked - bits_right'
.end"""


def deck():
    out = []
    add = out.append
    add("ottram read window of one column through the sequencer")
    add("""* ----------------------------------------------------------------------------
* read_window.sp  read window of one column over mismatch
* ----------------------------------------------------------------------------
* Generated by scripts/read_window_bench.py; edit that script, not this file.
* Column 0 holds its 16 cells; rows 5 and 10, the two rows read, hold all 16
* of theirs, so WL and VVSS carry their real load and VVSS5 sinks 16 read
* currents. The other columns carry only those two cells. Every block that
* times a read is the real one: the sequencer's kit cells, rowdec, coldrv,
* 16 colio, the four sense blocks and the capture flops.
* Row 5, column 0 stores 0 and is read first, so BL0 must fall through the
* skewed inverter's trip before SAE closes. Row 10, column 0 stores 1 and is
* read next, so BL0 must stay high while the other cells leak. Every other
* cell of column 0 stores 1: its QB is low, so X sits near ground and its M9
* leaks BL0 down. A cell storing 0 holds X at its VVSS, at VDD in hold, and
* draws nothing. In the second read the cell of row 5 is therefore the one
* of the 15 that cannot leak; no write is made between the reads, because
* this bench judges the read windows and not the write windows.
* Row 10 stores 0 on columns 1 to 3, so the other three mux inputs of sense 0
* swing against the selected one in the read of 1.
* At 1.65 V and 1.5 V the clock runs faster than 20 MHz: every window is
* timed by the sequencer's own taps, the bitline is held low between
* accesses, and the clock falls only after every window has closed. At 1.35 V
* it runs at 20 MHz. whole_ns holds every read whole before the next edge.

* wire loads
* One a line kind, set from the extracted array by benches/extracted_loads.py,
* which runs this deck; --at load_scale=1.2 scales them all, and the drawn
* cells' wiring with them.""")
    add(f"""
* switching point of the mux and latch path
* The highest latch node, as a share of VDD, at which a close of
* benches/latch_switch.sp still latched 0, over the five corners and 30
* samples each, where the latch's own enable fell through 90%.
.param switch_high = {SWITCH_HIGH}""")
    add("""
* simulator
* Device bypass stays off, as in the macro benches. A tight truncation-error
* tolerance (trtol=1) keeps the edges to within a few ps with steps of up to
* 0.25 ns, where fixed 0.1 ns steps took twice as long. Steps of up to 1 ns
* moved the setup margin by 50 ps at ff. The print step equals the cap; a
* 20 ps print step gave the same figures in a sample at tt and took 12%
* longer.
* noopiter sends the operating point straight to gmin stepping: the direct
* attempt never converged here (the kit flops and the cells' held nodes),
* and its 100 iterations cost about 9 s of CPU a sample; the figures of a
* sample at ss came out the same to six digits.
.option klu bypass=0 trtol=1 noopiter

* supplies
vdd    vdd    0 {vdd}
vbench vbench 0 {vdd}
""")
    add(f"* stimulus sources, a read of row {READ_ZERO_ROW} then of row {READ_ONE_ROW}, word 0")
    add(f"* Inputs change at the falling clock edge, {LOW_NS:g} ns before their access. The third")
    add("* rising edge captures the second read, and the run ends soon after it.")
    add(f".param first = {FIRST_NS:g}n")
    add(f".param period = {PERIOD}")
    clock = []
    for cycle in range(ACCESSES):
        clock += [(at(cycle), 0), (at(cycle, EDGE_NS), "{vdd}"),
                  (at(cycle + 1, -LOW_NS), "{vdd}"), (at(cycle + 1, EDGE_NS - LOW_NS), 0)]
    add(pwl("clk", clock))
    add(pwl("rst_n", [(RESET_NS, 0), (RESET_NS + EDGE_NS, "{vdd}")]))
    rows = [READ_ZERO_ROW, READ_ONE_ROW, READ_ONE_ROW]
    for bit in range(4):
        points = bus_points([(row >> bit) & 1 for row in rows])
        add(pwl(f"addr{bit}", points) if points else f"vaddr{bit:<2} stim_addr{bit:<2} 0 0")
    for name in ("wsel0", "wsel1", "we", "din0", "din1", "din2", "din3"):
        add(f"v{name:<6} stim_{name:<6} 0 0")

    trip_end = TRIP_START_NS + 2 * TRIP_RAMP_NS
    add(f"""
* trip of the skewed inverter that reads BL0
* While the sequencer is held in reset, btrip forces BL0 up to VDD and back
* down through 0.1 ohm, and the inverter's trip is where its output crosses
* its input; the mean of both ramps cancels its lag. Outside the ramp
* trip_force sits at -1 V, where btrip carries no current and adds no
* conductance, so nothing stands on BL0 in the reads. A trip taken so keeps
* this sample's own mismatch, which a replica inverter would not.
vtrip trip_force 0 pwl(0 -1 {TRIP_START_NS:g}n -1 {TRIP_START_NS + EDGE_NS:g}n 0 {TRIP_START_NS + TRIP_RAMP_NS:g}n {{vdd}} {trip_end:g}n 0 {trip_end + EDGE_NS:g}n -1)
btrip 0 bl0 i = v(trip_force) > 0 ? 10*(v(trip_force) - v(bl0)) : 0""")

    add("\n* input buffers")
    for name in ("clk", "rst_n", "addr0", "addr1", "addr2", "addr3", "wsel0", "wsel1", "we",
                 "din0", "din1", "din2", "din3"):
        add(f"xb{name:<6} stim_{name:<6} 0 0 vbench vbench in_{name:<6} sky130_fd_sc_hd__buf_2")

    add("""
* sequencer
xseq in_clk in_rst_n in_addr0 in_addr1 in_addr2 in_addr3 in_wsel0 in_wsel1 in_we
+ in_din0 in_din1 in_din2 in_din3 a0 a1 a2 a3 sel0 sel1 sel2 sel3 d0 d1 d2 d3
+ wlen vlow wena wenb wpd0 wpd1 wpd2 wpd3 pre_b0 pre_b1 pre_b2 pre_b3 sae
+ vdd 0 ottram_seq

* row decoder and column driver""")
    add("xrowdec a0 a1 a2 a3 wlen vlow")
    add("+ " + " ".join(f"wl{r}" for r in range(ROWS)))
    add("+ " + " ".join(f"vvss{r}" for r in range(ROWS)) + " vdd 0 rowdec")
    add("xcoldrv sel0 sel1 sel2 sel3 d0 d1 d2 d3 wena wenb")
    add("+ " + " ".join(f"wla{c}" for c in range(COLUMNS)))
    add("+ " + " ".join(f"wlb{c}" for c in range(COLUMNS)) + " vdd 0 coldrv")

    add("\n* precharge and pull-down, word c%4 of column c")
    for c in range(COLUMNS):
        add(f"xcolio{c:<2} bl{c:<2} pre_b{c % 4} wpd{c % 4} vdd 0 colio")

    add("\n* sense, bit b on columns 4b to 4b+3, and capture flops")
    for b in range(4):
        bls = " ".join(f"bl{4 * b + w}" for w in range(4))
        add(f"xsense{b} {bls} sel0 sel1 sel2 sel3 sae dout{b} vdd 0 sense")
    for b in range(4):
        add(f"cdout{b} dout{b} 0 10f")
    for b in range(4):
        add(f"xcap{b}  in_clk dout{b} 0 0 vbench vbench cap_q{b} sky130_fd_sc_hd__dfxtp_1")

    add("""
* cells
* Each is the drawn cell of its own row and column, written into the run by
* benches/extracted_loads.py from the extracted array with its devices and
* node wiring.""")
    for row, col in cells():
        add(f"xr{row}c{col} bl{col} wl{row} wla{col} wlb{col} vvss{row} vdd 0 sedf10t_r{row}c{col}")

    add("""
* extracted wire loads
* A line that carries only some of its 16 cells also takes the couplings of
* those left out.""")
    placed = cells()
    for c in range(COLUMNS):
        add(f"cbl{c}  bl{c}  0 {line_load('bl', sum(1 for _, col in placed if col == c))}")
    for r in range(ROWS):
        drawn = sum(1 for row, _ in placed if row == r)
        add(f"cwl{r}  wl{r}  0 {line_load('wl', drawn)}")
        add(f"cvvss{r} vvss{r} 0 {line_load('vvss', drawn)}")
    for c in range(COLUMNS):
        drawn = sum(1 for _, col in placed if col == c)
        add(f"cwla{c} wla{c} 0 {line_load('wla', drawn)}")
        add(f"cwlb{c} wlb{c} 0 {line_load('wlb', drawn)}")

    add("\n* stored data and the output latches")
    add("* Every latch starts opposite to the first read, so both reads flip it. A")
    add("* switch holds each node for the operating point (scripts/cell_hold.py).")
    add(cell_hold.HEADER)
    levels = []
    for r, c in cells():
        q = stored(r, c)
        levels += [(f"xr{r}c{c}.q", q), (f"xr{r}c{c}.qb", 1 - q)]
    for b in range(4):
        levels += [(f"xsense{b}.latch", 0), (f"xsense{b}.latch_bar", 1)]
    for line in cell_hold.hold_lines(levels):
        add(line)
    add(f"""
.tran 0.25n {at(ACCESSES - 1, CAPTURE_NS + 0.5)} 0 0.25n
.save v(sae) v(bl0) v(wpd0) v(xsense0.sense0) v(xsense0.latch) v(xsense0.sae_local) v(cap_q0)
""")
    add(measures())
    return "\n".join(out) + "\n"


def main(argv):
    path = argv[1] if len(argv) > 1 else "benches/read_window.sp"
    with open(path, "w") as handle:
        handle.write(deck())
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
