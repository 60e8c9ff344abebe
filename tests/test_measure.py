"""Bench measurement tests"""

import math
import os
import pathlib
import sys

# One thread for the small fits, as signoff runs the post scripts
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np  # noqa: E402
import pytest  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402

CASES = ROOT / "tests" / "cases" / "measure"
FREQUENCY = 10e3
OMEGA = 2 * math.pi * FREQUENCY


def irregular_grid(stop, longest, seed=1):
    """Time points as a transient simulator takes them: steps of 1 ns to longest, short runs after breakpoints."""
    random = np.random.default_rng(seed)
    mean = (longest - 1e-9) / math.log(longest / 1e-9)
    steps = np.exp(random.uniform(math.log(1e-9), math.log(longest), int(2 * stop / mean) + 100))
    steps[random.random(len(steps)) < 0.05] = 1e-9
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < stop], stop)


def write_table(path, names, rows):
    with open(path, "w") as handle:
        handle.write(" " + "".join(f"{name:<20}" for name in names) + "\n")
        for row in rows:
            handle.write("".join(f" {value: .12e}" for value in row) + " \n")


# Reading wrdata files

def test_reads_ngspice_transient():
    print("reading the transient case written by ngspice")
    columns = measure.read_wrdata(CASES / "probe_tran.dat", ["v(src)", "v(vout)", "v(vcm)"], "time")
    assert len(columns["time"]) == 134
    assert columns["time"][1] == pytest.approx(1e-8)
    assert columns["v(vcm)"] == pytest.approx(0.9)
    assert columns["v(src)"][1] == pytest.approx(0.9003141592447, abs=1e-12)
    assert columns["v(vout)"][1] == pytest.approx(0.8996858407553, abs=1e-12)


def test_reads_ngspice_complex_vector():
    print("reading the ac case: ngspice writes a complex vector as two columns of one name")
    columns = measure.read_wrdata(CASES / "probe_ac.dat", ["t"], "frequency")
    assert columns["t"].dtype.kind == "c"
    assert columns["t"][0] == pytest.approx(4.999999997 - 1.49999997036e-4j, abs=1e-12)
    assert columns["frequency"][0] == pytest.approx(1e3)


@pytest.mark.parametrize("case, text, message", [
    ("missing column", " time a\n 0 1\n 1 2\n", "no column 'b'"),
    ("non-numeric", " time a b\n 0 1 2\n 1 x 3\n", "non-numeric"),
    ("not finite", " time a b\n 0 1 2\n 1 nan 3\n", "not finite"),
    ("short row", " time a b\n 0 1 2\n 1 3\n", "fields"),
    ("too short", " time a b\n 0 1 2\n", "fewer than"),
    ("repeated time", " time a b\n 0 1 2\n 0 1 2\n 1 3 3\n", "does not increase"),
    ("falling time", " time a b\n 0 1 2\n 2 1 2\n 1 3 3\n", "does not increase"),
    ("wrong scale", " frequency a b\n 0 1 2\n 1 3 3\n", "not 'time'"),
    ("empty", "", "empty"),
    ("name thrice", " time a b b b\n 0 1 2 3 4\n 1 3 3 3 3\n", "appears 3 times"),
])
def test_bad_files_fail(tmp_path, case, text, message):
    print(f"a file with {case} must fail")
    path = tmp_path / "bad.dat"
    path.write_text(text)
    with pytest.raises(measure.MeasureError, match=message):
        measure.read_wrdata(path, ["a", "b"], "time")


def test_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="missing"):
        measure.read_wrdata(tmp_path / "none.dat", ["a"], "time")


def test_asks_for_enough_rows(tmp_path):
    path = tmp_path / "short.dat"
    write_table(path, ["time", "a"], [[index * 1e-6, 0.0] for index in range(50)])
    assert len(measure.read_wrdata(path, ["a"], "time", min_rows=50)["a"]) == 50
    with pytest.raises(measure.MeasureError, match="fewer than the 51"):
        measure.read_wrdata(path, ["a"], "time", min_rows=51)


