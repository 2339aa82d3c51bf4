"""Figures of one bench from the raw files its deck wrote: python3 -m measure.post BENCH

Runs from the project's root after the deck, with $SIGNOFF_DIR naming the run folder, and prints
"name = number" lines (magnitudes unless a figure is signed by nature; units in the names).
Any error or refusal prints a message and exits non-zero before any figure is printed, so a run
that can't be measured never shows a figure that could pass.

Every raw file is a transient with the vectors time, vref, vdd, idd (supply current, A,
positive), istart (start-up branch current, A); logic vectors (test, clk, done, code4..code0,
trim4..trim0, pin4..pin0) are read as high above half of vdd. Each transient file passes the R8
guard (measure.figures.guard_run) and adds vref_final_v, idd_na and istart_na (means over the
final window: 0.5 ms or the last 10 % of the run), with a suffix per file where a bench has
several. The tempco and line runs and the step bench's levels are read settled: VREF may move by
at most 20 uV (tempco, line) or 65 uV (a step's level) over the 2 ms before the read, printed as
drift_uv figures (measure.figures.settled_drift).
"""

from __future__ import annotations

import math
import os
import sys

import numpy as np

from . import figures as fg
from .raw import RawError, read_plot

BASE = ("time", "vref", "vdd", "idd", "istart")
CODE = tuple(f"code{k}" for k in range(4, -1, -1))
TRIM = tuple(f"trim{k}" for k in range(4, -1, -1))
PIN = tuple(f"pin{k}" for k in range(4, -1, -1))
SEARCH = ("test", "done") + CODE
TEMPS_C = tuple(range(0, 71, 10))
RIPPLE_HZ = 100.0


class PostError(Exception):
    """A bench's files or settings that post cannot use."""


def _load(folder, name, need=()):
    return read_plot(os.path.join(folder, name), need=BASE + tuple(need))


def _trio(p, name, suffix="", v_drift=None, settled=False):
    """R8 guard of one run, and its vref_final_v, idd_na, istart_na; with settled, the run's end
    must be a settled read (fg.settled_drift), printed as drift_uv."""
    g = fg.guard_run(p["time"], p["vref"], p["idd"], name=name, v_drift=v_drift)
    t = p["time"]
    ist = fg.window_mean(t, np.abs(p["istart"]), t[-1] - g["window"], t[-1])
    figs = [(f"vref_final_v{suffix}", g["vref_final"]), (f"idd_na{suffix}", g["idd_final"] * 1e9),
            (f"istart_na{suffix}", ist * 1e9)]
    if settled:
        figs.append((f"drift_uv{suffix}", fg.settled_drift(t, p["vref"], float(t[-1]), name) * 1e6))
    return g, figs


def _drift_max(figs):
    """The largest of the drift_uv figures."""
    return max(v for n, v in figs if n.startswith("drift_uv"))


def _started_then_guarded(p, t0, t1, t_back, name, event):
    """VREF's mean over (t0, t1), which must lie in the guard's band (the reference started
    before `event`), then the R8 guard of the run, whose final window must begin after t_back."""
    t = p["time"]
    v_pre = fg.window_mean(t, p["vref"], t0, t1)
    if not fg.VREF_OK_V[0] <= v_pre <= fg.VREF_OK_V[1]:
        raise fg.RefusedRun(f"{p.path}: VREF before {event} ({v_pre:.4f} V) lies outside "
                            f"{fg.VREF_OK_V[0]}-{fg.VREF_OK_V[1]} V: the reference did not start")
    g, trio = _trio(p, name)
    if t[-1] - g["window"] < t_back:
        raise PostError(f"{p.path}: the final window begins before VDD is back at "
                        f"{t_back * 1e3:.4f} ms")
    return v_pre, g, trio


def _bits(p, names):
    return [p[n] for n in names]


