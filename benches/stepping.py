# ----------------------------------------------------------------------------
# stepping.py  runs a macro deck with a fine step where the macro works
# ----------------------------------------------------------------------------
"""Runs a bench deck in ngspice's shared library, with the time step held at
or below a fine limit while the access sequencer is busy, and for a guard
time after it and after every clock edge. Elsewhere the deck's own .tran
limit holds, so the idle part of each cycle is taken in long steps.

The sequencer's own nets decide where the fine limit holds (--watch, busy and
the last tap, and a guard after each rising clock edge), so it follows the
access at every corner and supply: at ss
and 1.2 V, where the chain runs for most of the period, nearly every step is
fine. The limit is applied through the shared library's synchronisation
callback, which may shorten the step that ngspice has chosen and never
lengthens it; truncation error, breakpoints and convergence keep their own
control.

As a command bench it runs in $SIGNOFF_DIR after $SIGNOFF_HEADER and
$SIGNOFF_NETLIST, reads the start-up lines of $SPICE_USERINIT_DIR/.spiceinit
(one thread), takes the supply from $SIGNOFF_VDD, sets $ROOT to the
project's root for the files that the deck includes, and prints every
measure as "name = number", with fine_steps, steps, the CPU seconds to the
first point and in all, and the peak memory beside them. run.log gains a
progress line every 100 ns of simulated time. It exits non-zero when
ngspice reports an error, a measure fails, a watched net is not among the
saved vectors, a switch that holds a node for the operating point names a
net that does not exist, or no measure is printed."""

import argparse
import ctypes
import ctypes.util
import os
import re
import resource
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import cell_hold  # noqa: E402

MEASURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)(\s|$)")
FAILED = (
    re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*failed", re.IGNORECASE),
    re.compile(r"^\s*\.meas\w*\s+\w+\s+([A-Za-z_][A-Za-z0-9_]*)\b.*failed", re.IGNORECASE),
)
ERROR = re.compile(r"^\s*(error|fatal)\b(?!:?\s*measure)|simulation\(s\) aborted|timestep too small",
                   re.IGNORECASE)


def process_time():
    """CPU seconds of this process, ngspice's library included."""
    return time.process_time()


def peak_megabytes():
    """Largest resident size of this process so far, ngspice's library
    included, in MB."""
    return resource.getrusage(resource.RUSAGE_SELF).ru_maxrss / 1024


PROGRESS_NS = 100.0


SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class StepError(Exception):
    pass


def seconds(text):
    """A time with an optional scale suffix (0.25n), in seconds."""
    match = re.fullmatch(r"([0-9.]+(?:e[-+]?[0-9]+)?)([fpnum]?)s?", text.strip(), re.IGNORECASE)
    if not match:
        raise StepError(f"unreadable time {text!r}")
    value = float(match.group(1)) * SCALES[match.group(2).lower()]
    if not value > 0:
        raise StepError(f"time {text!r} is not positive")
    return value


class StepWindow:
    """Where the fine limit holds, from the levels at each accepted point.

    A watched net above a tenth of VDD holds the limit, and so does the
    guard time after it falls; the clock rising through half of VDD starts a
    guard time too, which covers the input flops and the capture flops until
    the sequencer's start flop is up. The falling edge times nothing."""

    def __init__(self, fine, guard, vdd):
        self.fine = fine
        self.guard = guard
        self.vdd = vdd
        self.until = 0.0
        self.clock_high = None
        self.fine_steps = 0
        self.steps = 0
        self.setup_cpu = None

    def accepted(self, time, clock, watched):
        if self.setup_cpu is None:
            self.setup_cpu = process_time()
        high = clock > 0.5 * self.vdd
        if self.clock_high is False and high:
            self.until = max(self.until, time + self.guard)
        self.clock_high = high
        if any(level > 0.1 * self.vdd for level in watched):
            self.until = max(self.until, time + self.guard)

    def limit(self, time, delta, new_step=True):
        """The step to take from time, no longer than ngspice's delta."""
        self.steps += new_step
        if time < self.until:
            self.fine_steps += new_step
            return min(delta, self.fine)
        return delta


def landing(time, delta, final):
    """A step that ends exactly on the final time when it would pass it.

    The library's synchronisation cuts any step that passes the final time
    to end 1.1 minimum steps short of it, and the next step can then fall
    below the minimum; a step of exactly final - time ends the run."""
    if time + delta > final - 1e-13 * max(final, 1e-9):
        return final - time
    return delta