# Sine fitting

def test_fit_amplitude_phase_offset():
    print("fitting 0.3 + 0.7 cos(w t + 0.4) + 0.01 cos(3 w t - 1) on an irregular grid")
    time = irregular_grid(350e-6, 1e-6)
    start, stop = measure.last_periods(time, FREQUENCY, 2)
    values = 0.3 + 0.7 * np.cos(OMEGA * (time - start) + 0.4) + 0.01 * np.cos(3 * OMEGA * (time - start) - 1.0)
    fit = measure.fit_sine(time, values, FREQUENCY, start, stop, harmonics=5)
    assert fit.offset == pytest.approx(0.3, abs=1e-9)
    assert fit.amplitude[1] == pytest.approx(0.7, rel=1e-9)
    assert fit.phase[1] == pytest.approx(0.4, abs=1e-9)
    assert fit.amplitude[3] == pytest.approx(0.01, rel=1e-7)
    assert fit.phase[3] == pytest.approx(-1.0, abs=1e-7)
    assert stop - start == pytest.approx(2 / FREQUENCY)


def test_fit_needs_whole_periods_inside_the_record():
    time = irregular_grid(350e-6, 1e-6)
    values = np.sin(OMEGA * time)
    with pytest.raises(measure.MeasureError, match="whole number"):
        measure.fit_sine(time, values, FREQUENCY, 100e-6, 250e-6)
    with pytest.raises(measure.MeasureError, match="outside the record"):
        measure.fit_sine(time, values, FREQUENCY, 200e-6, 400e-6)
    with pytest.raises(measure.MeasureError, match="fewer than 4 whole periods"):
        measure.last_periods(time, FREQUENCY, 4)


def test_fit_refuses_a_coarse_grid():
    time = np.concatenate((np.linspace(0, 100e-6, 200), np.linspace(104e-6, 200e-6, 200)))
    with pytest.raises(measure.MeasureError, match="time step of 4e-06"):
        measure.fit_sine(time, np.sin(OMEGA * time), FREQUENCY, 0, 200e-6, harmonics=10)
    with pytest.raises(measure.MeasureError, match="fewer than the 84"):
        measure.fit_sine(time[::5], np.sin(OMEGA * time[::5]), FREQUENCY, 0, 100e-6, harmonics=10)


# Gain from fitted amplitudes

def gain_case(output_amplitude, lag_deg):
    time = irregular_grid(500e-6, 1e-6, seed=2)
    source = 0.1 * np.sin(OMEGA * time)
    output = output_amplitude * np.sin(OMEGA * time - math.radians(lag_deg)) + 0.003
    start, stop = measure.last_periods(time, FREQUENCY, 2)
    fit_in = measure.fit_sine(time, source, FREQUENCY, start, stop, 10)
    fit_out = measure.fit_sine(time, output, FREQUENCY, start, stop, 10)
    inside = time >= start
    return measure.gain(fit_in, fit_out), time[inside], source[inside], output[inside]


def test_phase_shifted_sine_reads_its_amplitude():
    print("an inverting gain of exactly 4 lagging 0.7 deg: amplitude error under 0.01%")
    ideal = -80e3 / (20e3 + 50)
    gain, time, source, output = gain_case(0.1 * abs(ideal), 180 + 0.7)
    error = measure.gain_error_pct(gain, ideal)
    assert abs(error) < 0.01
    assert math.degrees(np.angle(gain / ideal)) == pytest.approx(-0.7, abs=1e-6)

    # A sample-by-sample comparison would read the lag as gain error
    sample_error = np.max(np.abs(output - 0.003 - ideal * source)) / (0.1 * abs(ideal)) * 100
    assert sample_error > 1.0


