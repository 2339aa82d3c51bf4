"""Trim-yield record: 1000 draws of process and mismatch through the model, the on-chip search.

    python3 -m model.trim_yield RUNS_DIR [--draws 1000] [--seed 1]     (make yield)

RUNS_DIR holds the model bench's block runs at tt, ss and ff (model.CORNER/.../blockruns.json)
and the comp bench's 30 mismatch samples at tt (comp/spec/values.csv). Each draw:

    process    p ~ N(0, 1); tt at p = 0, ss at p = -3, ff at p = +3: every figure of the model
               moves along the straight line between tt and the corner on p's side
    mismatch   the deviations of VREF at codes 0, 11, 16, 21, 31, drawn from the covariance of
               the model bench's 20 samples at the nearest corner, straight between those codes
    search     VREF(code) - h against VTGT + the comparator's offset (N(0, sigma) of the 30
               samples), VTGT = 0.648 V + a tester error; each trial settles with tau through its
               wait at 20 kHz from the VREF of the trial before (code 0 from the pins at the start)
    trimmed    VREF at the code found, in normal mode, 27 C, against 0.648 V +- 1 %
"""

from __future__ import annotations

import argparse
import csv
import glob
import json
import os
import sys

import numpy as np

from model import fit

TARGET_V = 0.648
WINDOW_PCT = 1.0
CORNERS = {"tt": "tt_27C_1v80", "ss": "ss_0C_1v40", "ff": "ff_70C_1v95"}
P_CORNER = {"ss": -3.0, "ff": 3.0}     # process corners as 3-sigma points of one global variable
WAITS = (62, 26, 22, 18, 15)            # clocks of each trial's wait, b4 to b0 (partrim_sar)
F_CLK = 20e3                            # highest permitted clock, Hz
TAU_S = 0.26e-3                         # VREF's time constant at ss, 0 C, 1.4 V (slowest)
VTGT_SIGMA_V = 0.1e-3                   # tester's VTGT error, 1 sigma (assumed)
T0_K = 273.15


class YieldError(Exception):
    """A missing or unreadable input of the record."""


def load_corner(runs_dir, key):
    pat = os.path.join(runs_dir, f"model.{key}", "spec", "model", CORNERS[key], "blockruns.json")
    paths = glob.glob(pat)
    if len(paths) != 1:
        raise YieldError(f"no single block-run file {pat}")
    with open(paths[0]) as f:
        try:
            runs = json.load(f)
        except json.JSONDecodeError as exc:
            raise YieldError(f"{paths[0]}: {exc}") from None
    mdl = fit.Model(runs)
    tc = int(runs["temp_c"])
    vref = np.array([mdl.vref(c, 27) for c in range(32)])
    h = fit.h_by_code(runs, tc)
    if not h:
        raise YieldError(f"{paths[0]}: no TSRCH runs")
    codes = sorted(h)
    # h is the drop of a PTAT stage's voltage: scaled from the corner's temperature to 27 C
    h27 = np.interp(np.arange(32), codes, [h[c] for c in codes]) * (27 + T0_K) / (tc + T0_K)
    law_codes, dev = fit.mismatch(runs)
    return {"vref": vref, "h": h27, "law_codes": law_codes, "cov": np.cov(dev, rowvar=False),
            "sigma16": float(np.std(dev[:, law_codes.index(16)], ddof=1))}


def load_comp_sigma(runs_dir):
    path = os.path.join(runs_dir, "comp", "spec", "values.csv")
    try:
        with open(path) as f:
            rows = [r for r in csv.DictReader(f) if r.get("row") == "comp_offset"]
        offs = [float(r["value"]) for r in rows]
    except (OSError, KeyError, ValueError) as exc:
        raise YieldError(f"{path}: {exc}") from None
    if len(offs) < 10:
        raise YieldError(f"{path}: {len(offs)} comparator offset samples, expected 30")
    return float(np.sqrt(np.mean(np.square(offs)))) * 1e-3, len(offs)


def at_process(models, p, name):
    """A figure of the model at process p, along the line from tt to ss or ff."""
    side = "ff" if p >= 0 else "ss"
    return models["tt"][name] + (p / P_CORNER[side]) * (models[side][name] - models["tt"][name])


def search(vref, h, vtgt, offset, start_code=0):
    """The successive approximation of partrim_sar, b4 to b0, with each trial's settling."""
    sar, v_seen = 0, vref[start_code]
    for bit, wait in zip(range(4, -1, -1), WAITS):
        trial = sar | (1 << bit)
        settle = np.exp(-wait / F_CLK / TAU_S)
        v_seen = vref[trial] + (v_seen - vref[trial]) * settle
        if v_seen - h[trial] <= vtgt + offset:        # CMP low: keep the bit
            sar = trial
    return sar