class VecValues(ctypes.Structure):
    _fields_ = [("name", ctypes.c_char_p), ("creal", ctypes.c_double), ("cimag", ctypes.c_double),
                ("is_scale", ctypes.c_bool), ("is_complex", ctypes.c_bool)]


class VecValuesAll(ctypes.Structure):
    _fields_ = [("veccount", ctypes.c_int), ("vecindex", ctypes.c_int),
                ("vecsa", ctypes.POINTER(ctypes.POINTER(VecValues)))]


SEND_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
SEND_STAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
CONTROLLED_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool,
                                   ctypes.c_int, ctypes.c_void_p)
SEND_DATA = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.POINTER(VecValuesAll), ctypes.c_int, ctypes.c_int,
                             ctypes.c_void_p)
SEND_INIT_DATA = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_void_p)
BG_RUNNING = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)
GET_SYNC = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_double, ctypes.POINTER(ctypes.c_double),
                            ctypes.c_double, ctypes.c_int, ctypes.c_int, ctypes.c_int, ctypes.c_void_p)


def final_time(text):
    """Stop time of the deck's .tran line; a {param} is looked up in the deck
    and in the files that it includes."""
    lines = [line.split() for line in text.splitlines() if line.lower().startswith(".tran")]
    if len(lines) != 1 or len(lines[0]) < 3:
        raise StepError("the deck needs exactly one .tran line with a stop time")
    stop = lines[0][2]
    if stop.startswith("{"):
        name = stop.strip("{}")
        sources = [text] + [Path(line.split(None, 1)[1].strip().strip('"')).read_text()
                            for line in text.splitlines()
                            if line.lower().startswith(".include") and len(line.split()) > 1
                            and Path(line.split(None, 1)[1].strip().strip('"')).is_file()]
        found = None
        for source in sources:
            found = found or re.search(rf"\.param\b.*\b{re.escape(name)}\s*=\s*([0-9.eE+-]+[fpnum]?)",
                                       source)
        if not found:
            raise StepError(f"stop time {stop} is not a .param of the deck")
        stop = found.group(1)
    return seconds(stop)


