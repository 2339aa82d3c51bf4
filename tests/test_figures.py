"""Known answers for the figures of measure.figures: tight enough to catch a factor of 2 or a
swapped sign, with unequal values in both orders wherever a worst or best is picked."""

import math

import numpy as np
import pytest

from conftest import lag, normal_run, sar_run, vcode_linear
from measure import figures as fg

TRIM = [f"trim{b}" for b in range(4, -1, -1)]


# ------------------------------------------------------------------------------ box TC
@pytest.mark.parametrize("slope_ppm", [100.0, -100.0, 37.5])
def test_tc_box_linear_ramp(slope_ppm):
    temps = np.arange(0, 71, 10)
    vref = 0.648 * (1 + slope_ppm * 1e-6 * (temps - 27))
    assert fg.tc_box_ppm(temps, vref, 0.648) == pytest.approx(abs(slope_ppm), rel=1e-9)
    # reference VREF scales the figure; temperatures in any order
    assert fg.tc_box_ppm(temps[::-1], vref[::-1], 0.324) == pytest.approx(2 * abs(slope_ppm), rel=1e-9)


def test_tc_box_curved():
    temps = np.array([0, 35, 70])
    vref = np.array([0.647, 0.6485, 0.647])       # bow: 1.5 mV over 70 K
    assert fg.tc_box_ppm(temps, vref, 0.648) == pytest.approx(1.5e-3 / (70 * 0.648) * 1e6)


def test_tc_box_bad_input():
    with pytest.raises(fg.MeasureError):
        fg.tc_box_ppm([27], [0.648], 0.648)
    with pytest.raises(fg.MeasureError):
        fg.tc_box_ppm([27, 27], [0.648, 0.649], 0.648)


# ------------------------------------------------------------------------ line regulation
def test_line_regulation_swapped_pair():
    want = 2e-3 / (0.55 * 0.648) * 100          # 2 mV over 0.55 V about 0.648 V: 0.5612 %/V
    a = fg.line_reg_pct_per_v(0.647, 1.40, 0.649, 1.95)
    b = fg.line_reg_pct_per_v(0.649, 1.95, 0.647, 1.40)
    c = fg.line_reg_pct_per_v(0.649, 1.40, 0.647, 1.95)     # falling with VDD
    assert a == pytest.approx(want, rel=1e-12)
    assert b == pytest.approx(want, rel=1e-12)
    assert c == pytest.approx(want, rel=1e-12)
    assert want == pytest.approx(0.56117, rel=1e-4)


def test_line_regulation_same_supply_fails():
    with pytest.raises(fg.MeasureError):
        fg.line_reg_pct_per_v(0.647, 1.8, 0.649, 1.8)


# ---------------------------------------------------------------------------- settle time
def test_settle_exponential():
    t = np.linspace(0, 5e-3, 50001)
    tau = 0.2e-3
    v = 0.648 * (1 - np.exp(-t / tau))
    want = tau * math.log(100)                       # enters the 1 % band: 0.921 ms
    assert fg.settle_time(t, v, 0.648, 0.01) == pytest.approx(want, rel=1e-4)
    assert fg.settle_time(t, v, 0.648, 0.01, t0=0.1e-3) == pytest.approx(want - 0.1e-3, rel=1e-4)
    assert fg.settle_time(t, v, 0.648, 0.001) == pytest.approx(tau * math.log(1000), rel=1e-4)


