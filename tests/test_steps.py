"""benches/steps.py: the deck of a step (parameters, include paths, temperature) and the log lines
that void a run. Cases: tests/cases/steps_deck.sp and logs typed in below."""

import importlib.util

import pytest

from conftest import CASES, ROOT

_spec = importlib.util.spec_from_file_location("steps", ROOT / "benches" / "steps.py")
steps = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(steps)

DECK = CASES / "steps_deck.sp"


def test_params_set_and_title_dropped():
    body = steps.deck_body(DECK, {"srch": 0, "b4": 1, "vsup": 1.95})
    lines = body.split("\n")
    assert not any(ln.startswith("* a deck for") for ln in lines)
    assert ".param fclk=10k srch=0 b4=1 b3=0" in lines
    assert ".param vsup=1.95" in lines


def test_param_not_a_prefix_match():
    # b4 must not touch a longer name that ends in it, and b3 keeps its value
    body = steps.deck_body(DECK, {"b3": 1})
    assert ".param fclk=10k srch=1 b4=0 b3=1" in body.split("\n")


def test_missing_param_fails():
    with pytest.raises(steps.StepError, match="b2"):
        steps.deck_body(DECK, {"b2": 1})


def test_relative_include_made_absolute():
    lines = steps.deck_body(DECK, {}).split("\n")
    assert f".include {ROOT / 'build' / 'kit' / 'hd_cells.spice'}" in lines
    assert ".include /abs/path/cells.spice" in lines


def test_temperature_replaced_once():
    text = "* h\n.option seed=3\n.temp 27\n.param vdd=1.8\n"
    out = steps.with_temp(text, 70)
    assert ".temp 70" in out.split("\n") and ".temp 27" not in out


@pytest.mark.parametrize("text", ["* no temperature\n", ".temp 27\n.temp 0\n"])
def test_temperature_not_one_line_fails(text):
    with pytest.raises(steps.StepError):
        steps.with_temp(text, 0)


@pytest.mark.parametrize("line", [
    "This VVP simulation has already run and can not be reused",
    "Instance: a.xdut.xsar.asar   Message: Warning: mismatched XSPICE/co-simulator input counts: 8/0.",
    "Error: unknown parameter (%)",
    "doAnalyses: TRAN:  Timestep too small; time = 1e-05",
    "ngspice.c: Simulation interrupted due to error!",
])
def test_log_errors_found(line):
    assert steps.log_errors(f"Circuit: * x\n{line}\nNo. of Data Rows : 10\n") == [line.strip()]


def test_log_clean_and_warnings_pass():
    text = ("Warning: redefinition of .subckt sky130_fd_sc_hd__inv_1, ignored\n"
            "Reducing trtol to 1 for xspice 'A' devices\nNo. of Data Rows : 2179\n")
    assert steps.log_errors(text) == []
