"""Figures of partrim from waveforms: pure functions of numpy arrays.

Each function states its definition. Time in s, voltages in V, currents in A unless a name says
otherwise. Logic vectors are voltages, read as high where they exceed half of VDD at the same
sample. A waveform that cannot be measured raises MeasureError; a run that the reference never
started (or that has not settled) raises RefusedRun (the R8 guard of the design review).
"""

from __future__ import annotations

import math

import numpy as np

TARGET_V = 0.648

# R8 guard (design review, R8): the final VREF must lie in this band, the final supply current
# must reach IDD_MIN_A, and VREF must move by at most DRIFT_MAX_V over the final window.
VREF_OK_V = (0.55, 0.75)
IDD_MIN_A = 3e-9
DRIFT_MAX_V = 0.65e-3            # 0.1 % of 0.648 V
FINAL_WINDOW_S = 0.5e-3          # or 10 % of the run, whichever is shorter
FINAL_WINDOW_FRAC = 0.10
# a settled read (TC, line regulation, a step's levels): VREF over the SETTLE_SPAN_S before it
# moves by at most SETTLED_MAX_V, half a ppm/C of a box TC over 70 C
SETTLE_SPAN_S = 2e-3
SETTLED_MAX_V = 20e-6


class MeasureError(Exception):
    """A waveform from which a figure cannot be measured."""


class RefusedRun(MeasureError):
    """A run refused by the R8 guard: the reference never started or has not settled."""


# ---------------------------------------------------------------------------------- helpers
def _arrays(*vs):
    out = [np.asarray(v, dtype=float) for v in vs]
    n = len(out[0])
    for v in out:
        if v.ndim != 1 or len(v) != n:
            raise MeasureError("vectors differ in length or are not one-dimensional")
    if n < 2:
        raise MeasureError("a waveform needs at least two samples")
    if np.any(np.diff(out[0]) < 0):
        raise MeasureError("time is not monotonic")
    return out


def value_at(t, v, tx):
    """v at time tx, linear between samples; tx must lie within t."""
    t, v = _arrays(t, v)
    if tx < t[0] or tx > t[-1]:
        raise MeasureError(f"time {tx:g} s lies outside the run ({t[0]:g} to {t[-1]:g} s)")
    return float(np.interp(tx, t, v))


def window_mean(t, v, t0, t1):
    """Time-weighted mean of v over [t0, t1] (trapezoids, v linear between samples)."""
    t, v = _arrays(t, v)
    if not (t[0] <= t0 < t1 <= t[-1]):
        raise MeasureError(f"window {t0:g} to {t1:g} s does not lie within the run "
                           f"({t[0]:g} to {t[-1]:g} s)")
    inside = (t > t0) & (t < t1)
    tt = np.concatenate(([t0], t[inside], [t1]))
    vv = np.concatenate(([np.interp(t0, t, v)], v[inside], [np.interp(t1, t, v)]))
    return float(np.sum((vv[1:] + vv[:-1]) * np.diff(tt)) / 2 / (t1 - t0))


def final_window(t):
    """Length of the final window: 0.5 ms, or 10 % of the run if that is shorter."""
    t = np.asarray(t, dtype=float)
    return min(FINAL_WINDOW_S, FINAL_WINDOW_FRAC * (t[-1] - t[0]))


def final_mean(t, v, window=None):
    """Time-weighted mean of v over the final window (see final_window) or the last `window` s."""
    t, v = _arrays(t, v)
    w = final_window(t) if window is None else window
    return window_mean(t, v, t[-1] - w, t[-1])


def logic_high(v, vdd):
    """Logic level of v: True where v exceeds half of vdd (a vector or a number)."""
    return np.asarray(v, dtype=float) > np.asarray(vdd, dtype=float) / 2


def edges(t, v, vdd, rising=True):
    """Times where v crosses half of vdd upward (rising) or downward, linear between samples."""
    t, v = _arrays(t, v)
    d = v - np.asarray(vdd, dtype=float) / 2
    hi = d > 0
    idx = np.nonzero(hi[1:] != hi[:-1])[0]
    out = []
    for i in idx:
        if bool(hi[i + 1]) != rising:
            continue
        d0, d1 = d[i], d[i + 1]
        frac = 0.0 if d1 == d0 else min(max(-d0 / (d1 - d0), 0.0), 1.0)
        out.append(t[i] + frac * (t[i + 1] - t[i]))
    return np.array(out)


