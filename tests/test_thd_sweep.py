"""THD sweep tests"""

import math
import os
import pathlib
import sys

# One thread for the small fits
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np  # noqa: E402
import pytest  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from sweeps import thd as sweep  # noqa: E402
from measure import MeasureError  # noqa: E402

FREQUENCY = 50e3
VCM = 0.9


def record(levels_dbc=None, amplitude=0.5, periods=sweep.PERIODS, points=sweep.POINTS_PER_PERIOD, growth=None,
           frequency=FREQUENCY):
    """A record as the sweep runs it: start-up, whole periods, harmonics at their levels in dBc; growth[n] is the
    change of harmonic n in dB over the record."""
    step = 1 / frequency / points
    stop = sweep.START_UP + periods / frequency
    time = np.linspace(0, stop, int(round(stop / step)) + 1)
    omega = 2 * math.pi * frequency
    source = VCM + amplitude * np.sin(omega * time)
    output = VCM - amplitude * np.sin(omega * time)
    phases = np.random.default_rng(7).uniform(-math.pi, math.pi, 12)
    for n, level in (levels_dbc or {}).items():
        change = 10 ** ((growth or {}).get(n, 0.0) * (time / stop) / 20)
        output += amplitude * 10 ** (level / 20) * change * np.cos(n * omega * time + phases[n])
    return time, source, np.full_like(time, VCM), output


def write_wrdata(path, time, source, vcm, vout):
    """A file as ngspice's wrdata writes it with wr_vecnames and wr_singlescale."""
    with open(path, "w") as handle:
        handle.write(" " + "".join(f"{name:<20}" for name in ("time", "v(src)", "v(vcm)", "v(vout)")) + "\n")
        for row in zip(time, source, vcm, vout):
            handle.write(" " + "  ".join(f"{value: .12e}" for value in row) + "\n")


# Reading one record

def test_known_harmonics():
    print("harmonics 2 to 5 at -80, -60, -90, -85 dBc and a 7th at -50 dBc, which THD leaves out")
    levels = {2: -80.0, 3: -60.0, 4: -90.0, 5: -85.0, 7: -50.0}
    reading = sweep.read_point(*record(levels), FREQUENCY)
    expected = 10 * math.log10(sum(10 ** (levels[n] / 10) for n in (2, 3, 4, 5)))
    assert reading.thd == pytest.approx(expected, abs=0.01)
    assert reading.hd2 == pytest.approx(-80.0, abs=0.01)
    assert reading.hd3 == pytest.approx(-60.0, abs=0.01)
    assert reading.vpp == pytest.approx(1.0, abs=1e-4)
    assert abs(reading.drift) < 0.01
    assert reading.floor < -150


@pytest.mark.parametrize("frequency", sweep.FREQUENCIES)
def test_every_frequency_reads_its_timing(frequency):
    print("the record that timing() asks for is read at every frequency of the sweep")
    step, stop = sweep.timing(frequency)
    assert step <= 1 / (4 * sweep.HARMONICS * frequency)
    assert stop == pytest.approx(sweep.START_UP + sweep.PERIODS / frequency)
    reading = sweep.read_point(*record({3: -70.0}, frequency=frequency), frequency)
    assert reading.thd == pytest.approx(-70.0, abs=0.01)


@pytest.mark.parametrize("growth", [3.0, -3.0])
def test_unsettled_record_fails(growth):
    print(f"the third harmonic moves {growth:+g} dB over the record: about 1.7 dB between the two windows")
    with pytest.raises(MeasureError, match="not settled"):
        sweep.read_point(*record({3: -70.0}, growth={3: growth}), FREQUENCY)


def test_slow_drift_within_the_bound_passes():
    reading = sweep.read_point(*record({3: -70.0}, growth={3: 1.0}), FREQUENCY)
    assert 0.3 < reading.drift < 1.0


def test_short_record_fails():
    with pytest.raises(MeasureError, match="fewer than the 4 needed"):
        sweep.read_point(*record({3: -70.0}, periods=3.5), FREQUENCY)


def test_coarse_step_fails():
    print("a gap of a 30th of a period in the last window is refused")
    columns = record({3: -70.0})
    stop = columns[0][-1]
    keep = np.abs(columns[0] - (stop - 0.5 / FREQUENCY)) > 1 / (60 * FREQUENCY)
    with pytest.raises(MeasureError, match="longer than"):
        sweep.read_point(*(column[keep] for column in columns), FREQUENCY)
    with pytest.raises(MeasureError, match="can't be fitted"):
        sweep.timing(FREQUENCY, 30)


