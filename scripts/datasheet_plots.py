# ----------------------------------------------------------------------------
# datasheet_plots.py  datasheet curves from a sign-off run
# ----------------------------------------------------------------------------
"""Draws the datasheet's curves from the folder of one sign-off run.

    python3 scripts/datasheet_plots.py build/signoff/ottram doc

reads, under RUN/spec/:
  model/<corner>/command.log  the model bench's printed figures at each corner
  rsnm/<sample>/force_*.txt   the butterfly sweeps of the read margin bench

and each corner's supply from signoff/ottram.limits.toml,

and writes doc/read_access.png, doc/bit_failure.png and doc/butterfly.png.
A missing folder, file or figure stops the script with an error.
"""

import argparse
import re
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import butterfly  # noqa: E402

CORNERS = ("tt", "ss", "ff", "sf", "fs")
LIMITS = ROOT / "signoff" / "ottram.limits.toml"
FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)\s*$")
SIZE = (4.6, 3.2)
DPI = 110


class RunError(Exception):
    pass


def figures(log):
    """Every "name = number" line of a run log."""
    if not log.is_file():
        raise RunError(f"no run log {log}")
    values = {}
    for line in log.read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


def figure(values, name, log):
    if name not in values:
        raise RunError(f"{log}: no figure {name}")
    return values[name]


def corner_logs(spec, bench):
    """Run log of each corner of a bench, one corner a folder."""
    logs = {}
    for corner in CORNERS:
        folders = sorted(path for path in (spec / bench).glob(f"{corner}*") if path.is_dir())
        if not folders:
            raise RunError(f"no {bench} run at {corner} under {spec}")
        logs[corner] = folders[0] / "command.log"
    return logs


def corner_supplies():
    corners = tomllib.loads(LIMITS.read_text()).get("corner", [])
    supplies = {entry["name"]: float(entry["vdd"]) for entry in corners}
    missing = [corner for corner in CORNERS if corner not in supplies]
    if missing:
        raise RunError(f"{LIMITS.name} gives no supply for {', '.join(missing)}")
    return supplies


def supply_curve(values, log, prefix, suffix):
    """Points (supply, value) of figures named PREFIX_<1v35>_SUFFIX."""
    pattern = re.compile(rf"^{re.escape(prefix)}(\d)v(\d\d){re.escape(suffix)}$")
    points = []
    for name, value in values.items():
        match = pattern.match(name)
        if match:
            points.append((int(match.group(1)) + int(match.group(2)) / 100.0, value))
    if len(points) < 3:
        raise RunError(f"{log}: fewer than three supplies of {prefix}*{suffix}")
    return np.array(sorted(points))


def read_access(spec, out):
    logs = corner_logs(spec, "model")
    supplies = corner_supplies()
    fig, axes = plt.subplots(figsize=SIZE)
    for corner, log in logs.items():
        values = figures(log)
        curve = supply_curve(values, log, "t_access_", "_ns")
        measured = supply_curve(values, log, "t_clk_to_wl_", "_ns")
        line, = axes.plot(curve[:, 0], curve[:, 1], marker="o", markersize=3, label=corner)
        axes.plot(measured[:, 0], measured[:, 1], linestyle="--", linewidth=0.8, color=line.get_color())
        axes.plot(supplies[corner], figure(values, "t_access_transistor_ns", log),
                  "o", color=line.get_color(), markerfacecolor="none", markersize=7)
    axes.axhline(12.0, color="0.4", linestyle=":", linewidth=1)
    axes.set_xlabel("supply (V)")
    axes.set_ylabel("read access (ns)")
    axes.set_title("Read access: model (dots, supplies run), its measured clock to WL\n"
                   "(dashed), extracted macro (circles)", fontsize=8)
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(out / "read_access.png", dpi=DPI)
    plt.close(fig)


def bit_failure(spec, out):
    logs = corner_logs(spec, "model")
    fig, axes = plt.subplots(figsize=SIZE)
    ranges = {}
    # corners with equal figures overlap; each keeps its own marker
    for (corner, log), marker in zip(logs.items(), "os^vD"):
        values = figures(log)
        curve = supply_curve(values, log, "bit_z_", "")
        axes.plot(curve[:, 0], curve[:, 1], marker=marker, markerfacecolor="none", label=corner)
        for kind in ("read", "write"):
            ranges[kind] = (int(figure(values, f"{kind}_samples", log)),
                            figure(values, f"{kind}_sampled_sigma", log))
    for (kind, (count, sigma)), style in zip(sorted(ranges.items()), (":", "--")):
        axes.axhline(sigma, color="0.4", linestyle=style, linewidth=1,
                     label=f"sampled range, {kind} ({count})")
    axes.set_ylim(bottom=0)
    axes.set_xlabel("supply (V)")
    axes.set_ylabel("worst margin of a bit (sigma)")
    axes.set_title("Margin in sigma, worst of read, write 0 and write 1 (model);\n"
                   "points are the supplies run", fontsize=8)
    axes.legend(fontsize=6)
    axes.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(out / "bit_failure.png", dpi=DPI)
    plt.close(fig)


def butterfly_curves(spec, out, samples):
    fig, axes = plt.subplots(figsize=(3.6, 3.4))
    for sample in samples:
        folder = spec / "rsnm" / sample
        force_qb = butterfly.read_sweep(folder / "force_qb.txt")
        force_q = butterfly.read_sweep(folder / "force_q.txt")
        snm = butterfly.margin((force_qb[1], force_qb[0]), (force_q[0], force_q[1]))
        # force_qb: sweep QB, read Q; force_q: sweep Q, read QB
        line, = axes.plot(force_qb[1], force_qb[0], linewidth=1,
                          label=f"{sample.replace('_vdd_1.35_sample_', ' s')}: {1000 * snm:.0f} mV")
        axes.plot(force_q[1], force_q[0], linewidth=1, color=line.get_color())
    axes.set_xlabel("QB (V)")
    axes.set_ylabel("Q (V)")
    axes.set_title("Read butterfly, 1.35 V (schematic)", fontsize=9)
    axes.set_aspect("equal")
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(out / "butterfly.png", dpi=DPI)
    plt.close(fig)


def main():
    parser = argparse.ArgumentParser(description="datasheet curves from a sign-off run")
    parser.add_argument("run", type=Path, help="build/signoff/ottram of a whole run")
    parser.add_argument("out", type=Path, help="folder for the PNG files")
    parser.add_argument("--butterfly", nargs="+",
                        default=["tt_vdd_1.35_sample_18", "sf_vdd_1.35_sample_18"],
                        help="rsnm samples to draw")
    args = parser.parse_args()
    spec = args.run / "spec"
    if not spec.is_dir():
        raise RunError(f"no spec folder in {args.run}")
    args.out.mkdir(parents=True, exist_ok=True)
    butterfly_curves(spec, args.out, args.butterfly)
    read_access(spec, args.out)
    bit_failure(spec, args.out)


if __name__ == "__main__":
    try:
        main()
    except (RunError, OSError, ValueError) as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        sys.exit(1)
