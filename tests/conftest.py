"""Helpers of the measurement tests: a raw-file writer in ngspice's format, and synthetic bench
waveforms with known answers (a first-order VREF behind an ideal trim law, the search's timing of
the logic's contract: 2 + 8 clocks, then 4 clocks a decision)."""

import os
import pathlib
import shutil
import subprocess
import sys
import tempfile

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

_RAW_DIR = []


def raw_case(name):
    """A raw file that ngspice writes from tests/cases/rawcases.sp. The deck runs once a test session,
    in a temporary folder; a failed run or a missing file raises (a test that can't get its input
    fails)."""
    if not _RAW_DIR:
        folder = pathlib.Path(tempfile.mkdtemp(prefix="partrim_rawcases_"))
        shutil.copy(CASES / "rawcases.sp", folder)
        res = subprocess.run(["ngspice", "-b", "rawcases.sp"], cwd=folder, capture_output=True,
                             text=True, check=False)
        if res.returncode != 0:
            raise RuntimeError(f"ngspice on tests/cases/rawcases.sp failed:\n{res.stdout}{res.stderr}")
        _RAW_DIR.append(folder)
    path = _RAW_DIR[0] / name
    if not path.is_file():
        raise FileNotFoundError(f"ngspice wrote no {name} from tests/cases/rawcases.sp")
    return path


