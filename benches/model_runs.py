"""Model bench: block runs of the core in ngspice, then the model's figures (model/fit.py)."""

from __future__ import annotations

import json
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path[:0] = [ROOT, os.path.join(ROOT, "benches")]

import steps  # noqa: E402
from measure.raw import RawError, read_raw  # noqa: E402
from model import fit  # noqa: E402

TEMPS_C = (0, 27, 70)
LAW_CODES = (0, 11, 16, 21, 31)
TSRCH_CODES = (0, 16, 31)
SAMPLES = 20
SEED0 = 101
OP_VS_TRAN_V = 0.5e-3
VREF_BAND = (0.55, 0.75)
ROW = re.compile(r"^R (\d+) ([01]) (\S+) (\S+) (\S+) (\S+) (\S+) (\S+)\s*$", re.M)
PROBES = "$&v(vref) $&v(xdut.vd) $&v(xdut.vctat) $&v(xdut.xptat.x1) $&v(xdut.xptat.x2) $&idd"


class BenchError(Exception):
    """A block run that failed or gave no usable value."""


def _env_number(name):
    """A number that signoff sets for the run, such as SIGNOFF_VDD."""
    v = os.environ.get(name, "")
    try:
        return float(v)
    except ValueError:
        raise BenchError(f"{name} is {v!r}: run as a signoff command bench") from None


def deck(name, temp_c, body_extra, control, mismatch_seed=None):
    """A plain deck: signoff's header (temperature set, mismatch on with its own seed when asked),
    the leaves, benches/model_core.sp, extra netlist lines and a control block."""
    head = steps.header_text(temp_c)
    if mismatch_seed is not None:
        head, n1 = re.subn(r"(?mi)^\.param\s+MC_MM_SWITCH\s*=\s*0\s*$", ".param MC_MM_SWITCH=1", head)
        head, n2 = re.subn(r"(?mi)^\.option\s+seed\s*=\s*\d+\s*$", f".option seed={mismatch_seed}", head)
        if n1 != 1 or n2 != 1:
            raise BenchError("header: no single MC_MM_SWITCH=0 and seed line to set for mismatch")
    body = steps.deck_body(os.path.join(ROOT, "benches", "model_core.sp"), {})
    return "\n".join([f"* model: run {name}, written by benches/model_runs.py", head,
                      f".include {steps._env('SIGNOFF_NETLIST')}", body] + body_extra
                     + [".control", "set num_threads=1"] + control + [".endc", ".end", ""])


def ngspice(name, text):
    """Run one deck in SIGNOFF_DIR; its log's text."""
    folder = steps._env("SIGNOFF_DIR")
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as f:
        f.write(text)
    env = dict(os.environ)
    if not env.get("SPICE_USERINIT_DIR"):
        with open(os.path.join(folder, ".spiceinit"), "w") as f:
            f.write("\n".join(steps.INIT) + "\n")
        env["SPICE_USERINIT_DIR"] = folder
    log = os.path.join(folder, f"{name}.log")
    with open(log, "w") as f:
        done = subprocess.run(["ngspice", "-b", path], cwd=folder, env=env, stdout=f,
                              stderr=subprocess.STDOUT, check=False)
    with open(log) as f:
        out = f.read()
    bad = steps.log_errors(out)
    if bad or done.returncode:
        raise BenchError(f"{name}: ngspice failed: {'; '.join(bad[:3]) or done.returncode} ({log})")
    return out


def tran(temp_c):
    """Settled node voltages (the transient's last point) and VREF's last 0.5 ms drift."""
    name = f"tran_T{temp_c:03d}"
    ngspice(name, deck(name, temp_c, [".option klu"], [
        "tran 5u 4m 3.5m uic", "write tran.raw", "quit"]))
    raw = os.path.join(steps._env("SIGNOFF_DIR"), "tran.raw")
    try:
        plot = read_raw(raw)[0]
    except RawError as exc:
        raise BenchError(f"{name}: {exc}") from None
    os.replace(raw, os.path.join(steps._env("SIGNOFF_DIR"), f"{name}.raw"))
    nodes = {k[2:-1]: float(v[-1]) for k, v in plot.items()
             if k.startswith("v(") and "#" not in k and k != "v(vdd)"}
    if "vref" not in nodes:
        raise BenchError(f"{name}: no v(vref) in its raw file")
    vr = plot["v(vref)"]
    return nodes, float(vr[-1]), float(abs(vr[-1] - vr[0]))


def _set_code(code, vdd, now):
    """alter lines that take the slice levels from code `now` to `code`."""
    lo, hi = sorted((now, code))
    return [f"alter vt{k} dc={vdd if code >= k else 0}" for k in range(lo + 1, hi + 1)]