@pytest.mark.parametrize("order", ["high_then_low", "low_then_high"])
def test_settle_last_exit_both_orders(order):
    # two excursions out of the 1 % band: one above (ends 1.0 ms), one below (ends 2.0 ms); the
    # later one sets the figure whichever side it is on
    t = np.linspace(0, 4e-3, 4001)
    v = np.full_like(t, 0.648)
    first, second = (+1, -1) if order == "high_then_low" else (-1, +1)
    v[(t >= 0.5e-3) & (t < 1.0e-3)] = 0.648 * (1 + first * 0.03)
    v[(t >= 1.5e-3) & (t < 2.0e-3)] = 0.648 * (1 + second * 0.02)
    ts = fg.settle_time(t, v, 0.648, 0.01)
    # v steps back between the samples at 1.999 and 2.000 ms: the band edge (1 % of a 2 % step)
    # is crossed halfway
    assert ts == pytest.approx(1.9995e-3, abs=1e-9)
    assert fg.settle_time(t, v, 0.648, 0.01, t0=1.2e-3) == pytest.approx(1.9995e-3 - 1.2e-3, abs=1e-9)
    assert fg.settle_time(t, v, 0.648, 0.01, t0=2.5e-3) == 0.0


def test_settle_never_settles():
    t = np.linspace(0, 1e-3, 101)
    assert fg.settle_time(t, 0.6 + 0 * t, 0.648, 0.01) == math.inf
    assert fg.settle_time(t, 0.648 + 0 * t, 0.648, 0.01) == 0.0


# --------------------------------------------------------------------------------- ripple
def test_ripple_fit_known_sine_with_drift():
    rng = np.random.default_rng(1)
    # uneven steps, as a simulator takes them
    t = np.sort(np.concatenate(([0.0, 50e-3], rng.uniform(0, 50e-3, 20000))))
    amp, phase, f = 1.234e-3, 0.7, 100.0
    t0 = 3.3e-3
    drift = 0.2e-3 / 10e-3                           # 0.2 mV per 10 ms
    v = 0.648 + drift * t + amp * np.sin(2 * np.pi * f * (t - t0) + phase)
    fit = fg.ripple_fit(t, v, f, t0)
    assert fit["periods"] == 4
    assert fit["amp"] == pytest.approx(amp, rel=1e-3)
    assert fit["phase"] == pytest.approx(phase, abs=2e-3)
    assert fit["drift"] == pytest.approx(drift, rel=1e-2)
    assert fg.ripple_amplitude(t, v, f, t0) == pytest.approx(amp, rel=1e-3)
    # a sine at 200 Hz is not the 100 Hz ripple
    v2 = 0.648 + amp * np.sin(2 * np.pi * 200 * t)
    assert fg.ripple_amplitude(t, v2, f, t0) < 0.02 * amp


def test_ripple_fit_needs_a_period():
    t = np.linspace(0, 15e-3, 1001)
    with pytest.raises(fg.MeasureError):
        fg.ripple_fit(t, np.sin(t), 100.0, 6e-3)


def test_psrr_db():
    assert fg.psrr_db(10e-3, 0.1e-3) == pytest.approx(40.0)
    assert fg.psrr_db(0.1e-3, 10e-3) == pytest.approx(-40.0)
    assert fg.psrr_db(10e-3, 10e-3 / 2) == pytest.approx(20 * math.log10(2))
    with pytest.raises(fg.MeasureError):
        fg.psrr_db(10e-3, 0.0)


# --------------------------------------------------------------------------- search error
def test_search_error_both_sides():
    v = vcode_linear(offset=0.3e-3)        # code 15 is 1.32 mV low, code 16 is 1.92 mV high
    assert fg.search_error(15, v) == (0, 15)
    assert fg.search_error(17, v) == (2, 15)
    assert fg.search_error(13, v) == (2, 15)
    w = vcode_linear(offset=-0.3e-3)       # now code 16 is nearer (1.32 mV high)
    assert fg.search_error(15, w) == (1, 16)
    assert fg.search_error(18, w) == (2, 16)
    # an uneven law: best is the code nearest the target in VREF, not in code
    u = np.array([0.60, 0.64, 0.6475, 0.655, 0.70])
    assert fg.search_error(0, u) == (2, 2)
    assert fg.search_error(4, u) == (2, 2)