@pytest.mark.parametrize("amplitude, expected", [(0.4 * 1.002, 0.2), (0.4 * 0.995, -0.5), (0.8, 100.0)])
def test_gain_error_is_signed(amplitude, expected):
    gain, *_ = gain_case(amplitude, 180 + 0.3)
    assert measure.gain_error_pct(gain, -4.0) == pytest.approx(expected, abs=1e-6)


def test_non_inverting_output_is_a_huge_error():
    print("a non-inverting output against an inverting ideal gain never passes")
    gain, *_ = gain_case(0.4, 0.3)
    assert gain.real > 0
    assert measure.gain_error_pct(gain, -4.0) == pytest.approx(-200.0, abs=1e-6)
    assert measure.gain_error_pct(gain, 4.0) == pytest.approx(0.0, abs=1e-6)


def test_gain_needs_one_window():
    time = irregular_grid(500e-6, 1e-6)
    values = np.sin(OMEGA * time)
    first = measure.fit_sine(time, values, FREQUENCY, 100e-6, 300e-6)
    second = measure.fit_sine(time, values, FREQUENCY, 200e-6, 400e-6)
    with pytest.raises(measure.MeasureError, match="different windows"):
        measure.gain(first, second)


# Distortion

def distorted(time, levels_dbc, amplitude=0.5, seed=3):
    phases = np.random.default_rng(seed).uniform(-math.pi, math.pi, 12)
    values = 0.9 + amplitude * np.sin(OMEGA * time)
    for n, level in levels_dbc.items():
        values += amplitude * 10 ** (level / 20) * np.cos(n * OMEGA * time + phases[n])
    return values


def test_pure_sine_floor_on_irregular_grid():
    print("a pure sine on an irregular grid reads below -100 dBc")
    time = irregular_grid(500e-6, 2e-6, seed=4)
    start, stop = measure.last_periods(time, FREQUENCY, 2)
    fit = measure.fit_sine(time, distorted(time, {}), FREQUENCY, start, stop, 10)
    assert measure.thd_dbc(fit) < -100
    print(f"floor {measure.thd_dbc(fit):.1f} dBc")


def test_known_harmonics():
    print("harmonics 2 to 5 at -80, -60, -90, -85 dBc and a 7th at -50 dBc, which THD leaves out")
    levels = {2: -80.0, 3: -60.0, 4: -90.0, 5: -85.0, 7: -50.0}
    time = irregular_grid(500e-6, 1e-6, seed=5)
    start, stop = measure.last_periods(time, FREQUENCY, 2)
    fit = measure.fit_sine(time, distorted(time, levels), FREQUENCY, start, stop, 10)
    assert measure.harmonic_dbc(fit, 3) == pytest.approx(-60.0, abs=0.5)
    for n in (2, 3, 4, 5, 7):
        assert measure.harmonic_dbc(fit, n) == pytest.approx(levels[n], abs=0.01)
    expected = 10 * math.log10(sum(10 ** (levels[n] / 10) for n in (2, 3, 4, 5)))
    assert measure.thd_dbc(fit) == pytest.approx(expected, abs=0.01)
    assert measure.thd_dbc(fit, 2, 2) == pytest.approx(-80.0, abs=0.01)


def test_ngspice_case_harmonics():
    print("the ngspice case: -x - 0.002 x^2 + 0.016 x^3 of a 0.5 V sine")
    columns = measure.read_wrdata(CASES / "probe_tran.dat", ["v(src)", "v(vcm)", "v(vout)"], "time")
    time = columns["time"]
    start, stop = measure.last_periods(time, FREQUENCY, 2)
    fit = measure.fit_sine(time, columns["v(vout)"] - columns["v(vcm)"], FREQUENCY, start, stop, 10)
    fundamental = 0.5 - 3 * 0.016 * 0.5**3 / 4
    second, third = 0.002 * 0.5**2 / 2, 0.016 * 0.5**3 / 4
    assert fit.amplitude[1] == pytest.approx(fundamental, rel=1e-5)
    assert measure.harmonic_dbc(fit, 2) == pytest.approx(20 * math.log10(second / fundamental), abs=0.01)
    assert measure.harmonic_dbc(fit, 3) == pytest.approx(20 * math.log10(third / fundamental), abs=0.01)
    floor = measure.fit_sine(time, columns["v(src)"], FREQUENCY, start, stop, 10)
    assert measure.thd_dbc(floor) < -100