def code_from_bits(bits, vdd):
    """Integer code at each sample from logic vectors given MSB first (bits[0] = b4)."""
    code = np.zeros(len(np.asarray(bits[0])), dtype=int)
    for b in bits:
        code = 2 * code + logic_high(b, vdd).astype(int)
    return code


# ---------------------------------------------------------------------------------- figures
def tc_box_ppm(temps, vref, vref_ref):
    """Box temperature coefficient in ppm/C:
    (max VREF - min VREF) / ((Tmax - Tmin) * vref_ref) * 1e6, over the given temperatures."""
    temps = np.asarray(temps, dtype=float)
    vref = np.asarray(vref, dtype=float)
    if temps.shape != vref.shape or temps.size < 2:
        raise MeasureError("box TC needs one VREF per temperature, at two temperatures or more")
    span = temps.max() - temps.min()
    if span <= 0:
        raise MeasureError("box TC needs two different temperatures")
    if vref_ref <= 0:
        raise MeasureError(f"box TC reference VREF {vref_ref:g} V is not positive")
    return float((vref.max() - vref.min()) / (span * vref_ref) * 1e6)


def line_reg_pct_per_v(v_lo, vdd_lo, v_hi, vdd_hi):
    """Line regulation in %/V: |v_hi - v_lo| / (|vdd_hi - vdd_lo| * mean(v_lo, v_hi)) * 100.
    Symmetric: the two (VREF, VDD) pairs may come in either order."""
    dvdd = abs(vdd_hi - vdd_lo)
    if dvdd <= 0:
        raise MeasureError("line regulation needs two different supplies")
    mean = (v_lo + v_hi) / 2
    if mean <= 0:
        raise MeasureError(f"line regulation: mean VREF {mean:g} V is not positive")
    return float(abs(v_hi - v_lo) / (dvdd * mean) * 100)


def settle_time(t, v, final, tol_frac, t0=0.0):
    """Settling time in s: the time from t0 of the last exit of v from the band
    final * (1 +- tol_frac), i.e. the instant (linear between samples) at which v last crossed
    into the band; 0 if v is never outside the band at or after t0. Returns inf when v is
    outside the band at the last sample (it never settled within the run)."""
    t, v = _arrays(t, v)
    band = abs(final) * tol_frac
    if band <= 0:
        raise MeasureError("settling band is empty")
    sel = t >= t0
    if not np.any(sel):
        raise MeasureError(f"settling start {t0:g} s lies after the run")
    i0 = int(np.argmax(sel))
    out = np.abs(v[i0:] - final) > band
    if not np.any(out):
        return 0.0
    last = i0 + int(np.nonzero(out)[0][-1])
    if last == len(t) - 1:
        return math.inf
    # v re-enters the band between samples last and last+1: interpolate onto the band edge
    edge = final + math.copysign(band, v[last] - final)
    d0, d1 = v[last] - edge, v[last + 1] - edge
    frac = 1.0 if d0 == d1 else min(max(d0 / (d0 - d1), 0.0), 1.0)
    return float(t[last] + frac * (t[last + 1] - t[last]) - t0)


def ripple_fit(t, v, f, t_start):
    """Least-squares fit of v = a*sin(w(t - t_start)) + b*cos(w(t - t_start)) + c + d*(t - tm),
    w = 2*pi*f, over the whole number of periods that fit from t_start to the end of the run
    (v resampled linearly onto a uniform grid first, so uneven time steps weigh evenly).
    Returns dict amp = hypot(a, b), phase = atan2(b, a) (v ~ amp*sin(w(t - t_start) + phase)),
    offset c, drift d (V/s), periods."""
    t, v = _arrays(t, v)
    if f <= 0:
        raise MeasureError("ripple frequency must be positive")
    period = 1.0 / f
    n = int(math.floor((t[-1] - t_start) / period + 1e-9))
    if t_start < t[0] or n < 1:
        raise MeasureError(f"ripple fit from {t_start:g} s: less than one whole period of "
                           f"{period:g} s before the run ends at {t[-1]:g} s")
    t_end = t_start + n * period
    inside = int(np.count_nonzero((t >= t_start) & (t <= t_end)))
    npts = int(min(max(256 * n, 2 * inside), 400000))
    tu = t_start + (t_end - t_start) * np.arange(npts) / npts
    vu = np.interp(tu, t, v)
    ph = 2 * np.pi * f * (tu - t_start)
    tm = (t_start + t_end) / 2
    cols = np.column_stack([np.sin(ph), np.cos(ph), np.ones_like(tu), (tu - tm) / (t_end - t_start)])
    coef, *_ = np.linalg.lstsq(cols, vu, rcond=None)
    a, b, c, d = coef
    return {"amp": float(math.hypot(a, b)), "phase": float(math.atan2(b, a)), "offset": float(c),
            "drift": float(d / (t_end - t_start)), "periods": n, "t_end": float(t_end)}