def _code_held(p, names, t0, t1, what):
    """The code on logic vectors `names`, constant over the samples strictly inside (t0, t1)
    after trimming 10 % (at most 5 us) off each end."""
    m = min(5e-6, 0.1 * (t1 - t0))
    t = p["time"]
    sel = (t > t0 + m) & (t < t1 - m)
    if not np.any(sel):
        raise PostError(f"{p.path}: no samples of {what} between {t0:g} and {t1:g} s")
    code = fg.code_from_bits([v[sel] for v in _bits(p, names)], p["vdd"][sel])
    vals = np.unique(code)
    if vals.size != 1:
        raise PostError(f"{p.path}: {what} not constant between {t0:g} and {t1:g} s: {vals.tolist()}")
    return int(vals[0])


def _search(p):
    """Search timing of a run and the code on the CODE pins while DONE is high."""
    try:
        t_test, t_done, t_fall = fg.search_timing(p["time"], p["test"], p["done"], p["vdd"])
    except fg.MeasureError as exc:
        raise fg.RefusedRun(f"{p.path}: {exc}") from exc
    falls = [x for x in fg.edges(p["time"], p["done"], p["vdd"], False) if x > t_done]
    t_end = min([t_fall] + falls)
    found = _code_held(p, CODE, t_done, t_end, "the CODE pins while DONE is high")
    return t_test, t_done, t_fall, found


def _normal_final(p, t_fall, window, what):
    t = p["time"]
    if t[-1] - window < t_fall:
        raise fg.RefusedRun(f"{p.path}: the final {window * 1e3:g} ms for {what} begin before TEST "
                            f"falls at {t_fall * 1e3:.4f} ms")
    return fg.window_mean(t, p["vref"], t[-1] - window, t[-1])


def _check_pins(p, found, t0, what):
    """When the run has the TRIM_PIN vectors, they must hold the found code at its end."""
    if all(n in p for n in PIN):
        pins = _code_held(p, PIN, t0, p["time"][-1], "TRIM_PIN")
        if pins != found:
            raise fg.RefusedRun(f"{p.path}: TRIM_PIN holds code {pins}, not {what} {found}")


# ------------------------------------------------------------------------------------ benches
def bench_trim(d):
    p = _load(d, "trim.raw", SEARCH)
    _, t_done, t_fall, found = _search(p)
    vt = _normal_final(p, t_fall, 0.2e-3, "the trimmed VREF")
    _check_pins(p, found, p["time"][-1] - 0.2e-3, "the found code")
    _, trio = _trio(p, "trim")
    return [("vref_trimmed_v", vt), ("code_found", found), ("done_ms", t_done * 1e3)] + trio


def bench_codes(d):
    p = _load(d, "codes.raw", SEARCH + TRIM + ("vtgt",))
    t = p["time"]
    t_test, t_done, t_fall, found = _search(p)
    vtgt = fg.window_mean(t, p["vtgt"], t_test, t_fall)
    normal = t > t_fall
    if np.count_nonzero(normal) < 2:
        raise fg.RefusedRun(f"{p.path}: no normal-mode part after TEST falls")
    tn = t[normal]
    code_n = fg.code_from_bits([v[normal] for v in _bits(p, TRIM)], p["vdd"][normal])
    vn, used = fg.settled_by_code(tn, code_n, p["vref"][normal], 32)
    unsettled = max(s["unsettled"] for s in used)
    err, best = fg.search_error(found, vn, target=vtgt)
    st = fg.steps(vn)
    dec = fg.decision_errors(t, p["vref"], _bits(p, TRIM), p["done"], p["test"], p["vdd"], vn)
    if dec["found"] != found:
        raise PostError(f"{p.path}: internal trim nets hold code {dec['found']} after DONE, the "
                        f"CODE pins {found}")
    _, trio = _trio(p, "codes")
    return [("code_found", found), ("code_best", best), ("search_error_codes", err),
            ("step_max_mv", st["step_max_mv"]), ("step_min_mv", st["step_min_mv"]),
            ("step_max_pct", st["step_max_pct"]), ("step_min_pct", st["step_min_pct"]),
            ("window_pct", st["window_pct"]), ("monotonic", st["monotonic"]),
            ("h_mv", dec["h_mv"]), ("decision_err_max_mv", dec["max_mv"]),
            ("vref_code0_v", vn[0]), ("vref_code31_v", vn[31]),
            ("code_unsettled_max_mv", unsettled * 1e3), ("vtgt_v", vtgt)] + trio


