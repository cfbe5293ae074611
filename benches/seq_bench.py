# ----------------------------------------------------------------------------
# seq_bench.py  self-checking cocotb bench of the access sequencer
# ----------------------------------------------------------------------------
"""Checks rtl/ottram_seq.sv in Icarus against the reference schedule.

Run as a script, it compiles the RTL with the kit's Verilog models (the
delay cell replaced by the unit-delay model under tests/seq), runs the
cocotb tests of this same module in $SIGNOFF_DIR/sim_build, and prints

    failures = N

with the number of checks, accesses and window edges behind it. Every
window (WLEN, VLOW, WENA, WENB, SAE, and PRE_B and WPD of each word) must
open and close on the tap of the schedule below, counted from the rising
clock edge, and nowhere else; the windows must keep the orderings of the
architecture (section 3) and of the project's ordering rows; A, SEL and D
must hold the access's address, word and data from the edge on; and every
window must be closed after reset and while idle. A failed check is counted,
not fatal: the script exits 0 with N failures. It exits non-zero, with no
figure, when the build or the simulation fails, a test does not run to its
end, or nothing was checked.

Only the delay cell has a delay, one tap of 1 ns; the kit's gate models
have none, so the gates' own delays are not judged here (the transistor
benches judge them). Changes within one time step are taken at their final
value, so the zero-width steps of a zero-delay model count for nothing.
"""

import json
import os
import random
import resource
import shutil
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import cocotb
from cocotb.simtime import get_sim_time
from cocotb.triggers import ReadOnly, Timer

ROOT = Path(__file__).resolve().parent.parent
SUMMARY = "OTTRAM_SEQ_SUMMARY"

TAP_NS = 1.0          # as in tests/seq/clkdlybuf4s50_unit_delay.v
TOLERANCE = 0.05      # taps
RESET_TAPS = 2.0
SEED = 20261224

# reference schedule, opening and closing tap of each window
# From the window table and design notes 3.3 and 5.2: a write opens VLOW
# before WENA and keeps the two phases apart; a read precharges its word
# before WL rises, closes SAE before WL falls, and pulls its bitlines low
# two taps after WL has fallen.
WRITE = {"VLOW": (0, 5), "WENA": (1, 4), "WENB": (6, 9), "WLEN": (1, 10)}
READ = {"PRE_B": (0, 2), "WPD": (0, 10), "WLEN": (3, 8), "SAE": (3, 7)}

# orderings, earlier edge before later edge
# PRE_B and WPD stand for the lines of the read word.
WRITE_ORDER = [
    (("VLOW", "open"), ("WENA", "open"), "every VVSS low before WLA rises"),
    (("WENA", "close"), ("WENB", "open"), "the write phases apart"),
    (("VLOW", "close"), ("WENB", "open"), "other rows' VVSS back up before WLB rises"),
    (("WENA", "close"), ("WLEN", "close"), "WLA falls before WL (O2)"),
    (("WENB", "close"), ("WLEN", "close"), "WLB falls before WL (O2)"),
]
READ_ORDER = [
    (("PRE_B", "close"), ("WLEN", "open"), "precharge off before WL rises (O3)"),
    (("SAE", "close"), ("WLEN", "close"), "SAE closes before WL falls"),
    (("WLEN", "close"), ("WPD", "close"), "WL falls before the bitlines are pulled low"),
]

# window lines and their closed levels
# PRE_B is active low; WPD high is the pull-down on, its closed level.
SINGLE = ("WLEN", "VLOW", "WENA", "WENB", "SAE")
PER_WORD = ("PRE_B", "WPD")
WORDS = 4
CLOSED = {"WLEN": "0", "VLOW": "0", "WENA": "0", "WENB": "0", "SAE": "0", "PRE_B": "1", "WPD": "1"}
WINDOWS = list(SINGLE) + [f"{line}{word}" for line in PER_WORD for word in range(WORDS)]
REGISTERS = ("A", "SEL", "D")
PORTS = SINGLE + PER_WORD + REGISTERS

TESTS = ("power_up", "reads", "writes", "back_to_back", "long_clock_high", "reset_mid_access", "random_accesses")


def line_of(channel):
    """The line of a window channel: PRE_B2 -> PRE_B."""
    return channel.rstrip("0123456789")


def word_of(channel):
    tail = channel[len(line_of(channel)):]
    return int(tail) if tail else None


def tap_text(tap):
    return "none" if tap is None else f"{tap:.2f}"


def bits(value, width):
    return format(value, f"0{width}b")