def simulate(text, folder, window, clock, watched, init_lines):
    """Runs the deck text in folder; returns the log lines."""
    library = ctypes.util.find_library("ngspice")
    if not library:
        raise StepError("ngspice's shared library is not installed")
    spice = ctypes.CDLL(library)
    final = final_time(text)
    (folder / "run.sp").write_text(text)
    log = []
    stream = open(folder / "run.log", "w", buffering=1)
    index = {}
    exits = []
    progress = {"next": PROGRESS_NS}

    def send_char(line, ident, user):
        message = line.decode(errors="replace")
        for prefix in ("stdout ", "stderr "):
            if message.startswith(prefix):
                message = message[len(prefix):]
        log.append(message)
        stream.write(message + "\n")
        return 0

    def send_stat(line, ident, user):
        return 0

    def controlled_exit(status, unload, quit_, ident, user):
        exits.append(status)
        return 0

    def send_data(values, count, ident, user):
        vectors = values.contents.vecsa
        if not index:
            for position in range(values.contents.veccount):
                index[vectors[position].contents.name.decode().lower()] = position
            missing = [name for name in ["time", clock] + watched if name not in index]
            if missing:
                exits.append(f"not saved: {', '.join(missing)}")
                index["missing"] = True
        if "missing" in index:
            return 0
        now = vectors[index["time"]].contents.creal
        window.accepted(now, vectors[index[clock]].contents.creal,
                        [vectors[index[name]].contents.creal for name in watched])
        # a line every PROGRESS_NS of simulated time, for a reader of run.log;
        # it goes to the file alone, never among the measures
        if now * 1e9 >= progress["next"]:
            stream.write(f"* progress: {now * 1e9:.0f} of {final * 1e9:.0f} ns, {window.steps} steps, "
                         f"{process_time():.0f} s CPU\n")
            progress["next"] = (now * 1e9 // PROGRESS_NS + 1) * PROGRESS_NS
        return 0

    def get_sync(time, delta, old_delta, redo, ident, location, user):
        delta[0] = landing(time, window.limit(time, delta[0], location == 0), final)
        return 0

    def running(flag, ident, user):
        return 0

    def send_init_data(info, ident, user):
        index.clear()
        return 0

    callbacks = [SEND_CHAR(send_char), SEND_STAT(send_stat), CONTROLLED_EXIT(controlled_exit),
                 SEND_DATA(send_data), SEND_INIT_DATA(send_init_data), BG_RUNNING(running),
                 GET_SYNC(get_sync)]
    spice.ngSpice_Init(*callbacks[:6], None)
    ident = ctypes.c_int(0)
    spice.ngSpice_Init_Sync(None, None, callbacks[6], ctypes.byref(ident), None)
    for line in init_lines:
        spice.ngSpice_Command(line.encode())
    os.chdir(folder)
    spice.ngSpice_Command(b"source run.sp")
    spice.ngSpice_Command(b"run")
    stream.close()
    if exits:
        raise StepError(f"ngspice stopped: {exits[0]}; see {folder / 'run.log'}")
    return log


def figures(log):
    """Measures printed by ngspice, a failed one as None; an error raises."""
    values = {}
    for line in log:
        if ERROR.search(line):
            raise StepError(f"ngspice: {line.strip()[:200]}")
        for pattern in FAILED:
            failed = pattern.match(line)
            if failed:
                values[failed.group(1)] = None
        match = MEASURE.match(line)
        if match and match.group(1) not in values:
            values[match.group(1)] = float(match.group(2))
    return values


def deck_text(deck_path, header, netlist, saves):
    deck = Path(deck_path).read_text().replace("$ROOT", str(ROOT))
    os.environ.setdefault("ROOT", str(ROOT))
    title, _, body = deck.partition("\n")
    return "\n".join([title, f".include {header}", f".include {netlist}", body.rstrip(),
                      ".save " + " ".join(f"v({name})" for name in saves), ""])


def init_lines(folder):
    path = Path(folder) / ".spiceinit"
    if not path.is_file():
        raise StepError(f"no start-up file {path}")
    return [line.strip() for line in path.read_text().splitlines()
            if line.strip() and not line.strip().startswith("*")]


def run(args, environment):
    try:
        header = environment["SIGNOFF_HEADER"]
        netlist = environment["SIGNOFF_NETLIST"]
        folder = Path(environment["SIGNOFF_DIR"]).resolve()
        startup = init_lines(environment["SPICE_USERINIT_DIR"])
        vdd = float(environment["SIGNOFF_VDD"])
    except KeyError as error:
        raise StepError(f"{error.args[0]} is not set") from None
    except ValueError:
        raise StepError(f"SIGNOFF_VDD {environment['SIGNOFF_VDD']!r} is no number") from None
    if not startup or not any("num_threads=1" in line for line in startup):
        raise StepError("the start-up file does not set one thread")
    watched = [name.lower() for name in args.watch.split(",") if name]
    if not watched:
        raise StepError("no net to watch")
    clock = args.clock.lower()
    window = StepWindow(seconds(args.fine), seconds(args.guard), vdd)
    text = deck_text(args.deck, header, netlist, [clock] + watched)
    # a hold switch on a wrong name would hold nothing, with no warning
    whole = text + "\n" + cell_hold.included(text, ROOT)
    if re.search(r"^shold_", whole, re.M | re.I):
        try:
            cell_hold.check_held(whole)
        except cell_hold.HoldError as error:
            raise StepError(str(error)) from None
    values = figures(simulate(text, folder, window, clock, watched, startup))
    if not any(value is not None for value in values.values()):
        raise StepError(f"ngspice printed no measure; see {folder / 'run.log'}")
    if window.fine_steps == 0:
        raise StepError("the fine limit never held: the watched nets never rose")
    values["fine_steps"] = window.fine_steps
    values["steps"] = window.steps
    # CPU time of this process: to the first accepted point (parsing,
    # set-up and the initial solution) and in all
    values["setup_cpu_s"] = window.setup_cpu
    values["cpu_s"] = process_time()
    values["peak_mb"] = peak_megabytes()
    return values


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("deck")
    parser.add_argument("--fine", default="0.25n", help="step limit while the macro works")
    parser.add_argument("--guard", default="3n", help="time the limit holds after a net falls or the clock rises")
    parser.add_argument("--clock", default="in_clk")
    parser.add_argument("--watch", default="xmacro.xseq.busy,xmacro.xseq.tap_10")
    args = parser.parse_args(argv[1:])
    try:
        values = run(args, os.environ)
    except (StepError, OSError) as error:
        print(f"stepping: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = failed" if value is None else f"{name} = {value:.6g}")
    return 0 if all(value is not None for value in values.values()) else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