def bench_tempco(d):
    ps = _load(d, "tempco_search.raw", SEARCH)
    _, _, t_fall, found = _search(ps)
    g, trio = _trio(ps, "tempco search", "_search")
    vref_ref = _normal_final(ps, t_fall, g["window"], "the reference VREF")
    out = [("code_found", found), ("vref_ref_v", vref_ref)]
    temps, vrefs = [], []
    for tc in TEMPS_C:
        tag = f"t{tc:03d}"
        p = _load(d, f"tempco_T{tc:03d}.raw")
        _check_pins(p, found, p["time"][-1] - g["window"], "the found code")
        gt, tr = _trio(p, f"tempco {tc} C", "_" + tag, settled=True)
        temps.append(tc)
        vrefs.append(gt["vref_final"])
        out.append((f"vref_{tag}_v", gt["vref_final"]))
        trio += tr
    out.insert(0, ("tc_ppm", fg.tc_box_ppm(temps, vrefs, vref_ref)))
    return out + [("drift_uv_max", _drift_max(trio))] + trio


def bench_supply(d):
    p = _load(d, "supply.raw")
    t = p["time"]
    if t[-1] - t[0] < 2e-3:
        raise PostError(f"{p.path}: run of {(t[-1] - t[0]) * 1e3:g} ms is too short for a mean "
                        f"over its last 1 ms")
    _, trio = _trio(p, "supply")
    idd = fg.window_mean(t, p["idd"], t[-1] - 1e-3, t[-1])
    return [(n, idd * 1e9) if n == "idd_na" else (n, v) for n, v in trio]


def bench_line(d):
    out, pairs = [], []
    for tag in ("1v40", "1v95"):
        p = _load(d, f"line_{tag}.raw")
        g, trio = _trio(p, f"line {tag}", "_" + tag, settled=True)
        pairs.append((g["vref_final"], float(p["vdd"][-1])))
        out += trio
    (v_lo, s_lo), (v_hi, s_hi) = pairs
    if abs(s_hi - s_lo) < 0.1:
        raise PostError(f"line: the two runs end at {s_lo:g} and {s_hi:g} V: not two supplies")
    return ([("lr_pct_per_v", fg.line_reg_pct_per_v(v_lo, s_lo, v_hi, s_hi)),
             ("drift_uv_max", _drift_max(out))] + out)


def sine_start(t, vdd, f=RIPPLE_HZ):
    """Start of the supply sine, found from vdd: the DC level and amplitude come from a fit over
    the last period; after the ramp has reached the DC level (within 5 % of the amplitude), the
    sine starts where vdd first leaves that band again, less the time a sine starting at phase 0
    takes to reach 5 % of its amplitude."""
    t = np.asarray(t, dtype=float)
    vdd = np.asarray(vdd, dtype=float)
    fit = fg.ripple_fit(t, vdd, f, t[-1] - 1.0 / f)
    amp, dc = fit["amp"], fit["offset"]
    if amp < 1e-3:
        raise fg.MeasureError(f"no sine at {f:g} Hz on vdd (amplitude {amp * 1e3:.3g} mV)")
    thr = 0.05 * amp
    up = np.nonzero(vdd >= dc - thr)[0]
    if up.size == 0:
        raise fg.MeasureError("vdd never reaches its DC level")
    off = np.nonzero(np.abs(vdd[up[0]:] - dc) > thr)[0]
    if off.size == 0:
        raise fg.MeasureError("no sine found on vdd")
    i = up[0] + off[0]
    return max(float(t[i]) - math.asin(0.05) / (2 * math.pi * f), float(t[up[0]]))


