"""The model's parameters, fitted to the model bench's block runs, and its figures."""

from __future__ import annotations

import math
import os
import re

import numpy as np

from model import equations as eq

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PTAT_CELL = os.path.join(ROOT, "cells", "partrim_ptat.spice")
TARGET_V = 0.648
# stage i: (code with its slices off, code with all on, first slice, slices)
STAGES = ((0, 11, 1, 11), (11, 21, 12, 10), (21, 31, 22, 10))
IRATIO = (4.0, 3.0, 1.0)          # lower over upper current of stages 1..3 (PB units 1, 1, 2)
NOISE_BAND_HZ = (0.1, 10.0)


class FitError(Exception):
    """Block-run input that is missing, garbled or can't be fitted."""


def _num(x, what):
    try:
        v = float(x)
    except (TypeError, ValueError):
        raise FitError(f"{what}: {x!r} is not a number") from None
    if not math.isfinite(v):
        raise FitError(f"{what}: {v} is not finite")
    return v


def _row(table, code, tsrch, what):
    try:
        r = table[f"{code}/{tsrch}"]
    except (KeyError, TypeError):
        raise FitError(f"{what}: no operating point at code {code}, TSRCH {tsrch}") from None
    return {k: _num(r.get(k) if isinstance(r, dict) else None, f"{what} code {code} {k}")
            for k in ("vref", "vd", "vctat", "x1", "x2")}


def stage_dvs(r):
    """(dV_1, dV_2, dV_3) of one operating point."""
    return np.array([r["x1"] - r["vctat"], r["x2"] - r["x1"], r["vref"] - r["x2"]])


def geometric_ln1p_rho(path=PTAT_CELL):
    """ln(1 + rho_i) of each stage with its slices off, from the cell's sizes:
    rho = (Wu/Lu) / (Wl/(n*Ll)) * Il/Iu."""
    try:
        with open(path) as f:
            text = f.read()
    except OSError as exc:
        raise FitError(f"{path}: {exc}") from None
    dev = re.compile(r"^X(MU(\d)F\d+|ML(\d)_\d+)\s.*?\bW=([\d.]+)\s+L=([\d.]+)", re.M)
    up, low = {}, {}          # Wu/Lu of the fixed parts; L/W of the lower stack's devices
    for m in dev.finditer(text):
        w, l = float(m.group(4)), float(m.group(5))
        if m.group(2):
            up.setdefault(int(m.group(2)), []).append(w / l)
        else:
            low.setdefault(int(m.group(3)), []).append(l / w)
    if sorted(up) != [1, 2, 3] or sorted(low) != [1, 2, 3]:
        raise FitError(f"{path}: fixed parts or lower stacks of three stages not found")
    return [math.log1p(sum(up[i]) * sum(low[i]) * IRATIO[i - 1]) for i in (1, 2, 3)]


class Model:
    """VREF(code, T) = VD(T)/2 + dV_1 + dV_2 + dV_3 of one process corner, where
    VD(T) = V0_D + s_D*T - gamma*(k/q)*T*ln(T/Tr) (the diode law in temperature) and
    dV_i(code, T) = v0_i + m_i(T)*VT*ln(1 + rho_i(code)), m_i(T) = m_i*(1 + kappa_i*(T - Tr)),
    1 + rho_i(code) = (1 + rho_i0)*f_i**n_i(code), n_i the stage's slices on: fitted at each
    stage's codes with all slices off and all on (v0_i and kappa_i in proportion to n_i between
    them), m_i from the cell's sizes at slices off."""

    def __init__(self, runs):
        try:
            temps = [int(t) for t in runs["temps_c"]]
            ops = {t: runs["op"][str(t)] for t in temps}
        except (KeyError, TypeError, ValueError) as exc:
            raise FitError(f"block runs: no operating points by temperature ({exc})") from None
        self.temps = temps
        vd = [_row(ops[t], 16, 0, f"T={t}")["vd"] for t in temps]
        if len(set(temps)) < 3:
            raise FitError("block runs: fewer than three temperatures for the diode's law")
        self.v0_d, self.s_d, self.gamma = eq.diode_temp_fit(temps, vd)
        self.line_v0_d, self.line_s_d = eq.line_fit(temps, vd)
        ln_geo = geometric_ln1p_rho()
        self.stage = []
        for i, (lo, hi, first, count) in enumerate(STAGES):
            dlo = [stage_dvs(_row(ops[t], lo, 0, f"T={t}"))[i] for t in temps]
            dhi = [stage_dvs(_row(ops[t], hi, 0, f"T={t}"))[i] for t in temps]
            c_lo, p_lo, d_lo = eq.stage_temp_fit(temps, dlo)
            c_hi, p_hi, d_hi = eq.stage_temp_fit(temps, dhi)
            if p_lo <= 0 or p_hi <= p_lo:
                raise FitError(f"stage {i + 1}: PTAT slopes {p_lo:.3g}, {p_hi:.3g} V/K can't be fitted")
            m = p_lo / eq.K_Q / ln_geo[i]
            rho0 = math.expm1(p_lo / (m * eq.K_Q))
            f = math.exp((p_hi - p_lo) / (count * m * eq.K_Q))
            self.stage.append(dict(m=m, rho0=rho0, f=f, c_lo=c_lo, c_hi=c_hi, k_lo=d_lo / p_lo,
                                   k_hi=d_hi / p_hi, first=first, count=count, lo=lo, hi=hi))

    def vd(self, temp_c):
        return eq.diode_vd_temp(temp_c, self.v0_d, self.s_d, self.gamma)

    def dv(self, i, code, temp_c):
        s = self.stage[i]
        n = eq.slices_on(code, s["first"], s["count"])
        x = n / s["count"]
        v0 = s["c_lo"] + x * (s["c_hi"] - s["c_lo"])
        kappa = s["k_lo"] + x * (s["k_hi"] - s["k_lo"])
        return v0 + eq.stage_dv(s["m"], eq.rho_code(s["rho0"], s["f"], n), temp_c, kappa)

    def vref(self, code, temp_c):
        return eq.vref(self.vd(temp_c), [self.dv(i, code, temp_c) for i in range(3)])

    def step(self, i, temp_c):
        """Trim step of stage i's slices at temp_c (each the same by the sizing rule)."""
        s = self.stage[i]
        return self.dv(i, s["hi"], temp_c) - self.dv(i, s["hi"] - 1, temp_c)

    def ptat_slope(self, i, code):
        """d dV_i / dT at `code`, 27 C, V/K."""
        return (self.dv(i, code, 27.5) - self.dv(i, code, 26.5))


