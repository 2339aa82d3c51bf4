"""flow/run.py and mk/routed_netlist.py: figures, buffer count and kit-cell SPICE; a missing or garbled input fails.
Cases: tests/cases/flow_* (sta at slow and fast, a router's report of 21 markers with its log, a routed netlist)."""

import importlib.util
import os
import re
import subprocess
import sys

import pytest

from conftest import CASES, ROOT

_spec = importlib.util.spec_from_file_location("flow_run", ROOT / "flow" / "run.py")
flow = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(flow)
rn = flow.routed_netlist

SLOW = (CASES / "flow_sta_slow.log").read_text()
FAST = (CASES / "flow_sta_fast.log").read_text()
DRC = (CASES / "flow_route_drc.rpt").read_text()
ROUTE = (CASES / "flow_route.log").read_text()


def test_sta_figures():
    assert flow.slack(SLOW, "max") == pytest.approx(9992.2239)
    assert flow.slack(FAST, "min") == pytest.approx(0.2348)
    assert flow.electrical(FAST) == 0
    assert flow.antennas(SLOW) == 0


def test_negative_slack_and_counts():
    text = SLOW.replace("= 0.2612", "= -1.5000").replace("electrical_violations = 0", "electrical_violations = 3")
    assert flow.slack(text, "min") == pytest.approx(-1.5)
    assert flow.electrical(text) == 3
    assert flow.antennas(SLOW.replace("Found 0 net", "Found 2 net")) == 2


def test_drc_markers_match_log():
    assert flow.drc(DRC, ROUTE) == 21


def test_drc_clean():
    clean = ROUTE.replace("Number of violations = 21.", "Number of violations = 0.")
    assert flow.drc("", clean) == 0


@pytest.mark.parametrize("text", [
    "",                                                     # no output
    SLOW.replace("worst_max_slack_ns", "worst_max_slack"),  # renamed line
    SLOW + "worst_max_slack_ns = 1.0\n",                    # two answers
    SLOW.replace("9992.2239", "nan"),                       # not a number
    SLOW.replace("9992.2239", "1000000000000000019884624838656.0000"),  # no constrained path
])
def test_setup_slack_unreadable(text):
    with pytest.raises(flow.FlowError):
        flow.slack(text, "max")


@pytest.mark.parametrize("read", [flow.electrical, flow.antennas])
def test_counts_missing(read):
    with pytest.raises(flow.FlowError):
        read(FAST.split("worst_min")[0])


@pytest.mark.parametrize("report, log", [
    ("", ROUTE),                                                        # report emptied
    (DRC.split("violation type:", 2)[2], ROUTE),                        # markers lost
    (DRC.replace("violation type:", "violation:"), ROUTE),              # format changed
    (DRC, ROUTE.replace("[INFO DRT-0198] Complete detail routing.", "")),  # routing not finished
    (DRC, ROUTE.replace("Number of violations", "Violations")),         # count missing
])
def test_drc_garbled(report, log):
    with pytest.raises(flow.FlowError):
        flow.drc(report, log)


