"""Logic bench: the trim search's Icarus bench and reset test, each on the RTL and on the routed netlist, figures printed.
python3 benches/logic.py [--out DIR] [--bench FILE:FIGURE[:COUNT] ...] [--netlist FILE] [--timeout S]"""

from __future__ import annotations

import argparse
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RTL = ("rtl/partrim_sar.sv", "rtl/partrim_decode.sv", "rtl/partrim_logic.sv")
NETLIST = "build/logic/partrim_logic_routed.v"   # make flow
KIT_V = ("primitives.v", "sky130_fd_sc_hd.v")
# the kit's functional models without power pins; each flop's output 10 ps after its clock or
# reset (UNIT_DELAY), gates at zero delay: the flops behind the clock tree do not race, and the
# benches' 0.1 ns sampling sees settled outputs as in the RTL
KIT_DEFINES = ("FUNCTIONAL", "UNIT_DELAY=#0.01")
# bench, its figure, the line that counts its checks
BENCHES = ("benches/logic_tb.sv:failures:checks", "benches/logic_reset_tb.sv:reset_unknowns:reset_points")
VIEWS = ("rtl", "routed")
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


def view_files(view, netlist):
    """Sources and defines of a view of partrim_logic."""
    if view == "rtl":
        return [os.path.join(ROOT, f) for f in RTL], []
    if not os.path.isfile(netlist):
        raise BenchError(f"no routed netlist {netlist} (make flow)")
    pdk = os.environ.get("PDK_ROOT", "")
    kit = os.path.join(pdk, "sky130A", "libs.ref", "sky130_fd_sc_hd", "verilog")
    files = [os.path.join(kit, f) for f in KIT_V]
    missing = [f for f in files if not pdk or not os.path.isfile(f)]
    if missing:
        raise BenchError(f"no kit Verilog {missing[0]} (PDK_ROOT {pdk or 'unset'})")
    return files + [netlist], [f"-D{d}" for d in KIT_DEFINES]


def run_bench(src, figure, count, view, netlist, out, timeout):
    """Compile src with a view (top: the bench's file name), run it in vvp; returns the figure's
    value and the bench's count of checks."""
    top = os.path.splitext(os.path.basename(src))[0]
    image = os.path.join(out, f"{top}_{view}.vvp")
    log = os.path.join(out, f"{top}_{view}.log")
    if os.path.exists(image):
        os.remove(image)
    files, defines = view_files(view, netlist)
    cmd = ["iverilog", "-g2012", "-Wall", f"-I{os.path.join(ROOT, 'benches')}", *defines, "-s", top, "-o", image,
           *files, os.path.join(ROOT, src)]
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
        print(f"{top} ({view}): {line}", file=sys.stderr)
    if len(bad) > SHOWN:
        print(f"{top} ({view}): {len(bad) - SHOWN} more in {log}", file=sys.stderr)
    try:
        return figure_value(sim.stdout, figure), figure_value(sim.stdout, count)
    except BenchError as exc:
        raise BenchError(f"{exc} (see {log})") from exc


def run_views(src, figure, count, netlist, out, timeout):
    """Both views of one bench: the figure lines to print. The views must make as many checks."""
    got = {view: run_bench(src, figure, count, view, netlist, out, timeout) for view in VIEWS}
    made = {view: n for view, (_, n) in got.items()}
    if len(set(made.values())) != 1:
        raise BenchError("the views make different numbers of checks: "
                         + ", ".join(f"{n} {view}" for view, n in made.items()))
    lines = [f"{figure}_{view} = {value}" for view, (value, _) in got.items()]
    lines += [f"{count}_{view} = {n}" for view, n in made.items()]
    return lines + [f"{figure} = {sum(value for value, _ in got.values())}"]


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--out", default=os.environ.get("SIGNOFF_DIR", ""),
                    help="folder of the images and logs (default $SIGNOFF_DIR)")
    ap.add_argument("--bench", action="append", metavar="FILE:FIGURE[:COUNT]",
                    help="a bench, its figure and its count of checks (default checks), path from the "
                         "project's root (default both)")
    ap.add_argument("--netlist", default=os.path.join(ROOT, NETLIST),
                    help=f"routed gate-level netlist (default {NETLIST})")
    ap.add_argument("--timeout", type=float, default=120.0, help="seconds a step")
    args = ap.parse_args(argv)
    if not args.out:
        print("logic: no --out and no SIGNOFF_DIR", file=sys.stderr)
        return 2
    out = os.path.abspath(args.out)
    os.makedirs(out, exist_ok=True)
    failed = 0
    for item in args.bench or BENCHES:
        parts = item.split(":")
        if len(parts) not in (2, 3) or not all(parts):
            print(f"logic: '{item}' is not FILE:FIGURE[:COUNT]", file=sys.stderr)
            return 2
        src, figure, count = parts if len(parts) == 3 else (*parts, "checks")
        try:
            lines = run_views(src, figure, count, os.path.abspath(args.netlist), out, args.timeout)
        except BenchError as exc:
            print(f"logic: {src}: {exc}", file=sys.stderr)
            failed += 1
            continue
        print("\n".join(lines), flush=True)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
