"""Chop bench and chopper driver bench post scripts"""

# Each test writes the records as ngspice's wrdata does and runs the post script on them as signoff does.

import math

import numpy as np
import pytest

from test_post import fails, garble, irregular_grid, run
from wrdata import write_wrdata

VDD = 1.8
EDGE_AT = 0.2e-6
BAND = 0.2e-3


# chop

def chop_record(path, rising, tau, step, stop=7.2e-6, edges=1):
    """CHOP's 10 ns edge at 0.2 us (and back at 3 us when edges is 2); VOUT starts 0.9 V and settles to 0.9 V +
    step with time constant tau from the edge's start."""
    breakpoints = [EDGE_AT, EDGE_AT + 10e-9, 3e-6, 3e-6 + 10e-9]
    time = irregular_grid(stop, 5e-9, seed=23, breakpoints=breakpoints)
    level = np.clip((time - EDGE_AT) / 10e-9, 0, 1)
    if edges == 2:
        level -= np.clip((time - 3e-6) / 10e-9, 0, 1)
    chop = VDD * (level if rising else 1 - level)
    vout = np.where(time > EDGE_AT, 0.9 + step * (1 - np.exp(-(time - EDGE_AT) / tau)), 0.9)
    write_wrdata(path, ("time", time), {"v(chop)": chop, "v(vout)": vout})


@pytest.mark.parametrize("rise_tau, fall_tau", [(0.4e-6, 0.6e-6), (0.6e-6, 0.4e-6)])
def test_chop_worse_edge(tmp_path, rise_tau, fall_tau):
    print(f"taus {rise_tau * 1e6:g} us rising and {fall_tau * 1e6:g} us falling, steps of 100 and -60 mV")
    chop_record(tmp_path / "chop_rise.dat", True, rise_tau, 0.1)
    chop_record(tmp_path / "chop_fall.dat", False, fall_tau, -0.06)
    code, figures, _ = run("chop", tmp_path)
    assert code == 0
    rise = rise_tau * math.log(0.1 / BAND) * 1e6
    fall = fall_tau * math.log(0.06 / BAND) * 1e6
    assert figures["t_chop_rise_us"] == pytest.approx(rise, rel=0.01)
    assert figures["t_chop_fall_us"] == pytest.approx(fall, rel=0.01)
    assert figures["t_chop_us"] == pytest.approx(max(rise, fall), rel=0.01)
    assert figures["step_chop_mv"] == pytest.approx(100, rel=1e-3)


def test_chop_step_inside_the_band_settles_at_once(tmp_path):
    print("a 0.1 mV step never leaves the 0.2 mV band")
    chop_record(tmp_path / "chop_rise.dat", True, 0.4e-6, 0.1e-3)
    chop_record(tmp_path / "chop_fall.dat", False, 0.4e-6, -0.1e-3)
    code, figures, _ = run("chop", tmp_path)
    assert code == 0
    assert figures["t_chop_us"] == 0


def test_chop_unsettled_fails(tmp_path):
    chop_record(tmp_path / "chop_rise.dat", True, 0.4e-6, 0.1)
    chop_record(tmp_path / "chop_fall.dat", False, 3e-6, -0.1)
    fails("chop", tmp_path, "never stays within")


def test_chop_wrong_edge_fails(tmp_path):
    print("a record whose CHOP falls where it should rise, or moves twice, is refused")
    chop_record(tmp_path / "chop_rise.dat", False, 0.4e-6, 0.1)
    chop_record(tmp_path / "chop_fall.dat", False, 0.4e-6, -0.1)
    fails("chop", tmp_path, "not one rising")
    chop_record(tmp_path / "chop_rise.dat", True, 0.4e-6, 0.1, edges=2)
    fails("chop", tmp_path, "2 edges")


def test_chop_short_record_fails(tmp_path):
    chop_record(tmp_path / "chop_rise.dat", True, 0.2e-6, 0.1, stop=4e-6)
    chop_record(tmp_path / "chop_fall.dat", False, 0.2e-6, -0.1)
    fails("chop", tmp_path, "under the 5 us limit")


def test_chop_missing_and_garbled(tmp_path):
    chop_record(tmp_path / "chop_rise.dat", True, 0.4e-6, 0.1)
    fails("chop", tmp_path, "chop_fall.dat: missing")
    chop_record(tmp_path / "chop_fall.dat", False, 0.4e-6, -0.1)
    garble(tmp_path / "chop_fall.dat")
    fails("chop", tmp_path, "non-numeric")


# chopdrv

STATE_AT = 20e-9
RAMP = 0.2e-9


def ramp(time, at, rising):
    level = np.clip((time - at) / RAMP, 0, 1)
    return VDD * (level if rising else 1 - level)