def bench_psrr(d):
    p = _load(d, "psrr.raw")
    t = p["time"]
    period = 1.0 / RIPPLE_HZ
    if "tsine" in p:
        t_sine = float(p["tsine"][0])
    else:
        t_sine = sine_start(t, p["vdd"])
    t_fit = t_sine + period if t[-1] - t_sine >= 3 * period - 1e-9 else t_sine
    fv = fg.ripple_fit(t, p["vdd"], RIPPLE_HZ, t_fit)
    fr = fg.ripple_fit(t, p["vref"], RIPPLE_HZ, t_fit)
    if fv["amp"] < 1e-3:
        raise PostError(f"{p.path}: supply ripple {fv['amp'] * 1e3:.3g} mV: no sine on vdd")
    # the guard's drift test reads VREF with the fitted ripple removed
    w = 2 * math.pi * RIPPLE_HZ
    on = t >= t_fit
    sine = np.where(on, fr["amp"] * np.sin(w * (t - t_fit) + fr["phase"]), 0.0)
    _, trio = _trio(p, "psrr", v_drift=p["vref"] - sine)
    return [("psrr_db", fg.psrr_db(fv["amp"], fr["amp"])), ("vdd_ripple_uv", fv["amp"] * 1e6),
            ("vref_ripple_uv", fr["amp"] * 1e6), ("fit_start_ms", t_fit * 1e3),
            ("fit_periods", fr["periods"])] + trio


def bench_startup(d):
    p = _load(d, "startup.raw", ("ready",))
    t, v = p["time"], p["vref"]
    if t[-1] < 10.5e-3:
        raise PostError(f"{p.path}: run ends at {t[-1] * 1e3:g} ms; the check at 10 ms needs "
                        f"a final value after it")
    _, trio = _trio(p, "startup")
    final = fg.final_mean(t, v, 0.5e-3)
    v10 = fg.value_at(t, v, 10e-3)
    if abs(v10 - final) > 1e-3 * abs(final):
        raise fg.RefusedRun(f"{p.path}: VREF at 10 ms ({v10:.5f} V) differs from its final value "
                            f"({final:.5f} V) by more than 0.1 %")
    ts = fg.settle_time(t, v, final, 0.01, t0=0.0)
    if not math.isfinite(ts):
        raise fg.RefusedRun(f"{p.path}: VREF is outside 1 % of its final value at the end")
    # overshoot: highest VREF from the ramp's start on, above the final value (0 if none)
    peak = float(np.max(v[t >= 0.0]))
    over = max(peak - final, 0.0) / final * 100
    return [("settle_ms", ts * 1e3), ("overshoot_pct", over), ("vref_peak_v", peak),
            ("vref_10ms_v", v10)] + _ready(p, final) + trio


VDD_RANGE_V = (1.4, 1.95)   # READY is specified while VDD lies in this range
RANGE_TOL_V = 1e-3