def test_distortion_of_missing_harmonics_fails():
    time = irregular_grid(300e-6, 1e-6)
    fit = measure.fit_sine(time, np.sin(OMEGA * time), FREQUENCY, 100e-6, 300e-6, harmonics=3)
    with pytest.raises(measure.MeasureError, match="not fitted"):
        measure.thd_dbc(fit)
    with pytest.raises(measure.MeasureError, match="not fitted"):
        measure.harmonic_dbc(fit, 4)


# Supply sweeps

def test_values_at_supply_points():
    print("three supplies picked from a sweep with rounding in its scale")
    scale = [1.62, 1.6200000001, 1.71, 1.7999999999, 1.89, 1.98]
    values = [1.0, 1.0, 2.0, 3.0, 4.0, 5.0]
    with pytest.raises(measure.MeasureError, match="2 sweep points within"):
        measure.values_at(scale, values, (1.62, 1.8, 1.98), 1e-3)
    assert measure.values_at(scale[1:], values[1:], (1.62, 1.8, 1.98), 1e-3) == [1.0, 3.0, 5.0]


def test_values_at_missing_point_fails():
    with pytest.raises(measure.MeasureError, match="0 sweep points within 0.001 of 1.98"):
        measure.values_at([1.62, 1.8, 1.97], [1, 2, 3], (1.62, 1.8, 1.98), 1e-3)


@pytest.mark.parametrize("values, expected", [((160.0, 200.0, 220.0), 20.0), ((190.0, 200.0, 244.0), 22.0),
                                              ((244.0, 200.0, 190.0), 22.0)])
def test_spread_picks_the_worst_side(values, expected):
    print(f"{values} about 200: {expected}%")
    assert measure.spread_pct(list(values), 200.0) == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("reference", [0.0, -1.0, float("nan")])
def test_spread_needs_a_positive_reference(reference):
    with pytest.raises(measure.MeasureError, match="not a positive number"):
        measure.spread_pct([1.0, 2.0], reference)


def test_spread_of_nothing_fails():
    with pytest.raises(measure.MeasureError, match="no values"):
        measure.spread_pct([], 1.0)


# Settling

def step_record(first_tau, second_tau, first_up=True, edge=10e-9, stop=12e-6):
    """Input steps at 2 us and 7 us; the output inverts and settles exponentially from each step's start."""
    time = np.unique(np.concatenate((irregular_grid(stop, 5e-9, seed=6), [2e-6, 2e-6 + edge, 7e-6, 7e-6 + edge])))
    direction = 1 if first_up else -1
    source = 0.9 + direction * 0.25 * (np.clip((time - 2e-6) / edge, 0, 1) - np.clip((time - 7e-6) / edge, 0, 1))
    output = np.full_like(time, 0.9)
    for at, tau, size in ((2e-6, first_tau, -direction), (7e-6, second_tau, direction)):
        after = time > at
        output[after] += size * (1 - np.exp(-(time[after] - at) / tau))
    return time, source, output


def test_finds_steps():
    time, source, _ = step_record(100e-9, 150e-9)
    steps = measure.find_steps(time, source)
    assert [step.direction for step in steps] == [1, -1]
    assert [step.start for step in steps] == pytest.approx([2e-6, 7e-6], abs=0.2e-9)
    assert [step.time for step in steps] == pytest.approx([2.005e-6, 7.005e-6], abs=1e-12)