def draw(models, sigma_cmp, n, seed):
    rng = np.random.default_rng(seed)
    out = []
    for k in range(n):
        p = rng.standard_normal()
        vref = at_process(models, p, "vref")
        h = at_process(models, p, "h")
        near = "tt" if abs(p) < 1.5 else ("ff" if p > 0 else "ss")
        lc = models[near]["law_codes"]
        dev = rng.multivariate_normal(np.zeros(len(lc)), models[near]["cov"])
        vref = vref + np.interp(np.arange(32), lc, dev)
        offset = rng.normal(0, sigma_cmp)
        vtgt = TARGET_V + rng.normal(0, VTGT_SIGMA_V)
        code = search(vref, h, vtgt, offset)
        out.append({"draw": k + 1, "p": p, "offset_mv": offset * 1e3, "vtgt_mv": (vtgt - TARGET_V) * 1e3,
                    "untrimmed_pct": (vref[16] / TARGET_V - 1) * 100, "code": code,
                    "error_pct": (vref[code] / TARGET_V - 1) * 100})
    return out


def record(models, sigma_cmp, ncmp, draws, seed, runs_dir):
    err = np.array([d["error_pct"] for d in draws])
    unt = np.array([d["untrimmed_pct"] for d in draws])
    fails = [d for d in draws if abs(d["error_pct"]) > WINDOW_PCT]
    lines = [
        "# partrim trim-yield record: generated by `make yield` (model/trim_yield.py); do not edit",
        f"# command: python3 -m model.trim_yield {runs_dir} --draws {len(draws)} --seed {seed}",
        "# inputs: the model bench's block runs (extracted core) at tt_27C_1v80, ss_0C_1v40,",
        "# ff_70C_1v95 (20 mismatch samples each, 27 C); the comp bench's comp_offset samples at tt",
        "",
        "## model at 27 C, code 16 (V), h (mV), mismatch sigma at code 16 (mV)",
    ]
    for key in ("tt", "ss", "ff"):
        m = models[key]
        lines.append(f"{CORNERS[key]:12s} vref16 {m['vref'][16]:.5f}  vref0 {m['vref'][0]:.5f}  "
                     f"vref31 {m['vref'][31]:.5f}  h16 {m['h'][16] * 1e3:.3f}  sigma16 {m['sigma16'] * 1e3:.3f}")
    lines += [
        f"comparator offset sigma {sigma_cmp * 1e3:.3f} mV (RMS of {ncmp} samples)",
        f"VTGT tester error sigma {VTGT_SIGMA_V * 1e3:.3f} mV (assumed); tau {TAU_S * 1e3:.2f} ms at "
        f"every draw (ss); waits {' '.join(map(str, WAITS))} clocks at {F_CLK / 1e3:g} kHz",
        "not drawn: the shift between test and normal mode (budget 0.5 mV), slice-to-slice mismatch "
        "inside a stage beyond the straight line between the sampled codes, the supply's effect",
        "",
        "## result",
        f"draws {len(draws)}  seed {seed}",
        f"trim yield {100 * (1 - len(fails) / len(draws)):.1f} % within +-{WINDOW_PCT:g} % "
        f"({len(draws) - len(fails)} of {len(draws)})",
        f"trimmed error %: mean {err.mean():+.4f}  sigma {err.std(ddof=1):.4f}  min {err.min():+.4f}  "
        f"max {err.max():+.4f}  3-sigma {3 * err.std(ddof=1):.4f}",
        f"untrimmed error % (code 16): mean {unt.mean():+.4f}  sigma {unt.std(ddof=1):.4f}  "
        f"min {unt.min():+.4f}  max {unt.max():+.4f}",
        f"codes found: {int(min(d['code'] for d in draws))} to {int(max(d['code'] for d in draws))}",
        "",
        "## histogram of the trimmed error (% bin: count)",
    ]
    edges = np.round(np.arange(-1.2, 1.21, 0.1), 2)
    counts, _ = np.histogram(np.clip(err, -1.199, 1.199), edges)
    for a, b, c in zip(edges[:-1], edges[1:], counts):
        lines.append(f"{a:+.1f} {b:+.1f}: {c}")
    lines += ["", f"## failures ({len(fails)})"]
    for d in fails:
        lines.append(f"draw {d['draw']}: p {d['p']:+.2f}  offset {d['offset_mv']:+.3f} mV  "
                     f"VTGT {d['vtgt_mv']:+.3f} mV  code {d['code']}  error {d['error_pct']:+.3f} %")
    return "\n".join(lines) + "\n"


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("runs_dir")
    ap.add_argument("--draws", type=int, default=1000)
    ap.add_argument("--seed", type=int, default=1)
    a = ap.parse_args(argv)
    try:
        models = {k: load_corner(a.runs_dir, k) for k in CORNERS}
        sigma_cmp, ncmp = load_comp_sigma(a.runs_dir)
    except (YieldError, fit.FitError) as exc:
        print(f"trim_yield: ERROR: {exc}", file=sys.stderr)
        return 1
    sys.stdout.write(record(models, sigma_cmp, ncmp, draw(models, sigma_cmp, a.draws, a.seed), a.seed,
                            a.runs_dir))
    return 0


if __name__ == "__main__":
    sys.exit(main())