def _ready(p, final, t0=0.0):
    """READY's figures from t0 on, with VREF's final value `final`. ready_early_pct: the largest
    |VREF - final| / final while READY is high (above half of VDD) and VDD lies within 1.4 to
    1.95 V (0 if READY is never high there); ready_late_ms: from the later of VREF's last entry
    into 1 % of final and VDD's last entry into that range, to READY's last rise (negative when
    READY rose before it and stayed high; when READY is low at the run's end, the time to the
    run's end, a lower bound); ready_end: READY's level at the end, as a fraction of VDD."""
    t, v, vdd, rdy = p["time"], p["vref"], p["vdd"], p["ready"]
    on = t >= t0
    high = rdy > vdd / 2
    inr = (vdd >= VDD_RANGE_V[0] - RANGE_TOL_V) & (vdd <= VDD_RANGE_V[1] + RANGE_TOL_V)
    judged = on & high & inr
    early = float(np.max(np.abs(v[judged] - final)) / abs(final) * 100) if np.any(judged) else 0.0
    ts = fg.settle_time(t, v, final, 0.01, t0=t0)
    if not math.isfinite(ts):
        raise fg.RefusedRun(f"{p.path}: VREF is outside 1 % of its final value at the end")
    t_set = t0 + ts
    out = np.nonzero(on & ~inr)[0]
    t_in = float(t[out[-1] + 1]) if out.size and out[-1] + 1 < len(t) else float(t0)
    if out.size and out[-1] + 1 >= len(t):
        raise PostError(f"{p.path}: VDD is outside {VDD_RANGE_V[0]}-{VDD_RANGE_V[1]} V at the end")
    start = max(t_set, t_in)
    rises = np.nonzero(on[1:] & ~high[:-1] & high[1:])[0] + 1
    if high[-1]:
        t_rise = float(t[rises[-1]]) if rises.size else float(t[int(np.argmax(on))])
        late = t_rise - start
    else:
        late = float(t[-1]) - start
    return [("ready_early_pct", early), ("ready_late_ms", late * 1e3),
            ("ready_end", float(rdy[-1] / vdd[-1]))]


DIP_MIN_V = 0.2      # the dip: VDD at least this far under its final level
BACK_FRAC = 0.999     # VDD back at its level: within 0.1 % of the final VDD
LEVEL_S = 0.3e-3      # VDD at its level for this long before the dip or the first step
LOW_TOL_V = 2e-3      # VDD at the dip's low level: within this of its lowest value


def _at_level(t, vdd, level):
    """Samples where vdd lies within 0.1 % of `level`."""
    return np.abs(vdd - level) <= (1 - BACK_FRAC) * abs(level)


def bench_slowramp(d):
    """The supply rises from 0 V, slowly or with a pause (the deck's PWL); its end is VDD's first
    sample within 0.1 % of its final level. settle_ms: from that end to VREF's last entry into 1 %
    of its final value (0 if VREF is inside the band from the end on); vref_end10_v: VREF 10 ms
    after the end, which must agree with the final value within 0.1 % (the final value is
    checked against a later point, as on the startup bench); overshoot_pct: the highest VREF
    after the end above its final value; vdd_end_ms: the end; the R8 guard on the final window."""
    p = _load(d, "slowramp.raw", ("ready",))
    t, v, vdd = p["time"], p["vref"], p["vdd"]
    top = vdd >= BACK_FRAC * float(vdd[-1])
    if not np.any(top):
        raise PostError(f"{p.path}: VDD never reaches its final {float(vdd[-1]):g} V")
    t_end = float(t[int(np.argmax(top))])
    if t[-1] - t_end < 10.5e-3:
        raise PostError(f"{p.path}: the run ends {(t[-1] - t_end) * 1e3:g} ms after the supply's "
                        f"rise; the check at 10 ms needs a final value after it")
    _, trio = _trio(p, "slowramp")
    final = fg.final_mean(t, v, 0.5e-3)
    v10 = fg.value_at(t, v, t_end + 10e-3)
    if abs(v10 - final) > 1e-3 * abs(final):
        raise fg.RefusedRun(f"{p.path}: VREF 10 ms after the supply's rise ({v10:.5f} V) differs "
                            f"from its final value ({final:.5f} V) by more than 0.1 %")
    ts = fg.settle_time(t, v, final, 0.01, t0=t_end)
    if not math.isfinite(ts):
        raise fg.RefusedRun(f"{p.path}: VREF is outside 1 % of its final value at the end")
    peak = float(np.max(v[t >= t_end]))
    over = max(peak - final, 0.0) / final * 100
    return [("settle_ms", ts * 1e3), ("overshoot_pct", over), ("vref_end10_v", v10),
            ("vdd_end_ms", t_end * 1e3)] + _ready(p, final) + trio


