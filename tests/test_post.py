"""python3 -m measure.post BENCH on synthetic runs with known answers, written as ngspice binary
raw files into a temporary SIGNOFF_DIR; and the refusals: no SIGNOFF_DIR, a missing or truncated
file, a run that never started or still drifts, a search that never ended."""

import math

import numpy as np
import pytest

from conftest import (raw_case, figures_of, normal_run, run_post, sar_run, step_run, vcode_linear,
                      write_raw)

TRIO = ("vref_final_v", "idd_na", "istart_na")
READY = ("ready_early_pct", "ready_late_ms", "ready_end")


def _post_ok(bench, folder):
    rc, out, err = run_post(bench, folder)
    assert rc == 0, out + err
    return figures_of(out)


def _ready_from(v, t_on, t_off=None):
    """READY at VDD from t_on (to t_off), 0 V elsewhere; returns its first high sample's time."""
    t = v["time"]
    hi = t >= t_on
    if t_off is not None:
        hi &= t < t_off
    v["ready"] = np.where(hi, v["vdd"], 0.0)
    return float(t[np.argmax(hi)])


def _post_refused(bench, folder, match):
    rc, out, err = run_post(bench, folder)
    assert rc != 0
    assert " = " not in out, "a refused run printed a figure"
    assert match in out + err, out + err
    return out + err


# ------------------------------------------------------------------------- inputs and setup
def test_no_signoff_dir():
    _post_refused("trim", None, "SIGNOFF_DIR is not set")


def test_signoff_dir_not_a_folder(tmp_path):
    _post_refused("trim", tmp_path / "nowhere", "is not a folder")


@pytest.mark.parametrize("bench,fname", [("trim", "trim.raw"), ("codes", "codes.raw"),
                                         ("tempco", "tempco_search.raw"), ("supply", "supply.raw"),
                                         ("line", "line_1v40.raw"), ("psrr", "psrr.raw"),
                                         ("startup", "startup.raw"), ("slowramp", "slowramp.raw"),
                                         ("brownout", "brownout.raw"),
                                         ("step", "step.raw")])
def test_missing_raw_file(tmp_path, bench, fname):
    _post_refused(bench, tmp_path, f"{fname}: missing")


def test_unknown_bench(tmp_path):
    _post_refused("nosuch", tmp_path, "unknown bench")


def test_truncated_file(tmp_path):
    write_raw(tmp_path / "supply.raw", normal_run(0.648, t_end=6e-3))
    data = (tmp_path / "supply.raw").read_bytes()
    (tmp_path / "supply.raw").write_bytes(data[:-40])
    _post_refused("supply", tmp_path, "truncated")


def test_missing_vector(tmp_path):
    v = normal_run(0.648, t_end=6e-3)
    del v["istart"]
    write_raw(tmp_path / "supply.raw", v)
    _post_refused("supply", tmp_path, "missing: istart")


# -------------------------------------------------------------------------------------- trim
def test_trim_known_answer(tmp_path):
    vecs, info = sar_run(after="latch")
    write_raw(tmp_path / "trim.raw", vecs)
    f = _post_ok("trim", tmp_path)
    assert f["code_found"] == info["found"] == 15
    assert f["vref_trimmed_v"] == pytest.approx(info["vcode"][15], abs=1e-6)
    assert f["done_ms"] == pytest.approx(info["t_done"] * 1e3, abs=0.003)
    assert f["idd_na"] == pytest.approx(15.0, rel=1e-6)
    assert f["istart_na"] == pytest.approx(0.05, rel=1e-6)
    assert set(f) == {"vref_trimmed_v", "code_found", "done_ms"} | set(TRIO)


def test_trim_other_code(tmp_path):
    # a comparator offset of +4 mV clears more bits: code 14
    vecs, info = sar_run(after="latch", cmp_offset=4e-3)
    write_raw(tmp_path / "trim.raw", vecs)
    f = _post_ok("trim", tmp_path)
    assert f["code_found"] == info["found"] == 14
    assert f["vref_trimmed_v"] == pytest.approx(info["vcode"][14], abs=1e-6)


def test_trim_done_never_rose(tmp_path):
    vecs, _ = sar_run(after="latch", never_done=True)
    write_raw(tmp_path / "trim.raw", vecs)
    _post_refused("trim", tmp_path, "DONE never rose")


def test_trim_test_never_fell(tmp_path):
    vecs, _ = sar_run(after="latch", never_fall=True)
    write_raw(tmp_path / "trim.raw", vecs)
    _post_refused("trim", tmp_path, "TEST never fell")


def test_trim_never_started(tmp_path):
    vecs, _ = sar_run(after="latch")
    vecs["vref"] = vecs["vref"] * 0.003                 # stuck near 0 V
    write_raw(tmp_path / "trim.raw", vecs)
    _post_refused("trim", tmp_path, "REFUSED")


# ------------------------------------------------------------------------------------- codes
def test_codes_known_answer(tmp_path):
    vcode = vcode_linear(jump_at=20, jump=0.5e-3)
    vecs, info = sar_run(vcode=vcode, after="sweep", skew=1e-6)
    write_raw(tmp_path / "codes.raw", vecs)
    f = _post_ok("codes", tmp_path)
    assert f["code_found"] == 15 and f["code_best"] == 15 and f["search_error_codes"] == 0
    assert f["step_max_mv"] == pytest.approx(3.74, abs=1e-3)
    assert f["step_min_mv"] == pytest.approx(3.24, abs=1e-3)
    assert f["step_max_pct"] == pytest.approx(3.74 / 6.48, abs=1e-3)
    assert f["step_min_pct"] == pytest.approx(0.5, abs=1e-3)
    assert f["window_pct"] == pytest.approx((31 * 3.24 + 0.5 + 3.24) / 2 / 6.48, abs=1e-3)
    assert f["monotonic"] == 1
    assert f["h_mv"] == pytest.approx(1.62, abs=1e-3)
    assert f["decision_err_max_mv"] < 0.01
    assert f["vref_code0_v"] == pytest.approx(vcode[0], abs=1e-6)
    assert f["vref_code31_v"] == pytest.approx(vcode[31], abs=1e-6)
    assert f["vref_final_v"] == pytest.approx(vcode[31], abs=1e-6)
    assert f["code_unsettled_max_mv"] < 1e-3