def op_rows(codes, vdd, tsrch_codes=()):
    """Control lines: an operating point at each code (TSRCH low), then at tsrch_codes with TSRCH
    high, each echoed as `R code tsrch vref vd vctat x1 x2 idd`."""
    out, now = [], 16
    for ts, seq in ((0, codes), (1, tsrch_codes)):
        if ts and seq:
            out.append(f"alter vts dc={vdd}")
        for c in seq:
            out += _set_code(c, vdd, now) + ["op", "let idd = -vdd#branch",
                                             f'echo "R {c} {ts} {PROBES}"']
            now = c
    if tsrch_codes:
        out.append("alter vts dc=0")
    out += _set_code(16, vdd, now)
    return out


def parse_rows(name, text, want):
    """{(code, tsrch): {vref, vd, vctat, x1, x2, idd}} from a log; every wanted row once."""
    rows = {}
    for m in ROW.finditer(text):
        key = (int(m.group(1)), int(m.group(2)))
        try:
            vals = [float(x) for x in m.groups()[2:]]
        except ValueError:
            raise BenchError(f"{name}: unparsable row {m.group(0)!r}") from None
        if key in rows:
            raise BenchError(f"{name}: row {key} twice")
        rows[key] = dict(zip(("vref", "vd", "vctat", "x1", "x2", "idd"), vals))
    missing = sorted(set(want) - set(rows))
    if missing:
        raise BenchError(f"{name}: no value for (code, tsrch) {missing}")
    for key, r in rows.items():
        if not VREF_BAND[0] <= r["vref"] <= VREF_BAND[1]:
            raise BenchError(f"{name}: VREF {r['vref']:.4f} V at {key} outside "
                             f"{VREF_BAND[0]}..{VREF_BAND[1]} V: the reference did not start")
    return rows


def nodesets(nodes):
    return [f".nodeset v({n})={v:.9g}" for n, v in sorted(nodes.items())]


def op_run(temp_c, nodes, codes, tsrch_codes=(), noise=False, seed=None, name=None):
    vdd = _env_number("SIGNOFF_VDD")
    ctl = op_rows(codes, vdd, tsrch_codes)
    if noise:
        ctl += ["op", "noise v(vref) vdd dec 10 0.1 1k", "setplot previous",
                "wrdata noise.txt onoise_spectrum"]
    ctl.append("quit")
    text = ngspice(name, deck(name, temp_c, nodesets(nodes), ctl, mismatch_seed=seed))
    want = [(c, 0) for c in codes] + [(c, 1) for c in tsrch_codes]
    return parse_rows(name, text, want), text


def read_noise(folder):
    path = os.path.join(folder, "noise.txt")
    try:
        with open(path) as f:
            rows = [ln.split() for ln in f if ln.strip()]
        data = [(float(r[0]), float(r[1])) for r in rows]
    except (OSError, ValueError, IndexError) as exc:
        raise BenchError(f"noise: {path} unreadable: {exc}") from None
    if len(data) < 20:
        raise BenchError(f"noise: {path} holds {len(data)} points")
    return [d[0] for d in data], [d[1] for d in data]


def main():
    folder = steps._env("SIGNOFF_DIR")
    tc = _env_number("SIGNOFF_TEMP")
    if int(round(tc)) not in TEMPS_C:
        raise BenchError(f"corner temperature {tc} C is not one of the block runs' {TEMPS_C}")
    tc = int(round(tc))
    runs = {"corner": os.environ.get("SIGNOFF_CORNER", ""), "vdd": _env_number("SIGNOFF_VDD"), "temp_c": tc,
            "law_codes": list(LAW_CODES), "tsrch_codes": list(TSRCH_CODES), "temps_c": list(TEMPS_C),
            "op": {}, "tran": {}, "samples": []}
    nodes27 = None
    for t in TEMPS_C:
        nodes, v_tran, drift = tran(t)
        at_corner = t == tc
        codes = tuple(range(32)) if at_corner else LAW_CODES
        rows, _ = op_run(t, nodes, codes, TSRCH_CODES if at_corner else (), noise=at_corner,
                         name=f"op_T{t:03d}")
        v_op = rows[(16, 0)]["vref"]
        if abs(v_op - v_tran) > OP_VS_TRAN_V + drift:
            raise BenchError(f"op_T{t:03d}: VREF {v_op:.5f} V at code 16 against the transient's "
                             f"{v_tran:.5f} V (drift {drift * 1e3:.3f} mV)")
        runs["tran"][str(t)] = {"vref": v_tran, "drift": drift}
        runs["op"][str(t)] = {f"{c}/{s}": r for (c, s), r in rows.items()}
        if at_corner:
            f, d = read_noise(folder)
            runs["noise"] = {"freq": f, "density": d}
        if t == 27:
            nodes27 = nodes
    for n in range(SAMPLES):
        rows, _ = op_run(27, nodes27, LAW_CODES, seed=SEED0 + n, name=f"mm_S{n + 1:02d}")
        runs["samples"].append({f"{c}/{s}": r for (c, s), r in rows.items()})
    with open(os.path.join(folder, "blockruns.json"), "w") as f:
        json.dump(runs, f, indent=1)
    for name, value in fit.figures(runs).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, steps.StepError, fit.FitError) as exc:
        msg = f"model: ERROR: {exc}".replace("=", ":")
        print(msg)
        print(msg, file=sys.stderr)
        sys.exit(1)