def write_raw(path, vectors, fmt="binary", plotname="Transient Analysis"):
    """Write one real plot of `vectors` (dict name -> array, scale first) as ngspice does:
    voltages as v(name), names starting with i as i(name), time as time."""
    names = list(vectors)
    cols = [np.asarray(vectors[n], dtype=float) for n in names]
    npts = len(cols[0])
    lines = ["Title: synthetic case", "Date: none", f"Plotname: {plotname}", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {npts}", "Variables:"]
    for k, n in enumerate(names):
        if k == 0:
            lines.append(f"\t{k}\t{n}\t{n}")
        elif n.startswith("i"):
            lines.append(f"\t{k}\ti({n})\tcurrent")
        else:
            lines.append(f"\t{k}\tv({n})\tvoltage")
    data = np.column_stack(cols)
    with open(path, "wb") as fh:
        if fmt == "binary":
            fh.write(("\n".join(lines) + "\nBinary:\n").encode())
            fh.write(data.astype("<f8").tobytes())
        else:
            out = ["\n".join(lines), "Values:"]
            for i in range(npts):
                out.append(f" {i}\t{data[i, 0]:.15e}")
                out.extend(f"\t{x:.15e}" for x in data[i, 1:])
                out.append("")
            fh.write(("\n".join(out) + "\n").encode())
    return path


def vcode_linear(offset=0.3e-3, step=3.24e-3, jump_at=None, jump=0.0):
    """VREF by code: 0.648 V midway between codes 15 and 16, plus `offset`, `step` a code;
    codes >= jump_at moved by `jump` more."""
    c = np.arange(32)
    v = 0.648 + (c - 15.5) * step + offset
    if jump_at is not None:
        v[jump_at:] += jump
    return v


def lag(t, target, v0, tau):
    """First-order response: over [t[k-1], t[k]) the target is target[k-1]."""
    v = np.empty_like(t)
    v[0] = v0
    a = np.exp(-np.diff(t) / tau)
    for k in range(1, len(t)):
        v[k] = target[k - 1] + (v[k - 1] - target[k - 1]) * a[k - 1]
    return v


def sar_run(vcode=None, h=1.62e-3, vtgt=0.648, cmp_offset=0.0, tau=20e-6, vdd=1.8, dt=2e-6,
            t_test=2.0e-3, period=100e-6, hold=0.6e-3, after="latch", pins0=0, t_normal=1.0e-3,
            code_hold=0.3e-3, last_hold=0.8e-3, skew=0.0, never_done=False, never_fall=False,
            idd=15e-9, istart=0.05e-9):
    """A synthetic whole-circuit run: ramp, TEST high at t_test, the search, DONE, TEST held high
    for `hold`, then TEST low and either (after='latch') the pins holding the found code for
    t_normal, or (after='sweep') the pins stepping through codes 0..31, each held code_hold (the
    last last_hold). The comparator decides on settled values: clear the trial bit when
    vcode[trial] - h + cmp_offset > vtgt. `skew` delays bit k of the internal trim nets by k*skew
    (glitches through intermediate codes). Returns (vectors, info)."""
    vcode = vcode_linear() if vcode is None else np.asarray(vcode)
    ev = []                                 # (time, key, value)
    ev.append((t_test, "test", 1))
    edge = lambda k: t_test + k * period
    t16 = edge(10)
    reg = 16
    ev.append((t16, "trim", reg))
    trials = []
    for b in range(4, -1, -1):
        tdec = edge(14 + 4 * (4 - b))
        trials.append((tdec, reg))
        if vcode[reg] - h + cmp_offset > vtgt:
            reg &= ~(1 << b)
        if b > 0:
            reg |= 1 << (b - 1)
        if b > 0 or not never_done:
            ev.append((tdec, "trim", reg))
    found = reg
    t_done = edge(30)
    if not never_done:
        ev.append((t_done, "done", 1))
        ev.append((t_done, "code", found))
    t_fall = t_done + hold
    if never_fall:
        t_end = t_fall + 1e-3
    else:
        ev.append((t_fall, "test", 0))
        ev.append((t_fall, "done", 0))
        ev.append((t_fall, "code", 0))
        if after == "latch":
            ev.append((t_fall - 0.2e-3, "pins", found))
            t_end = t_fall + t_normal
        else:
            for c in range(32):
                ev.append((t_fall + c * code_hold, "pins", c))
            t_end = t_fall + 31 * code_hold + last_hold
    n = int(round(t_end / dt)) + 1
    t = np.arange(n) * dt
    state = {"test": np.zeros(n, int), "done": np.zeros(n, int), "code": np.zeros(n, int),
             "trim": np.zeros(n, int), "pins": np.full(n, pins0)}
    for te, key, val in sorted(ev, key=lambda e: e[0]):
        k = int(round(te / dt))
        state[key][k:] = val
    # internal trim nets: the pins in normal mode, the search register (0 until the first trial)
    test_on = state["test"].astype(bool)
    search = np.zeros(n, int)
    for te, key, val in sorted(ev, key=lambda e: e[0]):
        if key == "trim":
            search[int(round(te / dt)):] = val
    trim = np.where(test_on, search, state["pins"])
    if skew:
        # bit b reaches its net b*skew late; VREF follows the nets as they are
        skewed = np.zeros(n, int)
        for b in range(4, -1, -1):
            bits = (trim >> b) & 1
            sh = int(round(b * skew / dt))
            if sh:
                bits = np.concatenate((np.full(sh, bits[0]), bits[:-sh]))
            skewed |= bits << b
        trim = skewed
    tsrch = np.zeros(n, bool)
    k_rel = int(round(edge(2) / dt))
    tsrch[k_rel:] = True
    tsrch &= test_on
    target = vcode[trim] - np.where(tsrch, h, 0.0)
    ramp = np.clip(t / 0.1e-3, 0, 1)
    target = target * ramp
    vref = lag(t, target, 0.0, tau)
    vddv = vdd * ramp
    vecs = {"time": t, "vref": vref, "vdd": vddv, "idd": idd * ramp, "istart": istart * ramp,
            "test": state["test"] * vddv, "clk": np.zeros(n), "done": state["done"] * vddv,
            "vtgt": np.full(n, vtgt)}
    for b in range(4, -1, -1):
        vecs[f"code{b}"] = ((state["code"] >> b) & 1) * vddv
    for b in range(4, -1, -1):
        vecs[f"trim{b}"] = ((trim >> b) & 1) * vddv
    for b in range(4, -1, -1):
        vecs[f"pin{b}"] = ((state["pins"] >> b) & 1) * vddv
    info = {"found": found, "t_done": t_done, "t_fall": t_fall, "trials": trials, "t16": t16,
            "vcode": vcode, "h": h, "t": t, "target": target, "tau": tau}
    return vecs, info


def normal_run(v_final, t_end=3e-3, tau=50e-6, dt=2e-6, vdd=1.8, idd=15e-9, istart=0.05e-9,
               pins=None, drift_v_per_s=0.0):
    """A plain start-up run: VDD ramps in 0.1 ms, VREF rises to v_final (first order), plus an
    optional linear drift."""
    n = int(round(t_end / dt)) + 1
    t = np.arange(n) * dt
    ramp = np.clip(t / 0.1e-3, 0, 1)
    vref = lag(t, v_final * ramp, 0.0, tau) + drift_v_per_s * t
    vddv = vdd * ramp
    vecs = {"time": t, "vref": vref, "vdd": vddv, "idd": idd * ramp, "istart": istart * ramp}
    if pins is not None:
        for b in range(4, -1, -1):
            vecs[f"pin{b}"] = ((pins >> b) & 1) * vddv
    return vecs


def run_post(bench, folder):
    """Run python3 -m measure.post BENCH from the project root; returns (rc, stdout, stderr)."""
    import subprocess
    env = dict(os.environ)
    env.pop("SIGNOFF_DIR", None)
    if folder is not None:
        env["SIGNOFF_DIR"] = str(folder)
    res = subprocess.run([sys.executable, "-m", "measure.post", bench], cwd=ROOT, env=env,
                         capture_output=True, text=True)
    return res.returncode, res.stdout, res.stderr


def figures_of(stdout):
    """name = number lines of post's output, as a dict."""
    out = {}
    for line in stdout.splitlines():
        if " = " in line:
            k, v = line.split(" = ", 1)
            out[k.strip()] = float(v)
    return out


def step_run(v1=1.95, v2=1.4, t1=12e-3, hold=10e-3, edge=1e-6, dt=1e-6, v_final=0.648,
             dv2=-0.5e-3, d1=30e-3, tau1=0.1e-3, d2=20e-3, tau2=0.08e-3, idd=15e-9,
             istart=0.05e-9, su_peak=0.0, tau0=50e-6):
    """A supply-step run: VDD ramps to v1 in 10 us, steps to v2 at t1 and back at t1 + hold, each
    edge `edge` long, the run ending hold after the second edge. VREF settles to v_final (tau0),
    to v_final + dv2 at v2; at each edge's end it jumps by -d1 (first) and +d2 (second) from the
    new level and comes back with tau1, tau2. SU is 0 but for a triangle of su_peak V, 20 us
    wide, centred 15 us after the second edge's end. Returns (vectors, info) with the edges' ends."""
    t2 = t1 + hold
    t_end = t2 + hold
    n = int(round(t_end / dt)) + 1
    t = np.arange(n) * dt
    vdd = np.interp(t, [0, 10e-6, t1, t1 + edge, t2, t2 + edge, t_end],
                    [0, v1, v1, v2, v2, v1, v1])
    s2 = v_final + dv2
    vref = v_final * (1 - np.exp(-t / tau0))
    b1, b2 = t1 + edge, t2 + edge
    on1 = (t >= b1 - 1e-12) & (t < b2 - 1e-12)
    vref[on1] = s2 - d1 * np.exp(-(t[on1] - b1) / tau1)
    gap = (t > t2 + 1e-12) & (t < b2 - 1e-12)
    vref[gap] = s2
    on2 = t >= b2 - 1e-12
    vref[on2] = v_final + d2 * np.exp(-(t[on2] - b2) / tau2)
    su = su_peak * np.clip(1 - np.abs(t - b2 - 15e-6) / 10e-6, 0, None)
    vecs = {"time": t, "vref": vref, "vdd": vdd, "idd": np.full(n, idd),
            "istart": np.full(n, istart), "su": su}
    return vecs, {"b1": b1, "b2": b2, "s2": s2, "t1": t1, "t2": t2}
