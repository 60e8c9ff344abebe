"""Control logic bench and flow report tests"""

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "rtl"))

import flow  # noqa: E402
import logic  # noqa: E402
import spice  # noqa: E402

CASES = ROOT / "tests" / "cases"
RESULT = "logic_tb: test=random checks=240000 failures=3 unknown=1 toggles=50 resets=32 holds=65 pulses=114"
FINISH = "benches/logic_tb.sv:208: $finish called at 1875015625 (1ps)"


# Icarus output

def test_result_known_answer():
    counts = logic.parse_result((CASES / "logic" / "random_pass.log").read_text(), "random")
    assert counts == {"checks": 240000, "failures": 0, "unknown": 0, "toggles": 50, "resets": 32, "holds": 65,
                      "pulses": 114}


def test_result_with_failures_and_unknowns():
    counts = logic.parse_result((CASES / "logic" / "reset_unknown.log").read_text(), "reset")
    assert counts["failures"] == 72
    assert counts["unknown"] == 159


def test_result_counts_read_apart():
    counts = logic.parse_result(f"{RESULT}\n{FINISH}\n", "random")
    assert (counts["failures"], counts["unknown"]) == (3, 1)


@pytest.mark.parametrize("text, message", [
    ("", "no result line"),
    ("VVP error: out of memory\n", "no result line"),
    (RESULT.replace("failures=3", "failures=3x") + "\n" + FINISH, "not a count"),
    (RESULT.replace(" unknown=1", "") + "\n" + FINISH, "no unknown"),
    (RESULT.replace("failures=3", "failures=3 failures=4") + "\n" + FINISH, "given twice"),
    (RESULT + "\n" + RESULT + "\n" + FINISH, "2 result lines"),
    (RESULT.replace("test=random", "test=reset") + "\n" + FINISH, "of test reset"),
    (RESULT + "\n", "did not reach $finish"),
    ("logic_tb: test=random checks 240000\n" + FINISH, "garbled"),
])
def test_result_refused(text, message):
    with pytest.raises(logic.LogicError, match=message.replace("$", r"\$")):
        logic.parse_result(text, "random")


def test_coverage_short_fails():
    counts = logic.parse_result(f"{RESULT.replace('toggles=50', 'toggles=3')}\n{FINISH}\n", "random")
    with pytest.raises(logic.LogicError, match="toggles = 3"):
        logic.check_coverage(counts, "random")
    logic.check_coverage(logic.parse_result(f"{RESULT}\n{FINISH}\n", "random"), "random")


def test_netlist_that_does_not_compile_fails(tmp_path):
    broken = tmp_path / "control.sv"
    broken.write_text("module control (input logic CLK\nendmodule\n")
    with pytest.raises(logic.LogicError, match="iverilog failed"):
        logic.compile_bench("broken", broken, tmp_path)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(logic.LogicError, match="missing"):
        logic.compile_bench("gates", tmp_path / "control.v", tmp_path)


# Flow reports

def test_timing_known_answer():
    slow = flow.read_timing((CASES / "flow" / "timing_slow.log").read_text())
    fast = flow.read_timing((CASES / "flow" / "timing_fast.log").read_text())
    assert (slow["setup"], slow["hold"], slow["antenna"]) == (17.05, 0.15, 0)
    assert (fast["setup"], fast["hold"], fast["antenna"]) == (18.18, 0.11, 0)


def timing_report(setup_rows, hold_rows, antenna="[INFO ANT-0002] Found 0 net violations.", checks=""):
    table = "Group                                  Slack\n--------------------------------------------\n"
    return ("== setup checks\n" + checks + "== setup\n" + table + "".join(f"{name} {value}\n" for name, value in setup_rows)
            + "\n== hold\n" + table + "".join(f"{name} {value}\n" for name, value in hold_rows)
            + "\n== antenna\n" + antenna + "\n== end\n")


@pytest.mark.parametrize("order", [1, -1])
def test_timing_worst_group_in_either_order(order):
    setup = [("asynchronous", "25.00"), ("clk", "-1.25")][::order]
    hold = [("asynchronous", "-0.04"), ("clk", "0.66")][::order]
    timing = flow.read_timing(timing_report(setup, hold))
    assert timing["setup"] == -1.25
    assert timing["hold"] == -0.04


def test_timing_antenna_count():
    text = timing_report([("clk", "1.0")], [("clk", "0.1")], antenna="[INFO ANT-0002] Found 2 net violations.")
    assert flow.read_timing(text)["antenna"] == 2