def ripple_amplitude(t, v, f, t_start):
    """Amplitude (V, peak) of the sine at f in v: see ripple_fit."""
    return ripple_fit(t, v, f, t_start)["amp"]


def psrr_db(amp_vdd, amp_vref):
    """PSRR in dB: 20*log10(amp_vdd / amp_vref), both amplitudes of the same frequency."""
    if amp_vdd <= 0 or amp_vref <= 0:
        raise MeasureError(f"PSRR needs positive amplitudes (vdd {amp_vdd:g}, vref {amp_vref:g})")
    return float(20 * math.log10(amp_vdd / amp_vref))


def best_code(vref_by_code, target=TARGET_V):
    """Codes whose VREF is nearest the target (all of them when several tie within 1 nV)."""
    err = np.abs(np.asarray(vref_by_code, dtype=float) - target)
    return [int(k) for k in np.nonzero(err <= err.min() + 1e-9)[0]]


def search_error(found, vref_by_code, target=TARGET_V):
    """Search error in codes: |found - best|, best = argmin over codes of |VREF(code) - target|.
    Among tied best codes the one nearest `found` wins, then the lower code.
    Returns (error, best)."""
    vref_by_code = np.asarray(vref_by_code, dtype=float)
    if vref_by_code.ndim != 1 or vref_by_code.size < 2:
        raise MeasureError("search error needs VREF at two codes or more")
    if not 0 <= found < vref_by_code.size:
        raise MeasureError(f"found code {found} lies outside 0..{vref_by_code.size - 1}")
    best = min(best_code(vref_by_code, target), key=lambda k: (abs(found - k), k))
    return abs(int(found) - best), best


def steps(vref_by_code, target=TARGET_V):
    """Trim steps: s_k = VREF(k+1) - VREF(k). Returns dict
    step_max_mv, step_min_mv (largest and smallest signed step, mV),
    step_max_pct, step_min_pct (the same in % of target),
    window_pct = (V_last - V_0 + (s_first + s_last)/2) / 2 / target * 100 (half-width of the
    trim window, each end code covering half a step beyond it), monotonic (1 if every step > 0)."""
    v = np.asarray(vref_by_code, dtype=float)
    if v.ndim != 1 or v.size < 3:
        raise MeasureError("steps need VREF at three codes or more")
    s = np.diff(v)
    return {
        "step_max_mv": float(s.max() * 1e3),
        "step_min_mv": float(s.min() * 1e3),
        "step_max_pct": float(s.max() / target * 100),
        "step_min_pct": float(s.min() / target * 100),
        "window_pct": float((v[-1] - v[0] + (s[0] + s[-1]) / 2) / 2 / target * 100),
        "monotonic": int(bool(np.all(s > 0))),
    }


def segments(t, code):
    """Runs of constant code: list of (code, first index, last index)."""
    code = np.asarray(code)
    cut = np.nonzero(code[1:] != code[:-1])[0] + 1
    starts = np.concatenate(([0], cut))
    ends = np.concatenate((cut - 1, [len(code) - 1]))
    return [(int(code[a]), int(a), int(b)) for a, b in zip(starts, ends)]


def segment_means(t, code, v, frac=0.1):
    """Settled value of v in each segment of constant code: the time-weighted mean over the last
    `frac` (10 %) of the segment, the segment lasting from its first sample to the next segment's
    first sample (the run's end for the last one). Returns a list of dicts code, t0, t1, mean;
    a segment of one sample has t1 == t0 and mean = its sample."""
    t, v = _arrays(t, v)
    code = np.asarray(code)
    out = []
    for c, a, b in segments(t, code):
        t0 = t[a]
        t1 = t[b + 1] if b + 1 < len(t) else t[-1]
        if t1 > t0:
            m = window_mean(t, v, t1 - frac * (t1 - t0), t1)
        else:
            m = float(v[a])
        out.append({"code": c, "t0": float(t0), "t1": float(t1), "mean": m})
    return out