def bench_brownout(d):
    """recover_ms: from the return's end (VDD back within 0.1 % of its final level after the dip)
    to VREF's last entry into 1 % of its final value; overshoot_pct: the highest VREF from the
    return's start (VDD's last sample within 2 mV of its lowest value after the ramp) on, above
    the final value, in % of it (0 if none); dip_ms: where VDD leaves its level, whatever the
    fall's length; vdd_low_v: the dip's lowest VDD, at least 0.2 V under the final level; the R8
    guard on the final window, and the reference must have started before the dip (VREF over the
    0.2 ms before dip_ms in the guard's band)."""
    p = _load(d, "brownout.raw", ("ready",))
    t, v, vdd = p["time"], p["vref"], p["vdd"]
    vdd_top = float(vdd[-1])
    top = vdd >= BACK_FRAC * vdd_top
    if not np.any(top):
        raise PostError(f"{p.path}: VDD never reaches its final {vdd_top:g} V")
    i_up = int(np.argmax(top))
    left = np.nonzero(~top[i_up:])[0]
    v_low = float(np.min(vdd[i_up:]))
    if left.size == 0 or vdd_top - v_low < DIP_MIN_V:
        raise PostError(f"{p.path}: VDD never dips {DIP_MIN_V:g} V under its final {vdd_top:g} V "
                        f"after the ramp (lowest {v_low:.4g} V)")
    low = np.nonzero((t > t[i_up]) & (vdd <= v_low + LOW_TOL_V))[0]
    i_pre = i_up + int(left[0]) - 1
    t_pre = float(t[i_pre])
    if t_pre - t[i_up] < LEVEL_S:
        raise PostError(f"{p.path}: VDD is not at {vdd_top:g} V for {LEVEL_S * 1e3:g} ms before "
                        f"the dip")
    i_ret = int(low[-1])
    back = np.nonzero((t > t[i_ret]) & top)[0]
    if back.size == 0:
        raise PostError(f"{p.path}: VDD does not return to {vdd_top:g} V after the dip")
    t_back = float(t[back[0]])
    v_pre, g, trio = _started_then_guarded(p, t_pre - 0.2e-3, t_pre, t_back, "brownout", "the dip")
    final = g["vref_final"]
    tr = fg.settle_time(t, v, final, 0.01, t0=t_back)
    if not math.isfinite(tr):
        raise fg.RefusedRun(f"{p.path}: VREF is outside 1 % of its final value at the end")
    peak = float(np.max(v[i_ret:]))
    over = max(peak - final, 0.0) / final * 100
    return [("recover_ms", tr * 1e3), ("overshoot_pct", over), ("vref_peak_v", peak),
            ("vref_predip_v", v_pre), ("dip_ms", t_pre * 1e3), ("back_ms", t_back * 1e3),
            ("vdd_low_v", v_low)] + _ready(p, final, t_pre) + trio


HOLD_S = 0.2e-3       # a level's settled VREF: the mean over the last 0.2 ms before the next edge
LEVEL_DRIFT_MAX_V = 65e-6   # and its move over the 2 ms before that edge: 1 % of the 1 % band


