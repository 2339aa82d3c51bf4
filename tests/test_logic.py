"""benches/logic.py: both views' figures passed through, and every failed compile, run, figure line or view a non-zero exit.
Cases: tests/cases/logic_case_*.sv, the routed view on tests/cases/flow_final.v."""

import os
import subprocess
import sys

import pytest

from conftest import CASES, ROOT

RUNNER = ROOT / "benches" / "logic.py"


NETLIST = CASES / "flow_final.v"   # T[k] is not TRIM_PIN's thermometer here


def run(tmp_path, *benches, timeout=60, netlist=NETLIST):
    args = [sys.executable, str(RUNNER), "--out", str(tmp_path / "out"), "--timeout", str(timeout),
            "--netlist", str(netlist)]
    for name, figure in benches:
        args += ["--bench", f"{CASES / name}:{figure}"]
    env = {k: v for k, v in os.environ.items() if k != "SIGNOFF_DIR"}
    return subprocess.run(args, cwd=ROOT, env=env, capture_output=True, text=True, timeout=120, check=False)


OK_LINES = ["failures_rtl = 3", "failures_routed = 3", "checks_rtl = 7", "checks_routed = 7", "failures = 6"]


def test_figure_passed_through(tmp_path):
    res = run(tmp_path, ("logic_case_ok.sv", "failures"))
    assert res.returncode == 0, res.stderr
    assert res.stdout.splitlines() == OK_LINES
    assert "logic_case_ok (rtl): FAIL case: a failed check" in res.stderr
    assert "logic_case_ok (routed): FAIL case: a failed check" in res.stderr


def test_views_simulate_their_own_logic(tmp_path):
    """The RTL's T is the thermometer of TRIM_PIN; the case netlist's is not, in 18 of 31 slices."""
    res = run(tmp_path, ("logic_case_dut.sv", "failures"))
    assert res.returncode == 0, res.stderr
    assert res.stdout.splitlines() == ["failures_rtl = 0", "failures_routed = 18", "checks_rtl = 31",
                                       "checks_routed = 31", "failures = 18"]


def test_count_of_checks_named(tmp_path):
    res = run(tmp_path, ("logic_case_ok.sv", "failures:checks"))
    assert res.stdout.splitlines() == OK_LINES
    res = run(tmp_path, ("logic_case_ok.sv", "failures:points"))
    assert res.returncode != 0
    assert res.stdout == ""
    assert "0 lines 'points = ...'" in res.stderr


def test_views_with_different_checks_fail(tmp_path):
    res = run(tmp_path, ("logic_case_views.sv", "failures"))
    assert res.returncode != 0
    assert res.stdout == ""
    assert "different numbers of checks: 5 rtl, 6 routed" in res.stderr


def test_missing_netlist_fails(tmp_path):
    res = run(tmp_path, ("logic_case_ok.sv", "failures"), netlist=tmp_path / "none.v")
    assert res.returncode != 0
    assert res.stdout == ""
    assert "no routed netlist" in res.stderr


def test_missing_kit_fails(tmp_path):
    env = {k: v for k, v in os.environ.items() if k not in ("SIGNOFF_DIR", "PDK_ROOT")}
    args = [sys.executable, str(RUNNER), "--out", str(tmp_path / "out"), "--netlist", str(NETLIST),
            "--bench", f"{CASES / 'logic_case_ok.sv'}:failures"]
    res = subprocess.run(args, cwd=ROOT, env=env, capture_output=True, text=True, timeout=120, check=False)
    assert res.returncode != 0
    assert res.stdout == ""
    assert "no kit Verilog" in res.stderr


@pytest.mark.parametrize("case, figure, says, timeout", [
    ("logic_case_nofigure.sv", "failures", "0 lines 'failures = ...'", 60),   # no figure line
    ("logic_case_ok.sv", "reset_unknowns", None, 60),                        # another figure's name
    ("logic_case_garbled.sv", "failures", "not a count", 60),
    ("logic_case_twice.sv", "failures", None, 60),
    ("logic_case_syntax.sv", "failures", "iverilog failed", 60),
    ("logic_case_none.sv", "failures", None, 60),                            # no bench file
    ("logic_case_fatal.sv", "failures", "vvp failed", 60),
    ("logic_case_hang.sv", "failures", None, 2),                             # time-out
    ("logic_case_nocount.sv", "failures", "0 lines 'checks = ...'", 60),     # no count of checks
    ("logic_case_ok.sv", "failures:checks:more", "is not FILE:FIGURE[:COUNT]", 60),
])
def test_a_bench_that_gives_no_figure_fails(tmp_path, case, figure, says, timeout):
    res = run(tmp_path, (case, figure), timeout=timeout)
    assert res.returncode != 0
    assert res.stdout == ""
    if says:
        assert says in res.stderr


def test_one_bench_failing_fails_the_run(tmp_path):
    res = run(tmp_path, ("logic_case_ok.sv", "failures"), ("logic_case_syntax.sv", "failures"))
    assert res.returncode != 0
    assert res.stdout.splitlines() == OK_LINES


def test_no_folder_fails(tmp_path):
    env = {k: v for k, v in os.environ.items() if k != "SIGNOFF_DIR"}
    res = subprocess.run([sys.executable, str(RUNNER)], cwd=ROOT, env=env, capture_output=True, text=True,
                         timeout=60, check=False)
    assert res.returncode != 0
    assert res.stdout == ""
