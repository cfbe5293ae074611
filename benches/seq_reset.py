# ----------------------------------------------------------------------------
# seq_reset.py  Icarus power-up reset test of the sequencer netlist
# ----------------------------------------------------------------------------
"""Simulates build/seq/ottram_seq.v (from `make seq`) with the kit's
Verilog models in Icarus, from power-up with RST_N low (benches/seq_reset.v),
and counts every output bit that is X or Z:

    unknown_outputs = N

over the 25 output bits, sampled once with RST_N low and once after it
has risen, 50 bits in all. The script exits non-zero, with no figure, when
the netlist, a model or a tool is missing, the simulation fails, or a
sample is not read whole.
"""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "build" / "seq" / "ottram_seq.v"
BENCH = ROOT / "benches" / "seq_reset.v"
PORTS = {"A": 4, "SEL": 4, "D": 4, "WLEN": 1, "VLOW": 1, "WENA": 1, "WENB": 1, "WPD": 4, "PRE_B": 4, "SAE": 1}
SAMPLES = ("reset_low", "reset_released")
SAMPLE = re.compile(r"^sample (\w+) (.*)$")
FIELD = re.compile(r"^(\w+)=([01xXzZ]+)$")


def fail(message):
    print(f"seq_reset: {message}", file=sys.stderr)
    return 1


def main():
    out = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "seq_reset").resolve()
    kit = Path(os.environ.get("PDK_ROOT", "")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
    sources = [kit / "primitives.v", kit / "sky130_fd_sc_hd.v", NETLIST, BENCH]
    for source in sources:
        if not source.is_file():
            hint = " (run make seq)" if source == NETLIST else ""
            return fail(f"missing {source}{hint}")
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            return fail(f"{tool} is not installed")
    out.mkdir(parents=True, exist_ok=True)
    compiled = out / "seq_reset.vvp"
    compiled.unlink(missing_ok=True)

    # The kit's flops switch one unit after their clock or reset.
    build = subprocess.run(
        ["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-s", "seq_reset", "-o", str(compiled)]
        + [str(source) for source in sources],
        capture_output=True, text=True,
    )
    (out / "build.log").write_text(build.stdout + build.stderr)
    if build.returncode != 0 or not compiled.is_file():
        return fail(f"iverilog failed; see {out / 'build.log'}")
    run = subprocess.run(["vvp", "-n", str(compiled)], capture_output=True, text=True, cwd=out)
    (out / "sim.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or "seq_reset done" not in run.stdout:
        return fail(f"the simulation did not finish; see {out / 'sim.log'}")

    samples = {}
    for line in run.stdout.splitlines():
        match = SAMPLE.match(line.strip())
        if match:
            fields = dict(FIELD.match(field).groups() for field in match.group(2).split() if FIELD.match(field))
            samples[match.group(1)] = fields
    unknown = read = 0
    for label in SAMPLES:
        fields = samples.get(label)
        if fields is None:
            return fail(f"no sample {label} in {out / 'sim.log'}")
        for port, width in PORTS.items():
            value = fields.get(port)
            if value is None or len(value) != width:
                return fail(f"sample {label}: {port} not read whole ({value})")
            read += width
            unknown += sum(bit in "xXzZ" for bit in value)
        shown = " ".join(f"{port}={fields[port]}" for port in PORTS)
        print(f"seq_reset: {label}: {shown}")
    print(f"bits_read = {read}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