def _vdd_step(p):
    """The step sequence on vdd: after the ramp VDD leaves its final level once, holds one other
    level, and comes back. Returns the first edge's start and end, the second edge's start and
    end (each end the first sample within 0.1 % of the new level), and the two levels."""
    t, vdd = p["time"], p["vdd"]
    top = float(vdd[-1])
    at_top = _at_level(t, vdd, top)
    if not np.any(at_top):
        raise PostError(f"{p.path}: VDD never reaches its final {top:g} V")
    i_up = int(np.argmax(at_top))
    off = np.nonzero(~at_top[i_up:])[0] + i_up
    if off.size == 0:
        raise PostError(f"{p.path}: VDD never leaves its final {top:g} V after the ramp: no step")
    a, b = int(off[0]), int(off[-1])
    if off.size != b - a + 1:
        raise PostError(f"{p.path}: VDD leaves its final {top:g} V more than once: one step and "
                        f"its return expected")
    if b == len(t) - 1:
        raise PostError(f"{p.path}: VDD does not return to {top:g} V")
    mid = float(np.interp((t[a] + t[b]) / 2, t, vdd))
    if abs(mid - top) < 0.02 * top:
        raise PostError(f"{p.path}: VDD steps by {abs(mid - top) * 1e3:.3g} mV only: no step")
    at_mid = np.nonzero(_at_level(t[a:b + 1], vdd[a:b + 1], mid))[0] + a
    c, e = int(at_mid[0]), int(at_mid[-1])
    if at_mid.size != e - c + 1:
        raise PostError(f"{p.path}: VDD does not hold one level between its edges")
    if t[a - 1] - t[i_up] < LEVEL_S:
        raise PostError(f"{p.path}: VDD is not at {top:g} V for {LEVEL_S * 1e3:g} ms before "
                        f"the first step")
    return float(t[a - 1]), float(t[c]), float(t[e]), float(t[b + 1]), top, mid


def _level(p, t0, t1, what):
    """Settled VREF of one level: its mean over the last HOLD_S before t1, refused when VREF
    lies outside the guard's band there, moves by more than the guard's drift over it, or by
    more than LEVEL_DRIFT_MAX_V over the level's last SETTLE_SPAN_S; and that last move."""
    t, v = p["time"], p["vref"]
    if t1 - t0 < fg.SETTLE_SPAN_S:
        raise PostError(f"{p.path}: {what} lasts {(t1 - t0) * 1e3:g} ms: too short to show "
                        f"VREF settled ({fg.SETTLE_SPAN_S * 1e3:g} ms)")
    vs = fg.window_mean(t, v, t1 - HOLD_S, t1)
    if not fg.VREF_OK_V[0] <= vs <= fg.VREF_OK_V[1]:
        raise fg.RefusedRun(f"{p.path}: VREF at {what} ({vs:.4f} V) lies outside "
                            f"{fg.VREF_OK_V[0]}-{fg.VREF_OK_V[1]} V: the reference stopped")
    move = abs(fg.value_at(t, v, t1) - fg.value_at(t, v, t1 - HOLD_S))
    if move > fg.DRIFT_MAX_V:
        raise fg.RefusedRun(f"{p.path}: VREF still moves at the end of {what}: "
                            f"{move * 1e3:.3f} mV over its last {HOLD_S * 1e3:g} ms")
    drift = fg.settled_drift(t, v, t1, f"{p.path}: {what}", LEVEL_DRIFT_MAX_V)
    return vs, drift


def _edge(p, t_edge, t_end, t_next, settled, what):
    """One edge: the time from its end to VREF's last entry into 1 % of `settled` before
    t_next, and the largest |VREF - settled| / settled from its start to t_next."""
    t, v = p["time"], p["vref"]
    sel = (t >= t_edge) & (t <= t_next)
    tr = fg.settle_time(t[sel], v[sel], settled, 0.01, t0=t_end)
    if not math.isfinite(tr):
        raise fg.RefusedRun(f"{p.path}: VREF is outside 1 % of its settled value at the end of "
                            f"{what}")
    return tr, float(np.max(np.abs(v[sel] - settled)) / settled)


