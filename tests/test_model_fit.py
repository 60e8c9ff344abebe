"""Model parameter fits"""

import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))

import fit  # noqa: E402
import model  # noqa: E402
from measure import MeasureError  # noqa: E402

FREQUENCY = np.logspace(-1, 9, 401)


# Gain and poles

def test_one_pole_returns_its_pole():
    gain = 2e5 / (1 + 1j * FREQUENCY / 30.0) / (1 + 1j * FREQUENCY / 50e6)
    a0, f1 = fit.one_pole(FREQUENCY, gain)
    assert a0 == pytest.approx(2e5, rel=1e-4)
    assert f1 == pytest.approx(30.0, rel=1e-3)


def test_one_pole_refuses_an_inverted_gain():
    gain = -2e5 / (1 + 1j * FREQUENCY / 30.0)
    with pytest.raises(MeasureError, match="positive real"):
        fit.one_pole(FREQUENCY, gain)


def test_open_loop_returns_the_poles_above():
    known = fit.OpenLoop(a0=4e5, f1=12.0, fn=25e6, qn=2.5, f3=15e6)
    fitted, rms = fit.open_loop(FREQUENCY, known.response(FREQUENCY))
    assert rms < 1e-6
    assert fitted.a0 == pytest.approx(4e5, rel=1e-4)
    assert fitted.f1 == pytest.approx(12.0, rel=1e-3)
    assert fitted.fn == pytest.approx(25e6, rel=1e-3)
    assert fitted.qn == pytest.approx(2.5, rel=1e-3)
    assert fitted.f3 == pytest.approx(15e6, rel=1e-3)
    assert fitted.unity_frequency() == pytest.approx(4e5 * 12.0, rel=0.1)


def test_open_loop_refuses_garbled_data():
    known = fit.OpenLoop(a0=4e5, f1=12.0, fn=25e6, qn=2.5, f3=15e6)
    gain = known.response(FREQUENCY)
    with pytest.raises(MeasureError, match="increasing"):
        fit.open_loop(FREQUENCY[::-1], gain)
    broken = gain.copy()
    broken[100] = np.nan
    with pytest.raises(MeasureError, match="not finite"):
        fit.open_loop(FREQUENCY, broken)
    with pytest.raises(MeasureError, match="ten frequencies"):
        fit.open_loop(FREQUENCY[:5], gain[:5])


# Output polynomial

def test_output_polynomial_returns_its_terms():
    driver = np.linspace(0.40, 0.50, 201)
    u = -20.0 * (driver - 0.45)
    output = 0.9 + u - 0.05 * u**2 + 0.03 * u**3
    slope, k2, k3 = fit.output_polynomial(driver, output, 0.9)
    assert slope == pytest.approx(-20.0, rel=1e-6)
    assert k2 == pytest.approx(-0.05, rel=1e-6)
    assert k3 == pytest.approx(0.03, rel=1e-6)


def test_output_polynomial_refuses_a_short_or_folded_transfer():
    driver = np.linspace(0.44, 0.46, 101)
    with pytest.raises(MeasureError, match="spans"):
        fit.output_polynomial(driver, 0.9 - 20 * (driver - 0.45), 0.9)
    driver = np.linspace(0.40, 0.50, 101)
    folded = 0.9 - 20 * np.abs(driver - 0.45) + 0.6
    with pytest.raises(MeasureError):
        fit.output_polynomial(driver, folded, 0.9)


# Slew

def _ramps(first_rate, second_rate, down_first=True):
    """Source steps at 1 us and 4 us; the output ramps 1 V between 1.4 and 0.4 V at the given rates."""
    time = np.linspace(0, 7e-6, 7001)
    source = np.where((time > 1e-6) & (time <= 4e-6), 1.0, 0.0) if down_first else \
        np.where((time > 1e-6) & (time <= 4e-6), 0.0, 1.0)
    high, low = 1.4, 0.4
    start, target = (high, low) if down_first else (low, high)
    output = np.full_like(time, start)
    first = np.clip((time - 1e-6) * first_rate, 0, 1.0)
    second = np.clip((time - 4e-6) * second_rate, 0, 1.0)
    sign = -1 if down_first else 1
    output = start + sign * first - sign * second
    return time, source, output