def test_codes_search_error_one(tmp_path):
    vecs, info = sar_run(after="sweep", cmp_offset=4e-3)
    write_raw(tmp_path / "codes.raw", vecs)
    f = _post_ok("codes", tmp_path)
    assert f["code_found"] == 14 and f["code_best"] == 15 and f["search_error_codes"] == 1


def test_codes_target_from_vtgt(tmp_path):
    # VTGT 1.5 LSB above 0.648 V: the best code is taken against the VTGT that the run held
    vecs, info = sar_run(after="sweep", vtgt=0.648 + 4.86e-3)
    write_raw(tmp_path / "codes.raw", vecs)
    f = _post_ok("codes", tmp_path)
    assert f["vtgt_v"] == pytest.approx(0.65286, abs=1e-9)
    assert f["code_best"] == 17 and f["code_found"] == 17 and f["search_error_codes"] == 0


def test_codes_slow_decisions(tmp_path):
    tau = 100e-6
    vecs, info = sar_run(after="sweep", tau=tau, code_hold=1.5e-3, last_hold=1.5e-3)
    write_raw(tmp_path / "codes.raw", vecs)
    f = _post_ok("codes", tmp_path)
    vn = info["vcode"]
    want = (vn[16] - vn[0]) * math.exp(-(0.4e-3 - 2e-6) / tau) * 1e3
    assert f["decision_err_max_mv"] == pytest.approx(want, rel=0.02)


def test_codes_unsettled_hold(tmp_path):
    # 0.3 ms holds with a 100 us time constant: the worst is code 0, entered from the found
    # code 15 in test mode (a step of 15 codes less h); its last two tenths differ by a known
    # amount
    tau = 100e-6
    vecs, info = sar_run(after="sweep", tau=tau, code_hold=0.3e-3, last_hold=1.5e-3)
    write_raw(tmp_path / "codes.raw", vecs)
    f = _post_ok("codes", tmp_path)
    vn, h = info["vcode"], info["h"]
    step = abs(vn[0] - (vn[15] - h))
    tail = lambda a, b: tau * (math.exp(-a / tau) - math.exp(-b / tau)) / (b - a)
    want = step * (tail(0.24e-3, 0.27e-3) - tail(0.27e-3, 0.3e-3)) * 1e3
    assert f["code_unsettled_max_mv"] == pytest.approx(want, rel=0.03)


def test_codes_missing_code(tmp_path):
    vecs, info = sar_run(after="sweep")
    t = vecs["time"]
    late = t > info["t_fall"] + 31 * 0.3e-3 - 1e-9          # code 31 never reached: held at 30
    for b in range(5):
        vecs[f"trim{b}"] = np.where(late, ((30 >> b) & 1) * vecs["vdd"], vecs[f"trim{b}"])
    write_raw(tmp_path / "codes.raw", vecs)
    _post_refused("codes", tmp_path, "codes never held: [31]")


# ------------------------------------------------------------------------------------ tempco
def test_tempco_known_answer(tmp_path):
    vecs, info = sar_run(after="latch")
    write_raw(tmp_path / "tempco_search.raw", vecs)
    vref_ref = info["vcode"][15]
    for tc in range(0, 71, 10):
        v = normal_run(vref_ref + 30e-6 * (tc - 27), pins=15)
        write_raw(tmp_path / f"tempco_T{tc:03d}.raw", v)
    f = _post_ok("tempco", tmp_path)
    assert f["tc_ppm"] == pytest.approx(30e-6 * 70 / (70 * vref_ref) * 1e6, rel=1e-4)
    assert f["tc_ppm"] == pytest.approx(46.39, abs=0.01)
    assert f["vref_ref_v"] == pytest.approx(vref_ref, abs=1e-7)
    assert f["vref_t070_v"] - f["vref_t000_v"] == pytest.approx(2.1e-3, abs=1e-6)
    assert f["code_found"] == 15
    for tag in ["search"] + [f"t{tc:03d}" for tc in range(0, 71, 10)]:
        for n in TRIO:
            assert f"{n}_{tag}" in f


def test_tempco_unsettled_refused(tmp_path):
    # 12 ms runs; at 30 C VREF still falls by 15 uV/ms: 30 uV over the last 2 ms
    vecs, info = sar_run(after="latch")
    write_raw(tmp_path / "tempco_search.raw", vecs)
    for tc in range(0, 71, 10):
        v = normal_run(0.648, t_end=12e-3, pins=15, drift_v_per_s=-15e-3 if tc == 30 else 0.0)
        write_raw(tmp_path / f"tempco_T{tc:03d}.raw", v)
    _post_refused("tempco", tmp_path, "tempco 30 C: VREF still settles: 30.0 uV")


def test_tempco_drift_figures(tmp_path):
    # 12 ms runs; at 50 C 5 uV/ms: 10 uV over the last 2 ms, the largest
    vecs, info = sar_run(after="latch")
    write_raw(tmp_path / "tempco_search.raw", vecs)
    for tc in range(0, 71, 10):
        v = normal_run(0.648, t_end=12e-3, pins=15, drift_v_per_s=5e-3 if tc == 50 else 0.0)
        write_raw(tmp_path / f"tempco_T{tc:03d}.raw", v)
    f = _post_ok("tempco", tmp_path)
    assert f["drift_uv_t050"] == pytest.approx(10.0, rel=1e-6)
    assert f["drift_uv_max"] == f["drift_uv_t050"]
    assert f["drift_uv_t000"] < 1e-6


def test_tempco_missing_temperature(tmp_path):
    vecs, info = sar_run(after="latch")
    write_raw(tmp_path / "tempco_search.raw", vecs)
    for tc in range(0, 61, 10):
        write_raw(tmp_path / f"tempco_T{tc:03d}.raw", normal_run(0.648, pins=15))
    _post_refused("tempco", tmp_path, "tempco_T070.raw: missing")