@pytest.mark.parametrize("first_up", [True, False])
@pytest.mark.parametrize("first_tau, second_tau", [(100e-9, 150e-9), (150e-9, 100e-9)])
def test_settling_of_exponentials(first_up, first_tau, second_tau):
    print(f"taus {first_tau * 1e9:.0f} then {second_tau * 1e9:.0f} ns, input first {'up' if first_up else 'down'}")
    time, source, output = step_record(first_tau, second_tau, first_up)
    results = measure.settling(time, output, measure.find_steps(time, source))
    # Timed from the start of the input's edge, 5 ns before its midpoint
    assert [result.time for result in results] == pytest.approx(
        [first_tau * math.log(1000), second_tau * math.log(1000)], rel=1e-3)
    assert [np.sign(result.size) for result in results] == ([-1, 1] if first_up else [1, -1])
    assert [abs(result.size) for result in results] == pytest.approx([1.0, 1.0], rel=1e-6)
    assert measure.worst_settling(results).time == pytest.approx(150e-9 * math.log(1000), rel=0.01)


def test_settling_fails_when_the_output_never_settles():
    time, source, output = step_record(100e-9, 1.5e-6)
    with pytest.raises(measure.MeasureError, match="band"):
        measure.settling(time, output, measure.find_steps(time, source))


def test_settling_fails_without_a_step():
    time, source, output = step_record(100e-9, 150e-9)
    with pytest.raises(measure.MeasureError, match="does not step"):
        measure.find_steps(time, np.full_like(time, 0.9))
    with pytest.raises(measure.MeasureError, match="does not step|never leaves"):
        measure.settling(time, np.full_like(time, 0.9), measure.find_steps(time, source))


# Linear range

SLOPE = -50e3 / (50e3 + 50)


def compressed(source, bends=(0.85, -0.83), curves=(0.5, 1.0), centre=0.9, slope=SLOPE):
    """An inverting transfer whose slope falls by 3 curve (u - bend)^2 past each bend, u the input from centre."""
    u = np.asarray(source) - centre
    output = centre + slope * u
    for bend, curve, beyond in zip(bends, curves, (u > bends[0], u < bends[1])):
        output = output + np.where(beyond, curve * (u - bend) ** 3, 0.0)
    return output


def compressed_ends(tolerance=1e-3, bends=(0.85, -0.83), curves=(0.5, 1.0), centre=0.9):
    """Output levels where the slope error of compressed() reaches the tolerance, low end first."""
    inputs = [bend + way * math.sqrt(tolerance * abs(SLOPE) / (3 * curve))
              for bend, curve, way in zip(bends, curves, (1, -1))]
    return [float(compressed(np.array([centre + u]), bends, curves, centre)[0]) for u in inputs]


def cosine_sweep(step=0.008, top=1.8):
    """Input points as the swing bench sweeps them, closer together towards the rails."""
    return top / 2 * (1 - np.cos(np.pi * np.linspace(0, 1, int(round(1 / step)) + 1)))


@pytest.mark.parametrize("source, accuracy", [(np.linspace(0, 1.8, 1801), 2e-4), (cosine_sweep(), 1e-3)])
def test_linear_range_of_a_compressed_transfer(source, accuracy):
    low, high = compressed_ends()
    print(f"slope within 0.1% from {low:.4f} to {high:.4f} V")
    found = measure.linear_range(source, compressed(source), SLOPE, 1e-3, 0.9)
    assert found == pytest.approx((low, high), abs=accuracy)

    # Twice the tolerance moves each end by more than 5 mV
    wider = compressed_ends(2e-3)
    assert measure.linear_range(source, compressed(source), SLOPE, 2e-3, 0.9) == pytest.approx(wider, abs=accuracy)
    assert low - wider[0] > 0.005 and wider[1] - high > 0.005


