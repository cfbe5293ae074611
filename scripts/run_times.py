# ----------------------------------------------------------------------------
# run_times.py  CPU time, steps and memory of each bench of a run
# ----------------------------------------------------------------------------
"""Prints, for every bench of a signoff run folder (build/signoff/ottram, or
a `signoff sim` folder), its runs, CPU minutes in all and per run, steps,
CPU seconds to the first time point and peak memory, as the runners print
them: cpu_s, setup_cpu_s, steps and peak_mb in command.log. A plain deck
gives only ngspice's own elapsed time from run.log, which is marked so. A
run folder with neither is listed with no CPU time, never a zero. Every
run also gets its wall time, from its command line being written to its
last file, which includes what ran beside it."""

import argparse
import re
import statistics
import sys
from pathlib import Path

FIGURE = re.compile(r"^(cpu_s|setup_cpu_s|steps|peak_mb)\s*=\s*([-+0-9.eE]+)\s*$")
ELAPSED = re.compile(r"^Total elapsed time \(seconds\)\s*=\s*([0-9.eE+-]+)")


class TimesError(Exception):
    pass


def run_figures(folder):
    """cpu_s, setup_cpu_s, steps and peak_mb of one run folder, and whether
    the CPU time is ngspice's elapsed time of a plain deck."""
    figures = {}
    command = folder / "command.log"
    if command.is_file():
        for line in command.read_text(errors="replace").splitlines():
            match = FIGURE.match(line.strip())
            if match:
                figures[match.group(1)] = float(match.group(2))
    elapsed = False
    log = folder / "run.log"
    if "cpu_s" not in figures and log.is_file():
        for line in log.read_text(errors="replace").splitlines():
            match = ELAPSED.match(line.strip())
            if match:
                figures["cpu_s"] = float(match.group(1))
                elapsed = True
    stamps = [path.stat().st_mtime for path in folder.iterdir() if path.is_file()]
    if stamps:
        figures["wall_s"] = max(stamps) - min(stamps)
    return figures, elapsed


def runs(root):
    """{bench: [(point, figures, elapsed)]} of every run folder under root."""
    root = Path(root)
    if not root.is_dir():
        raise TimesError(f"no run folder {root}")
    found = {}
    for marker in sorted(root.rglob("*.cmd")):
        folder = marker.parent
        relative = folder.relative_to(root).parts
        if len(relative) < 2 or not any((folder / name).is_file() for name in ("command.log", "run.log")):
            continue
        bench = "/".join(relative[:-1])
        entry = (relative[-1],) + run_figures(folder)
        if entry not in found.get(bench, []):
            found.setdefault(bench, []).append(entry)
    if not found:
        raise TimesError(f"no run under {root}")
    return found


def summary(entries):
    """One bench's row: runs, CPU minutes, per-run seconds, steps, start-up
    seconds and peak MB; None where no run printed the figure."""
    def values(name):
        return [figures[name] for _, figures, _ in entries if name in figures]

    cpu = values("cpu_s")
    timed = len(cpu)
    return {
        "runs": len(entries),
        "timed": timed,
        "cpu_min": sum(cpu) / 60 if cpu else None,
        "run_s": (min(cpu), max(cpu)) if cpu else None,
        "steps": statistics.fmean(values("steps")) if values("steps") else None,
        "setup_s": statistics.fmean(values("setup_cpu_s")) if values("setup_cpu_s") else None,
        "peak_mb": max(values("peak_mb")) if values("peak_mb") else None,
        "wall_min": sum(values("wall_s")) / 60 if values("wall_s") else None,
        "elapsed": any(elapsed for _, _, elapsed in entries),
    }


def table(found):
    lines = ["bench                          runs  timed  CPU min   per run, s      steps  start, s  peak MB  wall min"]
    total = 0.0
    for bench, entries in sorted(found.items()):
        row = summary(entries)
        total += row["cpu_min"] or 0.0

        def show(value, form):
            return "-" if value is None else form.format(value)

        per_run = "-" if row["run_s"] is None else f"{row['run_s'][0]:.0f} to {row['run_s'][1]:.0f}"
        mark = " (ngspice elapsed)" if row["elapsed"] else ""
        lines.append(f"{bench:<30} {row['runs']:>4}  {row['timed']:>5}  {show(row['cpu_min'], '{:7.1f}')}"
                     f"   {per_run:<12} {show(row['steps'], '{:7.0f}')}  {show(row['setup_s'], '{:8.1f}')}"
                     f"  {show(row['peak_mb'], '{:7.0f}')}  {show(row['wall_min'], '{:8.1f}')}{mark}")
    lines.append(f"total CPU minutes of the timed runs: {total:.1f}")
    return "\n".join(lines)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folder", help="a signoff run folder, for example build/signoff/ottram")
    args = parser.parse_args(argv[1:])
    try:
        print(table(runs(args.folder)))
    except TimesError as error:
        print(f"run_times: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