def test_slew_rates_known_ramps_both_orders():
    rise, fall = fit.slew_rates(*_ramps(5e6, 3e6, down_first=True))
    assert fall == pytest.approx(5e6, rel=0.01)
    assert rise == pytest.approx(3e6, rel=0.01)
    rise, fall = fit.slew_rates(*_ramps(5e6, 3e6, down_first=False))
    assert rise == pytest.approx(5e6, rel=0.01)
    assert fall == pytest.approx(3e6, rel=0.01)


def test_slew_rates_refuse_a_source_that_steps_once():
    time, source, output = _ramps(5e6, 3e6)
    with pytest.raises(MeasureError):
        fit.slew_rates(time, np.where(time > 1e-6, 1.0, 0.0), output)


# Agreement

def test_settle_error_takes_the_worse_edge_in_either_order():
    assert fit.settle_error_pct({"rise": 1.1, "fall": 1.0}, {"rise": 1.0, "fall": 1.0}) == pytest.approx(10.0)
    assert fit.settle_error_pct({"rise": 1.0, "fall": 0.8}, {"rise": 1.0, "fall": 1.0}) == pytest.approx(20.0)
    with pytest.raises(MeasureError):
        fit.settle_error_pct({"rise": 1.0}, {"rise": 1.0, "fall": 1.0})


def test_record_distance_of_a_known_offset():
    time = np.linspace(0, 1e-6, 101)
    record = (time, time, np.sin(time * 1e7))
    shifted = (time, time, np.sin(time * 1e7) + 1e-3)
    assert fit.record_distance(record, shifted) == pytest.approx(1e-3, rel=1e-6)


# Bench plumbing

def test_without_core_drops_only_the_core(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt core A B\nR1 A B 1k\n.ends core\n.subckt chain A B\nR1 A B 1k\n.ends chain\n")
    text = model.without_core(netlist)
    assert ".subckt core" not in text and ".subckt chain" in text
    netlist.write_text(".subckt chain A B\nR1 A B 1k\n.ends chain\n")
    with pytest.raises(MeasureError, match="exactly once"):
        model.without_core(netlist)


def test_settle_times_refuse_a_garbled_record(tmp_path):
    (tmp_path / "settle.dat").write_text("time v(src) v(vout)\n0 0.8 1.4\n1e-9 0.8 garbled\n")
    with pytest.raises(MeasureError):
        model.settle_times(tmp_path)


def test_distortion_of_a_known_harmonic(tmp_path):
    time = np.arange(0, 40e-6 + 1e-12, 10e-9)
    angle = 2 * np.pi * 100e3 * time
    vout = 0.9 + 0.5 * np.sin(angle) + 0.5e-3 * np.sin(2 * angle) + 0.25e-3 * np.sin(3 * angle)
    rows = "\n".join(f"{t:.12e} 0.9 {v:.15e}" for t, v in zip(time, vout))
    (tmp_path / "thd.dat").write_text("time v(vcm) v(vout)\n" + rows + "\n")
    expected = 10 * np.log10((0.5e-3**2 + 0.25e-3**2) / 0.5**2)
    assert model.distortion(tmp_path) == pytest.approx(expected, abs=0.01)
    (tmp_path / "thd.dat").write_text("time v(vcm) v(vout)\n0 0.9 0.9\n")
    with pytest.raises(MeasureError):
        model.distortion(tmp_path)


# The core's ports

def test_model_card_follows_the_core_ports():
    print("the model's core subcircuit has the core's ports, in order")
    core = pathlib.Path(__file__).resolve().parent.parent / "spice" / "core.spice"
    ports = next(line.split()[2:] for line in core.read_text().splitlines() if line.lower().startswith(".subckt core "))
    assert model.CORE_PORTS.split() == ports
    assert f".subckt core {' '.join(ports)}\n" in model.model_card({"a0": 1.0})