def transistor_vrefs(runs, temp_c):
    """VREF of the 32 codes at temp_c, from the bench's own operating points of the core."""
    try:
        ops = runs["op"][str(temp_c)]
    except (KeyError, TypeError):
        raise FitError(f"block runs: no operating points at {temp_c} C") from None
    return np.array([_row(ops, c, 0, f"T={temp_c}")["vref"] for c in range(32)])


def h_by_code(runs, temp_c):
    """VREF's drop with TSRCH high, at the codes where it was run: {code: h}."""
    ops = runs["op"][str(temp_c)]
    return {int(c): _row(ops, c, 0, "h")["vref"] - _row(ops, c, 1, "h")["vref"]
            for c in runs.get("tsrch_codes", [])}


def mismatch(runs):
    """Deviations of the mismatch samples from the nominal at 27 C: array (samples, codes) at
    runs['law_codes']."""
    codes = [int(c) for c in runs.get("law_codes", [])]
    nom = runs["op"].get("27")
    samples = runs.get("samples")
    if not codes or nom is None or not samples or len(samples) < 3:
        raise FitError("block runs: fewer than 3 mismatch samples at 27 C")
    base = np.array([_row(nom, c, 0, "nominal 27 C")["vref"] for c in codes])
    dev = [np.array([_row(s, c, 0, f"sample {k + 1}")["vref"] for c in codes]) - base
           for k, s in enumerate(samples)]
    return codes, np.array(dev)


def noise_estimate(runs):
    """0.1 to 10 Hz rms noise of VREF (V), integrated from the .noise density."""
    try:
        f = [_num(x, "noise frequency") for x in runs["noise"]["freq"]]
        d = [_num(x, "noise density") for x in runs["noise"]["density"]]
    except (KeyError, TypeError):
        raise FitError("block runs: no .noise density") from None
    if len(f) != len(d) or len(f) < 10:
        raise FitError("block runs: .noise density of unequal or too few points")
    try:
        return eq.noise_rms(f, d, *NOISE_BAND_HZ)
    except ValueError as exc:
        raise FitError(str(exc)) from None


def figures(runs):
    """The model bench's figures, name: value."""
    if not isinstance(runs, dict):
        raise FitError("block runs: not a table")
    tc = int(_num(runs.get("temp_c"), "corner temperature"))
    mdl = Model(runs)
    v_tr = transistor_vrefs(runs, tc)
    v_md = np.array([mdl.vref(c, tc) for c in range(32)])
    err = np.abs(v_md - v_tr)
    codes, dev = mismatch(runs)
    sigma = float(np.std(dev[:, codes.index(16)], ddof=1))
    v16 = float(mdl.vref(16, 27))
    temps = np.arange(0, 71, 10)
    h = h_by_code(runs, tc)
    out = {
        "vref_error_mv": err.max() * 1e3,
        "vref_error_code": int(err.argmax()),
        "vref_error_mean_mv": err.mean() * 1e3,
        "untrimmed_3sigma_pct": (abs(v16 - TARGET_V) + 3 * sigma) / TARGET_V * 100,
        "untrimmed_code16_27c_v": v16,
        "mismatch_sigma_mv": sigma * 1e3,
        "vctat_slope_uvk": mdl.line_s_d / 2 * 1e6,
        "vctat_v0_v": mdl.line_v0_d / 2,
        "diode_gamma": mdl.gamma,
        "model_tc_ppm": eq.box_tc_ppm(temps, [mdl.vref(16, t) for t in temps]),
        "noise_uvrms_0p1_10hz_estimate": noise_estimate(runs) * 1e6,
    }
    for i in range(3):
        out[f"m_stage{i + 1}"] = mdl.stage[i]["m"]
        out[f"ptat_slope_stage{i + 1}_uvk"] = mdl.ptat_slope(i, 16) * 1e6
        out[f"step_stage{i + 1}_mv"] = mdl.step(i, tc) * 1e3
    for c, v in sorted(h.items()):
        out[f"h_code{c}_mv"] = v * 1e3
    return out
