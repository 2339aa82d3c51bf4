"""partrim_logic through the stock OpenROAD flow, then sta at slow (setup) and fast (hold); prints four figures."""
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "mk"))
import routed_netlist  # noqa: E402  (mk/routed_netlist.py)

CONFIG = ROOT / "flow" / "config.mk"
ORFS_DIRS = ("logs", "objects", "reports", "results")
PERIOD_NS = 50000


class FlowError(Exception):
    pass


def one(text, pattern, what):
    """The number that pattern captures on exactly one line of text."""
    found = re.findall(pattern, text, re.M)
    if len(found) != 1:
        raise FlowError(f"{what}: {len(found)} lines match {pattern!r}")
    return found[0]


def slack(text, side):
    """Worst slack of sta.tcl's output, max (setup, recovery) or min (hold, removal)."""
    value = float(one(text, rf"^worst_{side}_slack_ns = (-?[0-9.]+(?:e[-+]?[0-9]+)?)$", f"{side} slack"))
    if not math.isfinite(value) or abs(value) > PERIOD_NS:
        raise FlowError(f"{side} slack {value} ns: no constrained path")
    return value


def electrical(text):
    """Slew, capacitance and fanout violators counted by sta.tcl."""
    return int(one(text, r"^electrical_violations = ([0-9]+)$", "electrical violations"))


def antennas(text):
    """Nets that check_antennas finds over the ratio."""
    return int(one(text, r"^\[INFO ANT-0002\] Found ([0-9]+) net violations\.$", "antenna check"))


def drc(report, log):
    """Markers in the detailed router's DRC report, checked against its log's last count."""
    if "[INFO DRT-0198] Complete detail routing." not in log:
        raise FlowError("route log: detailed routing did not complete")
    counts = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = ([0-9]+)\.$", log, re.M)
    if not counts:
        raise FlowError("route log: no count of violations")
    markers = len(re.findall(r"^\s*violation type:", report, re.M))
    if markers != int(counts[-1]):
        raise FlowError(f"DRC report has {markers} markers, the route log counts {counts[-1]}")
    return markers


def buffers(text):
    """Buffer and delay cells of the final netlist (6_final.v): every kit cell whose family has buf in
    its name (buf, bufbuf, bufinv, clkbuf, clkdlybuf4s15/18/25/50, ebufn, lpflow_clkbufkapwr,
    lpflow_isobufsrc, lpflow_lsbuf_*), starts dly (dlygate4sd1/2/3, dlymetal6s2s/4s/6s), or is a
    probe buffer (probe_p, probec_p); mk/routed_netlist.py reads the netlist and holds the list.
    A netlist it can't read fails."""
    try:
        return routed_netlist.buffers(routed_netlist.read_verilog(text)[2])
    except routed_netlist.NetlistError as err:
        raise FlowError(f"final netlist: {err}") from err


def run(command, log, timeout, env=None):
    with open(log, "w") as out:
        done = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, timeout=timeout, env=env)
    if done.returncode:
        tail = Path(log).read_text(errors="replace").splitlines()[-20:]
        raise FlowError(f"{command[0]} exited {done.returncode} (see {log}):\n" + "\n".join(tail))
    return Path(log).read_text(errors="replace")


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    home = os.environ.get("FLOW_HOME") or ""
    if not home or not Path(home, "Makefile").is_file():
        raise FlowError(f"FLOW_HOME ({home or 'unset'}) holds no OpenROAD-flow-scripts Makefile")
    for name in ORFS_DIRS:
        shutil.rmtree(work / name, ignore_errors=True)
    work.mkdir(parents=True, exist_ok=True)
    make = ["make", "--no-print-directory", "-C", home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
            f"FLOW_HOME={home}"]
    run(make + ["finish"], work / "flow.log", 1500)
    names = ("RESULTS_DIR", "REPORTS_DIR", "LOG_DIR", "SLOW_LIB_FILES", "FAST_LIB_FILES")
    text = run(make + [f"print-{n}" for n in names], work / "vars.log", 60)
    var = {n: one(text, rf"^{n}: (\S+)$", n) for n in names}

    out = {}
    for corner in ("slow", "fast"):
        env = dict(os.environ, FLOW_RESULTS=var["RESULTS_DIR"], FLOW_LIB=var[f"{corner.upper()}_LIB_FILES"],
                   FLOW_SDC=str(ROOT / "flow" / "constraint.sdc"), FLOW_REPORT=str(work / f"sta_{corner}.rpt"))
        out[corner] = run(["openroad", "-no_init", "-threads", "1", "-exit", str(ROOT / "flow" / "sta.tcl")],
                          work / f"sta_{corner}.log", 300, env)
    report = Path(var["REPORTS_DIR"], "5_route_drc.rpt")
    if not report.exists():
        raise FlowError(f"no {report}")
    route = Path(var["LOG_DIR"], "5_2_route.log").read_text(errors="replace")
    violations = (drc(report.read_text(errors="replace"), route) + antennas(out["slow"])
                  + electrical(out["slow"]) + electrical(out["fast"]))
    setup, hold = slack(out["slow"], "max"), slack(out["fast"], "min")
    cells = buffers(Path(var["RESULTS_DIR"], "6_final.v").read_text(errors="replace"))
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"violations = {violations}")
    print(f"buffers = {cells}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError, subprocess.TimeoutExpired) as err:
        print(f"flow: {err}", file=sys.stderr)
        sys.exit(1)