def test_search_error_tie():
    v = vcode_linear(offset=0.0)           # 0.648 V midway between codes 15 and 16
    assert fg.search_error(16, v) == (0, 16)
    assert fg.search_error(15, v) == (0, 15)
    assert fg.search_error(20, v) == (4, 16)
    assert fg.search_error(10, v) == (5, 15)


# ---------------------------------------------------------------------------------- steps
def test_steps_uneven_both_orders():
    v = vcode_linear(offset=0.0, jump_at=20, jump=0.5e-3)   # step 19 -> 20 is 3.74 mV
    s = fg.steps(v)
    assert s["step_max_mv"] == pytest.approx(3.74, abs=1e-9)
    assert s["step_min_mv"] == pytest.approx(3.24, abs=1e-9)
    assert s["step_max_pct"] == pytest.approx(3.74 / 648 * 100)
    assert s["step_min_pct"] == pytest.approx(0.5)
    assert s["window_pct"] == pytest.approx((31 * 3.24 + 0.5 + 3.24) / 2 / 648 * 100)
    assert s["monotonic"] == 1
    w = vcode_linear(offset=0.0, jump_at=20, jump=-0.5e-3)  # now the smallest is 2.74 mV
    s = fg.steps(w)
    assert s["step_max_mv"] == pytest.approx(3.24, abs=1e-9)
    assert s["step_min_mv"] == pytest.approx(2.74, abs=1e-9)
    # falling with the code: not monotonic, the smallest step negative
    s = fg.steps(v[::-1])
    assert s["monotonic"] == 0
    assert s["step_min_mv"] == pytest.approx(-3.74, abs=1e-9)


def test_steps_window_ideal():
    # 31 steps of 0.5 % and half a step beyond each end: +-8 %
    assert fg.steps(vcode_linear(offset=0.0))["window_pct"] == pytest.approx(8.0)


# -------------------------------------------------------------------------- segment means
def test_segment_means():
    k = np.arange(3000)
    t = k * 1e-6
    code = np.where(k < 1000, 3, np.where(k < 2000, 7, 1))
    target = np.array([0.0, 0.60, 0.0, 0.62, 0, 0, 0, 0.66])[code]
    v = lag(t, target, 0.60, 50e-6)
    segs = fg.segment_means(t, code, v)
    assert [s["code"] for s in segs] == [3, 7, 1]
    assert segs[0]["mean"] == pytest.approx(0.62, abs=1e-6)
    assert segs[1]["mean"] == pytest.approx(0.66, abs=1e-6)
    assert segs[2]["mean"] == pytest.approx(0.60, abs=1e-6)
    # a short hold leaves a known residue: last 10 % of a 0.1 ms segment after a 40 mV step
    code2 = np.where(k < 1000, 3, np.where(k < 1100, 7, 1))
    v2 = lag(t, np.array([0.0, 0.60, 0.0, 0.62, 0, 0, 0, 0.66])[code2], 0.62, 50e-6)
    seg = fg.segment_means(t, code2, v2)[1]
    tt = np.linspace(0.09e-3, 0.1e-3, 1001)
    want = np.mean(0.66 - 0.04 * np.exp(-tt / 50e-6))
    assert seg["mean"] == pytest.approx(want, abs=2e-6)


def test_code_from_bits_threshold():
    vdd = np.array([1.8, 1.8, 1.4, 1.4])
    b1 = np.array([0.0, 1.0, 0.69, 0.71])
    b0 = np.array([1.8, 0.0, 1.4, 0.0])
    assert fg.code_from_bits([b1, b0], vdd).tolist() == [1, 2, 1, 2]


