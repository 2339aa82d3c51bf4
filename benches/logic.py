"""Logic bench: the trim search's Icarus bench and reset test, each compiled and run, their figures printed.
python3 benches/logic.py [--out DIR] [--bench FILE:FIGURE ...] [--timeout S]"""

from __future__ import annotations

import argparse
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RTL = ("rtl/partrim_sar.sv", "rtl/partrim_decode.sv")
BENCHES = ("benches/logic_tb.sv:failures", "benches/logic_reset_tb.sv:reset_unknowns")
SHOWN = 20  # failed checks echoed
# simulator lines that void a run
ERRORS = re.compile(r"^\s*(error|fatal|sorry)\b|^\S+:\d+: (error|sorry)", re.I | re.M)


class BenchError(Exception):
    """A bench that did not compile, run or print its figure."""


def figure_value(text, figure):
    """The one integer printed as "FIGURE = N" in text."""
    lines = re.findall(rf"(?m)^\s*{re.escape(figure)}\s*=(.*)$", text)
    if len(lines) != 1:
        raise BenchError(f"{len(lines)} lines '{figure} = ...', expected one")
    value = lines[0].strip()
    if not re.fullmatch(r"\d+", value):
        raise BenchError(f"'{figure} = {value}' is not a count")
    return int(value)


def run_bench(src, figure, out, timeout):
    """Compile src with the RTL (top: its file name), run it in vvp; returns the figure's value."""
    top = os.path.splitext(os.path.basename(src))[0]
    image = os.path.join(out, f"{top}.vvp")
    log = os.path.join(out, f"{top}.log")
    if os.path.exists(image):
        os.remove(image)
    cmd = ["iverilog", "-g2012", "-Wall", "-s", top, "-o", image]
    cmd += [os.path.join(ROOT, f) for f in RTL] + [os.path.join(ROOT, src)]
    try:
        comp = subprocess.run(cmd, cwd=out, capture_output=True, text=True, timeout=timeout, check=False)
    except (OSError, subprocess.TimeoutExpired) as exc:
        raise BenchError(f"iverilog: {exc}") from exc
    with open(log, "w") as f:
        f.write(comp.stdout + comp.stderr)
    if comp.returncode != 0 or ERRORS.search(comp.stdout + comp.stderr) or not os.path.isfile(image):
        raise BenchError(f"iverilog failed (exit code {comp.returncode}, see {log})")
    try:
        sim = subprocess.run(["vvp", "-n", image, "+list"], cwd=out, capture_output=True, text=True,
                             timeout=timeout, check=False)
    except (OSError, subprocess.TimeoutExpired) as exc:
        raise BenchError(f"vvp: {exc}") from exc
    with open(log, "a") as f:
        f.write(sim.stdout + sim.stderr)
    if sim.returncode != 0 or ERRORS.search(sim.stdout + sim.stderr):
        raise BenchError(f"vvp failed (exit code {sim.returncode}, see {log})")
    bad = [ln for ln in sim.stdout.splitlines() if ln.startswith(("FAIL ", "UNKNOWN "))]
    for line in bad[:SHOWN]:
        print(f"{top}: {line}", file=sys.stderr)
    if len(bad) > SHOWN:
        print(f"{top}: {len(bad) - SHOWN} more in {log}", file=sys.stderr)
    try:
        return figure_value(sim.stdout, figure)
    except BenchError as exc:
        raise BenchError(f"{exc} (see {log})") from exc


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--out", default=os.environ.get("SIGNOFF_DIR", ""),
                    help="folder of the images and logs (default $SIGNOFF_DIR)")
    ap.add_argument("--bench", action="append", metavar="FILE:FIGURE",
                    help="a bench and its figure, path from the project's root (default both)")
    ap.add_argument("--timeout", type=float, default=120.0, help="seconds a step")
    args = ap.parse_args(argv)
    if not args.out:
        print("logic: no --out and no SIGNOFF_DIR", file=sys.stderr)
        return 2
    out = os.path.abspath(args.out)
    os.makedirs(out, exist_ok=True)
    failed = 0
    for item in args.bench or BENCHES:
        src, _, figure = item.rpartition(":")
        if not src or not figure:
            print(f"logic: '{item}' is not FILE:FIGURE", file=sys.stderr)
            return 2
        try:
            value = run_bench(src, figure, out, args.timeout)
        except BenchError as exc:
            print(f"logic: {src}: {exc}", file=sys.stderr)
            failed += 1
            continue
        print(f"{figure} = {value}", flush=True)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