class Access:
    """One rising edge: what it asks for and when."""

    def __init__(self, write, row, word, data, high, low, reset_at=None):
        self.write = write
        self.row = row
        self.word = word
        self.data = data
        self.high = high          # taps of clock high
        self.low = low            # taps of clock low after it
        self.reset_at = reset_at  # taps from the edge, or None
        self.t0 = None
        self.end = None

    def registers(self):
        return {"A": bits(self.row, 4), "SEL": bits(1 << self.word, 4), "D": bits(self.data, 4)}

    def describe(self):
        kind = "write" if self.write else "read"
        text = f"{kind} row {self.row} word {self.word} data {bits(self.data, 4)} at {self.t0:.0f} ns"
        return text if self.reset_at is None else f"{text}, reset at tap {self.reset_at}"


class Bench:
    """Drives the sequencer, records its outputs and checks them."""

    def __init__(self, dut, name):
        self.dut = dut
        self.name = name
        self.trace = {port: [] for port in PORTS}
        self.accesses = []
        self.checks = 0
        self.failures = 0
        self.window_edges = 0
        self.messages = []
        self.state = {"A": "0000", "SEL": "0000", "D": "0000"}

    # recording

    def now(self):
        return get_sim_time("ns")

    async def watch(self, port):
        handle = getattr(self.dut, port)
        self.trace[port].append((self.now(), str(handle.value)))
        while True:
            await handle.value_change
            await ReadOnly()
            value = str(handle.value)
            if value != self.trace[port][-1][1]:
                self.trace[port].append((self.now(), value))

    def channel_events(self, channel):
        """(time, value) of every change of one channel, first entry the start."""
        if channel in REGISTERS:
            return list(self.trace[channel])
        port, word = line_of(channel), word_of(channel)
        events = []
        for time, value in self.trace[port]:
            bit = value if word is None else value[WORDS - 1 - word]
            if not events or bit != events[-1][1]:
                events.append((time, bit))
        return events

    def value_before(self, channel, time):
        value = None
        for when, bit in self.channel_events(channel):
            if when < time:
                value = bit
        return value

    def value_at(self, channel, time):
        value = None
        for when, bit in self.channel_events(channel):
            if when <= time:
                value = bit
        return value

    def changes(self, channel, start, end):
        return [(when, bit) for when, bit in self.channel_events(channel)[1:] if start <= when < end]

    # checking

    def check(self, condition, message):
        self.checks += 1
        if not condition:
            self.failures += 1
            if len(self.messages) < 40:
                self.messages.append(message)
            self.dut._log.error("%s: %s", self.name, message)

    def check_idle(self, time, what):
        """Every window closed just before time."""
        for channel in WINDOWS:
            value = self.value_before(channel, time)
            self.check(value == CLOSED[line_of(channel)], f"{channel} is {value} {what}, not closed")

    # driving

    async def start(self):
        for port in PORTS:
            cocotb.start_soon(self.watch(port))
        await self.reset()

    async def wait_taps(self, taps):
        if taps > 0:
            await Timer(round(taps * TAP_NS * 1000), unit="ps")

    def drive_inputs(self, access):
        self.dut.WE.value = int(access.write)
        self.dut.ADDR.value = access.row
        self.dut.WSEL.value = access.word
        self.dut.DIN.value = access.data

    async def reset(self):
        """Reset with the clock low, then check that every window is closed."""
        self.dut.CLK.value = 0
        self.dut.RST_N.value = 0
        await self.wait_taps(RESET_TAPS)
        self.dut.RST_N.value = 1
        await self.wait_taps(RESET_TAPS)
        self.check_registers_cleared()
        self.check_idle(self.now() + TAP_NS / 2, "after reset")
        self.state = {"A": "0000", "SEL": "0000", "D": "0000"}

    def check_registers_cleared(self):
        for channel in REGISTERS:
            value = self.value_at(channel, self.now())
            self.check(value == "0000", f"{channel} is {value} after reset, not 0000")

    async def pulse_reset(self, delay):
        await self.wait_taps(delay)
        self.dut.RST_N.value = 0
        await self.wait_taps(RESET_TAPS)
        self.dut.RST_N.value = 1

    async def run(self, accesses, idle=15):
        """Clock each access, new inputs half a tap after each edge."""
        self.drive_inputs(accesses[0])
        await self.wait_taps(1)
        for index, access in enumerate(accesses):
            self.dut.CLK.value = 1
            access.t0 = self.now()
            if access.reset_at is not None:
                cocotb.start_soon(self.pulse_reset(access.reset_at))
            await self.wait_taps(0.5)
            if index + 1 < len(accesses):
                self.drive_inputs(accesses[index + 1])
            else:
                self.drive_inputs(Access(not access.write, 15 - access.row, 3 - access.word, 15 - access.data, 0, 0))
            await self.wait_taps(access.high - 0.5)
            self.dut.CLK.value = 0
            await self.wait_taps(access.low)
        await self.wait_taps(idle)
        for index, access in enumerate(accesses):
            access.end = accesses[index + 1].t0 if index + 1 < len(accesses) else self.now()
            self.judge(access)
        self.check_idle(self.now(), "at the end of the idle time")
        self.accesses += accesses

    def expected(self, access):
        """Each channel's changes in taps from the edge, as the schedule gives them."""
        schedule = WRITE if access.write else READ
        reset = access.reset_at
        edges = {}
        for channel in WINDOWS:
            line, word = line_of(channel), word_of(channel)
            window = schedule.get(line)
            if word is not None and word != access.word:
                window = None
            edges[channel] = []
            if window is None or (reset is not None and window[0] >= reset):
                continue
            opening, closing = window
            if reset is not None:
                closing = min(closing, reset)
            closed = CLOSED[line]
            opened = "1" if closed == "0" else "0"
            edges[channel] = [(opening, opened), (closing, closed)]
        values = access.registers()
        for channel in REGISTERS:
            edges[channel] = []
            if values[channel] != self.state[channel]:
                edges[channel].append((0, values[channel]))
            if reset is not None and values[channel] != "0000":
                edges[channel].append((reset, "0000"))
        return edges

    def judge(self, access):
        """Checks one access's changes, registers and orderings."""
        what = access.describe()
        self.check_idle(access.t0, f"before the {what}")
        for channel in REGISTERS:
            value = self.value_before(channel, access.t0)
            self.check(value == self.state[channel], f"{channel} is {value} before the {what}, not {self.state[channel]}")
        expected = self.expected(access)
        observed = {}
        for channel, edges in expected.items():
            seen = [((when - access.t0) / TAP_NS, value) for when, value in self.changes(channel, access.t0, access.end)]
            observed[channel] = seen
            shown = ", ".join(f"{value} at tap {tap:.2f}" for tap, value in seen) or "none"
            wanted = ", ".join(f"{value} at tap {tap}" for tap, value in edges) or "none"
            if len(seen) != len(edges):
                self.check(False, f"{channel} in the {what}: changes {shown}; expected {wanted}")
                continue
            for (tap, value), (seen_tap, seen_value) in zip(edges, seen):
                self.check(
                    value == seen_value and abs(seen_tap - tap) <= TOLERANCE,
                    f"{channel} in the {what}: changes {shown}; expected {wanted}",
                )
                if channel in WINDOWS:
                    self.window_edges += 1
        self.check_registers(access, observed)
        if access.reset_at is None:
            self.check_orders(access, observed)
        values = access.registers()
        for channel in REGISTERS:
            self.state[channel] = "0000" if access.reset_at is not None else values[channel]

    def check_registers(self, access, observed):
        """A, SEL and D at every window edge of the access."""
        values = access.registers()
        for channel in WINDOWS:
            for tap, _ in observed[channel]:
                for register in REGISTERS:
                    wanted = values[register]
                    if access.reset_at is not None and tap >= access.reset_at:
                        wanted = "0000"
                    value = self.value_at(register, access.t0 + tap * TAP_NS)
                    self.check(
                        value == wanted,
                        f"{register} is {value} at the {channel} edge on tap {tap:.2f} of the {access.describe()}, not {wanted}",
                    )

    def check_orders(self, access, observed):
        orders = WRITE_ORDER if access.write else READ_ORDER

        def edge(line, which):
            channel = f"{line}{access.word}" if line in PER_WORD else line
            closed = CLOSED[line]
            taps = [tap for tap, value in observed[channel] if (value == closed) == (which == "close")]
            return taps[0] if taps else None

        for (first, second, about) in orders:
            early, late = edge(*first), edge(*second)
            self.check(
                early is not None and late is not None and early < late,
                f"{about}: {first[0]} {first[1]} at tap {tap_text(early)}, {second[0]} {second[1]} at tap {tap_text(late)}, in the {access.describe()}",
            )

    def finish(self):
        """Writes the test's counts for the script, and fails the test on any failure."""
        record = {
            "test": self.name,
            "checks": self.checks,
            "failures": self.failures,
            "accesses": len(self.accesses),
            "window_edges": self.window_edges,
            "messages": self.messages,
        }
        path = os.environ.get(SUMMARY)
        if path:
            with open(path, "a") as summary:
                summary.write(json.dumps(record) + "\n")
        self.dut._log.info(
            "%s: %d checks, %d failures, %d accesses, %d window edges",
            self.name, self.checks, self.failures, len(self.accesses), self.window_edges,
        )
        assert self.failures == 0, f"{self.failures} failed checks"
        assert self.checks > 0, "nothing checked"