def test_tempco_wrong_code(tmp_path):
    vecs, info = sar_run(after="latch")
    write_raw(tmp_path / "tempco_search.raw", vecs)
    for tc in range(0, 71, 10):
        write_raw(tmp_path / f"tempco_T{tc:03d}.raw", normal_run(0.648, pins=15 if tc else 16))
    _post_refused("tempco", tmp_path, "TRIM_PIN holds code 16")


# ------------------------------------------------------------------------------------ supply
def test_supply_known_answer(tmp_path):
    v = normal_run(0.648, t_end=6e-3)
    v["idd"] = np.where(v["time"] >= 5.1e-3, 20e-9, 15e-9)      # last 1 ms: 0.1 at 15, 0.9 at 20
    write_raw(tmp_path / "supply.raw", v)
    f = _post_ok("supply", tmp_path)
    assert f["idd_na"] == pytest.approx(19.5, abs=0.01)
    assert set(f) == set(TRIO)


def test_supply_from_ngspice(tmp_path):
    # a raw file that ngspice writes from tests/cases/rawcases.sp: 15 nA, VREF 0.648 V, istart 1 %
    (tmp_path / "supply.raw").write_bytes((raw_case("ngspice_supply.raw")).read_bytes())
    f = _post_ok("supply", tmp_path)
    assert f["idd_na"] == pytest.approx(15.0, rel=1e-6)
    assert f["vref_final_v"] == pytest.approx(0.648, abs=1e-6)
    assert f["istart_na"] == pytest.approx(0.15, rel=1e-6)
    data = (raw_case("ngspice_supply.raw")).read_bytes()
    (tmp_path / "supply.raw").write_bytes(data[: len(data) // 2])
    _post_refused("supply", tmp_path, "truncated")


@pytest.mark.parametrize("bench,fname", [("supply", "supply.raw"), ("startup", "startup.raw"),
                                         ("psrr", "psrr.raw")])
def test_never_started_refused(tmp_path, bench, fname):
    v = normal_run(0.003, t_end=40e-3, dt=10e-6, idd=0.3e-9)
    if bench == "psrr":
        v["vdd"] = v["vdd"] + np.where(v["time"] > 5e-3, 10e-3 * np.sin(2 * np.pi * 100 * (v["time"] - 5e-3)), 0)
    if bench == "startup":
        _ready_from(v, 5e-3)
    write_raw(tmp_path / fname, v)
    _post_refused(bench, tmp_path, "did not start")


# -------------------------------------------------------------------------------------- line
@pytest.mark.parametrize("swap", [False, True])
def test_line_known_answer(tmp_path, swap):
    lo = normal_run(0.647, vdd=1.40)
    hi = normal_run(0.649, vdd=1.95)
    if swap:                       # the files hold each other's supply: same magnitude
        lo, hi = hi, lo
    write_raw(tmp_path / "line_1v40.raw", lo)
    write_raw(tmp_path / "line_1v95.raw", hi)
    f = _post_ok("line", tmp_path)
    assert f["lr_pct_per_v"] == pytest.approx(2e-3 / (0.55 * 0.648) * 100, rel=1e-6)
    for n in TRIO + ("drift_uv",):
        assert f"{n}_1v40" in f and f"{n}_1v95" in f
    assert f["drift_uv_max"] < 0.01


def test_line_unsettled_refused(tmp_path):
    # the bench's 12 ms; at 1.4 V VREF still falls by 0.1 mV over the last 2 ms
    write_raw(tmp_path / "line_1v40.raw", normal_run(0.647, t_end=12e-3, vdd=1.40,
                                                     drift_v_per_s=-50e-3))
    write_raw(tmp_path / "line_1v95.raw", normal_run(0.649, t_end=12e-3, vdd=1.95))
    _post_refused("line", tmp_path, "line 1v40: VREF still settles: 100.0 uV")


# -------------------------------------------------------------------------------------- psrr
def _psrr_run(amp_vdd=10e-3, amp_vref=0.1e-3, t_sine=5e-3, t_end=45.5e-3, tsine_vector=False,
              drift=0.0):
    v = normal_run(0.648, t_end=t_end, dt=10e-6, drift_v_per_s=drift)
    t = v["time"]
    on = t >= t_sine
    w = 2 * np.pi * 100
    v["vdd"] = v["vdd"] + np.where(on, amp_vdd * np.sin(w * (t - t_sine)), 0)
    v["vref"] = v["vref"] + np.where(on, amp_vref * np.sin(w * (t - t_sine) + 0.4), 0)
    if tsine_vector:
        v["tsine"] = np.full_like(t, t_sine)
    return v


@pytest.mark.parametrize("tsine_vector", [False, True])
def test_psrr_known_answer(tmp_path, tsine_vector):
    write_raw(tmp_path / "psrr.raw", _psrr_run(tsine_vector=tsine_vector))
    f = _post_ok("psrr", tmp_path)
    assert f["psrr_db"] == pytest.approx(40.0, abs=0.05)
    assert f["vdd_ripple_uv"] == pytest.approx(10000, rel=2e-3)
    assert f["vref_ripple_uv"] == pytest.approx(100, rel=5e-3)
    assert f["fit_start_ms"] == pytest.approx(15.0, abs=0.02)       # one period after the start
    assert f["fit_periods"] == 3


def test_psrr_poor_rejection(tmp_path):
    # 25 dB: the VREF ripple is 0.56 mV; the guard's drift test must not refuse it
    amp = 10e-3 / 10 ** (25 / 20)
    write_raw(tmp_path / "psrr.raw", _psrr_run(amp_vref=amp))
    f = _post_ok("psrr", tmp_path)
    assert f["psrr_db"] == pytest.approx(25.0, abs=0.05)


def test_psrr_no_sine(tmp_path):
    write_raw(tmp_path / "psrr.raw", _psrr_run(amp_vdd=0.0))
    _post_refused("psrr", tmp_path, "no sine")


def test_psrr_drifting_refused(tmp_path):
    write_raw(tmp_path / "psrr.raw", _psrr_run(drift=2.0))
    _post_refused("psrr", tmp_path, "still moves")


# ----------------------------------------------------------------------------------- startup
def _startup(tau, t_end=20e-3, drift=0.0, vfinal=0.648, t_vdd=10e-6, ready_at=5e-3):
    """VDD to 1.8 V over t_vdd, VREF first order with tau, READY at VDD from ready_at (1 us
    samples)."""
    t = np.linspace(0, t_end, 20001)
    vref = vfinal * (1 - np.exp(-t / tau)) + drift * t
    v = {"time": t, "vref": vref, "vdd": np.minimum(t / t_vdd, 1) * 1.8,
         "idd": np.full_like(t, 15e-9), "istart": np.full_like(t, -0.2e-9)}
    _ready_from(v, ready_at)
    return v


def test_startup_known_answer(tmp_path):
    write_raw(tmp_path / "startup.raw", _startup(0.3e-3))
    f = _post_ok("startup", tmp_path)
    assert f["settle_ms"] == pytest.approx(0.3 * math.log(100), rel=1e-3)
    assert f["istart_na"] == pytest.approx(0.2, rel=1e-6)           # magnitude
    assert f["vref_final_v"] == pytest.approx(0.648, abs=1e-9)
    assert f["overshoot_pct"] == 0                                    # never above its final value


def test_startup_overshoot(tmp_path):
    # a bump of 5 % of the final value, highest at 0.5 ms, gone long before 10 ms
    v = _startup(0.05e-3)
    t = v["time"]
    v["vref"] = v["vref"] + 0.05 * 0.648 * (t / 0.5e-3) * np.exp(1 - t / 0.5e-3)
    write_raw(tmp_path / "startup.raw", v)
    f = _post_ok("startup", tmp_path)
    assert f["overshoot_pct"] == pytest.approx(5.0, abs=0.01)
    assert f["vref_peak_v"] == pytest.approx(0.648 * 1.05, abs=1e-4)
    assert f["overshoot_pct"] > 0


def test_startup_late_refused(tmp_path):
    # 3 ms time constant: 3.6 % short at 10 ms, settled enough at 20 ms to pass the guard
    write_raw(tmp_path / "startup.raw", _startup(3e-3))
    _post_refused("startup", tmp_path, "VREF at 10 ms")


def test_startup_drifting_refused(tmp_path):
    write_raw(tmp_path / "startup.raw", _startup(0.3e-3, drift=1.5))
    _post_refused("startup", tmp_path, "still moves")


# ---------------------------------------------------------------------------------- slowramp
def _slowramp(t_rise, tau, t_start=None, pause=None, vfinal=0.648, t_after=20e-3, ready_at=None):
    """VDD from 0 to 1.4 V over t_rise (or to `pause` V in 1 ms, held, on over the last 1 ms);
    VREF comes up from t_start (default: when VDD passes 1.1 V) with tau; READY at VDD from
    ready_at (default 10 ms after t_rise)."""
    t = np.linspace(0, t_rise + t_after, 40001)
    if pause is None:
        vdd = np.interp(t, [0, t_rise, t_rise + t_after], [0, 1.4, 1.4])
    else:
        vdd = np.interp(t, [0, 1e-3, t_rise - 1e-3, t_rise, t_rise + t_after],
                        [0, pause, pause, 1.4, 1.4])
    if t_start is None:
        t_start = float(t[np.argmax(vdd >= 1.1)])
    vref = vfinal * (1 - np.exp(-np.clip(t - t_start, 0, None) / tau))
    v = {"time": t, "vref": vref, "vdd": vdd, "idd": np.full_like(t, 9e-9),
         "istart": np.full_like(t, 1e-15)}
    _ready_from(v, t_rise + 10e-3 if ready_at is None else ready_at)
    return v


def test_slowramp_started_before_the_end(tmp_path):
    write_raw(tmp_path / "slowramp.raw", _slowramp(300e-3, 1e-3))
    f = _post_ok("slowramp", tmp_path)
    assert f["settle_ms"] == 0
    assert f["vdd_end_ms"] == pytest.approx(300 * 0.999, abs=0.01)
    assert f["vref_final_v"] == pytest.approx(0.648, abs=1e-9)


def test_slowramp_known_answer_after_the_end(tmp_path):
    # VREF starts 1 ms after the supply's end (VDD within 0.1 %, 0.3 ms before the PWL's corner)
    v = _slowramp(300e-3, 0.3e-3, t_start=301e-3)
    write_raw(tmp_path / "slowramp.raw", v)
    f = _post_ok("slowramp", tmp_path)
    t_end = f["vdd_end_ms"] * 1e-3
    assert f["settle_ms"] == pytest.approx((301e-3 - t_end + 0.3e-3 * math.log(100)) * 1e3, abs=0.002)


def test_slowramp_pause(tmp_path):
    # a pause at 0.9 V for 100 ms; VREF starts 0.5 ms after the end
    v = _slowramp(102e-3, 0.2e-3, t_start=102.5e-3, pause=0.9)
    write_raw(tmp_path / "slowramp.raw", v)
    f = _post_ok("slowramp", tmp_path)
    assert f["vdd_end_ms"] == pytest.approx(102 - 0.001 * 1.4 / 0.5, abs=0.003)
    assert f["settle_ms"] > 0.5


def test_slowramp_late_refused(tmp_path):
    # VREF starts 12 ms after the end: not settled 10 ms after it
    write_raw(tmp_path / "slowramp.raw", _slowramp(300e-3, 0.3e-3, t_start=312e-3))
    _post_refused("slowramp", tmp_path, "10 ms after the supply's rise")


def test_slowramp_never_started_refused(tmp_path):
    v = _slowramp(300e-3, 1e-3)
    v["vref"] = np.full_like(v["time"], 0.03)
    write_raw(tmp_path / "slowramp.raw", v)
    _post_refused("slowramp", tmp_path, "did not start")


# ---------------------------------------------------------------------------------- brownout
def _brownout(ramp, tau_r=0.3e-3, t_end=None, drift=0.0, vfinal=0.648, started=True, fall=10e-6,
              ready_back=2e-3):
    """VDD 1.8 V in 10 us, down to 0.6 V from 2.5 ms over `fall`, 1 ms there, back over `ramp`;
    VREF settles (50 us), sags to 0.5 V in the dip and comes back with tau_r from the return's end.
    READY at VDD from 1 ms, low after 2.5 ms until ready_back after the return's end (None: held
    high through the dip)."""
    t_low = 2.5e-3 + fall
    t_back = t_low + 1e-3 + ramp
    t_end = t_back + 3.5e-3 if t_end is None else t_end
    t = np.arange(0, t_end + 1e-9, 2e-6)
    vdd = np.interp(t, [0, 10e-6, 2.5e-3, t_low, t_low + 1e-3, t_back, t_end],
                    [0, 1.8, 1.8, 0.6, 0.6, 1.8, 1.8])
    vref = vfinal * (1 - np.exp(-t / 50e-6))
    sag = (t > 2.5e-3) & (t <= t_back)
    vref[sag] = vfinal - (vfinal - 0.5) * np.clip((t[sag] - 2.5e-3) / (t_back - 2.5e-3), 0, 1)
    after = t > t_back
    vref[after] = vfinal - (vfinal - 0.5) * np.exp(-(t[after] - t_back) / tau_r)
    vref = vref + drift * t
    if not started:
        vref = np.full_like(t, 0.003)
    v = {"time": t, "vref": vref, "vdd": vdd, "idd": np.full_like(t, 15e-9 if started else 0.3e-9),
         "istart": np.full_like(t, -0.2e-9)}
    _ready_from(v, 1e-3)
    if ready_back is not None:
        v["ready"][(t > 2.5e-3) & (t < t_back + ready_back)] = 0.0
    return v, t_back


@pytest.mark.parametrize("ramp", [10e-6, 1e-3])
def test_brownout_known_answer(tmp_path, ramp):
    v, t_back = _brownout(ramp)
    write_raw(tmp_path / "brownout.raw", v)
    f = _post_ok("brownout", tmp_path)
    # VDD is back (within 0.1 %) 0.0015 ramp before its end, still in the sag
    early = ramp * 0.001 * 1.8 / 1.2
    assert f["back_ms"] == pytest.approx((t_back - early) * 1e3, abs=0.003)
    assert f["recover_ms"] == pytest.approx((0.3e-3 * math.log(0.148 / 0.00648) + early) * 1e3,
                                            abs=0.003)
    assert f["dip_ms"] == pytest.approx(2.5, abs=0.003)
    assert f["vref_predip_v"] == pytest.approx(0.648, abs=1e-6)
    assert f["istart_na"] == pytest.approx(0.2, rel=1e-6)
    assert f["overshoot_pct"] == pytest.approx(0, abs=1e-3)           # back from below
    assert f["vdd_low_v"] == pytest.approx(0.6, abs=1e-9)
    assert set(f) == {"recover_ms", "overshoot_pct", "vref_peak_v", "vref_predip_v", "dip_ms",
                      "back_ms", "vdd_low_v"} | set(READY) | set(TRIO)


def test_brownout_quick_recovery(tmp_path):
    # VREF back at once: a few us at most (the sag's last samples), and 0 on a step return
    v, _ = _brownout(1e-3, tau_r=1e-9)
    write_raw(tmp_path / "brownout.raw", v)
    assert 0 <= _post_ok("brownout", tmp_path)["recover_ms"] < 0.003
    v, _ = _brownout(1e-3, tau_r=1e-9)
    v["vref"] = np.where(v["time"] > 1e-3, 0.648, v["vref"])
    write_raw(tmp_path / "brownout.raw", v)
    assert _post_ok("brownout", tmp_path)["recover_ms"] == 0


def test_brownout_sag_level(tmp_path):
    # a sag to 1.0 V over 10 ms: its level found, recovery timed from the return's end
    v, t_back = _brownout(1e-3, fall=10e-3)
    t = v["time"]
    t_low = 2.5e-3 + 10e-3
    v["vdd"] = np.interp(t, [0, 10e-6, 2.5e-3, t_low, t_low + 1e-3, t_back, t[-1]],
                         [0, 1.8, 1.8, 1.0, 1.0, 1.8, 1.8])
    write_raw(tmp_path / "brownout.raw", v)
    f = _post_ok("brownout", tmp_path)
    assert f["vdd_low_v"] == pytest.approx(1.0, abs=1e-9)
    early = 1e-3 * 0.001 * 1.8 / 0.8
    assert f["back_ms"] == pytest.approx((t_back - early) * 1e3, abs=0.003)
    assert f["recover_ms"] == pytest.approx((0.3e-3 * math.log(0.148 / 0.00648) + early) * 1e3,
                                            abs=0.003)


def test_brownout_shallow_dip_refused(tmp_path):
    # 0.1 V under the level: a step, not a dip
    v, _ = _brownout(10e-6)
    v["vdd"] = np.where(v["vdd"] < 1.7, 1.7, v["vdd"])
    v["vdd"] = np.minimum(v["vdd"], np.minimum(v["time"] / 10e-6, 1) * 1.8)
    write_raw(tmp_path / "brownout.raw", v)
    _post_refused("brownout", tmp_path, "never dips 0.2 V")


def test_brownout_no_dip(tmp_path):
    v, _ = _brownout(10e-6)
    v["vdd"] = np.minimum(v["time"] / 10e-6, 1) * 1.8
    write_raw(tmp_path / "brownout.raw", v)
    _post_refused("brownout", tmp_path, "never dips")


def test_brownout_never_started(tmp_path):
    v, _ = _brownout(10e-6, started=False)
    write_raw(tmp_path / "brownout.raw", v)
    _post_refused("brownout", tmp_path, "did not start")


def test_brownout_drifting_refused(tmp_path):
    v, _ = _brownout(10e-6, drift=1.5)
    write_raw(tmp_path / "brownout.raw", v)
    _post_refused("brownout", tmp_path, "still moves")


def test_brownout_not_recovered_refused(tmp_path):
    # 2 ms time constant: 4 % low and still moving at the end
    v, _ = _brownout(10e-6, tau_r=2e-3)
    write_raw(tmp_path / "brownout.raw", v)
    out = _post_refused("brownout", tmp_path, "REFUSED")
    assert "still moves" in out or "outside 1 %" in out


def test_brownout_overshoot(tmp_path):
    # VREF leaps to 8 % over its final value as VDD returns, then decays with 0.2 ms
    v, t_back = _brownout(10e-6)
    t = v["time"]
    after = t >= t_back - 1e-9
    v["vref"][after] = 0.648 * (1 + 0.08 * np.exp(-(t[after] - t_back) / 0.2e-3))
    write_raw(tmp_path / "brownout.raw", v)
    f = _post_ok("brownout", tmp_path)
    assert f["overshoot_pct"] == pytest.approx(8.0, abs=1e-3)
    assert f["vref_peak_v"] == pytest.approx(0.648 * 1.08, abs=1e-6)
    assert f["recover_ms"] == pytest.approx(0.2 * math.log(8), abs=0.003)


def test_brownout_overshoot_in_return(tmp_path):
    # a 1 ms return: VREF peaks 5 % high while VDD is still coming back, before back_ms
    v, t_back = _brownout(1e-3, tau_r=1e-9)
    t = v["time"]
    bump = (t > t_back - 0.6e-3) & (t < t_back - 0.2e-3)
    v["vref"][bump] = 0.648 * 1.05
    write_raw(tmp_path / "brownout.raw", v)
    f = _post_ok("brownout", tmp_path)
    assert f["overshoot_pct"] == pytest.approx(5.0, abs=1e-3)
    assert f["back_ms"] * 1e-3 > t_back - 0.2e-3


def test_brownout_slow_fall_found(tmp_path):
    # a 10 ms fall: VDD crosses 0.65 V some 9.6 ms after it leaves its level; the dip starts
    # where it leaves (0.1 % below 1.8 V, 15 us into the fall, the last sample before is 14 us)
    fall = 10e-3
    v, t_back = _brownout(10e-6, fall=fall)
    write_raw(tmp_path / "brownout.raw", v)
    f = _post_ok("brownout", tmp_path)
    assert f["dip_ms"] == pytest.approx(2.514, abs=1e-6)
    assert f["back_ms"] == pytest.approx(t_back * 1e3, abs=0.003)
    assert f["recover_ms"] == pytest.approx(0.3 * math.log(0.148 / 0.00648), abs=0.003)
    assert f["vref_predip_v"] == pytest.approx(0.648, abs=2e-5)      # 14 us of the slow sag
    assert f["overshoot_pct"] == pytest.approx(0, abs=1e-3)


def test_brownout_slow_fall_not_recovered_refused(tmp_path):
    v, _ = _brownout(10e-6, fall=10e-3, tau_r=2e-3)
    write_raw(tmp_path / "brownout.raw", v)
    _post_refused("brownout", tmp_path, "REFUSED")


# -------------------------------------------------------------------------------------- step
def _step_settled(level, d, tau, hold=10e-3, edge=1e-6, window=0.2e-3):
    """The settled VREF that post takes at a level whose VREF is level + d*exp(-x/tau), x from the
    edge's end: its mean over the level's last 0.2 ms, and the recovery into 1 % of that."""
    x1 = hold - edge
    s = level + d * tau / window * (math.exp(-(x1 - window) / tau) - math.exp(-x1 / tau))
    return s, tau * math.log(abs(d) / (abs(s - level) + 0.01 * s))


STEP = {"vref_min_pct", "step_recover_ms", "su_max_frac", "step_peak_pct", "recover_edge1_ms", "recover_edge2_ms",
        "vref_prestep_v", "vref_level2_v", "vdd_level1_v", "vdd_level2_v", "edge1_ms", "edge2_ms",
        "ready_min_frac", "drift_uv_max", "drift_uv_prestep", "drift_uv_level2", "drift_uv_end"}


def _step(**kw):
    """step_run with READY at VDD from 1 ms."""
    v, info = step_run(**kw)
    _ready_from(v, 1e-3)
    return v, info


@pytest.mark.parametrize("v1,v2", [(1.95, 1.4), (1.8, 1.55)])
def test_step_known_answer(tmp_path, v1, v2):
    v, info = _step(v1=v1, v2=v2)
    write_raw(tmp_path / "step.raw", v)
    f = _post_ok("step", tmp_path)
    s2 = info["s2"]
    assert f["vref_min_pct"] == pytest.approx((s2 - 30e-3) / 0.648 * 100, abs=1e-4)
    assert f["recover_edge1_ms"] == pytest.approx(0.1 * math.log(30e-3 / (0.01 * s2)), abs=1e-3)
    assert f["recover_edge2_ms"] == pytest.approx(0.08 * math.log(20e-3 / 6.48e-3), abs=1e-3)
    assert f["step_recover_ms"] == f["recover_edge1_ms"]
    assert f["step_peak_pct"] == pytest.approx(30e-3 / s2 * 100, abs=1e-4)
    assert f["vref_level2_v"] == pytest.approx(s2, abs=1e-7)
    assert f["vref_prestep_v"] == pytest.approx(0.648, abs=1e-6)
    assert f["vdd_level1_v"] == pytest.approx(v1) and f["vdd_level2_v"] == pytest.approx(v2)
    assert f["edge1_ms"] == pytest.approx(12.0, abs=1e-6)
    assert f["edge2_ms"] == pytest.approx(22.0, abs=1e-6)
    assert f["drift_uv_max"] < 1e-3
    assert f["vref_final_v"] == pytest.approx(0.648, abs=1e-7)
    assert set(f) == STEP | set(TRIO)


def test_step_su_peak(tmp_path):
    # SU rises to 0.6 V 15 us after the second edge, where VDD is back at 1.95 V; 0 before it
    v, info = _step(su_peak=0.6)
    write_raw(tmp_path / "step.raw", v)
    f = _post_ok("step", tmp_path)
    assert f["su_max_frac"] == pytest.approx(0.6 / 1.95, rel=1e-3)
    v, info = _step()
    write_raw(tmp_path / "step.raw", v)
    assert _post_ok("step", tmp_path)["su_max_frac"] == 0


def test_step_without_su_refused(tmp_path):
    v, info = _step()
    del v["su"]
    write_raw(tmp_path / "step.raw", v)
    _post_refused("step", tmp_path, "missing: su")


def test_step_slow_second_edge(tmp_path):
    # the return is the slower edge: it sets step_recover_ms
    v, info = _step(d2=40e-3, tau2=0.2e-3)
    write_raw(tmp_path / "step.raw", v)
    f = _post_ok("step", tmp_path)
    settled, rec = _step_settled(0.648, 40e-3, 0.2e-3)
    assert f["step_recover_ms"] == f["recover_edge2_ms"]
    assert f["recover_edge2_ms"] == pytest.approx(rec * 1e3, abs=2e-5)
    assert f["step_peak_pct"] == pytest.approx((0.688 - settled) / settled * 100, abs=1e-4)


def test_step_restart_fails_its_rows(tmp_path):
    # VREF falls to 0.1 V at the first edge and starts again (0.15 ms): printed, and failing
    # both rows (VREF at least 90 %, recovery at most 0.5 ms)
    v, info = _step(d1=0.648 - 0.5e-3 - 0.1, tau1=0.15e-3)
    write_raw(tmp_path / "step.raw", v)
    f = _post_ok("step", tmp_path)
    assert f["vref_min_pct"] == pytest.approx(0.1 / 0.648 * 100, abs=1e-3)
    assert f["vref_min_pct"] < 90
    _, rec = _step_settled(info["s2"], -(info["s2"] - 0.1), 0.15e-3)
    assert f["step_recover_ms"] == pytest.approx(rec * 1e3, abs=2e-5)
    assert f["step_recover_ms"] > 0.5


def test_step_stopped_refused(tmp_path):
    # VREF collapses at the first edge and stays down at the low level
    v, info = _step(d1=0.6, tau1=1.0)
    write_raw(tmp_path / "step.raw", v)
    _post_refused("step", tmp_path, "the reference stopped")


def test_step_never_back_refused(tmp_path):
    v, info = _step()
    t = v["time"]
    v["vref"] = np.where(t > info["t1"], 0.01, v["vref"])
    v["idd"] = np.where(t > info["t1"], 0.2e-9, v["idd"])
    write_raw(tmp_path / "step.raw", v)
    _post_refused("step", tmp_path, "did not start")


def test_step_level_unsettled_refused(tmp_path):
    # 3 ms time constant at the low level: 1.07 mV to go, 0.63 mV over the last 2 ms
    v, info = _step(tau1=3e-3)
    write_raw(tmp_path / "step.raw", v)
    _post_refused("step", tmp_path, "the 1.4 V level: VREF still settles")


def test_step_level_slow_tail_passes(tmp_path):
    # the 1.4 V level's tail of 10 uV at the edge: 2.3 ms time constant, 30 mV at the start
    tau = 10e-3 / math.log(30e-3 / 10e-6)
    v, info = _step(tau1=tau)
    write_raw(tmp_path / "step.raw", v)
    f = _post_ok("step", tmp_path)
    want = 10e-6 * (math.exp(2e-3 / tau) - 1) * 1e6
    assert f["drift_uv_level2"] == pytest.approx(want, rel=1e-3)
    assert f["drift_uv_max"] == f["drift_uv_level2"] < 65


def test_step_first_level_unsettled_refused(tmp_path):
    # VREF still rising before the first step: a 2 ms time constant from the ramp
    v, info = _step(tau0=2e-3)
    write_raw(tmp_path / "step.raw", v)
    _post_refused("step", tmp_path, "before the first step: VREF still settles")


def test_step_not_started_refused(tmp_path):
    v, info = _step()
    t = v["time"]
    v["vref"] = np.where(t < info["t1"], 0.2, v["vref"])
    write_raw(tmp_path / "step.raw", v)
    _post_refused("step", tmp_path, "before the first step")


def test_step_no_step(tmp_path):
    v, info = _step()
    v["vdd"] = np.minimum(v["time"] / 10e-6, 1) * 1.95
    write_raw(tmp_path / "step.raw", v)
    _post_refused("step", tmp_path, "no step")


def test_step_two_steps(tmp_path):
    v, info = _step()
    t = v["time"]
    v["vdd"] = np.where((t > 4.6e-3) & (t < 4.8e-3), 1.7, v["vdd"])
    write_raw(tmp_path / "step.raw", v)
    _post_refused("step", tmp_path, "more than once")


# ------------------------------------------------------------------------------------- ready
SETTLE_MS = 0.3 * math.log(100)          # _startup(0.3e-3): VREF into 1 % at 1.3816 ms


def test_ready_after_settling(tmp_path):
    v = _startup(0.3e-3)
    t_r = _ready_from(v, 3.0005e-3)
    write_raw(tmp_path / "startup.raw", v)
    f = _post_ok("startup", tmp_path)
    assert f["ready_late_ms"] == pytest.approx(t_r * 1e3 - SETTLE_MS, abs=1e-3)
    assert f["ready_late_ms"] == pytest.approx(1.6194, abs=1e-3)
    assert f["ready_early_pct"] == pytest.approx(100 * math.exp(-t_r / 0.3e-3), rel=1e-3)
    assert f["ready_end"] == pytest.approx(1.0, abs=1e-12)


def test_ready_before_settling(tmp_path):
    # VDD up over 1 ms, READY from 0.5 ms (VDD 0.9 V, VREF 19 % low): counted from VDD's first
    # sample at 1.4 V or above, 0.778 ms, where VREF is still 7.5 % low
    v = _startup(0.3e-3, t_vdd=1e-3)
    t_r = _ready_from(v, 0.5e-3)
    write_raw(tmp_path / "startup.raw", v)
    f = _post_ok("startup", tmp_path)
    assert f["ready_early_pct"] == pytest.approx(100 * math.exp(-0.778e-3 / 0.3e-3), rel=1e-3)
    assert f["ready_early_pct"] == pytest.approx(7.48, abs=0.01)
    assert f["ready_late_ms"] == pytest.approx(t_r * 1e3 - SETTLE_MS, abs=1e-3)
    assert f["ready_late_ms"] < 0
    assert f["ready_end"] == pytest.approx(1.0, abs=1e-12)


def test_ready_high_below_range(tmp_path):
    # READY follows VDD from 0 V; VREF is off under 1.39 V and at its final value above: the
    # samples under 1.4 V don't count; READY rose at 1 us, VDD entered the range at 0.778 ms
    v = _startup(0.3e-3, t_vdd=1e-3)
    v["vref"] = np.where(v["vdd"] >= 1.39, 0.648, 0.0)
    v["ready"] = v["vdd"].copy()
    write_raw(tmp_path / "startup.raw", v)
    f = _post_ok("startup", tmp_path)
    assert f["ready_early_pct"] == pytest.approx(0, abs=1e-9)
    assert f["ready_late_ms"] == pytest.approx(0.001 - 0.778, abs=1e-6)


def test_ready_low_at_end(tmp_path):
    # READY high from 3 ms to 15 ms: late to the run's end (a lower bound), READY 0 there
    v = _startup(0.3e-3)
    t_r = _ready_from(v, 3.0005e-3, t_off=15e-3)
    write_raw(tmp_path / "startup.raw", v)
    f = _post_ok("startup", tmp_path)
    assert f["ready_late_ms"] == pytest.approx(20 - SETTLE_MS, abs=1e-3)
    assert f["ready_end"] == pytest.approx(0, abs=1e-12)
    assert f["ready_early_pct"] == pytest.approx(100 * math.exp(-t_r / 0.3e-3), rel=1e-3)


def test_ready_never_high(tmp_path):
    v = _startup(0.3e-3)
    v["ready"] = np.zeros_like(v["time"])
    write_raw(tmp_path / "startup.raw", v)
    f = _post_ok("startup", tmp_path)
    assert f["ready_early_pct"] == 0
    assert f["ready_late_ms"] == pytest.approx(20 - SETTLE_MS, abs=1e-3)
    assert f["ready_end"] == 0


def test_ready_slowramp_after_settling(tmp_path):
    # VREF from 301 ms (0.3 ms), VDD in range from 299.79 ms: timed from VREF's entry into 1 %
    v = _slowramp(300e-3, 0.3e-3, t_start=301e-3, ready_at=305.004e-3)
    t_r = float(v["time"][np.argmax(v["ready"] > 0)])
    write_raw(tmp_path / "slowramp.raw", v)
    f = _post_ok("slowramp", tmp_path)
    assert f["ready_late_ms"] == pytest.approx((t_r - 301e-3) * 1e3 - SETTLE_MS, abs=2e-3)
    assert f["ready_late_ms"] == pytest.approx(2.626, abs=2e-3)
    assert f["ready_early_pct"] == pytest.approx(100 * math.exp(-(t_r - 301e-3) / 0.3e-3), rel=1e-2)
    assert f["ready_end"] == pytest.approx(1.0, abs=1e-12)


def test_ready_slowramp_follows_vdd(tmp_path):
    # READY at VDD all along a 300 ms ramp to 1.4 V; VREF settled near 240 ms, at 1.2 V: nothing
    # counts before VDD is in range (1 mV under 1.4 V, the first 8 us sample at 299.792 ms)
    v = _slowramp(300e-3, 1e-3)
    v["ready"] = v["vdd"].copy()
    t, vdd = v["time"], v["vdd"]
    t_in = float(t[np.argmax(vdd >= 1.4 - 1e-3)])
    write_raw(tmp_path / "slowramp.raw", v)
    f = _post_ok("slowramp", tmp_path)
    assert t_in == pytest.approx(299.792e-3, abs=1e-9)
    assert f["ready_early_pct"] == pytest.approx(0, abs=1e-9)
    assert f["ready_late_ms"] == pytest.approx((t[1] - t_in) * 1e3, abs=1e-6)


def test_ready_brownout_falls_and_returns(tmp_path):
    # READY low from the dip until 1.5 ms after the return's end; VREF within 1 % 0.939 ms after it
    v, t_back = _brownout(10e-6, ready_back=1.501e-3)
    t = v["time"]
    t_r = float(t[(t > t_back) & (v["ready"] > 0)][0])
    write_raw(tmp_path / "brownout.raw", v)
    f = _post_ok("brownout", tmp_path)
    final = f["vref_final_v"]
    rec = 0.3e-3 * math.log(0.148 / 0.00648)
    assert f["ready_late_ms"] == pytest.approx((t_r - t_back - rec) * 1e3, abs=2e-3)
    assert f["ready_late_ms"] == pytest.approx(0.563, abs=2e-3)
    v_r = 0.648 - 0.148 * math.exp(-(t_r - t_back) / 0.3e-3)
    assert f["ready_early_pct"] == pytest.approx((final - v_r) / final * 100, rel=1e-3)
    assert f["ready_early_pct"] == pytest.approx(0.153, abs=1e-3)
    assert f["ready_end"] == pytest.approx(1.0, abs=1e-12)


def test_ready_brownout_held_high(tmp_path):
    # READY never falls: counted once VDD is back in range, where VREF is still at 0.5 V; late
    # from the dip's start (no rise after it) to VREF's entry into 1 %
    v, t_back = _brownout(10e-6, ready_back=None)
    write_raw(tmp_path / "brownout.raw", v)
    f = _post_ok("brownout", tmp_path)
    final = f["vref_final_v"]
    rec = 0.3e-3 * math.log(0.148 / 0.00648)
    assert f["ready_early_pct"] == pytest.approx((final - 0.5) / final * 100, rel=1e-5)
    assert f["ready_early_pct"] == pytest.approx(22.84, abs=0.01)
    assert f["ready_late_ms"] == pytest.approx((2.5e-3 - t_back - rec) * 1e3, abs=2e-3)
    assert f["ready_end"] == pytest.approx(1.0, abs=1e-12)


def test_ready_step_held(tmp_path):
    # READY low until 1 ms, before the first edge: only the steps count
    v, info = _step()
    write_raw(tmp_path / "step.raw", v)
    assert _post_ok("step", tmp_path)["ready_min_frac"] == pytest.approx(1.0, abs=1e-12)


def test_ready_step_dips(tmp_path):
    # READY at 30 % of VDD for 50 us from the first edge's end
    v, info = _step()
    t = v["time"]
    dip = (t >= info["b1"]) & (t < info["b1"] + 50e-6)
    v["ready"] = np.where(dip, 0.3 * v["vdd"], v["ready"])
    write_raw(tmp_path / "step.raw", v)
    assert _post_ok("step", tmp_path)["ready_min_frac"] == pytest.approx(0.3, abs=1e-9)
