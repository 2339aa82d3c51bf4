"""Known answers of the model's equations and fit; a missing or garbled block-run input fails."""

import copy
import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))

import model_runs as runner  # noqa: E402  (benches/model_runs.py)
from model import equations as eq  # noqa: E402
from model import fit  # noqa: E402


# ---- equations

def test_box_tc_of_linear_ramp():
    temps = np.arange(0, 71, 10)
    v = 0.648 + 40e-6 * (temps - 27)        # 40 uV/C
    tc = eq.box_tc_ppm(temps, v)
    assert tc == pytest.approx(40e-6 * 70 / (np.mean(v) * 70) * 1e6, rel=1e-9)
    assert tc == pytest.approx(61.7, abs=0.1)
    assert eq.box_tc_ppm(temps[::-1], v[::-1]) == pytest.approx(tc)


def test_diode_law_at_two_currents():
    vt = eq.thermal_voltage(27)
    assert vt == pytest.approx(0.025865, abs=1e-6)
    v1 = eq.diode_vd(1e-9, 1e-17, 1.1, 27)
    v2 = eq.diode_vd(10e-9, 1e-17, 1.1, 27)
    assert v2 - v1 == pytest.approx(1.1 * vt * math.log(10), rel=1e-12)
    assert eq.diode_njs(v1, 1e-9, v2, 10e-9, 27) == pytest.approx(1.1, rel=1e-12)
    assert eq.diode_njs(v1, 1e-9, v2, 20e-9, 27) == pytest.approx(1.1 * math.log(10) / math.log(20))


def test_diode_temperature_law_recovered():
    temps = [0, 27, 70]
    vd = eq.diode_vd_temp(temps, 1.2, -2.1e-3, 3.0)
    v0, s, g = eq.diode_temp_fit(temps, vd)
    assert (v0, s, g) == pytest.approx((1.2, -2.1e-3, 3.0), rel=1e-6)
    with pytest.raises(ValueError):
        eq.diode_temp_fit([0, 70], vd[:2])


def test_stage_law_at_known_rho():
    rho = math.e - 1                        # ln(1 + rho) = 1
    assert eq.stage_dv(1.05, rho, 27) == pytest.approx(1.05 * eq.thermal_voltage(27), rel=1e-12)
    assert eq.stage_dv(1.05, rho, 70, kappa=1e-3) == pytest.approx(
        1.05 * (1 + 43e-3) * eq.thermal_voltage(70), rel=1e-12)
    # each slice multiplies (1 + rho) by f: three slices add 3 m VT ln f
    d = eq.stage_dv(1.0, eq.rho_code(50.0, 1.1, 3), 27) - eq.stage_dv(1.0, eq.rho_code(50.0, 1.1, 0), 27)
    assert d == pytest.approx(3 * eq.thermal_voltage(27) * math.log(1.1), rel=1e-12)
    assert list(eq.slices_on(np.array([0, 11, 12, 16, 21, 31]), 12, 10)) == [0, 0, 1, 5, 10, 10]


def test_noise_of_flat_density():
    f = np.logspace(-1, 3, 41)
    assert eq.noise_rms(f, np.full(41, 1e-6), 0.1, 10) == pytest.approx(1e-6 * math.sqrt(9.9), rel=1e-3)
    with pytest.raises(ValueError):
        eq.noise_rms(f, np.full(41, 1e-6), 0.01, 10)


# ---- the fit, on block runs made from known parameters

M, KAPPA, C0 = (1.06, 1.07, 1.10), (-2e-4, -3e-4, -1e-4), (2e-3, -2e-3, 0.5e-3)
RHO0, F = (30.0, 25.0, 20.0), (1.12, 1.12, 1.12)


def _known_runs(halving=0.5):
    """Operating points from the model's own law with known parameters."""
    def point(code, t, ts=0):
        vd = eq.diode_vd_temp(t, 1.25, -2.2e-3, 3.0)
        dv = []
        for i, (lo, hi, first, count) in enumerate(fit.STAGES):
            n = eq.slices_on(code, first, count)
            dv.append(float(C0[i] + eq.stage_dv(M[i], eq.rho_code(RHO0[i], F[i], n), t, KAPPA[i])))
        vctat = halving * vd
        x1 = vctat + dv[0]
        x2 = x1 + dv[1]
        vref = x2 + dv[2] - (1.5e-3 if ts else 0)
        return dict(vref=float(vref), vd=float(vd), vctat=float(vctat), x1=float(x1), x2=float(x2),
                    idd=1e-8)
    runs = {"corner": "tt_27C_1v80", "vdd": 1.8, "temp_c": 27, "temps_c": [0, 27, 70],
            "law_codes": [0, 11, 16, 21, 31], "tsrch_codes": [0, 16, 31], "op": {}, "samples": []}
    for t in (0, 27, 70):
        codes = range(32) if t == 27 else runs["law_codes"]
        runs["op"][str(t)] = {f"{c}/0": point(c, t) for c in codes}
    runs["op"]["27"].update({f"{c}/1": point(c, 27, 1) for c in runs["tsrch_codes"]})
    rng = np.random.default_rng(1)
    for _ in range(20):
        dv = rng.normal(0, 2e-3)
        runs["samples"].append({f"{c}/0": dict(point(c, 27), vref=point(c, 27)["vref"] + dv)
                                for c in runs["law_codes"]})
    f = list(np.logspace(-1, 3, 41))
    runs["noise"] = {"freq": f, "density": [1e-6] * 41}
    return runs