def test_linear_range_ends_in_either_order():
    print("the bends swapped: the high end now lies nearer its rail than the low end")
    source = np.linspace(0, 1.8, 1801)
    output = compressed(source, bends=(0.83, -0.85), curves=(1.0, 0.5))
    expected = compressed_ends(bends=(0.83, -0.85), curves=(1.0, 0.5))
    assert measure.linear_range(source, output, SLOPE, 1e-3, 0.9) == pytest.approx(expected, abs=2e-4)
    assert expected[0] > 1.8 - expected[1]


def test_linear_range_of_a_non_inverting_transfer_fails():
    source = np.linspace(0, 1.8, 181)
    with pytest.raises(measure.MeasureError, match="200% off the ideal"):
        measure.linear_range(source, 1.8 - compressed(source), SLOPE, 1e-3, 0.9)


def test_linear_range_needs_both_ends_in_the_sweep():
    source = np.linspace(0, 1.8, 181)
    with pytest.raises(measure.MeasureError, match="end of the sweep"):
        measure.linear_range(source, 0.9 + SLOPE * (source - 0.9), SLOPE, 1e-3, 0.9)
    with pytest.raises(measure.MeasureError, match="end of the sweep"):
        measure.linear_range(source[:150], compressed(source[:150]), SLOPE, 1e-3, 0.9)


def test_linear_range_needs_an_increasing_input():
    source = np.linspace(1.8, 0, 181)
    with pytest.raises(measure.MeasureError, match="does not increase"):
        measure.linear_range(source, compressed(source), SLOPE, 1e-3, 0.9)


# Loop margins

def two_pole(frequency, low, first, second):
    s = 1j * frequency
    return low / ((1 + s / first) * (1 + s / second))


def test_two_pole_margins():
    print("T = 3000 / ((1 + s/1 kHz)(1 + s/5 MHz)): unity frequency and phase margin by formula")
    low, first, second = 3000.0, 1e3, 5e6
    frequency = np.logspace(0, 9, 1801)
    with pytest.raises(measure.MeasureError, match="never reaches -180"):
        measure.loop_margins(frequency, two_pole(frequency, low, first, second))

    # |T| = 1 where x^4 / (p1 p2)^2 + x^2 (1/p1^2 + 1/p2^2) + 1 - T0^2 = 0
    a, b, c = 1 / (first * second) ** 2, 1 / first**2 + 1 / second**2, 1 - low**2
    unity = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    margin = 180 - math.degrees(math.atan(unity / first) + math.atan(unity / second))

    # A third pole far out lets the phase reach -180 degrees
    third = 500e6
    loop = two_pole(frequency, low, first, second) / (1 + 1j * frequency / third)
    result = measure.loop_margins(frequency, loop)
    margin -= math.degrees(math.atan(unity / third))
    assert result.phase_margin == pytest.approx(margin, abs=0.05)
    assert result.unity_frequency == pytest.approx(unity, rel=2e-3)
    assert result.low_frequency_db == pytest.approx(20 * math.log10(low), abs=1e-3)


def test_three_equal_poles_gain_margin():
    print("T = 0.5 / (1 + s/p)^3: -180 deg at p sqrt(3), where |T| = 0.5/8")
    frequency = np.logspace(3, 10, 1401)
    loop = 0.5 * 8 / (1 + 1j * frequency / 1e8) ** 3
    result = measure.loop_margins(frequency, loop)
    assert result.phase_crossing_frequency == pytest.approx(1e8 * math.sqrt(3), rel=1e-3)
    assert result.gain_margin == pytest.approx(20 * math.log10(2), abs=0.01)
    unity = 1e8 * math.sqrt(4 ** (2 / 3) - 1)
    assert result.unity_frequency == pytest.approx(unity, rel=1e-3)
    assert result.phase_margin == pytest.approx(180 - 3 * math.degrees(math.atan(unity / 1e8)), abs=0.05)


