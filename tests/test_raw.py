"""The raw-file reader against files that ngspice writes from tests/cases/rawcases.sp (run once a
session by conftest.raw_case: an RC low pass, R = 1 kOhm, C = 1 nF), and against truncated, empty and garbled
copies, which must fail."""

import math

import numpy as np
import pytest

from conftest import raw_case, write_raw
from measure.raw import RawError, read_plot, read_raw

TAU = 1e-6          # R*C of the case deck


@pytest.mark.parametrize("name", ["rc_tran_bin.raw", "rc_tran_ascii.raw"])
def test_transient_known_answer(name):
    (p,) = read_raw(raw_case(name))
    assert p.plotname == "Transient Analysis"
    assert p.names == ["time", "v(vref)", "v(vdd)", "i(idd)"]
    t, vref, vdd, idd = p["time"], p["vref"], p["vdd"], p["idd"]
    assert p["vref"] is p["v(vref)"] and p["idd"] is p["i(idd)"]
    assert t[0] == 0 and t[-1] == pytest.approx(5e-6)
    late = t >= 2e-9
    assert np.all(vdd[late] == pytest.approx(1.0, abs=1e-12))
    # column order: idd is the resistor's current (vdd - vref)/R, exact
    assert idd[late] == pytest.approx((vdd[late] - vref[late]) / 1e3, rel=1e-6, abs=1e-12)
    # the RC step response, within the integration error of 0.1 us steps
    sel = t >= 0.5e-6
    assert vref[sel] == pytest.approx(1 - np.exp(-(t[sel] - 1e-9) / TAU), abs=3e-3)
    assert vref[np.argmin(abs(t - 3e-6))] == pytest.approx(1 - math.exp(-3), abs=3e-3)


def test_binary_and_ascii_agree():
    for a, b in [("rc_tran_bin.raw", "rc_tran_ascii.raw"), ("rc_ac_bin.raw", "rc_ac_ascii.raw")]:
        (pa,), (pb,) = read_raw(raw_case(a)), read_raw(raw_case(b))
        assert pa.names == pb.names
        for n in pa.names:
            assert np.allclose(pa[n], pb[n], rtol=1e-13, atol=1e-18)


@pytest.mark.parametrize("name", ["rc_ac_bin.raw", "rc_ac_ascii.raw"])
def test_complex_known_answer(name):
    (p,) = read_raw(raw_case(name))
    assert p.flags == "complex"
    f = p["frequency"]
    assert f.dtype == float and f[0] == pytest.approx(1e3) and f[-1] == pytest.approx(1e7)
    h = 1 / (1 + 2j * np.pi * f * TAU)
    assert np.iscomplexobj(p["b"])
    assert np.allclose(p["b"], h, rtol=1e-6, atol=0)
    assert np.allclose(p["a"], 1.0)
    # the pole: -3 dB and -45 degrees at 1/(2 pi tau)
    mag = np.abs(p["b"])
    assert np.all(np.diff(mag) < 0)


@pytest.mark.parametrize("name", ["two_plots_bin.raw", "two_plots_ascii.raw"])
def test_several_plots(name):
    plots = read_raw(raw_case(name))
    assert [p.plotname for p in plots] == ["Transient Analysis", "AC Analysis"]
    (tran,) = read_raw(raw_case("rc_tran_bin.raw"))
    assert np.allclose(plots[0]["vref"], tran["vref"], rtol=1e-13, atol=1e-18)
    assert np.iscomplexobj(plots[1]["b"]) and len(plots[1]["frequency"]) == 21
    # read_plot picks the one plot with a time vector
    p = read_plot(raw_case(name), need=("vref", "vdd"))
    assert p.plotname == "Transient Analysis"


def test_writer_round_trip(tmp_path):
    t = np.linspace(0, 1e-3, 101)
    vecs = {"time": t, "vref": 0.648 + 0 * t, "idd": 1e-8 + t, "test": np.sin(t * 1e4)}
    for fmt in ("binary", "ascii"):
        p = read_plot(write_raw(tmp_path / f"w_{fmt}.raw", vecs, fmt=fmt))
        for n, v in vecs.items():
            assert np.allclose(p[n], v, rtol=1e-14, atol=0)


# ------------------------------------------------------------------------------- must fail
def _cut(tmp_path, name, nbytes):
    data = (raw_case(name)).read_bytes()
    out = tmp_path / ("cut_" + name)
    out.write_bytes(data[:nbytes])
    return out


