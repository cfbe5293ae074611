# ----------------------------------------------------------------------------
# run_flow.py  stock OpenROAD flow of the sequencer, routed figures
# ----------------------------------------------------------------------------
"""python3 flow/run_flow.py [--work DIR]

Runs the stock OpenROAD-flow-scripts flow ($FLOW_HOME) on rtl/ottram_seq.sv
for sky130hd with flow/config.mk, in a clean run folder: $SIGNOFF_DIR/flow
under signoff, build/flow otherwise. OpenSTA then times the routed design
(6_final.odb and its SPEF) once at each Liberty corner, with that corner
alone loaded and the 5% derate of flow/constraint.sdc. Figures are printed
as "name = number": route_violations, setup and hold slack at the slow and
fast corners, core, die and cell area and the cell count. Any failed step,
missing report or unparsed figure exits non-zero.
"""

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
DESIGN = "ottram_seq"
PLATFORM = "sky130hd"
KIT_LIB = "sky130A/libs.ref/sky130_fd_sc_hd/lib"
CORNERS = {
    "slow": "sky130_fd_sc_hd__ss_n40C_1v35.lib",
    "fast": "sky130_fd_sc_hd__ff_n40C_1v65.lib",
}
CORNER_FIGURES = ("setup_slack_ns", "hold_slack_ns", "kept_cells", "electrical_violations")
AREA_FIGURES = ("core_area_um2", "die_area_um2", "cell_area_um2", "cell_count")
FIGURE = re.compile(r"^(\w+) = (-?[0-9]+(?:\.[0-9]+)?)$")
KEPT_CELLS = 42


class FlowError(RuntimeError):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise FlowError(f"{name} is not set")
    return value


def run(command, log, env):
    """Runs a command into its log; returns CPU seconds of its children."""
    before = os.times()
    with open(log, "w") as out:
        result = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, env=env)
    after = os.times()
    if result.returncode != 0:
        tail = Path(log).read_text(errors="replace").splitlines()[-30:]
        raise FlowError(f"{command[0]} failed ({result.returncode}); see {log}\n" + "\n".join(tail))
    return (after.children_user - before.children_user) + (after.children_system - before.children_system)


def figures(log, names):
    found = {}
    for line in Path(log).read_text(errors="replace").splitlines():
        match = FIGURE.match(line.strip())
        if match and match.group(1) in names:
            found[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise FlowError(f"{log} has no {', '.join(missing)}")
    return found


def route_violations(logs):
    report = logs / "5_2_route.json"
    if not report.is_file():
        raise FlowError(f"no detailed route metrics at {report}")
    metrics = json.loads(report.read_text())
    key = "detailedroute__route__drc_errors"
    if key not in metrics:
        raise FlowError(f"{report} has no {key}")
    return int(metrics[key])


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--work", type=Path, help="run folder, emptied first")
    args = parser.parse_args()

    flow_home = Path(environment("FLOW_HOME"))
    pdk_root = Path(environment("PDK_ROOT"))
    if args.work:
        work = args.work.resolve()
    elif os.environ.get("SIGNOFF_DIR"):
        work = Path(os.environ["SIGNOFF_DIR"]).resolve() / "flow"
    else:
        work = ROOT / "build" / "flow"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)

    env = dict(os.environ)
    env.setdefault("NUM_CORES", "2")
    env["WORK_HOME"] = str(work)
    start = time.monotonic()

    # stock flow
    cpu = run(["make", "-C", str(flow_home), f"DESIGN_CONFIG={FLOW / 'config.mk'}",
               f"WORK_HOME={work}", f"NUM_CORES={env['NUM_CORES']}"],
              work / "flow.log", env)
    variant = Path(PLATFORM) / DESIGN / "base"
    results = work / "results" / variant
    routed = {"ROUTED_ODB": results / "6_final.odb", "ROUTED_SPEF": results / "6_final.spef"}
    for path in [*routed.values(), results / "6_final.gds"]:
        if not path.is_file():
            raise FlowError(f"the flow left no {path}")
    out = {"route_violations": route_violations(work / "logs" / variant)}
    area = {}

    # one OpenSTA run a corner
    for corner, lib in CORNERS.items():
        corner_env = dict(env, CORNER_LIB=str(pdk_root / KIT_LIB / lib),
                          SEQUENCER_SDC=str(FLOW / "constraint.sdc"),
                          **{key: str(path) for key, path in routed.items()})
        log = work / f"timing_{corner}.log"
        cpu += run(["openroad", "-exit", "-no_init", "-threads", env["NUM_CORES"],
                    str(FLOW / "corner_timing.tcl")], log, corner_env)
        found = figures(log, CORNER_FIGURES + AREA_FIGURES)
        if found["kept_cells"] != KEPT_CELLS:
            raise FlowError(f"{log}: {found['kept_cells']:.0f} kept cells, {KEPT_CELLS} expected")
        if found["electrical_violations"] != 0:
            raise FlowError(f"{log}: {found['electrical_violations']:.0f} slew, load or fanout violations")
        out[f"setup_slack_{corner}_ns"] = found["setup_slack_ns"]
        out[f"hold_slack_{corner}_ns"] = found["hold_slack_ns"]
        for name in AREA_FIGURES:
            area[name] = found[name]
    out.update(area)

    wall = time.monotonic() - start
    print(f"run_flow: {work}, wall {wall:.0f} s, CPU {cpu:.0f} s on {env['NUM_CORES']} cores",
          file=sys.stderr)
    for name, value in out.items():
        integer = name in ("route_violations", "cell_count")
        print(f"{name} = {value:.0f}" if integer else f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (FlowError, OSError, json.JSONDecodeError) as error:
        print(f"run_flow: {error}", file=sys.stderr)
        sys.exit(1)