@pytest.mark.parametrize("text, message", [
    (timing_report([("clk", "1.2.3")], [("clk", "0.1")]), "garbled row"),
    (timing_report([("clk", "INF")], [("clk", "0.1")]), "garbled row"),
    (timing_report([], [("clk", "0.1")]), "no table"),
    (timing_report([("clk", "1.0")], [("clk", "0.1"), ("clk", "0.2")]), "listed twice"),
    (timing_report([("clk", "1.0")], [("clk", "0.1")], antenna=""), "antenna"),
    (timing_report([("clk", "1.0")], [("clk", "0.1")], checks="Warning: There are 2 unconstrained endpoints.\n"),
     "untimed"),
    (timing_report([("clk", "1.0")], [("clk", "0.1")]).replace("== hold\n", ""), "no section 'hold'"),
    (timing_report([("clk", "1.0")], [("clk", "0.1")]).replace("== end\n", ""), "no section 'end'"),
    ("", "no section"),
])
def test_timing_refused(text, message):
    with pytest.raises(flow.FlowError, match=message):
        flow.read_timing(text)


def test_route_known_answer():
    # The router's count falls from 9 to 0 over its iterations; the last one counts
    assert flow.route_violations((CASES / "flow" / "route.log").read_text()) == 0


def test_route_last_count():
    log = "[INFO DRT-0199]   Number of violations = 0.\n[INFO DRT-0199]   Number of violations = 4.\n"
    assert flow.route_violations(log) == 4


@pytest.mark.parametrize("log", ["", "[INFO DRT-0199]   Number of violations = many.\n"])
def test_route_refused(log):
    with pytest.raises(flow.FlowError):
        flow.route_violations(log)


def test_drc_report_entries():
    report = ("violation type: Short\n\tsrcs: net1 net2\n\tbbox = ( 1, 2 ) - ( 3, 4 ) on Layer met1\n"
              "violation type: Metal Spacing\n\tsrcs: net3\n")
    assert flow.drc_report_entries(report) == 2
    assert flow.drc_report_entries("") == 0


# SPICE netlist generator

def design(cells, netnames=None, ports=None):
    ports = ports or {name: {"direction": "input", "bits": [index + 2]} for index, name in enumerate(spice.PORTS)}
    return {"modules": {"control": {"ports": ports, "cells": cells, "netnames": netnames or {}}}}


KIT = {"sky130_fd_sc_hd__buf_2": (["A", "VGND", "VNB", "VPB", "VPWR", "X"],
                                  [".subckt sky130_fd_sc_hd__buf_2 A VGND VNB VPB VPWR X",
                                   "X0 X A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u", ".ends"]),
       "sky130_fd_sc_hd__conb_1": (["VGND", "VNB", "VPB", "VPWR", "HI", "LO"], [])}


def test_netlist_pins_in_kit_order():
    cells = {"driver": {"type": "sky130_fd_sc_hd__buf_2", "connections": {"X": [6], "A": [9]}}}
    lines, used = spice.build(design(cells, {"phase": {"bits": [9]}}), KIT)
    assert lines[0] == ".subckt control VDD VSS CLK EN AUTO CHOP STATE CHOPSTATE"
    assert lines[1] == "Xdriver phase VSS VSS VDD VDD STATE sky130_fd_sc_hd__buf_2"
    assert used == {"sky130_fd_sc_hd__buf_2": 1}


def test_netlist_constant_on_supply():
    cells = {"driver": {"type": "sky130_fd_sc_hd__buf_2", "connections": {"X": [6], "A": ["1"]}}}
    lines, _ = spice.build(design(cells), KIT)
    assert lines[1].split()[1] == "VDD"


@pytest.mark.parametrize("cells, netnames, message", [
    ({"driver": {"type": "sky130_fd_sc_hd__buf_2", "connections": {"X": [6], "A": [9]}}}, {"state": {"bits": [9]}},
     "SPICE reads as one node"),
    ({"tie": {"type": "sky130_fd_sc_hd__conb_1", "connections": {"HI": [9]}}}, {}, "needs a port"),
    ({"driver": {"type": "sky130_fd_sc_hd__buf_4", "connections": {"X": [6], "A": [9]}}}, {}, "not a kit cell"),
    ({"driver": {"type": "sky130_fd_sc_hd__buf_2", "connections": {"X": [6]}}}, {}, "not connected"),
    ({"driver": {"type": "sky130_fd_sc_hd__buf_2", "connections": {"X": [6], "A": ["x"]}}}, {}, "'x'"),
])
def test_netlist_refused(cells, netnames, message):
    with pytest.raises(spice.NetlistError, match=message):
        spice.build(design(cells, netnames), KIT)


def test_netlist_port_order_enforced():
    ports = {name: {"direction": "input", "bits": [index + 2]} for index, name in enumerate(reversed(spice.PORTS))}
    with pytest.raises(spice.NetlistError, match="not CLK"):
        spice.build(design({}, ports=ports), KIT)


def test_netlist_shorted_outputs_refused():
    ports = {name: {"direction": "output", "bits": [2 if name in ("STATE", "CHOPSTATE") else index + 3]}
             for index, name in enumerate(spice.PORTS)}
    with pytest.raises(spice.NetlistError, match="are one net"):
        spice.build(design({}, ports=ports), KIT)
