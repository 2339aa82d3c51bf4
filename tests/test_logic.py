"""benches/logic.py: figures passed through, and every failed compile, run or figure line a non-zero exit.
Cases: tests/cases/logic_case_*.sv."""

import os
import subprocess
import sys

import pytest

from conftest import CASES, ROOT

RUNNER = ROOT / "benches" / "logic.py"


def run(tmp_path, *benches, timeout=60):
    args = [sys.executable, str(RUNNER), "--out", str(tmp_path / "out"), "--timeout", str(timeout)]
    for name, figure in benches:
        args += ["--bench", f"{CASES / name}:{figure}"]
    env = {k: v for k, v in os.environ.items() if k != "SIGNOFF_DIR"}
    return subprocess.run(args, cwd=ROOT, env=env, capture_output=True, text=True, timeout=120, check=False)


def test_figure_passed_through(tmp_path):
    res = run(tmp_path, ("logic_case_ok.sv", "failures"))
    assert res.returncode == 0, res.stderr
    assert res.stdout.splitlines() == ["failures = 3"]
    assert "FAIL case: a failed check" in res.stderr


@pytest.mark.parametrize("case, figure, says, timeout", [
    ("logic_case_nofigure.sv", "failures", "0 lines 'failures = ...'", 60),   # no figure line
    ("logic_case_ok.sv", "reset_unknowns", None, 60),                        # another figure's name
    ("logic_case_garbled.sv", "failures", "not a count", 60),
    ("logic_case_twice.sv", "failures", None, 60),
    ("logic_case_syntax.sv", "failures", "iverilog failed", 60),
    ("logic_case_none.sv", "failures", None, 60),                            # no bench file
    ("logic_case_fatal.sv", "failures", "vvp failed", 60),
    ("logic_case_hang.sv", "failures", None, 2),                             # time-out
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
    assert res.stdout.splitlines() == ["failures = 3"]


def test_no_folder_fails(tmp_path):
    env = {k: v for k, v in os.environ.items() if k != "SIGNOFF_DIR"}
    res = subprocess.run([sys.executable, str(RUNNER)], cwd=ROOT, env=env, capture_output=True, text=True,
                         timeout=60, check=False)
    assert res.returncode != 0
    assert res.stdout == ""