def chopdrv_record(path, old, edges, toggles=True):
    """STATE's edge at 20 ns, then 0.2 ns ramps of the outputs at the given times in ns after it: the old input
    phase opens, the new drain phase makes, the old one breaks and the new input phase closes."""
    time = np.arange(0, 60e-9 + 1e-13, 10e-12)
    new = 1 - old
    at = {name: STATE_AT + when * 1e-9 for name, when in edges.items()}
    columns = {"v(vdd)": np.full_like(time, VDD), "v(xdut.x1.state)": ramp(time, STATE_AT, bool(new))}
    moves = toggles
    columns[f"v(xdut.x1.in{old})"] = ramp(time, at["open"], False) if moves else np.full_like(time, VDD)
    columns[f"v(xdut.x1.drain{new}b)"] = ramp(time, at["make"], False) if moves else np.full_like(time, VDD)
    columns[f"v(xdut.x1.drain{old}b)"] = ramp(time, at["break"], True) if moves else np.zeros_like(time)
    columns[f"v(xdut.x1.in{new})"] = ramp(time, at["close"], True) if moves else np.zeros_like(time)
    order = ["v(vdd)", "v(xdut.x1.state)", "v(xdut.x1.in0)", "v(xdut.x1.in1)", "v(xdut.x1.drain0b)",
             "v(xdut.x1.drain1b)"]
    write_wrdata(path, ("time", time), {name: columns[name] for name in order})


GOOD = {"open": 1.0, "make": 5.0, "break": 9.0, "close": 13.0}


def test_chopdrv_order_and_edges(tmp_path):
    print("edges 4 ns apart both ways: no order error, each edge read at its threshold")
    chopdrv_record(tmp_path / "chopdrv_rise.dat", 0, GOOD)
    chopdrv_record(tmp_path / "chopdrv_fall.dat", 1, {"open": 1.0, "make": 7.0, "break": 13.0, "close": 18.0})
    code, figures, _ = run("chopdrv", tmp_path)
    assert code == 0
    assert figures["order_errors"] == 0

    # from STATE's midpoint, 0.1 ns into its ramp: an opening, make or break counts at 90% of its ramp, a
    # closing at 10%
    assert figures["t_rise_open_ns"] == pytest.approx(1.07, abs=0.015)
    assert figures["t_rise_make_ns"] == pytest.approx(5.07, abs=0.015)
    assert figures["t_rise_break_ns"] == pytest.approx(9.07, abs=0.015)
    assert figures["t_rise_close_ns"] == pytest.approx(12.91, abs=0.015)
    assert figures["t_fall_make_ns"] == pytest.approx(7.07, abs=0.015)
    assert figures["t_fall_close_ns"] == pytest.approx(17.91, abs=0.015)
    assert figures["order_gap_ns"] == pytest.approx(3.84, abs=0.02)


@pytest.mark.parametrize("tight", ["rise", "fall"])
def test_chopdrv_least_gap_in_both_orders(tmp_path, tight):
    print(f"the {tight} toggle has the 1.2 ns gap")
    short = {"open": 1.0, "make": 5.0, "break": 6.2, "close": 13.0}
    chopdrv_record(tmp_path / "chopdrv_rise.dat", 0, short if tight == "rise" else GOOD)
    chopdrv_record(tmp_path / "chopdrv_fall.dat", 1, short if tight == "fall" else GOOD)
    code, figures, _ = run("chopdrv", tmp_path)
    assert code == 0
    assert figures["order_errors"] == 0
    assert figures["order_gap_ns"] == pytest.approx(1.2, abs=0.02)


@pytest.mark.parametrize("edges, errors", [
    ({"open": 1.0, "make": 5.0, "break": 13.0, "close": 9.0}, 1),
    ({"open": 1.0, "make": 9.0, "break": 5.0, "close": 13.0}, 1),
    ({"open": 6.0, "make": 5.0, "break": 9.0, "close": 13.0}, 1),
    ({"open": 1.0, "make": 5.0, "break": 9.0, "close": 0.5}, 1),
])
def test_chopdrv_order_errors(tmp_path, edges, errors):
    print(f"edges {edges}: {errors} entries into a wrong state")
    chopdrv_record(tmp_path / "chopdrv_rise.dat", 0, GOOD)
    chopdrv_record(tmp_path / "chopdrv_fall.dat", 1, edges)
    code, figures, _ = run("chopdrv", tmp_path)
    assert code == 0
    assert figures["order_errors"] == errors


def test_chopdrv_errors_add_over_both_toggles(tmp_path):
    print("an input that closes before the break in both toggles counts twice")
    early = {"open": 1.0, "make": 5.0, "break": 13.0, "close": 9.0}
    chopdrv_record(tmp_path / "chopdrv_rise.dat", 0, early)
    chopdrv_record(tmp_path / "chopdrv_fall.dat", 1, early)
    code, figures, _ = run("chopdrv", tmp_path)
    assert code == 0
    assert figures["order_errors"] == 2


def test_chopdrv_stuck_driver_counts(tmp_path):
    print("a driver that never moves ends in the old phase and shows no edges")
    chopdrv_record(tmp_path / "chopdrv_rise.dat", 0, GOOD, toggles=False)
    chopdrv_record(tmp_path / "chopdrv_fall.dat", 1, GOOD)
    code, figures, _ = run("chopdrv", tmp_path)
    assert code == 0
    assert figures["order_errors"] == 5
    assert "t_rise_make_ns" not in figures


def test_chopdrv_missing_and_garbled(tmp_path):
    chopdrv_record(tmp_path / "chopdrv_rise.dat", 0, GOOD)
    fails("chopdrv", tmp_path, "chopdrv_fall.dat: missing")
    chopdrv_record(tmp_path / "chopdrv_fall.dat", 1, GOOD)
    garble(tmp_path / "chopdrv_fall.dat")
    fails("chopdrv", tmp_path, "non-numeric")