def settled_by_code(t, code, v, ncodes=32, frac=0.1):
    """Settled v for each code 0..ncodes-1 from its longest segment (short segments are the
    glitches of bits that change at slightly different times). Raises MeasureError when a code
    never appears. Returns (array of means, list of the segments used); each segment also
    carries `unsettled`: |mean over its last frac - mean over the frac before that|, a measure
    of how far from settled the hold left it."""
    t, v = _arrays(t, v)
    best = {}
    for seg in segment_means(t, code, v, frac):
        c = seg["code"]
        if c not in best or seg["t1"] - seg["t0"] > best[c]["t1"] - best[c]["t0"]:
            best[c] = seg
    missing = [c for c in range(ncodes) if c not in best]
    if missing:
        raise MeasureError(f"codes never held: {missing}")
    used = [best[c] for c in range(ncodes)]
    for s in used:
        d = s["t1"] - s["t0"]
        if d <= 0:
            raise MeasureError(f"code {s['code']} held for a single sample")
        prev = window_mean(t, v, s["t1"] - 2 * frac * d, s["t1"] - frac * d)
        s["unsettled"] = abs(s["mean"] - prev)
    return np.array([s["mean"] for s in used]), used


def _interval_after(t_first, times):
    later = [x for x in times if x > t_first]
    return later[0] if later else None


def search_timing(t, test, done, vdd):
    """Edges of a search run: TEST's first rise, DONE's first rise after it, TEST's first fall
    after that. Raises MeasureError when TEST never rose, DONE never rose, or TEST never fell."""
    test_up = edges(t, test, vdd, True)
    if test_up.size == 0:
        raise MeasureError("TEST never rose: no search")
    t_test = float(test_up[0])
    t_done = _interval_after(t_test, edges(t, done, vdd, True))
    if t_done is None:
        raise MeasureError("DONE never rose: the search did not end")
    t_fall = _interval_after(t_done, edges(t, test, vdd, False))
    if t_fall is None:
        raise MeasureError("TEST never fell after DONE: no normal-mode result")
    return t_test, float(t_done), float(t_fall)


def decision_errors(t, vref, trim_bits, done, test, vdd, vref_normal_by_code,
                    merge_s=5e-6, frac=0.1, first_trial=16):
    """Settling error of VREF at each decision of the search (design review, R7), in mV.

    trim_bits: the internal trim nets, MSB first. In test mode (TEST high, from its first rise to
    its first fall after DONE's rise) the decision instants are the times where the internal code
    changes after it first becomes `first_trial` (16: that first change is the first trial, not a
    decision), plus DONE's rise; changes within merge_s of one another (bits that move at
    slightly different times, or the last bit's change on DONE's edge) are one instant. At each
    instant the trial code is the code held just before it, and VREF is taken at the last sample
    before it. Its expected settled value in test mode is vref_normal_by_code[code] - h with
    h = vref_normal_by_code[found] - (test-mode VREF settled after DONE at the found code: the
    mean over the last `frac` of the span from DONE's rise to TEST's fall).
    Returns dict max_mv (largest |error|), h_mv, found, test_settled and decisions
    (list of (time, trial code, vref, expected))."""
    t, vref = _arrays(t, vref)
    vn = np.asarray(vref_normal_by_code, dtype=float)
    code = code_from_bits(trim_bits, vdd)
    t_test, t_done, t_fall = search_timing(t, test, done, vdd)
    # found code and its settled test-mode VREF: the span from DONE's rise to TEST's fall
    i_a = int(np.searchsorted(t, t_done, side="right"))
    i_b = int(np.searchsorted(t, t_fall, side="left")) - 1
    if i_b <= i_a:
        raise MeasureError("no samples between DONE's rise and TEST's fall")
    span = t_fall - t_done
    w0 = t_fall - frac * span
    j0 = int(np.searchsorted(t, w0, side="left"))
    j1 = int(np.searchsorted(t, t_fall - min(merge_s, 0.5 * frac * span), side="left"))
    held = np.unique(code[j0:max(j1, j0 + 1)])
    if held.size != 1:
        raise MeasureError(f"internal code not constant before TEST's fall: {held.tolist()}")
    found = int(held[0])
    test_settled = window_mean(t, vref, w0, t_fall)
    h = vn[found] - test_settled
    # code changes in test mode up to DONE's rise (bits crossing half of vdd), grouped into
    # clusters of changes within merge_s of the cluster's first: (first index, code before,
    # code after)
    sel = np.nonzero((t[1:] > t_test) & (t[1:] <= t_done + merge_s) & (code[1:] != code[:-1]))[0] + 1
    clusters = []
    for i in sel:
        if clusters and t[i] - t[clusters[-1][0]] <= merge_s:
            clusters[-1][2] = int(code[i])
        else:
            clusters.append([int(i), int(code[i - 1]), int(code[i])])
    k16 = next((k for k, c in enumerate(clusters) if c[2] == first_trial), None)
    if k16 is None:
        raise MeasureError(f"the internal code never became {first_trial} in test mode")
    instants = [(float(t[i]), i, before) for i, before, _ in clusters[k16 + 1:]]
    if not instants or abs(t_done - instants[-1][0]) > merge_s:
        i = int(np.searchsorted(t, t_done, side="left"))
        instants.append((t_done, i, int(code[i - 1])))
    decisions = []
    for tc, i, trial in instants:
        before = float(vref[i - 1])
        expected = float(vn[trial] - h)
        decisions.append((tc, trial, before, expected))
    errs = [abs(b - e) for _, _, b, e in decisions]
    return {"max_mv": float(max(errs) * 1e3), "h_mv": float(h * 1e3), "found": found,
            "test_settled": float(test_settled), "decisions": decisions}