# ---- cocotb tests ----

@cocotb.test()
async def power_up(dut):
    """From X at time 0 with RST_N low: every output known, every window closed."""
    bench = Bench(dut, "power_up")
    dut.CLK.value = 0
    dut.RST_N.value = 0
    dut.WE.value = 0
    dut.ADDR.value = 0
    dut.WSEL.value = 0
    dut.DIN.value = 0
    for port in PORTS:
        cocotb.start_soon(bench.watch(port))
    await bench.wait_taps(RESET_TAPS)
    bench.check_registers_cleared()
    bench.check_idle(bench.now() + TAP_NS / 2, "with RST_N low from power-up")
    dut.RST_N.value = 1
    await bench.wait_taps(5)
    bench.check_idle(bench.now(), "after RST_N rose")
    for channel in WINDOWS + list(REGISTERS):
        late = bench.changes(channel, TAP_NS / 2, bench.now() + 1)
        bench.check(not late, f"{channel} changed while idle: {late}")
    bench.finish()


@cocotb.test()
async def reads(dut):
    """Every word of four rows read, clock high for ten taps."""
    bench = Bench(dut, "reads")
    await bench.start()
    await bench.run([Access(False, row, word, row ^ 5, 10, 10) for row in (0, 5, 10, 15) for word in range(WORDS)])
    bench.finish()


