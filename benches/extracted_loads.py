# ----------------------------------------------------------------------------
# extracted_loads.py  runs a bench deck with the extracted line loads
# ----------------------------------------------------------------------------
"""Runs a bench deck whose array lines are lumped, with their loads taken
from the extracted array.

The deck names its loads as {c_bl}, {c_wl}, {c_vvss}, {c_wla} and {c_wlb}.
Each is the heaviest line of its kind in the array16x16 subcircuit of
$SIGNOFF_NETLIST, summed over every wiring capacitor on it (coupling
capacitors counted as if to ground), plus the run to the undrawn periphery
of spice/wires.spice. Device junctions and gates are not in the sum: the
deck draws the cells and drivers on each line as transistors. A run with
--at load_scale=K (SIGNOFF_LOAD_SCALE) scales every load by K, for the
crossings of passives against transistors.

The deck runs in $SIGNOFF_DIR after $SIGNOFF_HEADER and $SIGNOFF_NETLIST,
with the start-up file that signoff names in $SPICE_USERINIT_DIR (one
thread), and every measure it prints is printed again as "name = number". The script
exits non-zero when ngspice fails, a measure fails, or a load is missing.
"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import wires_netlist  # noqa: E402

ARRAY = "array16x16"
KINDS = ("BL", "WL", "VVSS", "WLA", "WLB")
LINES = 16
MEASURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")
FAILED = (
    re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*failed", re.IGNORECASE),
    re.compile(r"^\s*\.meas\w*\s+\w+\s+([A-Za-z_][A-Za-z0-9_]*)\b.*failed", re.IGNORECASE),
)


ERROR = re.compile(r"^\s*(error|fatal)\b(?!:?\s*measure)|simulation\(s\) aborted|timestep too small", re.IGNORECASE)


class LoadError(Exception):
    pass


def farads(text):
    """A SPICE value with an optional scale suffix, in farads."""
    scales = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)F?", text, re.IGNORECASE)
    if not match:
        raise LoadError(f"unreadable capacitance {text!r}")
    return float(match.group(1)) * scales.get(match.group(2).lower(), 1.0)


def subcircuit(text, name):
    """Lines of one .subckt, continuation lines joined."""
    lines, inside = [], False
    for raw in text.splitlines():
        line = raw.strip()
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == name:
            inside = True
            lines.append(line)
        elif inside and words[0].lower() == ".ends":
            return lines
        elif inside and line.startswith("+"):
            lines[-1] += " " + line[1:]
        elif inside:
            lines.append(line)
    raise LoadError(f"no complete .subckt {name} in the netlist")


def wiring(lines):
    """Total wiring capacitance on each net, in farads."""
    total = {}
    for line in lines[1:]:
        words = line.split()
        if not words[0].upper().startswith("C"):
            continue
        if len(words) < 4:
            raise LoadError(f"unreadable capacitor line {line!r}")
        value = farads(words[3])
        for net in words[1:3]:
            total[net] = total.get(net, 0.0) + value
    return total


def line_loads(text, scale=1.0):
    """Heaviest line of each kind, in fF, with the periphery run added."""
    total = wiring(subcircuit(text, ARRAY))
    periphery = {kind: femto for kind, femto, _ in wires_netlist.LOADS}
    loads = {}
    for kind in KINDS:
        nets = [f"{kind}{index}" for index in range(LINES)]
        missing = [net for net in nets if net not in total]
        if missing:
            raise LoadError(f"no wiring capacitance on {', '.join(missing)}")
        loads[kind] = scale * (max(total[net] for net in nets) * 1e15 + periphery[kind])
    return loads


def figures(log):
    """Measures printed by ngspice, a failed one as None; an error raises."""
    values = {}
    for line in log.splitlines():
        if ERROR.search(line):
            raise LoadError(f"ngspice: {line.strip()[:200]}")
        for pattern in FAILED:
            failed = pattern.match(line)
            if failed:
                values[failed.group(1)] = None
        match = MEASURE.match(line)
        if match and match.group(1) not in values:
            values[match.group(1)] = float(match.group(2))
    return values


def run(deck_path, environment):
    try:
        header = environment["SIGNOFF_HEADER"]
        netlist = environment["SIGNOFF_NETLIST"]
        folder = Path(environment["SIGNOFF_DIR"])
        environment["SPICE_USERINIT_DIR"]
    except KeyError as error:
        raise LoadError(f"{error.args[0]} is not set") from None
    try:
        scale = float(environment.get("SIGNOFF_LOAD_SCALE", "1"))
    except ValueError:
        raise LoadError(f"load_scale {environment['SIGNOFF_LOAD_SCALE']!r} is no number") from None
    if not scale > 0:
        raise LoadError(f"load_scale {scale} is not positive")
    loads = line_loads(Path(netlist).read_text(), scale)
    deck = Path(deck_path).read_text()
    title, _, body = deck.partition("\n")
    params = " ".join(f"c_{kind.lower()}={femto:.4f}f" for kind, femto in loads.items())
    text = "\n".join([
        title,
        f".include {header}",
        f".include {netlist}",
        f".param {params}",
        body,
    ])
    (folder / "run.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    if result.returncode != 0:
        raise LoadError(f"ngspice exited with {result.returncode}; see {folder / 'run.log'}")
    values = figures(log)
    if not any(value is not None for value in values.values()):
        raise LoadError(f"ngspice printed no measure; see {folder / 'run.log'}")
    return loads, values


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("deck")
    args = parser.parse_args(argv[1:])
    try:
        loads, values = run(args.deck, os.environ)
    except (LoadError, OSError) as error:
        print(f"extracted_loads: {error}", file=sys.stderr)
        return 1
    for kind, femto in loads.items():
        print(f"c_{kind.lower()}_ff = {femto:.4f}")
    for name, value in values.items():
        print(f"{name} = failed" if value is None else f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