# ------------------------------------------------------------------------ decision errors
@pytest.mark.parametrize("skew,pins0,dt", [(0.0, 0, 2e-6), (1e-6, 0, 2e-6), (1e-6, 31, 1e-6)])
def test_decision_errors_known_residue(skew, pins0, dt):
    # pins0 = 31 with skewed bits: entering test mode, the nets pass through 16 for 1 us on the
    # way from 31 to 0; that glitch is not the first trial
    tau = 100e-6
    vecs, info = sar_run(after="sweep", tau=tau, code_hold=1.5e-3, skew=skew, pins0=pins0, dt=dt)
    if pins0 == 31:
        code = fg.code_from_bits([vecs[n] for n in TRIM], vecs["vdd"])
        early = (vecs["time"] > 2e-3) & (vecs["time"] < info["t16"])
        assert np.count_nonzero(code[early] == 16) == 1
    vn = vcode_linear()
    d = fg.decision_errors(vecs["time"], vecs["vref"], [vecs[n] for n in TRIM], vecs["done"],
                           vecs["test"], vecs["vdd"], vn)
    assert d["found"] == info["found"] == 15
    assert d["h_mv"] == pytest.approx(1.62, abs=1e-3)
    assert [c for _, c, _, _ in d["decisions"]] == [16, 8, 12, 14, 15]
    # the worst is the first trial: code 0 -> 16 (51.84 mV) with 0.4 ms less one sample to settle
    want = (vn[16] - vn[0]) * math.exp(-(0.4e-3 - dt) / tau) * 1e3
    assert d["max_mv"] == pytest.approx(want, rel=0.02)
    # the VREF before the first decision lies below its settled value (the sign of the error)
    tc, c, before, expected = d["decisions"][0]
    assert before < expected


def test_decision_errors_settled():
    vecs, info = sar_run(after="sweep", tau=10e-6)
    d = fg.decision_errors(vecs["time"], vecs["vref"], [vecs[n] for n in TRIM], vecs["done"],
                           vecs["test"], vecs["vdd"], vcode_linear())
    assert d["max_mv"] < 1e-6
    assert len(d["decisions"]) == 5


# ------------------------------------------------------------------------------- R8 guard
def test_guard_accepts_started_run():
    v = normal_run(0.648)
    g = fg.guard_run(v["time"], v["vref"], v["idd"])
    assert g["vref_final"] == pytest.approx(0.648, abs=1e-9)
    assert g["idd_final"] == pytest.approx(15e-9)
    assert g["window"] == pytest.approx(0.3e-3)      # 10 % of a 3 ms run


def test_guard_refuses_never_started():
    # flat: VREF near 0, a leakage current only
    v = normal_run(0.002, idd=0.2e-9)
    with pytest.raises(fg.RefusedRun, match="outside 0.55-0.75 V"):
        fg.guard_run(v["time"], v["vref"], v["idd"], name="flat")


def test_guard_refuses_low_current():
    v = normal_run(0.648, idd=2.5e-9)
    with pytest.raises(fg.RefusedRun, match="under 3 nA"):
        fg.guard_run(v["time"], v["vref"], v["idd"])
    w = normal_run(0.648, idd=-15e-9)                 # wrong sign in the deck
    with pytest.raises(fg.RefusedRun, match="wrong sign"):
        fg.guard_run(w["time"], w["vref"], w["idd"])


@pytest.mark.parametrize("drift", [+1.5, -1.5])        # V/s: 0.75 mV over 0.5 ms
def test_guard_refuses_drifting(drift):
    v = normal_run(0.648, t_end=10e-3, drift_v_per_s=drift)
    with pytest.raises(fg.RefusedRun, match="still moves"):
        fg.guard_run(v["time"], v["vref"], v["idd"])


@pytest.mark.parametrize("drift", [+1.1, -1.1])        # 0.55 mV over 0.5 ms: accepted
def test_guard_accepts_slight_drift(drift):
    v = normal_run(0.648, t_end=10e-3, drift_v_per_s=drift)
    g = fg.guard_run(v["time"], v["vref"], v["idd"])
    assert g["window"] == pytest.approx(0.5e-3)


@pytest.mark.parametrize("vfinal", [0.54, 0.76])
def test_guard_band_edges(vfinal):
    v = normal_run(vfinal)
    with pytest.raises(fg.RefusedRun):
        fg.guard_run(v["time"], v["vref"], v["idd"])