@pytest.mark.parametrize("name", ["rc_tran_bin.raw", "rc_ac_bin.raw"])
@pytest.mark.parametrize("drop", [1, 8, 100, None])
def test_truncated_binary_fails(tmp_path, name, drop):
    data = (raw_case(name)).read_bytes()
    if drop is None:            # cut at a whole point: the header still counts more points
        (p,) = read_raw(raw_case(name))
        per = 8 * len(p.names) * (2 if p.flags == "complex" else 1)
        drop = 3 * per
    out = _cut(tmp_path, name, len(data) - drop)
    with pytest.raises(RawError, match=r"truncated") as exc:
        read_raw(out)
    assert str(out) in str(exc.value)


@pytest.mark.parametrize("name", ["rc_tran_ascii.raw", "rc_ac_ascii.raw"])
@pytest.mark.parametrize("where", ["mid_number", "whole_point", "half"])
def test_truncated_ascii_fails(tmp_path, name, where):
    data = (raw_case(name)).read_bytes()
    if where == "mid_number":
        n = len(data) - 7
    elif where == "whole_point":
        n = data.rstrip(b"\n").rfind(b"\n\n") + 2     # ends just after a whole point
    else:
        n = len(data) // 2
    out = _cut(tmp_path, name, n)
    with pytest.raises(RawError, match=r"truncated") as exc:
        read_raw(out)
    assert str(out) in str(exc.value)


def test_truncated_second_plot_fails(tmp_path):
    data = (raw_case("two_plots_bin.raw")).read_bytes()
    out = _cut(tmp_path, "two_plots_bin.raw", len(data) - 16)
    with pytest.raises(RawError, match="plot 2: truncated"):
        read_raw(out)


def test_missing_file_fails(tmp_path):
    with pytest.raises(RawError, match=r"nothere\.raw: missing"):
        read_raw(tmp_path / "nothere.raw")


def test_empty_file_fails(tmp_path):
    (tmp_path / "e.raw").write_bytes(b"")
    with pytest.raises(RawError, match="empty file"):
        read_raw(tmp_path / "e.raw")


def _edit(tmp_path, name, old, new):
    data = (raw_case(name)).read_bytes()
    assert old in data
    out = tmp_path / ("edit_" + name)
    out.write_bytes(data.replace(old, new, 1))
    return out


@pytest.mark.parametrize("name", ["rc_tran_bin.raw", "rc_tran_ascii.raw"])
def test_empty_plot_fails(tmp_path, name):
    out = _edit(tmp_path, name, b"No. Points: 69", b"No. Points: 0")
    with pytest.raises(RawError, match="empty plot"):
        read_raw(out)


@pytest.mark.parametrize("old,new,msg", [
    (b"No. Variables: 4", b"No. Variables: four", "not an integer|without a valid"),
    (b"No. Variables: 4", b"No. Variables: 5", "variable"),
    (b"Flags: real", b"Flags: sideways", "neither real nor complex"),
    (b"Plotname: Transient Analysis", b"Plotname Transient Analysis", "does not parse"),
    (b"Flags: real", b"Colour: real", "unknown header line"),
    (b"\t2\tv(vdd)\tvoltage", b"\t7\tv(vdd)\tvoltage", "variable line does not parse"),
    (b"Binary:", b"Bunary:", "unknown header line"),
])
def test_garbled_header_fails(tmp_path, old, new, msg):
    out = _edit(tmp_path, "rc_tran_bin.raw", old, new)
    with pytest.raises(RawError, match=msg) as exc:
        read_raw(out)
    assert str(out) in str(exc.value)


def test_garbled_ascii_values_fail(tmp_path):
    data = (raw_case("rc_tran_ascii.raw")).read_bytes()
    k = data.index(b"Values:") + 200
    out = tmp_path / "g.raw"
    out.write_bytes(data[:k] + b"x" + data[k + 1:])
    with pytest.raises(RawError, match="does not parse|garbled"):
        read_raw(out)


def test_read_plot_missing_vector_fails():
    with pytest.raises(RawError, match="missing: istart"):
        read_plot(raw_case("rc_tran_bin.raw"), need=("vref", "istart"))


def test_read_plot_without_time_fails():
    with pytest.raises(RawError, match="no plot has a 'time' vector"):
        read_plot(raw_case("rc_ac_bin.raw"))
