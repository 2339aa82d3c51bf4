"""benches/logic.py: figures passed through, and every failed compile, run or figure line a non-zero exit.
Cases: tests/cases/logic_case_*.sv."""

import os
import subprocess
import sys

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


def test_missing_figure_line_fails(tmp_path):
    res = run(tmp_path, ("logic_case_nofigure.sv", "failures"))
    assert res.returncode != 0
    assert res.stdout == ""
    assert "0 lines 'failures = ...'" in res.stderr


def test_other_figure_name_fails(tmp_path):
    res = run(tmp_path, ("logic_case_ok.sv", "reset_unknowns"))
    assert res.returncode != 0
    assert res.stdout == ""


def test_unparsable_figure_fails(tmp_path):
    res = run(tmp_path, ("logic_case_garbled.sv", "failures"))
    assert res.returncode != 0
    assert res.stdout == ""
    assert "not a count" in res.stderr


def test_figure_twice_fails(tmp_path):
    res = run(tmp_path, ("logic_case_twice.sv", "failures"))
    assert res.returncode != 0
    assert res.stdout == ""


def test_failing_compile_fails(tmp_path):
    res = run(tmp_path, ("logic_case_syntax.sv", "failures"))
    assert res.returncode != 0
    assert res.stdout == ""
    assert "iverilog failed" in res.stderr


def test_missing_bench_file_fails(tmp_path):
    res = run(tmp_path, ("logic_case_none.sv", "failures"))
    assert res.returncode != 0
    assert res.stdout == ""


def test_fatal_run_fails(tmp_path):
    res = run(tmp_path, ("logic_case_fatal.sv", "failures"))
    assert res.returncode != 0
    assert res.stdout == ""
    assert "vvp failed" in res.stderr


def test_time_out_fails(tmp_path):
    res = run(tmp_path, ("logic_case_hang.sv", "failures"), timeout=2)
    assert res.returncode != 0
    assert res.stdout == ""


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
