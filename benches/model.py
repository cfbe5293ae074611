# ----------------------------------------------------------------------------
# model.py  model bench: block simulations, model and macro read
# ----------------------------------------------------------------------------
"""Runs the block simulations that give the model's parameters at one
corner, the model itself, and the extracted macro's read access it is
judged against, and prints every figure as "name = number".

Each deck includes $SIGNOFF_HEADER and $SIGNOFF_NETLIST and runs in
$SIGNOFF_DIR with the start-up file in $SPICE_USERINIT_DIR (one thread).
The supplies of the model are those of SUPPLIES; the corner's own supply
must be one of them. Mismatch decks switch the kit's mismatch on after the
header, whose seed signoff derives from $SIGNOFF_SEED (the header's own
seed when no sample is asked for); each instance draws its own devices.
The script exits non-zero when ngspice fails, a measure fails, or an input
is missing.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "model"))

import extracted_loads  # noqa: E402
import ottram_model as model  # noqa: E402

SUPPLIES = (1.2, 1.35, 1.5, 1.65)
READ_SAMPLES = 32
WRITE_SAMPLES = 16
TRIP_STEP = 0.005
READ_STEP = 0.05
READ_FLOOR = 0.3
# A bitline is precharged a little above VDD: WL's rise couples it up.
READ_CEILING = 1.1
KIT = "sky130_fd_sc_hd"

# sequencer bench timing
RESET_NS = 5.0
SEQUENCER_CLOCK_NS = 8.0
# Run length after the clock edge: the delay chain's ten taps take about
# 40 ns at ss and 1.2 V, 16 ns at 1.35 V.
SEQUENCER_SPAN_NS = {1.2: 48.0, 1.35: 26.0, 1.5: 18.0, 1.65: 14.0}

# macro read, one access of a row of zeros
MACRO_CLOCK_NS = 10.0
MACRO_STOP_NS = 30.0
MACRO_ROW = 6

# step limit of the timing decks
# With 0.25 ns steps the kit gates' edges come out late, by about a tenth of
# a tap a tap at ss (design notes 12); 0.05 ns times them to a few ps.
STEP_NS = 0.05
READ_STIMULUS = ROOT / "build" / "stim" / "read.spice"
FIXTURE = ROOT / "benches" / "fixture.spice"

WINDOWED = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s+(from|targ)=")
SEED = re.compile(r"^\s*\.option\s+seed\s*=\s*(\d+)", re.IGNORECASE | re.MULTILINE)


class BenchError(Exception):
    pass


def tag(supply):
    return f"{supply:.2f}".replace(".", "v")


# ============================================================================
# ngspice
# ============================================================================

class Simulator:
    def __init__(self, environment):
        try:
            self.header = environment["SIGNOFF_HEADER"]
            self.netlist = environment["SIGNOFF_NETLIST"]
            self.folder = Path(environment["SIGNOFF_DIR"])
            environment["SPICE_USERINIT_DIR"]
        except KeyError as error:
            raise BenchError(f"{error.args[0]} is not set") from None
        header = Path(self.header).read_text()
        seed = SEED.search(header)
        if not seed:
            raise BenchError("the header sets no seed")
        self.seed = int(seed.group(1))
        self.netlist_text = Path(self.netlist).read_text()

    def run(self, name, title, body, mismatch=False, expect=()):
        """Runs one deck; returns its measures, all of which must be read."""
        lines = [title, f".include {self.header}", f".include {self.netlist}"]
        if mismatch:
            lines.append(".param MC_MM_SWITCH=1")
        text = "\n".join(lines + [body, ".end", ""])
        (self.folder / f"{name}.sp").write_text(text)
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=self.folder,
                                capture_output=True, text=True)
        log = result.stdout + result.stderr
        (self.folder / f"{name}.log").write_text(log)
        if result.returncode != 0:
            raise BenchError(f"ngspice exited with {result.returncode} on {name}; see {name}.log")
        try:
            values = extracted_loads.figures(log)
        except extracted_loads.LoadError as error:
            raise BenchError(f"{name}: {error}") from None
        # measures printed with their window or edges, as integ and trig/targ print them
        for line in log.splitlines():
            match = WINDOWED.match(line)
            if match and match.group(1) not in values:
                values[match.group(1)] = float(match.group(2))
        failed = [key for key, value in values.items() if value is None]
        missing = [key for key in expect if key not in values]
        if failed or missing:
            raise BenchError(f"{name}: measures failed or missing: {', '.join(failed + missing)}")
        return values

    def table(self, name):
        """Columns written by wrdata with a header line of vector names."""
        path = self.folder / name
        if not path.exists():
            raise BenchError(f"ngspice wrote no {name}")
        lines = path.read_text().splitlines()
        if len(lines) < 3:
            raise BenchError(f"{name} holds no data")
        names = lines[0].split()
        data = np.loadtxt(lines[1:], ndmin=2)
        if data.shape[1] != len(names):
            raise BenchError(f"{name}: {data.shape[1]} columns for {len(names)} names")
        return {key: data[:, index] for index, key in enumerate(names)}


def pwl(points):
    return "pwl(" + " ".join(f"{t:.4f}n {v:.4f}" for t, v in points) + ")"


def pulses(vdd, windows, edge=0.1):
    """Low level with one high pulse per (open, close) window, in ns."""
    points = [(0.0, 0.0)]
    for start, stop in windows:
        points += [(start, 0.0), (start + edge, vdd), (stop, vdd), (stop + edge, 0.0)]
    return pwl(points)


def buffer(name, source, out):
    return f"x{name} {source} 0 0 vbench vbench {out} {KIT}__buf_2"


def cell_ic(name, q, vdd):
    return f".ic v({name}.q)={vdd if q else 0} v({name}.qb)={0 if q else vdd}"


# ============================================================================
# DC: trip point and read current
# ============================================================================

def trip_deck(supplies, count):
    """count skewed inverters on one swept input."""
    lines = ["vdd vdd 0 1.5", "vin in 0 0"]
    lines += [f"xtrip{k} in trip{k} vdd 0 sense_skew" for k in range(count)]
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=7"]
    for supply in supplies:
        lines += [f"alter vdd dc = {supply}", f"dc vin 0 {supply} {TRIP_STEP}",
                  f"wrdata trip_{tag(supply)}.txt " + " ".join(f"v(trip{k})" for k in range(count))]
    lines.append(".endc")
    return "\n".join(lines)


def read_deck(supplies, count):
    """count cells reading 0, four to a rowdec row as in a read of one word,
    their bitlines swept together over the swing."""
    lines = ["vdd vdd 0 1.5", "vbench vbench 0 1.5", "vbl blsweep 0 0",
             buffer("bhigh", "vbench", "high")]
    for row in range(count // 4):
        lines.append(f"xrow{row} high high high wl{row} vvss{row} vdd 0 rowdec_row")
    nodeset = []
    for k in range(count):
        row = k // 4
        lines.append(f"vm{k} blsweep bl{k} 0")
        lines.append(f"xcell{k} bl{k} wl{row} 0 0 vvss{row} vdd 0 sedf10t")
        nodeset.append(f"v(xcell{k}.q)=0 v(xcell{k}.qb)=1.2")
    lines.append(".nodeset " + " ".join(nodeset))
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=7"]
    for supply in supplies:
        low = round(READ_FLOOR * supply, 3)
        lines += [f"alter vdd dc = {supply}", f"alter vbench dc = {supply}",
                  f"dc vbl {low} {round(READ_CEILING * supply, 3)} {READ_STEP}",
                  f"wrdata read_{tag(supply)}.txt "
                  + " ".join(f"i(vm{k})" for k in range(count)) + " v(vvss0)"]
    lines.append(".endc")
    return "\n".join(lines)


def dc_figures(sim, supplies, count, mismatch):
    kind = "mismatch" if mismatch else "nominal"
    sim.run(f"trip_{kind}", f"ottram model trip points, {kind}", trip_deck(supplies, count),
            mismatch=mismatch)
    for supply in supplies:
        (sim.folder / f"trip_{tag(supply)}.txt").rename(sim.folder / f"trip_{kind}_{tag(supply)}.txt")
    sim.run(f"read_{kind}", f"ottram model read current, {kind}", read_deck(supplies, count),
            mismatch=mismatch)
    result = {}
    for supply in supplies:
        (sim.folder / f"read_{tag(supply)}.txt").rename(sim.folder / f"read_{kind}_{tag(supply)}.txt")
        trip = sim.table(f"trip_{kind}_{tag(supply)}.txt")
        read = sim.table(f"read_{kind}_{tag(supply)}.txt")
        sweep_in = trip[next(iter(trip))]
        v_trip = np.array([model.trip_point(sweep_in, trip[f"v(trip{k})"], supply / 2)
                           for k in range(count)])
        v_bl = read[next(iter(read))]
        currents = [read[f"i(vm{k})"] for k in range(count)]
        result[supply] = {"v_trip": v_trip, "v_bl": v_bl, "i_bl": currents,
                          "vvss": read["v(vvss0)"]}
    return result


# ============================================================================
# timing of the sequencer and decoder
# ============================================================================

def sequencer_inputs(vdd, clock):
    """Kit-buffered inputs of one read of row 6, word 0, at clock (ns)."""
    lines = [f"vclk stim_clk 0 {pwl([(0, 0), (clock, 0), (clock + 0.1, vdd)])}",
             f"vrst_n stim_rst_n 0 {pwl([(0, 0), (RESET_NS, 0), (RESET_NS + 0.1, vdd)])}",
             "vaddr0 stim_addr0 0 0",
             f"vaddr1 stim_addr1 0 {pwl([(0, 0), (2, 0), (2.1, vdd)])}",
             f"vaddr2 stim_addr2 0 {pwl([(0, 0), (2, 0), (2.1, vdd)])}",
             "vaddr3 stim_addr3 0 0", "vwsel0 stim_wsel0 0 0", "vwsel1 stim_wsel1 0 0",
             "vwe stim_we 0 0"]
    lines += [f"vdin{bit} stim_din{bit} 0 0" for bit in range(4)]
    return lines


PORTS = ("clk", "rst_n", "addr0", "addr1", "addr2", "addr3", "wsel0", "wsel1", "we",
         "din0", "din1", "din2", "din3")


def timing_deck(vdd, loads):
    """One read of row 6, word 0, through the kit input buffers, the
    sequencer, rowdec, coldrv, 16 colio and the four sense blocks; row 6
    carries its 16 cells, all storing 1, so no bitline falls in a read."""
    clock = SEQUENCER_CLOCK_NS
    lines = [f"vdd vdd 0 {vdd}", f"vbench vbench 0 {vdd}"] + sequencer_inputs(vdd, clock)
    lines += [buffer(f"b{port}", f"stim_{port}", f"in_{port}") for port in PORTS]
    lines.append("xseq " + " ".join(f"in_{port}" for port in PORTS)
                 + " a0 a1 a2 a3 sel0 sel1 sel2 sel3 d0 d1 d2 d3 wlen vlow wena wenb"
                 + " wpd0 wpd1 wpd2 wpd3 pre_b0 pre_b1 pre_b2 pre_b3 sae vdd 0 ottram_seq")
    lines.append("xrowdec a0 a1 a2 a3 wlen vlow " + " ".join(f"wl{r}" for r in range(16))
                 + " " + " ".join(f"vvss{r}" for r in range(16)) + " vdd 0 rowdec")
    lines.append("xcoldrv sel0 sel1 sel2 sel3 d0 d1 d2 d3 wena wenb "
                 + " ".join(f"wla{c}" for c in range(16)) + " "
                 + " ".join(f"wlb{c}" for c in range(16)) + " vdd 0 coldrv")
    for c in range(16):
        lines.append(f"xcolio{c} bl{c} pre_b{c % 4} wpd{c % 4} vdd 0 colio")
        lines.append(f"xr6c{c} bl{c} wl6 wla{c} wlb{c} vvss6 vdd 0 sedf10t")
        lines.append(f"cbl{c} bl{c} 0 {loads['BL']:.4f}f")
        lines.append(f"cwla{c} wla{c} 0 {loads['WLA']:.4f}f")
        lines.append(f"cwlb{c} wlb{c} 0 {loads['WLB']:.4f}f")
    for r in range(16):
        lines.append(f"cwl{r} wl{r} 0 {loads['WL']:.4f}f")
        lines.append(f"cvvss{r} vvss{r} 0 {loads['VVSS']:.4f}f")
    for bit in range(4):
        lines.append(f"xsense{bit} bl{4 * bit} bl{4 * bit + 1} bl{4 * bit + 2} bl{4 * bit + 3}"
                     f" sel0 sel1 sel2 sel3 sae dout{bit} vdd 0 sense")
        lines.append(f"cdout{bit} dout{bit} 0 10f")
        lines.append(f"xcap{bit} in_clk dout{bit} 0 0 vbench vbench cap_q{bit} {KIT}__dfxtp_1")
    for c in range(16):
        lines.append(cell_ic(f"xr6c{c}", 1, vdd))
    lines.append(".ic " + " ".join(f"v(xsense{bit}.latch)=0 v(xsense{bit}.latch_bar)={vdd}"
                                   for bit in range(4)))
    half = vdd / 2
    lines += [".option klu bypass=0",
              f".tran {STEP_NS}n {clock + SEQUENCER_SPAN_NS[vdd]}n 0 {STEP_NS}n",
              ".save v(in_clk) v(wl6) v(sae) v(bl0)",
              f".meas tran clk when v(in_clk)={half} rise=1",
              f".meas tran wl_open  when v(wl6)={half} rise=1",
              f".meas tran wl_close when v(wl6)={half} fall=1",
              f".meas tran sae_open   when v(sae)={half} rise=1",
              f".meas tran sae_close  when v(sae)={half} fall=1",
              f".meas tran v_pre find v(bl0) when v(wl6)={half} rise=1"]
    return "\n".join(lines)


def timing_figures(sim, vdd, loads):
    name = f"timing_read_{tag(vdd)}"
    keys = ("clk", "wl_open", "wl_close", "sae_open", "sae_close", "v_pre")
    values = sim.run(name, f"ottram model sequencer and decoder, read at {vdd} V",
                     timing_deck(vdd, loads), expect=keys)
    clock = values.pop("clk")
    return {key: (value if key == "v_pre" else value - clock) for key, value in values.items()}


# ============================================================================
# sense path and bitline capacitance
# ============================================================================

SENSE_READ_NS = 8.0
SENSE_STOP_NS = 40.0
RAMP_NS = (5.0, 25.0)


def sense_deck(vdd, v_trip, v_pre, loads):
    """One read of 0 into the sense: a rowdec row opens WL and VVSS of four
    cells storing 0 (the word's columns), column 0 carries 15 more cells
    storing 1 and feeds the sense, whose latch is open from the start. A
    second, separate column is ramped down by a source to weigh the charge
    on its devices."""
    read = SENSE_READ_NS
    lines = [f"vdd vdd 0 {vdd}", f"vbench vbench 0 {vdd}",
             f"vpre pre_in 0 {pwl([(0, 0), (read - 2, 0), (read - 1.9, vdd)])}",
             f"vrow row_in 0 {pwl([(0, 0), (read, 0), (read + 0.1, vdd)])}",
             f"vsae sae_in 0 {pwl([(0, 0), (1, 0), (1.1, vdd)])}",
             f"vhigh high_in 0 {vdd}",
             buffer("bpre", "pre_in", "pre_b"), buffer("brow", "row_in", "p10"),
             buffer("bsae", "sae_in", "sae"), buffer("bhigh", "high_in", "high"),
             "xrow p10 high high wl vvss vdd 0 rowdec_row",
             f"cwl wl 0 {loads['WL']:.4f}f", f"cvvss vvss 0 {loads['VVSS']:.4f}f"]
    for column in (0, 4, 8, 12):
        lines += [f"xcolio{column} bl{column} pre_b 0 vdd 0 colio",
                  f"cbl{column} bl{column} 0 {loads['BL']:.4f}f",
                  f"xread{column} bl{column} wl 0 0 vvss vdd 0 sedf10t",
                  cell_ic(f"xread{column}", 0, vdd)]
    for row in range(1, 16):
        lines += [f"xleak{row} bl0 0 0 0 vdd vdd 0 sedf10t", cell_ic(f"xleak{row}", 1, vdd)]
    lines.append("* other words' columns of sense 0, held low")
    for column in (1, 2, 3):
        lines += [f"xcolio{column} bl{column} high high vdd 0 colio",
                  f"cbl{column} bl{column} 0 {loads['BL']:.4f}f"]
    lines += ["xsense bl0 bl1 bl2 bl3 high 0 0 0 sae dout vdd 0 sense",
              "cdout dout 0 10f",
              f"xflop 0 dout 0 0 vbench vbench flop_q {KIT}__dfxtp_1",
              f".ic v(xsense.latch)=0 v(xsense.latch_bar)={vdd}"]
    start, stop = RAMP_NS
    lines.append("* charge column: its devices only, wiring is added from the extraction")
    lines += [f"vramp blq 0 {pwl([(0, vdd), (start, vdd), (stop, 0)])}",
              "xcolioq blq high 0 vdd 0 colio",
              "xskewq blq skewq vdd 0 sense_skew"]
    for row in range(16):
        lines += [f"xq{row} blq 0 0 0 vdd vdd 0 sedf10t", cell_ic(f"xq{row}", 1, vdd)]
    at = lambda level: start + (vdd - level) / vdd * (stop - start)  # noqa: E731
    half = vdd / 2
    lines += [
        ".option bypass=0 trtol=1",
        f".tran 0.05n {SENSE_STOP_NS}n 0 0.05n",
        ".save v(wl) v(bl0) v(xsense.sense0) v(xsense.latch) v(dout) v(vvss) i(vramp)",
        f".meas tran t_wl    when v(wl)={half} rise=1",
        f".meas tran t_trip  when v(bl0)={v_trip:.5f} fall=1",
        f".meas tran t_skew  when v(xsense.sense0)={half} rise=1",
        f".meas tran t_latch when v(xsense.latch)={half} rise=1",
        f".meas tran t_dout  when v(dout)={half} fall=1",
        f".meas tran t_above when v(bl0)={v_trip + SLOPE_SPAN:.5f} fall=1",
        f".meas tran t_below when v(bl0)={v_trip - SLOPE_SPAN:.5f} fall=1",
        f".meas tran vvss_trip find v(vvss) when v(bl0)={v_trip:.5f} fall=1",
        f".meas tran charge  integ i(vramp) from={at(v_pre):.4f}n to={at(v_trip):.4f}n",
    ]
    return "\n".join(lines)


SENSE = ("t_wl", "t_trip", "t_skew", "t_latch", "t_dout", "t_above", "t_below", "vvss_trip",
         "charge")
SLOPE_SPAN = 0.02


def sense_figures(sim, vdd, v_trip, v_pre, loads):
    name = f"sense_{tag(vdd)}"
    values = sim.run(name, f"ottram model sense path at {vdd} V",
                     sense_deck(vdd, v_trip, v_pre, loads), expect=SENSE)
    return {
        "t_skew": values["t_skew"] - values["t_trip"],
        "t_sense": values["t_latch"] - values["t_trip"],
        "t_out": values["t_dout"] - values["t_latch"],
        "t_bl_block": values["t_trip"] - values["t_wl"],
        "slope": 2 * SLOPE_SPAN / (values["t_below"] - values["t_above"]),
        "vvss_drop": values["vvss_trip"],
        "c_devices": abs(values["charge"]) / (v_pre - v_trip),
    }


# ============================================================================
# write margins over mismatch
# ============================================================================

def write_deck(vdd, windows, loads, count):
    """count cells on column 0's lines written 0 and count on column 4's
    written 1, in one access through coldrv with the sequencer's own
    windows; each cell has its own bitline, held low as in a write."""
    clock = SEQUENCER_CLOCK_NS

    def pulse(key):
        return pulses(vdd, [(clock + windows[key][0] * 1e9, clock + windows[key][1] * 1e9)])

    lines = [f"vdd vdd 0 {vdd}", f"vbench vbench 0 {vdd}",
             f"vwl wl_in 0 {pulse('wl')}", f"vwena wena_in 0 {pulse('wena')}",
             f"vwenb wenb_in 0 {pulse('wenb')}", f"vhigh high_in 0 {vdd}",
             buffer("bwl", "wl_in", "wl"), buffer("bwena", "wena_in", "wena"),
             buffer("bwenb", "wenb_in", "wenb"), buffer("bhigh", "high_in", "high"),
             buffer("blow", "0", "low"),
             "xrow high high high wl_row vvss vdd 0 rowdec_row",
             "xcoldrv high low low low low high high high wena wenb "
             + " ".join(f"wla{c}" for c in range(16)) + " "
             + " ".join(f"wlb{c}" for c in range(16)) + " vdd 0 coldrv",
             f"cwl wl 0 {loads['WL']:.4f}f", f"cvvss vvss 0 {loads['VVSS']:.4f}f"]
    for c in range(16):
        lines += [f"cwla{c} wla{c} 0 {loads['WLA']:.4f}f", f"cwlb{c} wlb{c} 0 {loads['WLB']:.4f}f"]
    for column, stored in ((0, 1), (4, 0)):
        for k in range(count):
            cell = f"xw{column}_{k}"
            lines += [f"xcolio{column}_{k} bl{column}_{k} high high vdd 0 colio",
                      f"cbl{column}_{k} bl{column}_{k} 0 {loads['BL']:.4f}f",
                      f"{cell} bl{column}_{k} wl wla{column} wlb{column} vvss vdd 0 sedf10t",
                      cell_ic(cell, stored, vdd)]
    half = vdd / 2
    high90 = 0.9 * vdd
    stop = clock + windows["wl"][1] * 1e9 + 2
    lines += [".option klu bypass=0",
              f".tran {STEP_NS}n {stop:.3f}n 0 {STEP_NS}n",
              ".save v(wla0) v(wlb4) " + " ".join(
                  f"v(xw0_{k}.qb) v(xw4_{k}.q)" for k in range(count)),
              f".meas tran wla_close when v(wla0)={half} fall=1",
              f".meas tran wlb_close when v(wlb4)={half} fall=1"]
    for k in range(count):
        lines += [f".meas tran qb90_{k} when v(xw0_{k}.qb)={high90} rise=1",
                  f".meas tran q90_{k} when v(xw4_{k}.q)={high90} rise=1"]
    return "\n".join(lines)


def write_margins(sim, vdd, windows, loads, count):
    name = f"write_{tag(vdd)}"
    expect = ["wla_close", "wlb_close"] + [f"qb90_{k}" for k in range(count)] \
        + [f"q90_{k}" for k in range(count)]
    values = sim.run(name, f"ottram model write margins at {vdd} V",
                     write_deck(vdd, windows, loads, count), mismatch=True, expect=expect)
    zero = np.array([values["wla_close"] - values[f"qb90_{k}"] for k in range(count)])
    one = np.array([values["wlb_close"] - values[f"q90_{k}"] for k in range(count)])
    return zero, one


# ============================================================================
# sense noise, an estimate from .noise
# ============================================================================

def noise_deck(supplies, trips):
    """The sense with its latch open, its input at the trip point. KLU is
    left off: it breaks .noise."""
    lines = ["vdd vdd 0 1.5", "vbench vbench 0 1.5", "vin bl 0 dc 0.7 ac 1",
             buffer("bhigh", "vbench", "high"),
             "xsense bl 0 0 0 high 0 0 0 high dout vdd 0 sense",
             "cdout dout 0 10f",
             ".control", "option numdgt=7"]
    for supply in supplies:
        name = tag(supply)
        lines += [f"alter vdd dc = {supply}", f"alter vbench dc = {supply}",
                  f"alter vin dc = {trips[supply]:.5f}",
                  "ac lin 1 1k 1k", f"let gain_{name} = mag(v(xsense.sense0))",
                  f"print gain_{name}",
                  "noise v(xsense.sense0) vin dec 10 1k 10g", "setplot noise2",
                  f"let onoise_{name} = onoise_total", f"print onoise_{name}",
                  "setplot ac1" if supply == supplies[0] else "setplot previous"]
    lines.append(".endc")
    return "\n".join(lines)


def noise_figures(sim, supplies, trips):
    deck = noise_deck(supplies, trips)
    if re.search(r"\bklu\b", deck, re.IGNORECASE):
        raise BenchError("the noise deck must not use KLU")
    expect = [f"gain_{tag(s)}" for s in supplies] + [f"onoise_{tag(s)}" for s in supplies]
    values = sim.run("noise", "ottram model sense noise estimate", deck, expect=expect)
    return {s: values[f"onoise_{tag(s)}"] / values[f"gain_{tag(s)}"] for s in supplies}


# ============================================================================
# extracted macro, the transistor figure
# ============================================================================

def macro_deck(vdd):
    """The extracted macro reads row 6, which stores zeros, right after reset:
    every DOUT falls, as in the first measured read of the read bench."""
    if not READ_STIMULUS.exists():
        raise BenchError(f"{READ_STIMULUS.relative_to(ROOT)} is missing; run make stim")
    states = [line for line in READ_STIMULUS.read_text().splitlines() if line.startswith(".ic ")]
    if len(states) != 16:
        raise BenchError(f"{READ_STIMULUS.name} holds {len(states)} state lines, not 16")
    row = [line for line in states if f"xrow{MACRO_ROW}_xcol0_q)" in line]
    if len(row) != 1 or "xcol0_q)=0" not in row[0] or "xcol15_q)=0" not in row[0]:
        raise BenchError(f"row {MACRO_ROW} of {READ_STIMULUS.name} does not store zeros")
    fixture = FIXTURE.read_text().replace("$ROOT", str(ROOT))
    clock = MACRO_CLOCK_NS
    lines = [fixture,
             f"vclk stim_clk 0 {pwl([(0, 0), (clock, 0), (clock + 0.1, vdd)])}",
             f"vrst_n stim_rst_n 0 {pwl([(0, 0), (RESET_NS, 0), (RESET_NS + 0.1, vdd)])}",
             "vaddr0 stim_addr0 0 0",
             f"vaddr1 stim_addr1 0 {pwl([(0, 0), (2, 0), (2.1, vdd)])}",
             f"vaddr2 stim_addr2 0 {pwl([(0, 0), (2, 0), (2.1, vdd)])}",
             "vaddr3 stim_addr3 0 0", "vwsel0 stim_wsel0 0 0", "vwsel1 stim_wsel1 0 0",
             "vwe stim_we 0 0", "vdin0 stim_din0 0 0", "vdin1 stim_din1 0 0",
             "vdin2 stim_din2 0 0", "vdin3 stim_din3 0 0"]
    lines += states
    lines.append(".ic " + " ".join(f"v(xmacro.xsense{bit}.latch)=0 v(xmacro.xsense{bit}.latch_bar)={vdd}"
                                   for bit in range(4)))
    half = vdd / 2
    lines += [f".tran 1n {MACRO_STOP_NS}n 0 {STEP_NS}n uic",
              ".save v(in_clk) v(dout0) v(dout1) v(dout2) v(dout3) v(xmacro.wl6) v(xmacro.bl0)"
              " v(xmacro.sae) v(xmacro.xsense0.latch)"]
    for bit in range(4):
        lines.append(f".meas tran access{bit} trig v(in_clk) val={half} rise=1"
                     f" targ v(dout{bit}) val={half} fall=1 td={clock - 1}n")
    lines.append(f".meas tran wl_open when v(xmacro.wl6)={half} rise=1")
    return "\n".join(lines)


def macro_access(sim, vdd):
    expect = [f"access{bit}" for bit in range(4)] + ["wl_open"]
    values = sim.run("macro_read", "ottram model macro read of row 6 after reset",
                     macro_deck(vdd), expect=expect)
    return max(values[f"access{bit}"] for bit in range(4)), values["wl_open"]


# ============================================================================
# bench
# ============================================================================

def corner_supply(environment):
    try:
        vdd = float(environment["SIGNOFF_VDD"])
    except KeyError:
        raise BenchError("SIGNOFF_VDD is not set") from None
    except ValueError:
        raise BenchError(f"SIGNOFF_VDD {environment['SIGNOFF_VDD']!r} is no number") from None
    matches = [s for s in SUPPLIES if abs(s - vdd) < 1e-6]
    if not matches:
        raise BenchError(f"the corner's supply {vdd} V is not one of the model's {SUPPLIES}")
    return matches[0]


def run(environment):
    vdd = corner_supply(environment)
    sim = Simulator(environment)
    try:
        loads = extracted_loads.line_loads(sim.netlist_text)
    except extracted_loads.LoadError as error:
        raise BenchError(str(error)) from None
    c_wire = loads["BL"] * 1e-15

    nominal = dc_figures(sim, SUPPLIES, 4, mismatch=False)
    spread = dc_figures(sim, SUPPLIES, READ_SAMPLES, mismatch=True)
    trips = {s: float(nominal[s]["v_trip"][0]) for s in SUPPLIES}
    noise = noise_figures(sim, SUPPLIES, trips)

    out = {"c_bl_wire_ff": loads["BL"], "mismatch_seed": sim.seed,
           "read_samples": READ_SAMPLES, "write_samples": WRITE_SAMPLES,
           "read_sampled_sigma": model.sampled_sigma(READ_SAMPLES),
           "write_sampled_sigma": model.sampled_sigma(WRITE_SAMPLES)}
    summary = {}
    for supply in SUPPLIES:
        name = tag(supply)
        timing = timing_figures(sim, supply, loads)
        windows = model.write_windows(timing["sae_open"], timing["sae_close"])
        v_pre, v_trip = timing["v_pre"], trips[supply]
        sense = sense_figures(sim, supply, v_trip, v_pre, loads)
        c_bl = c_wire + sense["c_devices"]
        base = nominal[supply]
        i_read = model.read_current(base["v_bl"], base["i_bl"][0], v_trip, v_pre)
        t_bl = model.bitline_time(c_bl, v_pre, v_trip, i_read)
        t_access = float(model.access_time(timing["wl_open"], t_bl, sense["t_sense"], sense["t_out"]))

        # read margins, one a mismatch sample of the cell and the inverter
        sample = spread[supply]
        t_bl_samples = np.array([
            model.bitline_time(c_bl, v_pre, sample["v_trip"][k],
                               model.read_current(sample["v_bl"], sample["i_bl"][k],
                                                  sample["v_trip"][k], v_pre))
            for k in range(READ_SAMPLES)])
        read = model.read_margins(timing["sae_close"], timing["wl_open"], t_bl_samples,
                                  sense["t_skew"])
        sigma_noise = model.noise_sigma_time(noise[supply], sense["slope"])
        zero, one = write_margins(sim, supply, windows, loads, WRITE_SAMPLES)

        # margins in sigma, with the bound their failing samples allow
        margins = {"read": (read, sigma_noise), "write0": (zero, 0.0), "write1": (one, 0.0)}
        for key, (values, extra) in margins.items():
            out[f"{key}_z_{name}"] = model.margin_sigma(values, extra_sigma=extra)
            out[f"{key}_failures_{name}"] = int(np.sum(values < 0))
            out[f"{key}_p_bound_{name}"] = model.failure_bound(int(np.sum(values < 0)), values.size)
        out[f"bit_z_{name}"] = min(out[f"{key}_z_{name}"] for key in margins)
        share_wl, share_bl = model.measured_share_pct(timing["wl_open"], t_bl, sense["t_sense"],
                                                      sense["t_out"])

        out[f"t_access_{name}_ns"] = t_access * 1e9
        out[f"t_clk_to_wl_{name}_ns"] = timing["wl_open"] * 1e9
        out[f"t_bl_{name}_ns"] = float(t_bl) * 1e9
        out[f"clk_to_wl_share_{name}_pct"] = share_wl
        out[f"bitline_share_{name}_pct"] = share_bl
        out[f"read_margin_{name}_ns"] = read.mean() * 1e9
        out[f"read_sigma_{name}_ns"] = read.std(ddof=1) * 1e9
        out[f"write0_margin_{name}_ns"] = zero.mean() * 1e9
        out[f"write1_margin_{name}_ns"] = one.mean() * 1e9
        out[f"sense_noise_estimate_{name}_uv"] = noise[supply] * 1e6
        summary[supply] = {
            "t_clk_to_wl": timing["wl_open"], "t_bl": float(t_bl),
            "t_sense": sense["t_sense"], "t_out": sense["t_out"],
            "t_bl_block": sense["t_bl_block"], "c_bl": c_bl, "i_read": i_read,
            "v_pre": v_pre, "v_trip": v_trip, "vvss_drop": sense["vvss_drop"],
            "t_sae_close": timing["sae_close"],
        }

    transistor, _ = macro_access(sim, vdd)
    here = summary[vdd]
    t_model = out[f"t_access_{tag(vdd)}_ns"] * 1e-9
    out["t_access_ns"] = t_model * 1e9
    out["t_access_transistor_ns"] = transistor * 1e9
    out["t_access_err_pct"] = model.error_pct(t_model, transistor)
    out["t_clk_to_wl_ns"] = here["t_clk_to_wl"] * 1e9
    out["t_bl_ns"] = here["t_bl"] * 1e9
    out["t_bl_block_ns"] = here["t_bl_block"] * 1e9
    out["t_sense_ns"] = here["t_sense"] * 1e9
    out["clk_to_wl_share_pct"] = out[f"clk_to_wl_share_{tag(vdd)}_pct"]
    out["bitline_share_pct"] = out[f"bitline_share_{tag(vdd)}_pct"]
    out["t_out_ns"] = here["t_out"] * 1e9
    out["c_bl_ff"] = here["c_bl"] * 1e15
    out["i_read_ua"] = here["i_read"] * 1e6
    out["v_pre_v"] = here["v_pre"]
    out["v_trip_v"] = here["v_trip"]
    out["vvss_drop_mv"] = here["vvss_drop"] * 1e3
    out["sense_noise_estimate_uv"] = out[f"sense_noise_estimate_{tag(vdd)}_uv"]
    return out


def main():
    try:
        figures = run(os.environ)
    except (BenchError, model.ModelError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    print("sense noise is an estimate from .noise of the sense at its trip point")
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