def test_fit_recovers_known_law():
    out = fit.figures(_known_runs())
    assert out["vref_error_mv"] < 1e-6
    assert out["h_code16_mv"] == pytest.approx(1.5, abs=1e-9)
    step = M[0] * eq.thermal_voltage(27) * math.log(F[0]) * 1e3
    assert out["step_stage1_mv"] == pytest.approx(step, rel=1e-6)
    assert out["noise_uvrms_0p1_10hz_estimate"] == pytest.approx(math.sqrt(9.9), rel=1e-3)
    assert 0 < out["mismatch_sigma_mv"] < 4


def test_fit_sees_a_halving_error():
    out = fit.figures(_known_runs(halving=0.503))          # VCTAT 0.6 % above VD/2
    assert out["vref_error_mv"] > 1.0


@pytest.mark.parametrize("spoil", ["no_temp", "no_code", "garbled", "no_samples", "no_noise", "nan"])
def test_missing_or_garbled_input_fails(spoil):
    runs = copy.deepcopy(_known_runs())
    if spoil == "no_temp":
        del runs["op"]["70"]
    elif spoil == "no_code":
        del runs["op"]["27"]["17/0"]
    elif spoil == "garbled":
        runs["op"]["0"]["11/0"]["x1"] = "0.4.1"
    elif spoil == "no_samples":
        runs["samples"] = runs["samples"][:2]
    elif spoil == "no_noise":
        del runs["noise"]
    elif spoil == "nan":
        runs["op"]["27"]["5/0"]["vref"] = float("nan")
    with pytest.raises(fit.FitError):
        fit.figures(runs)


# ---- the bench's parsing of ngspice's rows

def test_rows_parsed_and_missing_row_fails():
    text = "R 0 0 0.6 0.49 0.247 0.36 0.48 1e-08\nR 16 1 0.647 0.49 0.247 0.39 0.52 1e-08\n"
    rows = runner.parse_rows("t", text, [(0, 0), (16, 1)])
    assert rows[(16, 1)]["vref"] == pytest.approx(0.647)
    with pytest.raises(runner.BenchError):
        runner.parse_rows("t", text, [(0, 0), (16, 1), (31, 0)])
    with pytest.raises(runner.BenchError):            # a reference that never started
        runner.parse_rows("t", "R 0 0 1e-12 0 0 0 0 0\n", [(0, 0)])
    with pytest.raises(runner.BenchError):            # the same row twice
        runner.parse_rows("t", text + "R 0 0 0.6 0.49 0.247 0.36 0.48 1e-08\n", [(0, 0)])


def test_code_changes_touch_only_the_slices_between():
    assert runner._set_code(18, 1.8, 16) == ["alter vt17 dc=1.8", "alter vt18 dc=1.8"]
    assert runner._set_code(14, 1.8, 16) == ["alter vt15 dc=0", "alter vt16 dc=0"]


# ---- the trim-yield record's search

def test_search_finds_the_nearest_code():
    from model import trim_yield as ty
    vref = 0.600 + 3e-3 * np.arange(32)
    h = np.full(32, 1.5e-3)
    for target in (0.600, 0.6449, 0.6461, 0.648, 0.693, 0.70):
        want = int(np.clip(np.argmin(np.abs(vref - target)), 0, 31))
        assert ty.search(vref, h, target, 0.0) == want
    assert ty.search(vref, h, 0.648, 2.0e-3) == 17          # offset up: one code up
    assert ty.search(vref, h, 0.648, -2.0e-3) == 15


def test_yield_inputs_missing_fail(tmp_path):
    from model import trim_yield as ty
    assert ty.main([str(tmp_path)]) == 1


def test_yield_interval_known_answers():
    from model import trim_yield as ty
    lo, hi = ty.yield_bounds(1000, 1000)
    assert hi == 1.0 and lo == pytest.approx(0.025 ** (1 / 1000), rel=1e-9)   # (alpha/2)**(1/n)
    lo, hi = ty.yield_bounds(0, 10)
    assert lo == 0.0 and hi == pytest.approx(1 - 0.025 ** (1 / 10), rel=1e-9)
    lo, hi = ty.yield_bounds(500, 1000)
    assert lo < 0.5 < hi and hi - 0.5 == pytest.approx(0.5 - lo, rel=1e-6)


def test_plots_refuse_a_record_without_its_histogram(tmp_path):
    from measure import plots
    rec = tmp_path / "record.txt"
    rec.write_text("## result\ntrim yield 100.0 % within +-1 %\n")
    with pytest.raises(plots.PlotError):
        plots.yield_histogram(str(rec))
    rec.write_text("trim yield 99.0 % within\n## histogram of the trimmed error (% bin: count)\n"
                   + "".join(f"{x / 10:+.1f} {(x + 1) / 10:+.1f}: {x % 3}\n" for x in range(-12, 12)))
    hist, y = plots.yield_histogram(str(rec))
    assert len(hist) == 24 and y == 99.0 and hist[0] == (-1.2, -1.1, 0)
    with pytest.raises(plots.PlotError):
        plots.yield_histogram(str(tmp_path / "missing.txt"))