def settled_drift(t, v, t_read, name="run", max_v=SETTLED_MAX_V):
    """|v(t_read) - v(t_read - SETTLE_SPAN_S)|, how far VREF still moves before a read that must
    be settled; RefusedRun above max_v or where the run is too short to tell."""
    t, v = _arrays(t, v)
    if t_read - SETTLE_SPAN_S < t[0] or t_read > t[-1]:
        raise RefusedRun(f"{name}: no {SETTLE_SPAN_S * 1e3:g} ms of run before the read at "
                         f"{t_read * 1e3:g} ms")
    move = abs(float(np.interp(t_read, t, v)) - float(np.interp(t_read - SETTLE_SPAN_S, t, v)))
    if move > max_v:
        raise RefusedRun(f"{name}: VREF still settles: {move * 1e6:.1f} uV over the "
                         f"{SETTLE_SPAN_S * 1e3:g} ms before the read at {t_read * 1e3:g} ms "
                         f"(limit {max_v * 1e6:g} uV)")
    return move


def guard_run(t, vref, idd, name="run", v_drift=None):
    """The R8 guard: refuse a run (RefusedRun) whose final VREF (mean over the final window,
    0.5 ms or the last 10 % of the run if shorter) lies outside 0.55-0.75 V, whose mean supply
    current over that window is under 3 nA, or whose VREF still moves: |VREF(end) -
    VREF(end - window)| over 0.65 mV (0.1 %). v_drift, when given, replaces VREF in the last test
    (a VREF with a known ripple removed). Returns dict vref_final, idd_final, window."""
    t, vref, idd = _arrays(t, vref, idd)
    w = final_window(t)
    if w <= 0:
        raise RefusedRun(f"{name}: the run has no length")
    vf = window_mean(t, vref, t[-1] - w, t[-1])
    if not VREF_OK_V[0] <= vf <= VREF_OK_V[1]:
        raise RefusedRun(f"{name}: final VREF {vf:.4f} V lies outside {VREF_OK_V[0]}-"
                         f"{VREF_OK_V[1]} V: the reference did not start")
    iddf = window_mean(t, idd, t[-1] - w, t[-1])
    if iddf < IDD_MIN_A:
        raise RefusedRun(f"{name}: mean supply current {iddf * 1e9:.3f} nA over the final "
                         f"{w * 1e3:g} ms is under {IDD_MIN_A * 1e9:g} nA: the reference did not "
                         f"start (or idd has the wrong sign: it must be positive)")
    vd = vref if v_drift is None else _arrays(t, v_drift)[1]
    move = abs(vd[-1] - float(np.interp(t[-1] - w, t, vd)))
    if move > DRIFT_MAX_V:
        raise RefusedRun(f"{name}: VREF still moves: {move * 1e3:.3f} mV over the final "
                         f"{w * 1e3:g} ms (limit {DRIFT_MAX_V * 1e3:g} mV)")
    return {"vref_final": vf, "idd_final": iddf, "window": w}