def test_failed_step(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.run(["false"], tmp_path / "step.log", 10)


# ------------------------------------------------------------ routed netlist
FINAL = (CASES / "flow_final.v").read_text()
KIT = os.path.join(os.environ.get("PDK_ROOT", "/nonexistent"), "sky130A", "libs.ref", "sky130_fd_sc_hd")
KIT_SPICE = os.path.join(KIT, "spice", "sky130_fd_sc_hd.spice")
KIT_BB = os.path.join(KIT, "verilog", "sky130_fd_sc_hd__blackbox.v")


@pytest.fixture(scope="module")
def kit():
    return rn.kit_subckts(KIT_SPICE), rn.kit_directions(KIT_BB)


def placed(text, extra=()):
    """A DEF's COMPONENTS for the cells of a Verilog netlist, and extra masters."""
    masters = [m for m, _, _ in rn.read_verilog(text)[2]] + list(extra)
    rows = [f"    - c{i} {m} + PLACED ( 0 0 ) N ;" for i, m in enumerate(masters)]
    return f"COMPONENTS {len(rows)} ;\n" + "\n".join(rows) + "\nEND COMPONENTS\n"


def test_buffer_count():
    assert flow.buffers(FINAL) == 9
    assert [rn.is_buffer(f"sky130_fd_sc_hd__{c}") for c in
            ("clkdlybuf4s50_2", "dlymetal6s2s_1", "lpflow_lsbuf_lh_isowell_4", "probe_p_8", "bufinv_8")] == [True] * 5
    assert [rn.is_buffer(f"sky130_fd_sc_hd__{c}") for c in
            ("inv_1", "clkinv_2", "dlxtp_1", "dfrtp_1", "einvp_1", "conb_1")] == [False] * 6


@pytest.mark.parametrize("text", [
    "",                                                    # empty
    FINAL.replace("endmodule", ""),                        # cut short
    FINAL.replace(".X(CODE[4]));", ".X(CODE[4]);"),        # a parenthesis lost
    FINAL.split(" sky130_fd_sc_hd__")[0] + "endmodule\n",  # no cell
])
def test_buffer_count_unreadable(text):
    with pytest.raises(flow.FlowError):
        flow.buffers(text)


def test_routed_spice(kit):
    body, summary = rn.spice(FINAL, placed(FINAL, ["sky130_fd_sc_hd__fill_1"] * 2
                                           + ["sky130_fd_sc_hd__tapvpwrvgnd_1", "sky130_fd_sc_hd__decap_4"]), *kit)
    lines = body.splitlines()
    assert lines[0] == ".subckt partrim_logic " + " ".join(rn.PORTS)
    assert rn.PORTS[2:10] == ["TEST", "CLK", "CMP", "TRIM_PIN4", "TRIM_PIN3", "TRIM_PIN2", "TRIM_PIN1", "TRIM_PIN0"]
    assert rn.PORTS[10] == "T1" and rn.PORTS[40:] == ["T31", "TSRCH", "CODE4", "CODE3", "CODE2", "CODE1", "CODE0", "DONE"]
    assert lines[-1] == ".ends partrim_logic"
    cells = lines[1:-1]
    assert len(cells) == 44 + 1                            # every cell, and the decap
    assert "Xinput1 TEST VSS VSS VDD VDD test_b sky130_fd_sc_hd__clkdlybuf4s18_1" in cells
    assert "Xu_sar_sync1__DFF_PN0_ clknet_0_CLK net test_b VSS VSS VDD VDD u_sar_sync1 sky130_fd_sc_hd__dfrtp_1" in cells
    assert "Xu_sar_sync1__DFF_PN0__1 VSS VSS VDD VDD net nc_u_sar_sync1__DFF_PN0__1_LO sky130_fd_sc_hd__conb_1" in cells
    assert "Xoutput4 TRIM_PIN4 VSS VSS VDD VDD CODE4 sky130_fd_sc_hd__buf_1" in cells
    assert "Xclkload0 clknet_0_CLK VSS VSS VDD VDD nc_clkload0_Y sky130_fd_sc_hd__bufinv_16" in cells
    assert "Xphys_decap_0 VSS VSS VDD VDD sky130_fd_sc_hd__decap_4" in cells
    assert "9 of them buffer and delay cells, 1 physical-only kept" in summary
    assert "left out, no devices: 2 fill, 1 tapvpwrvgnd" in summary


@pytest.mark.parametrize("text, extra, says", [
    (FINAL.replace("sky130_fd_sc_hd__inv_1 _t3_", "sky130_fd_sc_hd__nosuch_1 _t3_"), (), "not a kit cell"),
    (FINAL.replace(".Y(T[3])", ".Z(T[3])"), (), "has no pin Z"),
    (FINAL.replace(" sky130_fd_sc_hd__inv_1 _t3_ (.A(TRIM_PIN[3]),", " sky130_fd_sc_hd__inv_1 _t3_ ("),
     (), "input A of sky130_fd_sc_hd__inv_1 is open"),
    (FINAL.replace("endmodule", " assign T[30] = T[29];\nendmodule"), (), "assign"),
    (FINAL.replace(".Y(T[3])", ".Y(T[2])"), (), "2 drivers"),
    (FINAL.replace(".A(TRIM_PIN[4]),\n    .X(CODE[4])", ".A(TRIM_PIN[3]),\n    .X(CODE[4])")
     .replace(".A(TRIM_PIN[4]),\n    .Y(T[", ".A(TRIM_PIN[3]),\n    .Y(T["), (), "port TRIM_PIN[4] touches no cell"),
    (FINAL.replace(".D(cmp_d)", ".D(nowhere)"), (), "not declared"),
    (FINAL.replace(" wire cmp_d;", " wire cmp_d;\n wire floating;").replace(".D(cmp_d)", ".D(floating)"),
     (), "floating has 0 drivers"),
    (FINAL.replace(".A(TSRCH)", ".A(1'b0)"), (), "constants"),
    (FINAL.replace("module partrim_logic", "module partrim_other"), (), "expected partrim_logic"),
    (FINAL.replace(" output DONE;\n", " input DONE;\n"), (), "ports differ from partrim_logic's: DONE"),
    (FINAL, ["sky130_fd_sc_hd__inv_1"], "in the DEF only, with signal pins"),
])
def test_routed_spice_fails(kit, text, extra, says):
    with pytest.raises(rn.NetlistError, match=re.escape(says)):
        rn.spice(text, placed(FINAL if "nosuch" in text else text, extra), *kit)


def test_routed_spice_def(kit):
    with pytest.raises(rn.NetlistError, match="no COMPONENTS"):
        rn.spice(FINAL, "DESIGN partrim_logic ;\n", *kit)
    short = placed(FINAL).replace("    - c0 sky130_fd_sc_hd__clkbuf_2 + PLACED ( 0 0 ) N ;\n", "")
    with pytest.raises(rn.NetlistError, match="components and lists"):
        rn.spice(FINAL, short, *kit)
    with pytest.raises(rn.NetlistError, match="1 sky130_fd_sc_hd__clkbuf_2 in the Verilog, 0 in the DEF"):
        rn.spice(FINAL, short.replace("COMPONENTS 44 ;", "COMPONENTS 43 ;"), *kit)


def test_routed_netlist_command(tmp_path):
    (tmp_path / "6_final.def").write_text(placed(FINAL))
    out = [tmp_path / "routed.spice", tmp_path / "routed.v"]
    args = [sys.executable, str(ROOT / "mk" / "routed_netlist.py"), str(CASES / "flow_final.v"),
            str(tmp_path / "6_final.def"), KIT_SPICE, KIT_BB, *map(str, out)]
    res = subprocess.run(args, capture_output=True, text=True, timeout=60, check=False)
    assert res.returncode == 0, res.stderr
    assert "generated by mk/routed_netlist.py" in out[0].read_text().splitlines()[0]
    assert "generated by mk/routed_netlist.py" in out[1].read_text().splitlines()[0]
    assert out[1].read_text().endswith(FINAL)
    for f in out:
        f.unlink()
    (tmp_path / "6_final.def").write_text("")
    res = subprocess.run(args, capture_output=True, text=True, timeout=60, check=False)
    assert res.returncode != 0 and "no COMPONENTS" in res.stderr
    assert not any(f.exists() for f in out)