@cocotb.test()
async def writes(dut):
    """Writes of every data pattern to every word, clock high for ten taps."""
    bench = Bench(dut, "writes")
    await bench.start()
    await bench.run([Access(True, (3 * data) % 16, data % WORDS, data, 10, 10) for data in range(16)])
    bench.finish()


@cocotb.test()
async def back_to_back(dut):
    """Reads and writes twelve taps apart; the clock falls in mid-access."""
    bench = Bench(dut, "back_to_back")
    await bench.start()
    pattern = [
        (True, 2, 0, 0b1010), (False, 2, 0, 0), (False, 2, 1, 0), (True, 2, 1, 0b0101),
        (True, 7, 3, 0b1111), (True, 7, 3, 0b0000), (False, 7, 3, 0), (False, 7, 3, 0),
        (True, 15, 2, 0b0110), (False, 0, 2, 0), (True, 0, 0, 0b1001), (False, 15, 1, 0),
    ]
    await bench.run([Access(write, row, word, data, 6, 6) for write, row, word, data in pattern])
    bench.finish()


@cocotb.test()
async def long_clock_high(dut):
    """Clock high for forty taps: every window still closes on its tap."""
    bench = Bench(dut, "long_clock_high")
    await bench.start()
    pattern = [(True, 4, 1, 0b0011), (False, 4, 1, 0), (True, 9, 2, 0b1100), (False, 9, 2, 0)]
    await bench.run([Access(write, row, word, data, 40, 5) for write, row, word, data in pattern])
    bench.finish()


@cocotb.test()
async def reset_mid_access(dut):
    """RST_N low for two taps inside each access, then the same access again."""
    bench = Bench(dut, "reset_mid_access")
    await bench.start()
    accesses = []
    for write in (True, False):
        for reset_at in (0.5, 1.5, 2.5, 3.5, 4.5, 5.5, 6.5, 7.5, 8.5, 9.5):
            accesses.append(Access(write, 6, 2, 0b1011, 15, 5, reset_at))
            accesses.append(Access(write, 6, 2, 0b1011, 15, 5))
    await bench.run(accesses)
    # clock edges while RST_N is low open nothing
    dut.RST_N.value = 0
    held = bench.now()
    for write in (True, False):
        bench.drive_inputs(Access(write, 9, 1, 0b0110, 0, 0))
        await bench.wait_taps(1)
        dut.CLK.value = 1
        await bench.wait_taps(15)
        dut.CLK.value = 0
        await bench.wait_taps(5)
    for channel in WINDOWS + list(REGISTERS):
        late = bench.changes(channel, held + TAP_NS / 2, bench.now() + 1)
        bench.check(not late, f"{channel} changed under reset: {late}")
    bench.check_idle(bench.now(), "with clock edges under reset")
    dut.RST_N.value = 1
    await bench.wait_taps(2)
    bench.state = {"A": "0000", "SEL": "0000", "D": "0000"}
    await bench.run([Access(True, 9, 1, 0b0110, 10, 10), Access(False, 9, 1, 0, 10, 10)])
    bench.finish()