def bench_step(d):
    """VDD steps from its final level to another and back. vref_min_pct: the lowest VREF from the
    first edge on, in % of the final value; step_recover_ms: over the two edges, the largest
    time from an edge's end (VDD within 0.1 % of its new level) to VREF's last entry into 1 % of
    the value it settles to before the next edge (or the run's end); step_peak_pct: the largest
    |VREF - settled| / settled over both edges; the reference must have started before the first
    edge, and each level, the first too, must settle (VREF in the guard's band, still within its
    drift over the level's last 0.2 ms, and moving by at most 65 uV over its last 2 ms:
    drift_uv_prestep, _level2, _end and their largest, drift_uv_max); su_max_frac: the start-up
    flag SU's highest level from the first edge on, as a fraction of VDD at the same sample."""
    p = _load(d, "step.raw", ("su", "ready"))
    t, v = p["time"], p["vref"]
    t_a, t_b, t_c, t_d, top, mid = _vdd_step(p)
    v_pre, g, trio = _started_then_guarded(p, t_a - HOLD_S, t_a, t_d, "step", "the first step")
    _, d_pre = _level(p, 0.0, t_a, f"the {top:.3g} V level before the first step")
    v_mid, d_mid = _level(p, t_b, t_c, f"the {mid:.3g} V level")
    v_top, d_top = _level(p, t_d, float(t[-1]), f"the run (back at {top:.3g} V)")
    r1, k1 = _edge(p, t_a, t_b, t_c, v_mid, f"the {mid:.3g} V level")
    r2, k2 = _edge(p, t_c, t_d, float(t[-1]), v_top, "the run")
    vmin = float(np.min(v[t >= t_a]))
    on = t >= t_a
    su_frac = float(np.max(p["su"][on] / p["vdd"][on]))
    rdy_frac = float(np.min(p["ready"][on] / p["vdd"][on]))
    return [("vref_min_pct", vmin / g["vref_final"] * 100), ("step_recover_ms", max(r1, r2) * 1e3),
            ("su_max_frac", su_frac), ("ready_min_frac", rdy_frac),
            ("step_peak_pct", max(k1, k2) * 100), ("recover_edge1_ms", r1 * 1e3),
            ("recover_edge2_ms", r2 * 1e3), ("vref_prestep_v", v_pre), ("vref_level2_v", v_mid),
            ("vdd_level1_v", top), ("vdd_level2_v", mid), ("edge1_ms", t_a * 1e3),
            ("edge2_ms", t_c * 1e3), ("drift_uv_max", max(d_pre, d_mid, d_top) * 1e6),
            ("drift_uv_prestep", d_pre * 1e6), ("drift_uv_level2", d_mid * 1e6),
            ("drift_uv_end", d_top * 1e6)] + trio


BENCHES = {"trim": bench_trim, "codes": bench_codes, "tempco": bench_tempco,
           "supply": bench_supply, "line": bench_line, "psrr": bench_psrr,
           "startup": bench_startup, "slowramp": bench_slowramp, "brownout": bench_brownout,
           "step": bench_step}


def measure(bench, folder):
    """Figures of `bench` from the raw files in `folder`: list of (name, value)."""
    if bench not in BENCHES:
        raise PostError(f"unknown bench {bench!r}; known: {', '.join(BENCHES)}")
    figs = BENCHES[bench](folder)
    names = [n for n, _ in figs]
    if len(set(names)) != len(names):
        raise PostError(f"{bench}: a figure name appears twice")
    for n, v in figs:
        if not math.isfinite(float(v)):
            raise PostError(f"{bench}: figure {n} is not finite ({v})")
    return figs


def _fmt(v):
    if isinstance(v, (int, np.integer)):
        return str(int(v))
    return f"{float(v):.6g}"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m measure.post BENCH", file=sys.stderr)
        return 2
    bench = argv[0]
    try:
        folder = os.environ.get("SIGNOFF_DIR", "")
        if not folder:
            raise PostError("SIGNOFF_DIR is not set: no run folder to read")
        if not os.path.isdir(folder):
            raise PostError(f"SIGNOFF_DIR {folder} is not a folder")
        figs = measure(bench, folder)
    except fg.RefusedRun as exc:
        msg = f"post {bench}: REFUSED: {exc}".replace("=", ":")
        print(msg)
        print(msg, file=sys.stderr)
        return 1
    except (RawError, fg.MeasureError, PostError) as exc:
        msg = f"post {bench}: ERROR: {exc}".replace("=", ":")
        print(msg)
        print(msg, file=sys.stderr)
        return 1
    for n, v in figs:
        print(f"{n} = {_fmt(v)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