def test_ngspice_case_margins():
    print("the ngspice case: T = 5 / (1 + s/100 MHz)^3, 20 points a decade")
    columns = measure.read_wrdata(CASES / "probe_ac.dat", ["t"], "frequency")
    result = measure.loop_margins(columns["frequency"], columns["t"])
    unity = 1e8 * math.sqrt(5 ** (2 / 3) - 1)
    assert result.unity_frequency == pytest.approx(unity, rel=2e-3)
    assert result.phase_margin == pytest.approx(180 - 3 * math.degrees(math.atan(unity / 1e8)), abs=0.1)
    assert result.gain_margin == pytest.approx(20 * math.log10(8 / 5), abs=0.05)


def test_positive_feedback_fails():
    frequency = np.logspace(0, 9, 901)
    with pytest.raises(measure.MeasureError, match="positive real"):
        measure.loop_margins(frequency, -two_pole(frequency, 3000.0, 1e3, 5e6))


def test_sweep_starting_above_the_first_pole_fails():
    frequency = np.logspace(4, 9, 501)
    with pytest.raises(measure.MeasureError, match="positive real"):
        measure.loop_margins(frequency, two_pole(frequency, 3000.0, 1e3, 5e6))


def test_loop_below_unity_fails():
    frequency = np.logspace(0, 9, 901)
    with pytest.raises(measure.MeasureError, match="below 1"):
        measure.loop_margins(frequency, two_pole(frequency, 0.5, 1e3, 5e6))


# Stage gains

@pytest.mark.parametrize("output, drive, inverting, expected", [
    (-2.0, 0.01, True, 20 * math.log10(200)),
    (3.0, 0.05, False, 20 * math.log10(60)),
    (0.5 + 0.01j, 1.0, False, 20 * math.log10(abs(0.5 + 0.01j))),
    (-4.0, 2.0j * 1e-3 + 0.1, True, 20 * math.log10(abs(-4.0 / (0.1 + 2e-3j)))),
])
def test_stage_gain_known(output, drive, inverting, expected):
    print(f"{output} over {drive}: {expected:.3f} dB")
    assert measure.stage_gain_db(output, drive, inverting, "stage") == pytest.approx(expected, abs=1e-9)


def test_stage_gain_sign_is_checked():
    print("a ratio of the wrong sign fails either way")
    with pytest.raises(measure.MeasureError, match="non-inverting"):
        measure.stage_gain_db(-2.0, 0.01, False, "stage2")
    with pytest.raises(measure.MeasureError, match="inverting"):
        measure.stage_gain_db(2.0, 0.01, True, "stage1")


def test_stage_gain_off_real_fails():
    ratio = 100 * np.exp(1j * math.radians(30))
    with pytest.raises(measure.MeasureError, match="phase 30.00 deg"):
        measure.stage_gain_db(ratio, 1.0, False, "stage")
    assert measure.stage_gain_db(ratio, 1.0, False, "stage", phase_tolerance_deg=31) == pytest.approx(40, abs=1e-9)


@pytest.mark.parametrize("output, drive", [(1.0, 0.0), (0.0, 1.0), (float("nan"), 1.0), (1.0, complex(0, math.inf))])
def test_stage_gain_unusable_fails(output, drive):
    with pytest.raises(measure.MeasureError):
        measure.stage_gain_db(output, drive, False, "stage")


def test_inner_margins_above_unity():
    print("T = 40 (jf/1 MHz) / ((1 + jf/2 MHz)^2 (1 + jf/20 MHz)^3) reaches -180 deg above unity")
    frequency = np.logspace(4, 10, 2401)
    loop = 40 * (1j * frequency / 1e6) / ((1 + 1j * frequency / 2e6) ** 2 * (1 + 1j * frequency / 20e6) ** 3)
    result = measure.inner_margins(frequency, loop)
    phase = np.degrees(np.unwrap(np.angle(loop)))
    magnitude = 20 * np.log10(np.abs(loop))
    crossing = np.interp(-180.0, phase[::-1], frequency[::-1])
    assert result.lower_frequency == pytest.approx(crossing, rel=1e-3)
    assert result.lower_db == pytest.approx(np.interp(crossing, frequency, magnitude), abs=0.01)
    assert result.lower_db > 0
    assert result.upper_db is None