@cocotb.test()
async def random_accesses(dut):
    """Accesses of a fixed seed: kinds, rows, words, data, clock and resets."""
    bench = Bench(dut, "random_accesses")
    await bench.start()
    draw = random.Random(SEED)
    clocks = [(6, 6), (10, 10), (40, 5), (3, 9), (25, 25)]
    accesses = []
    for _ in range(120):
        high, low = draw.choice(clocks)
        reset_at = draw.choice([0.5, 2.5, 4.5, 6.5, 8.5]) if draw.random() < 0.08 else None
        accesses.append(Access(draw.random() < 0.5, draw.randrange(16), draw.randrange(WORDS), draw.randrange(16), high, low, reset_at))
    await bench.run(accesses)
    bench.finish()


# ---- script ----

def fail(message):
    print(f"seq_bench: {message}", file=sys.stderr)
    return 1


def main():
    from cocotb_tools.runner import get_runner

    out = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "seq_bench").resolve()
    build = out / "sim_build"
    kit = Path(os.environ.get("PDK_ROOT", "")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
    sources = [
        ROOT / "tests" / "seq" / "clkdlybuf4s50_unit_delay.v",
        kit / "primitives.v",
        kit / "sky130_fd_sc_hd.v",
        ROOT / "rtl" / "ottram_seq.sv",
    ]
    for source in sources:
        if not source.is_file():
            return fail(f"missing {source}")
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            return fail(f"{tool} is not installed")
    out.mkdir(parents=True, exist_ok=True)
    summary = out / "seq_bench_summary.jsonl"
    results = out / "results.xml"
    for stale in (summary, results):
        stale.unlink(missing_ok=True)

    # The kit's delay cell is kept out by its include guard. UNIT_DELAY
    # times the kit's flops, of which the RTL instantiates none.
    runner = get_runner("icarus")
    try:
        runner.build(
            sources=sources,
            hdl_toplevel="ottram_seq",
            defines={"FUNCTIONAL": 1, "UNIT_DELAY": "#1", "SKY130_FD_SC_HD__CLKDLYBUF4S50_1_V": 1},
            build_dir=build,
            always=True,
            clean=True,
            timescale=("1ns", "1ps"),
            log_file=out / "build.log",
        )
    except (RuntimeError, SystemExit) as error:
        return fail(f"the build failed ({error}); see {out / 'build.log'}")
    try:
        runner.test(
            test_module="seq_bench",
            hdl_toplevel="ottram_seq",
            build_dir=build,
            test_dir=build,
            seed=SEED,
            extra_env={SUMMARY: str(summary)},
            results_xml=str(results),
            log_file=out / "sim.log",
        )
    except (RuntimeError, SystemExit) as error:
        print(f"seq_bench: the simulator exited with an error ({error}); see {out / 'sim.log'}", file=sys.stderr)

    # every test must have run to its end and checked something
    records = {}
    if summary.is_file():
        for line in summary.read_text().splitlines():
            record = json.loads(line)
            records[record["test"]] = record
    outcomes = {}
    if results.is_file():
        for case in ElementTree.parse(results).iter("testcase"):
            failed = case.find("failure") is not None or case.find("error") is not None
            outcomes[case.get("name")] = not failed
    broken = []
    for test in TESTS:
        record = records.get(test)
        if test not in outcomes:
            broken.append(f"{test} did not run")
        elif record is None:
            broken.append(f"{test} stopped before its end")
        elif record["checks"] == 0:
            broken.append(f"{test} checked nothing")
        elif outcomes[test] != (record["failures"] == 0):
            broken.append(f"{test}: its result and its count of failures disagree")
    if broken:
        for problem in broken:
            print(f"seq_bench: {problem}", file=sys.stderr)
        return fail(f"no figure; see {out / 'sim.log'}")

    for test in TESTS:
        record = records[test]
        print(
            f"seq_bench: {test}: {record['checks']} checks, {record['failures']} failures, "
            f"{record['accesses']} accesses, {record['window_edges']} window edges"
        )
        for message in record["messages"][:10]:
            print(f"seq_bench:   {message}")
    usage = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = sum(part.ru_utime + part.ru_stime for part in usage)
    print(f"checks = {sum(record['checks'] for record in records.values())}")
    print(f"accesses = {sum(record['accesses'] for record in records.values())}")
    print(f"window_edges = {sum(record['window_edges'] for record in records.values())}")
    print(f"cpu_s = {cpu:.1f}")
    print(f"failures = {sum(record['failures'] for record in records.values())}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
