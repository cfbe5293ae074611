# ----------------------------------------------------------------------------
# area_estimate.py  periphery area estimate from the schematics
# ----------------------------------------------------------------------------
"""Estimates the area of the undrawn periphery from its gate width.

The periphery (rowdec, coldrv, colio x16, sense x4) is not drawn. Its area
is estimated at the drawn cell's density: the cell's area divided by the
summed gate width of its ten devices, times the summed gate width of every
periphery device, flattened from the macro top. The figure is an estimate,
and is printed as one.
"""

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PERIPHERY = ("rowdec", "coldrv", "colio", "sense")
DEVICE = re.compile(r"sky130_fd_pr__[np]fet_01v8", re.IGNORECASE)


def subcircuits(paths):
    """Body lines of every .subckt in the files, continuation lines joined."""
    bodies, name = {}, None
    for path in paths:
        for raw in Path(path).read_text().splitlines():
            line = raw.split("$")[0].strip()
            if not line or line.startswith("*"):
                continue
            if line.startswith("+"):
                # port lists of a .subckt carry no devices
                if name and bodies[name]:
                    bodies[name][-1] += " " + line[1:]
                continue
            words = line.split()
            if words[0].lower() == ".subckt":
                name = words[1]
                bodies[name] = []
            elif words[0].lower() == ".ends":
                name = None
            elif name:
                bodies[name].append(line)
    return bodies


def width(line):
    """Gate width of one device line in um, times its multiplier."""
    values = dict(re.findall(r"\b(w|m|nf)\s*=\s*([0-9.eE+-]+)", line, re.IGNORECASE))
    values = {key.lower(): float(value) for key, value in values.items()}
    if "w" not in values:
        raise ValueError(f"device without a width: {line}")
    return values["w"] * values.get("m", 1.0)


def flatten(bodies, name):
    """Device count and summed width of one subcircuit and all below it."""
    if name not in bodies:
        raise ValueError(f"no subcircuit {name}")
    count, total = 0, 0.0
    for line in bodies[name]:
        words = line.split()
        if not words[0].lower().startswith("x"):
            continue
        if DEVICE.search(line):
            count += 1
            total += width(line)
            continue
        child = [word for word in words[1:] if "=" not in word][-1]
        sub_count, sub_total = flatten(bodies, child)
        count += sub_count
        total += sub_total
    return count, total


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--cell-um", type=float, nargs=2, default=(3.51, 3.68),
                        help="drawn cell width and height in um")
    args = parser.parse_args()

    spice = ROOT / "spice"
    bodies = subcircuits([spice / f"{name}.spice" for name in ("sedf10t",) + PERIPHERY])
    top = subcircuits([spice / "ottram.spice"])["ottram"]

    cell_count, cell_width = flatten(bodies, "sedf10t")
    density = args.cell_um[0] * args.cell_um[1] / cell_width

    print(f"cell: {cell_count} devices, {cell_width:.2f} um of gate, "
          f"{density:.3f} um2 per um of gate")
    devices, gate = 0, 0.0
    for block in PERIPHERY:
        instances = sum(1 for line in top if line.split()[-1] == block)
        if instances == 0:
            raise ValueError(f"the macro top has no {block}")
        count, total = flatten(bodies, block)
        devices += instances * count
        gate += instances * total
        print(f"{block:7s} x{instances:<2d} {instances * count:5d} devices "
              f"{instances * total:8.1f} um of gate  estimate {instances * total * density:7.0f} um2")
    print(f"periphery: {devices} devices, {gate:.1f} um of gate, "
          f"area estimate {gate * density:.0f} um2")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        print(f"area_estimate: {error}", file=sys.stderr)
        sys.exit(1)