def test_inner_margins_below_unity():
    frequency = np.logspace(5, 9, 1601)
    loop = 0.05 * (1j * frequency / 1e6) / (1 + 1j * frequency / 20e6) ** 4
    result = measure.inner_margins(frequency, loop)
    assert result.lower_db is None
    crossing = 20e6 * math.tan(math.radians(67.5))
    expected = -20 * math.log10(0.05 * crossing / 1e6 * math.cos(math.radians(67.5)) ** 4)
    assert result.upper_db == pytest.approx(expected, abs=0.01)
    assert result.upper_frequency == pytest.approx(crossing, rel=1e-3)


def test_points_per_decade():
    assert measure.points_per_decade(np.logspace(-1, 9, 2001)) == pytest.approx(200.0)
    with pytest.raises(measure.MeasureError, match="two positive"):
        measure.points_per_decade(np.array([0.0, 1.0]))


# Chopped mean

def chopped_record(offset, first_high, toggles=5, interval=8e-6, tau=0.4e-6, level=0.5):
    """A toggling state and an output that steps by twice the offset at each toggle and settles."""
    time = irregular_grid(interval * (toggles + 1), 20e-9)
    edges = [interval * (index + 1) for index in range(toggles)]
    state = np.zeros_like(time)
    output = np.full_like(time, level + (offset if first_high else -offset))
    high = first_high
    for edge in edges:
        high = not high
        after = time >= edge
        state[after] = 1.8 if high else 0.0
        target = level + (offset if high else -offset)
        output[after] = target - 2 * (target - level) * np.exp(-(time[after] - edge) / tau)
    if first_high:
        state[time < edges[0]] = 1.8
    return time, output, state


@pytest.mark.parametrize("first_high", [False, True])
@pytest.mark.parametrize("offset", [0.085, -0.02])
def test_chopped_mean_cancels_the_offset(first_high, offset):
    print(f"chopped mean, offset {offset} V, first state {'high' if first_high else 'low'}")
    time, output, state = chopped_record(offset, first_high)
    mean, first, second = measure.chopped_mean(time, output, state)
    assert mean == pytest.approx(0.5, abs=1e-7)
    assert abs(first - second) == pytest.approx(2 * abs(offset), rel=1e-5)


def test_chopped_mean_keeps_an_unchopped_error():
    print("an error common to both states stays in the mean")
    time, output, state = chopped_record(0.05, False)
    mean, _, _ = measure.chopped_mean(time, output + 0.003, state)
    assert mean == pytest.approx(0.503, abs=1e-7)


def test_chopped_mean_of_two_toggles():
    print("two toggles: the state before the first and the state between them")
    time, output, state = chopped_record(0.07, True, toggles=2)
    mean, first, second = measure.chopped_mean(time, output, state)
    assert mean == pytest.approx(0.5, abs=1e-7)
    assert first - second == pytest.approx(0.14, rel=1e-5)


def test_chopped_mean_needs_two_toggles():
    print("one toggle bounds no whole period, and fails")
    time, output, state = chopped_record(0.05, False, toggles=1)
    with pytest.raises(measure.MeasureError, match="fewer than the 2"):
        measure.chopped_mean(time, output, state)


def test_chopped_mean_needs_the_first_window_recorded():
    print("a record that starts inside the first state's window fails")
    time, output, state = chopped_record(0.05, False, toggles=2)
    inside = time > 7e-6
    with pytest.raises(measure.MeasureError, match="within its"):
        measure.chopped_mean(time[inside], output[inside], state[inside])


def test_chopped_mean_of_a_held_state_fails():
    print("a state that never toggles fails")
    time, output, _ = chopped_record(0.05, False)
    with pytest.raises(measure.MeasureError, match="does not step"):
        measure.chopped_mean(time, output, np.zeros_like(time))