@pytest.mark.parametrize("amplitude", [0.25, 1.0])
def test_output_off_1_vpp_fails(amplitude):
    print(f"an output of {2 * amplitude:g} Vpp is refused")
    with pytest.raises(MeasureError, match="not 1 Vpp"):
        sweep.read_point(*record({3: -70.0}, amplitude=amplitude), FREQUENCY)


def test_reads_a_file(tmp_path):
    path = tmp_path / "thd.dat"
    write_wrdata(path, *record({2: -75.0}))
    assert sweep.read_file(path, FREQUENCY).hd2 == pytest.approx(-75.0, abs=0.01)


def test_missing_or_garbled_file_fails(tmp_path):
    path = tmp_path / "thd.dat"
    with pytest.raises(MeasureError, match="missing"):
        sweep.read_file(path, FREQUENCY)
    write_wrdata(path, *record({2: -75.0}))
    lines = path.read_text().split("\n")
    fields = lines[len(lines) // 2].split()
    fields[3] = "1.0e-0x3"
    lines[len(lines) // 2] = " " + "  ".join(fields)
    path.write_text("\n".join(lines))
    with pytest.raises(MeasureError, match="non-numeric"):
        sweep.read_file(path, FREQUENCY)


# Decks

def test_deck_fills_the_template(tmp_path):
    for name in ("header.spice", "cells.spice", "cells_model.spice", "core_model.spice"):
        (tmp_path / name).write_text(f"* {name}\n")
    model = sweep.deck(sweep.Point("tt", "model", "m4", 10e3), tmp_path)
    assert "$" not in model
    assert ".param range_level = 1\n" in model and ".param frequency = 10000\n" in model
    assert "\ntran 1e-07 0.00042 0 1e-07\n" in model
    assert f".include {tmp_path / 'core_model.spice'}\n" in model and "cells.spice" not in model
    transistors = sweep.deck(sweep.Point("tt", "transistors", "m1", 200e3), tmp_path)
    assert ".param range_level = 0\n" in transistors and "\ntran 5e-09 4e-05 0 5e-09\n" in transistors
    assert f".include {tmp_path / 'cells.spice'}\n" in transistors and "model.spice" not in transistors


def test_deck_needs_the_model_files(tmp_path):
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "cells_model.spice").write_text("")
    with pytest.raises(MeasureError, match="cells_model.spice, core_model.spice"):
        sweep.deck(sweep.Point("tt", "model", "m4", 10e3), tmp_path)


# Record

def result(corner, view, name, frequency, thd=None, floor=-240.0, error="ngspice failed"):
    point = sweep.Point(corner, view, name, frequency)
    if thd is None:
        return sweep.Result(point, error=error)
    return sweep.Result(point, sweep.Reading(thd, thd - 1, thd - 6, 1.0, 0.0, floor))


@pytest.mark.parametrize("order", [1, -1])
def test_spans_in_either_order(order):
    results = [result("tt", "model", "m1", 10e3, -80.0, floor=-250.0),
               result("tt", "transistors", "m1", 10e3, -130.0, floor=-240.0),
               result("ss_hot", "model", "m4", 50e3, -60.0, floor=-245.0),
               result("ss_hot", "transistors", "m4", 50e3, -90.0, floor=-260.0),
               result("ff_cold", "model", "m4", 50e3, -70.0)][::order]
    assert sweep.floor_span(results) == (-260.0, -240.0)
    assert sorted(sweep.differences(results)) == [30.0, 50.0]


def test_floor_span_needs_a_reading():
    with pytest.raises(MeasureError, match="no point"):
        sweep.floor_span([result("tt", "model", "m1", 10e3)])


def test_record_names_every_failure():
    results = [result("tt", "model", "m1", 10e3, -81.7), result("tt", "transistors", "m1", 10e3, -131.5),
               result("ss_hot", "model", "m4", 200e3, error="not settled: THD -40.00 dBc over the two periods")]
    context = {"date": "2026-01-01 00:00 UTC", "commit": "abc1234", "total": 60.0, "fit": 30.0, "runs": 30.0,
               "signoff_command": "signoff sim", "signoff_output": "model tt: settle_err_pct=1", "signoff_status": 0}
    text = sweep.record_text(results, context)
    assert "make thd-sweep" in text and "2026-01-01 00:00 UTC" in text
    assert "| 10 kHz | -81.7 | -131.5 |" in text
    assert "| ss_hot | model | -4 | 200 kHz | period / 1000 | not settled: THD -40.00 dBc over the two periods |" \
        in text
    assert "| 200 kHz |" in text and "| failed |" in text
    assert "the model reads 49.8 to 49.8 dB more" in text
