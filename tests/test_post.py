"""Post script tests"""

# Each test writes its data files into a temporary folder, in the format of ngspice's wrdata, and runs the post
# script on it as signoff does. Two cases are ngspice's own output, kept in tests/cases/measure.

import math
import os
import pathlib
import shutil
import subprocess
import sys

import numpy as np
import pytest

from wrdata import write_wrdata

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "measure"
FREQUENCY = 10e3
OMEGA = 2 * math.pi * FREQUENCY
M1 = -50e3 / (50e3 + 50)
M4 = -80e3 / (20e3 + 50)


def irregular_grid(stop, longest, seed=1, breakpoints=()):
    """Time points as a transient simulator takes them: steps of 1 ns to longest, and every breakpoint."""
    random = np.random.default_rng(seed)
    mean = (longest - 1e-9) / math.log(longest / 1e-9)
    steps = np.exp(random.uniform(math.log(1e-9), math.log(longest), int(2 * stop / mean) + 100))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    inside = [point for point in breakpoints if point < stop]
    return np.unique(np.concatenate((time[time < stop], [stop], inside)))


def run(script, folder):
    """Run a post script as signoff does; (exit code, {figure: value}, output)."""
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), OPENBLAS_NUM_THREADS="1")
    done = subprocess.run([sys.executable, f"benches/{script}.py"], cwd=ROOT, env=environment, capture_output=True,
                          text=True, timeout=120)
    figures = {}
    for line in done.stdout.split("\n"):
        name, equals, value = line.partition(" = ")
        if equals:
            figures[name.strip()] = float(value)
    print(done.stdout + done.stderr)
    return done.returncode, figures, done.stdout + done.stderr


def fails(script, folder, message):
    code, figures, output = run(script, folder)
    assert code != 0
    assert not figures
    assert message in output


def garble(path):
    lines = path.read_text().split("\n")
    fields = lines[len(lines) // 2].split()
    fields[1] = "1.0e-0x3"
    lines[len(lines) // 2] = " " + "  ".join(fields)
    path.write_text("\n".join(lines))


# function

def function_record(folder, gain_m1, gain_m4, switch=1.4e-3, stop=2.6e-3):
    """Supply ramp, -1 range up to switch, -4 after it; each gain complex, the output settling after the switch."""
    time = irregular_grid(stop, 1e-6, seed=11, breakpoints=[switch, switch + 10e-9])
    vcm = np.where(time < 20e-6, 0.9 * time / 20e-6, 0.9)
    source = 0.1 * np.sin(OMEGA * time)
    phasor = np.where(time <= switch, gain_m1, gain_m4)
    output = 0.1 * np.abs(phasor) * np.sin(OMEGA * time + np.angle(phasor))
    output += np.where(time > switch, 0.05 * np.exp(-(time - switch) / 20e-6), 0.0)
    level = 1.8 * np.clip((time - switch) / 10e-9, 0, 1) * np.minimum(time / 20e-6, 1)
    write_wrdata(folder / "function.dat", ("time", time),
                 {"v(src)": source + vcm, "v(vcm)": vcm, "v(vout)": output + vcm, "v(range)": level})


def chopped_record(folder, error_pct, offset=0.06, first_high=False, toggles=2, interval=8e-6):
    """Range -16 with a DC input: the output steps by twice the offset at each chopper toggle and settles."""
    time = irregular_grid(interval * (toggles + 0.5), 50e-9, seed=12,
                          breakpoints=[interval * (index + 1) for index in range(toggles)])
    vcm = np.full_like(time, 0.9)
    source = np.full_like(time, -0.5 / 16 * 1.011)
    level = source * -16 * (1 + error_pct / 100)
    state = np.zeros_like(time)
    sign = np.ones_like(time)
    high = first_high
    for index in range(toggles + 1):
        inside = time >= interval * index
        state[inside] = 1.8 if high else 0.0
        sign[inside] = 1 if high else -1
        high = not high
    since = np.mod(time, interval)
    output = level + sign * offset * (1 - 2 * np.exp(-since / 0.3e-6))
    write_wrdata(folder / "function16.dat", ("time", time),
                 {"v(vin)": source + vcm, "v(vcm)": vcm, "v(vout)": output + vcm, "v(chopstate)": state})


def lagging(ideal, error_pct, lag_deg):
    return ideal * (1 + error_pct / 100) * np.exp(-1j * math.radians(lag_deg))


@pytest.mark.parametrize("error_m1, error_m4", [(-0.2, 0.3), (0.4, -0.1)])
def test_function_errors(tmp_path, error_m1, error_m4):
    print(f"gain errors {error_m1}% in -1 and {error_m4}% in -4, each output lagging")
    function_record(tmp_path, lagging(M1, error_m1, 0.3), lagging(M4, error_m4, 1.2))
    code, figures, _ = run("function", tmp_path)
    assert code == 0
    assert figures["err_m1_pct"] == pytest.approx(error_m1, abs=1e-4)
    assert figures["err_m4_pct"] == pytest.approx(error_m4, abs=1e-4)
    assert figures["err_pct"] == pytest.approx(max(abs(error_m1), abs(error_m4)), abs=1e-4)


def test_function_non_inverting_output_is_a_huge_error(tmp_path):
    function_record(tmp_path, lagging(M1, 0, 0.3), lagging(-M4, 0, 1.2))
    code, figures, _ = run("function", tmp_path)
    assert code == 0
    assert figures["err_m4_pct"] == pytest.approx(-200, abs=1e-3)
    assert figures["err_pct"] == pytest.approx(200, abs=1e-3)


def test_function_short_segment_fails(tmp_path):
    function_record(tmp_path, M1, M4, switch=2.5e-3)
    fails("function", tmp_path, "fewer than two periods")


def test_function_range_never_high_fails(tmp_path):
    function_record(tmp_path, M1, M4, switch=3e-3)
    fails("function", tmp_path, "start low and end high")


def test_function_missing_and_garbled(tmp_path):
    fails("function", tmp_path, "function.dat: missing")
    function_record(tmp_path, M1, M4)
    garble(tmp_path / "function.dat")
    fails("function", tmp_path, "non-numeric")


def test_function_missing_column(tmp_path):
    time = irregular_grid(1e-3, 1e-6)
    write_wrdata(tmp_path / "function.dat", ("time", time), {"v(src)": time, "v(vcm)": time, "v(vout)": time})
    fails("function", tmp_path, "no column 'v(range)'")

# function16

@pytest.mark.parametrize("error, offset, first_high", [(0.3, 0.06, False), (-0.15, -0.02, True)])
def test_function16_error(tmp_path, error, offset, first_high):
    print(f"range -16: gain error {error}%, offset {offset} V at the output, first state high: {first_high}")
    chopped_record(tmp_path, error, offset, first_high)
    code, figures, _ = run("function16", tmp_path)
    assert code == 0
    assert figures["err_m16_pct"] == pytest.approx(error, abs=1e-4)
    assert figures["vos_state_out_mv"] == pytest.approx(1e3 * abs(offset), rel=1e-4)


def test_function16_needs_two_toggles(tmp_path):
    chopped_record(tmp_path, 0.1, toggles=1)
    fails("function16", tmp_path, "fewer than the 2")


def test_function16_missing_and_garbled(tmp_path):
    fails("function16", tmp_path, "function16.dat: missing")
    chopped_record(tmp_path, 0.1)
    garble(tmp_path / "function16.dat")
    fails("function16", tmp_path, "non-numeric")



# thd

def distorted(time, levels_dbc, amplitude, vcm=0.9, frequency=FREQUENCY):
    omega = 2 * math.pi * frequency
    phases = [0.0, 0.0, 0.4, -1.1, 2.0, 0.7]
    values = vcm + amplitude * np.sin(omega * time)
    for n, level in levels_dbc.items():
        values += amplitude * 10 ** (level / 20) * np.cos(n * omega * time + phases[n])
    return values


def thd_record(path, levels, seed, frequency=FREQUENCY, stop=None):
    """A thd bench record: 400 us at 10 kHz, 25 us at 100 kHz, unless stop is given."""
    if stop is None:
        stop = 4 / frequency if frequency == FREQUENCY else 2.5 / frequency
    time = irregular_grid(stop, min(1e-6, 0.01 / frequency), seed=seed)
    source = 0.9 + 0.125 * np.sin(2 * math.pi * frequency * time + math.pi)
    write_wrdata(path, ("time", time), {"v(src)": source, "v(vcm)": np.full_like(time, 0.9),
                                         "v(vout)": distorted(time, levels, 0.5, frequency=frequency)})


def thd_records(folder, levels):
    """The four records, {name: levels}, named m1, m4, m1_100k and m4_100k."""
    for seed, (name, each) in enumerate(levels.items(), start=12):
        thd_record(folder / f"thd_{name}.dat", each, seed, 100e3 if name.endswith("_100k") else FREQUENCY)


def total(*levels):
    return 10 * math.log10(sum(10 ** (level / 10) for level in levels))


THD_LEVELS = {"m1": {2: -80.0, 3: -75.0}, "m4": {3: -72.0, 5: -85.0},
              "m1_100k": {2: -83.0, 4: -95.0}, "m4_100k": {2: -78.0, 3: -88.0}}


def test_thd(tmp_path):
    print("10 kHz: HD2 -80, HD3 -75 dBc (-1); HD3 -72, HD5 -85 dBc (-4)")
    print("100 kHz: HD2 -83, HD4 -95 dBc (-1); HD2 -78, HD3 -88 dBc (-4)")
    thd_records(tmp_path, THD_LEVELS)
    code, figures, _ = run("thd", tmp_path)
    assert code == 0
    assert figures["thd_m1_dbc"] == pytest.approx(total(-80, -75), abs=0.01)
    assert figures["thd_m4_dbc"] == pytest.approx(total(-72, -85), abs=0.01)
    assert figures["thd_m1_100k_dbc"] == pytest.approx(total(-83, -95), abs=0.01)
    assert figures["thd_m4_100k_dbc"] == pytest.approx(total(-78, -88), abs=0.01)
    for name in ("m1", "m4", "m1_100k", "m4_100k"):
        assert figures[f"thd_floor_{name}_dbc"] < -100


def test_thd_100k_records_are_not_swapped(tmp_path):
    print("the 100 kHz records swapped between the ranges swap their figures")
    levels = dict(THD_LEVELS, m1_100k=THD_LEVELS["m4_100k"], m4_100k=THD_LEVELS["m1_100k"])
    thd_records(tmp_path, levels)
    code, figures, _ = run("thd", tmp_path)
    assert code == 0
    assert figures["thd_m1_100k_dbc"] == pytest.approx(total(-78, -88), abs=0.01)
    assert figures["thd_m4_100k_dbc"] == pytest.approx(total(-83, -95), abs=0.01)


def test_thd_of_the_ngspice_case(tmp_path):
    print("the ngspice case in both 10 kHz files: THD -59.00 dBc by formula")
    thd_records(tmp_path, {"m1_100k": {2: -90.0}, "m4_100k": {2: -90.0}})
    shutil.copy(CASES / "probe_tran.dat", tmp_path / "thd_m1.dat")
    shutil.copy(CASES / "probe_tran.dat", tmp_path / "thd_m4.dat")
    code, figures, _ = run("thd", tmp_path)
    fundamental, second, third = 0.5 - 3 * 0.016 * 0.5**3 / 4, 0.002 * 0.5**2 / 2, 0.016 * 0.5**3 / 4
    expected = 10 * math.log10((second**2 + third**2) / fundamental**2)
    assert code == 0
    assert figures["thd_m1_dbc"] == pytest.approx(expected, abs=0.01)
    assert figures["thd_m4_dbc"] == pytest.approx(expected, abs=0.01)
    assert figures["thd_floor_m1_dbc"] < -100


def test_thd_missing_garbled_short(tmp_path):
    thd_records(tmp_path, {"m1": {3: -75.0}, "m1_100k": {3: -85.0}, "m4_100k": {3: -85.0}})
    fails("thd", tmp_path, "thd_m4.dat: missing")
    thd_record(tmp_path / "thd_m4.dat", {3: -75.0}, 13)
    garble(tmp_path / "thd_m4.dat")
    fails("thd", tmp_path, "non-numeric")
    time = irregular_grid(150e-6, 1e-6)
    write_wrdata(tmp_path / "thd_m4.dat", ("time", time), {"v(src)": time, "v(vcm)": time, "v(vout)": time})
    fails("thd", tmp_path, "fewer than 2 whole periods")


def test_thd_100k_missing_garbled_short(tmp_path):
    thd_records(tmp_path, {"m1": {3: -75.0}, "m4": {3: -75.0}, "m1_100k": {3: -85.0}})
    fails("thd", tmp_path, "thd_m4_100k.dat: missing")
    thd_record(tmp_path / "thd_m4_100k.dat", {3: -85.0}, 15, 100e3)
    garble(tmp_path / "thd_m4_100k.dat")
    fails("thd", tmp_path, "non-numeric")
    thd_record(tmp_path / "thd_m4_100k.dat", {3: -85.0}, 15, 100e3, stop=15e-6)
    fails("thd", tmp_path, "fewer than 2 whole periods of 100000 Hz")


# iq

def iq_record(path, currents_ua, supplies=(1.62, 1.8, 1.98)):
    write_wrdata(path, ("supply", np.array(supplies)), {"iq": 1e-6 * np.array(currents_ua)})


@pytest.mark.parametrize("currents, spread", [((160.0, 200.0, 220.0), 20.0), ((190.0, 200.0, 244.0), 22.0)])
def test_iq(tmp_path, currents, spread):
    print(f"output PMOS {currents} uA at 1.62, 1.80, 1.98 V: spread {spread}%")
    iq_record(tmp_path / "iq.dat", currents)
    code, figures, _ = run("iq", tmp_path)
    assert code == 0
    assert figures["iq_162_ua"] == pytest.approx(currents[0], rel=1e-6)
    assert figures["iq_180_ua"] == pytest.approx(currents[1], rel=1e-6)
    assert figures["iq_198_ua"] == pytest.approx(currents[2], rel=1e-6)
    assert figures["iq_spread_pct"] == pytest.approx(spread, abs=1e-4)


def test_iq_sweep_short_of_a_supply_fails(tmp_path):
    iq_record(tmp_path / "iq.dat", (160.0, 200.0, 220.0), supplies=(1.62, 1.8, 1.97))
    fails("iq", tmp_path, "within 0.001 of 1.98")


def test_iq_dead_stage_fails(tmp_path):
    iq_record(tmp_path / "iq.dat", (0.0, 200.0, 220.0))
    fails("iq", tmp_path, "carries 0 uA at 1.62 V")


def test_iq_missing_and_garbled(tmp_path):
    fails("iq", tmp_path, "iq.dat: missing")
    iq_record(tmp_path / "iq.dat", (160.0, 200.0, 220.0))
    path = tmp_path / "iq.dat"
    lines = path.read_text().split("\n")
    lines[2] = lines[2].replace("e-04", "e-0x4")
    path.write_text("\n".join(lines))
    fails("iq", tmp_path, "non-numeric")


# stage3_hd

def test_stage3_hd(tmp_path):
    print("GN 23 mV with HD2 -47 and HD3 -52 dBc, a clean 1 Vpp output")
    time = irregular_grid(300e-6, 1e-6, seed=14)
    write_wrdata(tmp_path / "stage3_hd.dat", ("time", time),
                 {"gn": distorted(time, {2: -47.0, 3: -52.0, 4: -70.0}, 0.023, vcm=0.6),
                  "v(vout)": distorted(time, {}, 0.5, vcm=0.9),
                  "v(vcm)": np.full_like(time, 0.9)})
    code, figures, _ = run("stage3_hd", tmp_path)
    assert code == 0
    assert figures["hd2_dbc"] == pytest.approx(-47.0, abs=0.01)
    assert figures["hd3_dbc"] == pytest.approx(-52.0, abs=0.01)
    assert figures["gn_pp_mv"] == pytest.approx(46.0, rel=1e-4)
    assert figures["vout_pp_v"] == pytest.approx(1.0, rel=1e-5)


def test_stage3_hd_missing_and_garbled(tmp_path):
    fails("stage3_hd", tmp_path, "stage3_hd.dat: missing")
    time = irregular_grid(300e-6, 1e-6, seed=14)
    write_wrdata(tmp_path / "stage3_hd.dat", ("time", time),
                 {"gn": distorted(time, {2: -47.0}, 0.023), "v(vout)": distorted(time, {}, 0.5),
                  "v(vcm)": np.full_like(time, 0.9)})
    garble(tmp_path / "stage3_hd.dat")
    fails("stage3_hd", tmp_path, "non-numeric")


# swing

def swing_record(path, bends=(0.85, -0.83), curves=(0.5, 1.0), vdd=1.8, slope=M1, supply_step=0.0):
    """The swing bench's sweep of an inverting transfer whose slope falls by 3 curve (u - bend)^2 past each bend."""
    sweep = np.linspace(0, 1, 126)
    source = vdd / 2 * (1 - np.cos(np.pi * sweep))
    u = source - vdd / 2
    output = vdd / 2 + slope * u
    output += np.where(u > bends[0], curves[0] * (u - bends[0]) ** 3, 0.0)
    output += np.where(u < bends[1], curves[1] * (u - bends[1]) ** 3, 0.0)
    write_wrdata(path, ("v-sweep", sweep), {"v(src)": source, "v(vdd)": vdd + supply_step * (sweep > 0.5),
                                             "v(vcm)": np.full_like(sweep, vdd / 2), "v(vout)": output})


def swing_end(bend, curve, way, vdd=1.8):
    u = bend + way * math.sqrt(1e-3 * abs(M1) / (3 * curve))
    return vdd / 2 + M1 * u + curve * (u - bend) ** 3


@pytest.mark.parametrize("bends, curves", [((0.85, -0.83), (0.5, 1.0)), ((0.83, -0.85), (1.0, 0.5))])
def test_swing(tmp_path, bends, curves):
    low, high = swing_end(bends[0], curves[0], 1), swing_end(bends[1], curves[1], -1)
    print(f"slope within 0.1% of the chain's from {low:.4f} to {high:.4f} V")
    swing_record(tmp_path / "swing.dat", bends, curves)
    code, figures, _ = run("swing", tmp_path)
    assert code == 0
    assert figures["swing_low_v"] == pytest.approx(low, abs=1e-3)
    assert figures["swing_high_v"] == pytest.approx(high, abs=1e-3)
    assert figures["swing_from_vdd_v"] == pytest.approx(1.8 - high, abs=1e-3)
    assert figures["swing_vpp"] == pytest.approx(high - low, abs=1e-3)


def test_swing_non_inverting_fails(tmp_path):
    swing_record(tmp_path / "swing.dat", slope=-M1)
    fails("swing", tmp_path, "200% off the ideal")


def test_swing_moving_supply_fails(tmp_path):
    swing_record(tmp_path / "swing.dat", supply_step=0.01)
    fails("swing", tmp_path, "VDD or VCM moves")


def test_swing_missing_and_garbled(tmp_path):
    fails("swing", tmp_path, "swing.dat: missing")
    swing_record(tmp_path / "swing.dat")
    garble(tmp_path / "swing.dat")
    fails("swing", tmp_path, "non-numeric")


# settle

def settle_record(folder, first_tau, second_tau, first_up=True, invert=True, stop=12e-6):
    """Source steps at 2 us and 7 us with 10 ns edges; the output steps 1 V the other way and settles exponentially."""
    edges = [2e-6, 2e-6 + 10e-9, 7e-6, 7e-6 + 10e-9]
    time = irregular_grid(stop, 5e-9, seed=15, breakpoints=edges)
    direction = 1 if first_up else -1
    pulse = np.clip((time - 2e-6) / 10e-9, 0, 1) - np.clip((time - 7e-6) / 10e-9, 0, 1)
    source = 0.9 + direction * 0.25 * pulse
    output = np.full_like(time, 0.9)
    sign = -1 if invert else 1
    for at, tau, size in ((2e-6, first_tau, sign * direction), (7e-6, second_tau, -sign * direction)):
        after = time > at
        output[after] += size * (1 - np.exp(-(time[after] - at) / tau))
    floating_p = np.where(time < 1e-6, 5e-6, 60e-6 - 25e-6 * pulse)
    floating_n = -(60e-6 - 40e-6 * pulse * (time > 3e-6))
    write_wrdata(folder / "settle.dat", ("time", time),
                 {"v(src)": source, "v(vout)": output, "i_float_p": floating_p, "i_float_n": floating_n})


@pytest.mark.parametrize("first_up", [True, False])
@pytest.mark.parametrize("first_tau, second_tau", [(100e-9, 150e-9), (150e-9, 100e-9)])
def test_settle(tmp_path, first_up, first_tau, second_tau):
    settle_record(tmp_path, first_tau, second_tau, first_up)
    code, figures, _ = run("settle", tmp_path)
    assert code == 0

    # The output falls when the source rises
    fall_tau, rise_tau = (first_tau, second_tau) if first_up else (second_tau, first_tau)
    assert figures["t_settle_fall_us"] == pytest.approx(fall_tau * math.log(1000) * 1e6, rel=0.01)
    assert figures["t_settle_rise_us"] == pytest.approx(rise_tau * math.log(1000) * 1e6, rel=0.01)
    assert figures["t_settle_us"] == pytest.approx(150e-9 * math.log(1000) * 1e6, rel=0.01)
    assert figures["ifloat_min_ua"] == pytest.approx(20.0, rel=1e-9)


def test_settle_non_inverting_fails(tmp_path):
    settle_record(tmp_path, 100e-9, 150e-9, invert=False)
    fails("settle", tmp_path, "must invert")


def test_settle_unsettled_fails(tmp_path):
    settle_record(tmp_path, 100e-9, 1.5e-6)
    fails("settle", tmp_path, "band")


def test_settle_missing_and_garbled(tmp_path):
    fails("settle", tmp_path, "settle.dat: missing")
    settle_record(tmp_path, 100e-9, 150e-9)
    garble(tmp_path / "settle.dat")
    fails("settle", tmp_path, "non-numeric")


def test_settle_needs_two_steps(tmp_path):
    print("a source that ramps up with the supply before its steps is refused")
    settle_record(tmp_path, 100e-9, 150e-9)
    path = tmp_path / "settle.dat"
    lines = path.read_text().split("\n")
    rows = [line.split() for line in lines[1:] if line.strip()]
    for row in rows:
        at = float(row[0])
        if at < 1e-6:
            row[1] = f"{0.9 * at / 1e-6:.12e}"
    path.write_text(lines[0] + "\n" + "\n".join(" " + "  ".join(row) for row in rows) + "\n")
    fails("settle", tmp_path, "not one up and one down")


# overload

def overload_record(path, towards, delay, tau, beyond=1.5, invert=True, stop=12e-6):
    """Range -4 source taking the ideal output beyond times the rail's distance from VCM for 1 to 4 us; the output
    holds 2 mV inside that rail, then leaves it delay after the release and settles to VCM with tau."""
    edges = [1e-6, 1e-6 + 10e-9, 4e-6, 4e-6 + 10e-9]
    time = irregular_grid(stop, 5e-9, seed=16, breakpoints=edges)
    vcm = 0.9
    pulse = np.clip((time - 1e-6) / 10e-9, 0, 1) - np.clip((time - 4e-6) / 10e-9, 0, 1)
    source = vcm + pulse * towards * beyond * vcm / M4
    sign = 1 if invert else -1
    rail = vcm + sign * towards * (vcm - 0.002)
    output = np.where(time < 1e-6, vcm, rail + (vcm - rail) * np.exp(-np.maximum(time - 1e-6, 0) / 50e-9))
    leaving = time > 4e-6 + delay
    output[leaving] = vcm + (rail - vcm) * np.exp(-(time[leaving] - 4e-6 - delay) / tau)
    write_wrdata(path, ("time", time), {"v(src)": source, "v(vcm)": np.full_like(time, vcm), "v(vout)": output})


@pytest.mark.parametrize("high, low", [((0.1e-6, 100e-9), (0.3e-6, 150e-9)), ((0.3e-6, 150e-9), (0.1e-6, 100e-9))])
def test_overload(tmp_path, high, low):
    print(f"from VDD: {high[0] * 1e6:.1f} us at the rail, tau {high[1] * 1e9:.0f} ns; from VSS: {low[0] * 1e6:.1f} us, "
          f"tau {low[1] * 1e9:.0f} ns")
    overload_record(tmp_path / "overload_high.dat", 1, *high)
    overload_record(tmp_path / "overload_low.dat", -1, *low)
    code, figures, _ = run("overload", tmp_path)
    assert code == 0

    # Timed from the start of the release edge: the time at the rail, then 0.1% of an exponential
    fall, rise = (delay + tau * math.log(1000) for delay, tau in (high, low))
    assert figures["overload_fall_us"] == pytest.approx(fall * 1e6, rel=0.01)
    assert figures["overload_rise_us"] == pytest.approx(rise * 1e6, rel=0.01)
    assert figures["overload_us"] == pytest.approx(max(fall, rise) * 1e6, rel=0.01)


def test_overload_inside_the_rails_fails(tmp_path):
    print("an ideal output 0.9 times the rail's distance from VCM is no overload")
    overload_record(tmp_path / "overload_high.dat", 1, 0.1e-6, 100e-9)
    overload_record(tmp_path / "overload_low.dat", -1, 0.1e-6, 100e-9, beyond=0.9)
    fails("overload", tmp_path, "0.90 times the distance to the rail, not beyond the VSS rail")


def test_overload_at_the_wrong_rail_fails(tmp_path):
    overload_record(tmp_path / "overload_high.dat", -1, 0.1e-6, 100e-9)
    overload_record(tmp_path / "overload_low.dat", -1, 0.1e-6, 100e-9)
    fails("overload", tmp_path, "not beyond the VDD rail")


def test_overload_non_inverting_fails(tmp_path):
    overload_record(tmp_path / "overload_high.dat", 1, 0.1e-6, 100e-9, invert=False)
    overload_record(tmp_path / "overload_low.dat", -1, 0.1e-6, 100e-9)
    fails("overload", tmp_path, "must invert")


def test_overload_without_release_fails(tmp_path):
    overload_record(tmp_path / "overload_high.dat", 1, 0.1e-6, 100e-9)
    overload_record(tmp_path / "overload_low.dat", -1, 0.1e-6, 100e-9, stop=3.5e-6)
    fails("overload", tmp_path, "makes 1 steps, not one there and one back")


def test_overload_unsettled_fails(tmp_path):
    overload_record(tmp_path / "overload_high.dat", 1, 0.1e-6, 2e-6)
    overload_record(tmp_path / "overload_low.dat", -1, 0.1e-6, 100e-9)
    fails("overload", tmp_path, "band")


def test_overload_missing_and_garbled(tmp_path):
    overload_record(tmp_path / "overload_high.dat", 1, 0.1e-6, 100e-9)
    fails("overload", tmp_path, "overload_low.dat: missing")
    overload_record(tmp_path / "overload_low.dat", -1, 0.1e-6, 100e-9)
    garble(tmp_path / "overload_low.dat")
    fails("overload", tmp_path, "non-numeric")


# rangetime

def rangetime_record(path, first_tau, second_tau, first_up=True, gains=(M1, M4), drive=-0.1, stop=12e-6):
    """Range pin edges at 2 us and 7 us, 10 ns each; the output settles exponentially to VCM + gain x drive."""
    edges = [2e-6, 2e-6 + 10e-9, 7e-6, 7e-6 + 10e-9]
    time = irregular_grid(stop, 5e-9, seed=17, breakpoints=edges)
    pulse = np.clip((time - 2e-6) / 10e-9, 0, 1) - np.clip((time - 7e-6) / 10e-9, 0, 1)
    high = pulse if first_up else 1 - pulse
    levels = [0.9 + gain * drive for gain in gains]
    start = levels[0] if first_up else levels[1]
    output = np.full_like(time, start)
    targets = (levels[1], levels[0]) if first_up else (levels[0], levels[1])
    for at, tau, target in ((2e-6, first_tau, targets[0]), (7e-6, second_tau, targets[1])):
        after = time > at
        output[after] = target + (output[after][0] - target) * np.exp(-(time[after] - at) / tau)
    write_wrdata(path, ("time", time), {"v(range)": 1.8 * high, "v(src)": np.full_like(time, 0.9 + drive),
                                         "v(vcm)": np.full_like(time, 0.9), "v(vout)": output})


@pytest.mark.parametrize("first_up", [True, False])
@pytest.mark.parametrize("first_tau, second_tau", [(100e-9, 50e-9), (50e-9, 100e-9)])
def test_rangetime(tmp_path, first_up, first_tau, second_tau):
    print(f"range pin first {'up' if first_up else 'down'}, taus {first_tau * 1e9:.0f} then {second_tau * 1e9:.0f} ns")
    rangetime_record(tmp_path / "rangetime.dat", first_tau, second_tau, first_up)
    code, figures, _ = run("rangetime", tmp_path)
    assert code == 0
    up_tau, down_tau = (first_tau, second_tau) if first_up else (second_tau, first_tau)
    assert figures["range_up_us"] == pytest.approx(up_tau * math.log(1000) * 1e6, rel=0.01)
    assert figures["range_down_us"] == pytest.approx(down_tau * math.log(1000) * 1e6, rel=0.01)
    assert figures["range_switch_us"] == pytest.approx(100e-9 * math.log(1000) * 1e6, rel=0.01)


def test_rangetime_swapped_ranges_fail(tmp_path):
    print("a range pin whose high level selects -1 is refused")
    rangetime_record(tmp_path / "rangetime.dat", 100e-9, 50e-9, gains=(M4, M1))
    fails("rangetime", tmp_path, "with the range pin low the gain is -3.99")


def test_rangetime_non_inverting_fails(tmp_path):
    rangetime_record(tmp_path / "rangetime.dat", 100e-9, 50e-9, gains=(-M1, -M4))
    fails("rangetime", tmp_path, "the gain is 0.99")


def test_rangetime_source_at_vcm_fails(tmp_path):
    rangetime_record(tmp_path / "rangetime.dat", 100e-9, 50e-9, drive=0.0)
    fails("rangetime", tmp_path, "too close")


def test_rangetime_unsettled_fails(tmp_path):
    rangetime_record(tmp_path / "rangetime.dat", 100e-9, 1e-6)
    fails("rangetime", tmp_path, "band")


def test_rangetime_missing_and_garbled(tmp_path):
    fails("rangetime", tmp_path, "rangetime.dat: missing")
    rangetime_record(tmp_path / "rangetime.dat", 100e-9, 50e-9)
    garble(tmp_path / "rangetime.dat")
    fails("rangetime", tmp_path, "non-numeric")


# openloop

BETA_M4 = (20e3 + 50) / (100e3 + 50)
A0_M4_DB = 20 * math.log10(2e4 / BETA_M4)


def loop_file(path, low, poles, count=20):
    frequency = np.logspace(0, 10, 10 * count + 1)
    loop = low * np.ones(len(frequency), dtype=complex)
    for pole in poles:
        loop /= 1 + 1j * frequency / pole
    write_wrdata(path, ("frequency", frequency), {"t": loop})


def stages_file(path, gains, start=0.1, pole=20.0):
    """Node voltages of the closed loop: INN carries the error, each stage multiplies it by its signed gain and
    one pole at pole Hz."""
    frequency = np.logspace(math.log10(start), math.log10(start) + 2, 21)
    lag = 1 / (1 + 1j * frequency / pole)
    inn = 1.4e-5 / lag
    out1 = gains[0] * (0 - inn) * lag
    gn = gains[1] * out1
    vout = gains[2] * gn
    write_wrdata(path, ("frequency", frequency), {"v(vcm)": np.zeros(len(frequency), dtype=complex),
                                                   "v(x1.inn)": inn, "v(x1.xcore.out1)": out1,
                                                   "v(gn)": gn, "v(x)": vout})


def stages_for(a0_db, apart_db):
    """stage1 -200, stage2 50 and stage3 whatever puts the sum apart_db from a0_db, with the architecture's signs."""
    return (-200.0, 50.0, -10 ** ((a0_db + apart_db) / 20) / (200.0 * 50.0))


INNER_POLE = 20e6
INNER_CROSSING = INNER_POLE * math.tan(math.radians(67.5))


def inner_file(path, margin_db, count=400):
    """T = (jf / f0) / (1 + jf / 20 MHz)^4: +90 deg at low frequency, -180 deg at 20 MHz tan(67.5 deg), where
    f0 puts |T| at margin_db (above unity when positive)."""
    frequency = np.logspace(5, 9, 4 * count + 1)
    f0 = INNER_CROSSING * math.cos(math.radians(67.5)) ** 4 / 10 ** (margin_db / 20)
    loop = (1j * frequency / f0) / (1 + 1j * frequency / INNER_POLE) ** 4
    write_wrdata(path, ("frequency", frequency), {"t": loop})


def loop_and_stages(folder, apart_db=0.0, inner_db=(14.0, 12.0, 16.0)):
    loop_file(folder / "loop_m1.dat", 5.0, [1e8, 1e8, 1e8], count=200)
    loop_file(folder / "loop_m4.dat", 2e4, [100.0, 4e6, 4e6], count=200)
    loop_file(folder / "loop_m16.dat", 5e3, [100.0, 4e6, 4e6], count=200)
    stages_file(folder / "stages.dat", stages_for(A0_M4_DB, apart_db))
    for name, margin in zip(["low", "mid", "high"], inner_db):
        inner_file(folder / f"inner_{name}.dat", margin)


def unity_of_two_poles(low, pole):
    """Unity-gain frequency of low / ((1 + s/100 Hz)(1 + s/pole)^2), well above 100 Hz."""
    unity = low * 100
    for _ in range(50):
        unity = low * 100 / (1 + (unity / pole) ** 2)
    return unity


def test_openloop(tmp_path):
    print("-1 range: 5 / (1 + s/100 MHz)^3; -4 range: 2e4 / ((1 + s/100 Hz)(1 + s/4 MHz)^2); -16 range: 5e3 / (...)")
    loop_and_stages(tmp_path)
    code, figures, _ = run("openloop", tmp_path)
    assert code == 0

    unity = 1e8 * math.sqrt(5 ** (2 / 3) - 1)
    assert figures["ugf_m1_mhz"] == pytest.approx(unity / 1e6, rel=2e-3)
    assert figures["pm_m1_deg"] == pytest.approx(180 - 3 * math.degrees(math.atan(unity / 1e8)), abs=0.1)
    assert figures["gm_m1_db"] == pytest.approx(20 * math.log10(8 / 5), abs=0.05)

    # -4 range: -180 deg where the two poles at 4 MHz give 90, |T| there 2e4 / (f/100) / 2
    assert figures["gm_m4_db"] == pytest.approx(20 * math.log10(2 * 4e6 / 100 / 2e4), abs=0.05)
    unity = unity_of_two_poles(2e4, 4e6)
    assert figures["ugf_m4_mhz"] == pytest.approx(unity / 1e6, rel=2e-3)
    assert figures["pm_m4_deg"] == pytest.approx(90 - 2 * math.degrees(math.atan(unity / 4e6)), abs=0.1)

    # -16 range: the same poles at a quarter of the gain
    assert figures["gm_m16_db"] == pytest.approx(20 * math.log10(2 * 4e6 / 100 / 5e3), abs=0.05)
    unity = unity_of_two_poles(5e3, 4e6)
    assert figures["ugf_m16_mhz"] == pytest.approx(unity / 1e6, rel=2e-3)
    assert figures["pm_m16_deg"] == pytest.approx(90 - 2 * math.degrees(math.atan(unity / 4e6)), abs=0.1)
    assert figures["a0_db"] == pytest.approx(20 * math.log10(2e4 * (100e3 + 50) / (20e3 + 50)), abs=1e-3)


@pytest.mark.parametrize("apart_db", [0.0, 6.0206, -6.0206, 0.3])
def test_openloop_stage_gains(tmp_path, apart_db):
    print(f"stage gains 200, 50 and the rest, their sum {apart_db:+.4f} dB from a0")
    loop_and_stages(tmp_path, apart_db)
    code, figures, _ = run("openloop", tmp_path)
    assert code == 0
    third = abs(stages_for(A0_M4_DB, apart_db)[2])
    assert figures["a1_db"] == pytest.approx(20 * math.log10(200), abs=1e-3)
    assert figures["a2_db"] == pytest.approx(20 * math.log10(50), abs=1e-3)
    assert figures["a3_db"] == pytest.approx(20 * math.log10(third), abs=1e-3)
    assert figures["sum_err_db"] == pytest.approx(abs(apart_db), abs=2e-3)


def test_openloop_stage_sign_fails(tmp_path):
    print("an inverting middle stage is refused, so are a stage1 and stage3 of the wrong sign")
    loop_and_stages(tmp_path)
    gains = stages_for(A0_M4_DB, 0.0)
    stages_file(tmp_path / "stages.dat", (gains[0], -gains[1], gains[2]))
    fails("openloop", tmp_path, "stage2: the ratio has phase 180")
    stages_file(tmp_path / "stages.dat", (-gains[0], gains[1], -gains[2]))
    fails("openloop", tmp_path, "stage1: the ratio has phase -0.29 deg, not within 10 deg of 180")


def test_openloop_stage_above_a_pole_fails(tmp_path):
    print("a sweep that starts at 0.1 Hz but above the stages' pole reads the phase and fails")
    loop_and_stages(tmp_path)
    stages_file(tmp_path / "stages.dat", stages_for(A0_M4_DB, 0.0), pole=0.2)
    fails("openloop", tmp_path, "stage1: the ratio has phase")


def test_openloop_stage_frequency_fails(tmp_path):
    loop_and_stages(tmp_path)
    stages_file(tmp_path / "stages.dat", stages_for(A0_M4_DB, 0.0), start=1.0)
    fails("openloop", tmp_path, "stages.dat starts at 1 Hz, not 0.1 Hz")


def test_openloop_stage_real_column_fails(tmp_path):
    loop_and_stages(tmp_path)
    frequency = np.logspace(-1, 1, 21)
    real = {name: np.ones(len(frequency)) for name in ["v(vcm)", "v(x1.inn)", "v(x1.xcore.out1)", "v(gn)",
                                                     "v(x)"]}
    write_wrdata(tmp_path / "stages.dat", ("frequency", frequency), real)
    fails("openloop", tmp_path, "stages.dat: v(vcm) has one column")


def test_openloop_stages_missing_and_garbled(tmp_path):
    loop_and_stages(tmp_path)
    (tmp_path / "stages.dat").unlink()
    fails("openloop", tmp_path, "stages.dat: missing")
    loop_and_stages(tmp_path)
    garble(tmp_path / "stages.dat")
    fails("openloop", tmp_path, "non-numeric")


def test_openloop_without_phase_crossing_fails(tmp_path):
    print("two poles never reach -180 deg: no gain margin, so no figures")
    loop_and_stages(tmp_path)
    loop_file(tmp_path / "loop_m4.dat", 2e4, [100.0, 4e6], count=200)
    fails("openloop", tmp_path, "never reaches -180")


def test_openloop_real_column_fails(tmp_path):
    loop_and_stages(tmp_path)
    frequency = np.logspace(0, 9, 100)
    write_wrdata(tmp_path / "loop_m4.dat", ("frequency", frequency), {"t": 1e4 / (1 + frequency / 100)})
    fails("openloop", tmp_path, "not its real and imaginary parts")


@pytest.mark.parametrize("name, a0", [("loop_m4", 2e4), ("loop_m16", 5e3)])
def test_openloop_missing_and_garbled(tmp_path, name, a0):
    loop_and_stages(tmp_path)
    (tmp_path / f"{name}.dat").unlink()
    fails("openloop", tmp_path, f"{name}.dat: missing")
    loop_file(tmp_path / f"{name}.dat", a0, [100.0, 4e6, 4e6], count=200)
    garble(tmp_path / f"{name}.dat")
    fails("openloop", tmp_path, "non-numeric")


def test_openloop_coarse_loop_fails(tmp_path):
    print("the ngspice case, 20 points a decade, is refused as a loop run")
    loop_and_stages(tmp_path)
    shutil.copy(CASES / "probe_ac.dat", tmp_path / "loop_m1.dat")
    fails("openloop", tmp_path, "loop_m1.dat: 20 points a decade, fewer than 200")


@pytest.mark.parametrize("inner_db", [(14.0, 12.0, 16.0), (12.0, 16.0, 14.0), (16.0, 14.0, 12.0)])
def test_openloop_inner_margin(tmp_path, inner_db):
    print(f"inner return ratios with |T| {inner_db} dB at -180 deg: the least of the three is read")
    loop_and_stages(tmp_path, inner_db=inner_db)
    code, figures, output = run("openloop", tmp_path)
    assert code == 0
    assert figures["inner_gm_db"] == pytest.approx(12.0, abs=0.01)
    assert figures["inner_lower_gm_db"] == pytest.approx(12.0, abs=0.01)
    assert figures["inner_f180_mhz"] == pytest.approx(INNER_CROSSING / 1e6, rel=1e-3)
    assert figures["inner_conditional"] == 1
    assert "inner_upper_gm_db" not in figures
    assert "conditionally stable" in output


def test_openloop_inner_margin_either_way(tmp_path):
    print("|T| 15 dB above unity at one level and 9 dB below at another: the nearer, 9 dB, is read")
    loop_and_stages(tmp_path, inner_db=(15.0, -9.0, 20.0))
    code, figures, _ = run("openloop", tmp_path)
    assert code == 0
    assert figures["inner_gm_db"] == pytest.approx(9.0, abs=0.01)
    assert figures["inner_lower_gm_db"] == pytest.approx(15.0, abs=0.01)
    assert figures["inner_upper_gm_db"] == pytest.approx(9.0, abs=0.01)


def test_openloop_inner_unconditional(tmp_path):
    print("|T| below unity at -180 deg at every level: the margin at the crossing, and no conditional stability")
    loop_and_stages(tmp_path, inner_db=(-12.0, -20.0, -14.0))
    code, figures, output = run("openloop", tmp_path)
    assert code == 0
    assert figures["inner_gm_db"] == pytest.approx(12.0, abs=0.01)
    assert figures["inner_conditional"] == 0
    assert "inner_lower_gm_db" not in figures
    assert "no -180 deg crossing above unity" in output


def test_openloop_inner_coarse_fails(tmp_path):
    loop_and_stages(tmp_path)
    inner_file(tmp_path / "inner_high.dat", 12.0, count=100)
    fails("openloop", tmp_path, "inner_high.dat: 100 points a decade, fewer than 200")


def test_openloop_inner_probe_turned_round_fails(tmp_path):
    print("a return ratio flat at -30 dB below 1 MHz, as the probe reads turned round, is refused")
    loop_and_stages(tmp_path)
    frequency = np.logspace(5, 9, 1601)
    loop = -0.03 / (1 + 1j * frequency / 5e6) ** 3
    write_wrdata(tmp_path / "inner_mid.dat", ("frequency", frequency), {"t": loop})
    fails("openloop", tmp_path, "the probe is turned round or misplaced")


def test_openloop_inner_missing_and_garbled(tmp_path):
    loop_and_stages(tmp_path)
    (tmp_path / "inner_low.dat").unlink()
    fails("openloop", tmp_path, "inner_low.dat: missing")
    inner_file(tmp_path / "inner_low.dat", 12.0)
    garble(tmp_path / "inner_low.dat")
    fails("openloop", tmp_path, "non-numeric")
    frequency = np.logspace(5, 9, 1601)
    write_wrdata(tmp_path / "inner_low.dat", ("frequency", frequency), {"t": frequency / 1e6})
    fails("openloop", tmp_path, "inner_low.dat: t has one column")


def test_no_run_folder():
    code, figures, output = run("openloop", "/nonexistent/run")
    assert code != 0 and not figures and "not a folder" in output



# dc

DC_PAIRS = {"m4": (1, 0), "m1": (0, 0), "m16_range_high": (1, 1), "m16_range_low": (0, 1)}
DC_STEPS = {"m4": 0.2, "m1": 0.5, "m16_range_high": 0.05, "m16_range_low": 0.05}


def dc_points(path, gains, resistances, order=("m4", "m1", "m16_range_high", "m16_range_low")):
    """The dc bench's gain points: two inputs about VCM for each pair of pin levels, VOUT at the gain, and the source's
    branch current, which flows into its positive node, at the input resistance."""
    range_pin, x16_pin, source, output, current = [], [], [], [], []
    for name in order:
        for side in (-0.5, 0.5):
            vin = 0.9 + side * DC_STEPS[name]
            range_pin.append(DC_PAIRS[name][0])
            x16_pin.append(DC_PAIRS[name][1])
            source.append(vin)
            output.append(0.9 + gains[name] * (vin - 0.9) + 1e-4)
            current.append(-(vin - 0.9) / resistances[name] - 2e-9)
    write_wrdata(path, ("point", np.arange(len(source), dtype=float)),
                 {"range_pin": np.array(range_pin, dtype=float), "x16_pin": np.array(x16_pin, dtype=float),
                  "input": np.array(source), "output": np.array(output), "current": np.array(current)})


def dc_case(high_pct=0.2, low_pct=-0.1, rin_high=4.6e3, rin_low=4.5e3):
    gains = {"m4": -3.99, "m1": -0.999, "m16_range_high": -16 * (1 + high_pct / 100),
             "m16_range_low": -16 * (1 + low_pct / 100)}
    resistances = {"m4": 15.4e3, "m1": 38.6e3, "m16_range_high": rin_high, "m16_range_low": rin_low}
    return gains, resistances


@pytest.mark.parametrize("high_pct, low_pct, worst", [(0.2, -0.1, 0.2), (-0.1, 0.2, 0.2), (0.2, -0.3, -0.3)])
def test_dc(tmp_path, high_pct, low_pct, worst):
    print(f"-16 errors {high_pct}% with RANGE high and {low_pct}% with it low: the larger magnitude is read")
    dc_points(tmp_path / "dc_points.dat", *dc_case(high_pct, low_pct))
    code, figures, _ = run("dc", tmp_path)
    assert code == 0
    assert figures["err_m16_range_high_pct"] == pytest.approx(high_pct, abs=1e-4)
    assert figures["err_m16_range_low_pct"] == pytest.approx(low_pct, abs=1e-4)
    assert figures["err_m16_pct"] == pytest.approx(worst, abs=1e-4)
    assert figures["rin_m4_kohm"] == pytest.approx(15.4, rel=1e-5)
    assert figures["rin_m1_kohm"] == pytest.approx(38.6, rel=1e-5)
    assert figures["rin_m16_kohm"] == pytest.approx(4.5, rel=1e-5)


@pytest.mark.parametrize("rin_high, rin_low", [(4.5e3, 4.6e3), (4.6e3, 4.5e3)])
def test_dc_lower_input_resistance_either_way(tmp_path, rin_high, rin_low):
    dc_points(tmp_path / "dc_points.dat", *dc_case(rin_high=rin_high, rin_low=rin_low))
    code, figures, _ = run("dc", tmp_path)
    assert code == 0
    assert figures["rin_m16_kohm"] == pytest.approx(4.5, rel=1e-5)


def test_dc_points_in_another_order(tmp_path):
    print("the pairs are found by their pin levels, not by their place")
    dc_points(tmp_path / "dc_points.dat", *dc_case(), order=("m16_range_low", "m4", "m16_range_high", "m1"))
    code, figures, _ = run("dc", tmp_path)
    assert code == 0
    assert figures["err_m16_pct"] == pytest.approx(0.2, abs=1e-4)
    assert figures["rin_m1_kohm"] == pytest.approx(38.6, rel=1e-5)


def test_dc_range_decode_missed(tmp_path):
    print("X16 ignored: the -16 points read -4, an error of -75%, and a non-inverting gain reads -200%")
    gains, resistances = dc_case()
    gains["m16_range_high"] = -4.0
    gains["m16_range_low"] = 16.0
    dc_points(tmp_path / "dc_points.dat", gains, resistances)
    code, figures, _ = run("dc", tmp_path)
    assert code == 0
    assert figures["err_m16_range_high_pct"] == pytest.approx(-75, abs=1e-4)
    assert figures["err_m16_pct"] == pytest.approx(-200, abs=1e-4)


def test_dc_pair_missing_or_doubled_fails(tmp_path):
    print("the -16 pair with RANGE high taken twice, the one with RANGE low missing")
    dc_points(tmp_path / "dc_points.dat", *dc_case(), order=("m4", "m1", "m16_range_high", "m16_range_high"))
    fails("dc", tmp_path, "4 points with RANGE 1 and X16 1, not two")


def test_dc_input_that_does_not_move_fails(tmp_path):
    gains, resistances = dc_case()
    DC_STEPS["m16_range_low"], saved = 0.0, DC_STEPS["m16_range_low"]
    try:
        dc_points(tmp_path / "dc_points.dat", gains, resistances)
    finally:
        DC_STEPS["m16_range_low"] = saved
    fails("dc", tmp_path, "too little for a gain")


def test_dc_current_of_the_wrong_sign_fails(tmp_path):
    gains, resistances = dc_case()
    resistances["m1"] = -38.6e3
    dc_points(tmp_path / "dc_points.dat", gains, resistances)
    fails("dc", tmp_path, "does not rise with v(vin)")


def test_dc_missing_garbled_and_short(tmp_path):
    fails("dc", tmp_path, "dc_points.dat: missing")
    dc_points(tmp_path / "dc_points.dat", *dc_case())
    garble(tmp_path / "dc_points.dat")
    fails("dc", tmp_path, "non-numeric")
    dc_points(tmp_path / "dc_points.dat", *dc_case(), order=("m4", "m1", "m16_range_high"))
    fails("dc", tmp_path, "fewer than the 8 needed")


def test_dc_missing_column(tmp_path):
    points = np.arange(8, dtype=float)
    write_wrdata(tmp_path / "dc_points.dat", ("point", points), {"range_pin": points, "x16_pin": points,
                                                                  "input": points, "output": points})
    fails("dc", tmp_path, "no column 'current'")


# powerdown

def powerdown_record(path, idd_pd=0.25e-6, tau=200e-9, rising=True, stop=30e-6):
    time = irregular_grid(stop, 20e-9, breakpoints=(10e-6, 10.01e-6))
    ramp = np.clip((time - 10e-6) / 10e-9, 0, 1)
    enable = 1.8 * (ramp if rising else 1 - ramp)
    after = time > 10e-6
    vout = np.full_like(time, 0.6)
    vout[after] = 1.4 - 0.8 * np.exp(-(time[after] - 10e-6) / tau)
    idd = np.where(after, 400e-6, idd_pd)
    write_wrdata(path, ("time", time), {"v(en)": enable, "v(vout)": vout, "v(vcm)": np.full_like(time, 0.9),
                                         "idd": idd})


@pytest.mark.parametrize("idd_pd, tau", [(0.25e-6, 200e-9), (0.5e-6, 400e-9)])
def test_powerdown(tmp_path, idd_pd, tau):
    print(f"power-down current {idd_pd * 1e6:g} uA, wake-up time constant {tau * 1e9:g} ns")
    powerdown_record(tmp_path / "powerdown.dat", idd_pd, tau)
    code, figures, _ = run("powerdown", tmp_path)
    assert code == 0
    assert figures["idd_pd_ua"] == pytest.approx(idd_pd * 1e6, rel=1e-3)
    assert figures["t_wake_us"] == pytest.approx(tau * math.log(0.8 / 1e-3) * 1e6, rel=0.01)
    assert figures["vout_awake_v"] == pytest.approx(0.5, abs=1e-4)


def test_powerdown_falling_enable_fails(tmp_path):
    powerdown_record(tmp_path / "powerdown.dat", rising=False)
    fails("powerdown", tmp_path, "not one rising edge")


def test_powerdown_unsettled_fails(tmp_path):
    powerdown_record(tmp_path / "powerdown.dat", tau=5e-6)
    fails("powerdown", tmp_path, "never stays within")


def test_powerdown_missing_and_garbled(tmp_path):
    fails("powerdown", tmp_path, "powerdown.dat: missing")
    powerdown_record(tmp_path / "powerdown.dat")
    garble(tmp_path / "powerdown.dat")
    fails("powerdown", tmp_path, "non-numeric")

# step

STEP_EDGES = [0.5e-6, 0.501e-6, 3e-6, 3.001e-6]
STEP_SIZE = 0.02 * 50e3 / (50e3 + 50)


def second_order(time, sigma, omega):
    """Unit step response with poles at -sigma +/- j omega; its overshoot is exp(-pi sigma / omega)."""
    return 1 - np.exp(-sigma * time) * (np.cos(omega * time) + sigma / omega * np.sin(omega * time))


def settle_time(sigma, omega, tolerance=0.01):
    """Last time the response is outside the band, from a 1 ps grid."""
    time = np.arange(0, 2e-6, 1e-12)
    outside = np.nonzero(np.abs(second_order(time, sigma, omega) - 1) > tolerance)[0]
    return time[outside[-1]]


def step_record(path, rise, fall, invert=True, ring=None):
    """Source 10 mV over VCM, down 20 mV at 0.5 us and back at 3 us; the output answers each edge with the
    second-order response given as (sigma, omega), or rings on at ring Hz with half the step's amplitude."""
    time = irregular_grid(5.5e-6, 2e-9, seed=21, breakpoints=STEP_EDGES)
    fall_part = np.clip((time - 0.5e-6) / 1e-9, 0, 1) - np.clip((time - 3e-6) / 1e-9, 0, 1)
    source = 0.9 + 0.01 - 0.02 * fall_part
    sign = 1 if invert else -1
    output = np.full_like(time, 0.9 - sign * STEP_SIZE / 2)
    for at, poles, size in ((0.5e-6, rise, STEP_SIZE), (3e-6, fall, -STEP_SIZE)):
        after = time > at
        output[after] += sign * size * second_order(time[after] - at, *poles)
    if ring:
        after = time > 0.5e-6
        output[after] += STEP_SIZE / 2 * np.sin(2 * math.pi * ring * (time[after] - 0.5e-6))
    write_wrdata(path, ("time", time), {"v(src)": source, "v(vout)": output})


SLOW = (1 / 80e-9, 2 * math.pi * 4e6)
FAST = (1 / 40e-9, 2 * math.pi * 6e6)
RINGY = (1 / 150e-9, 2 * math.pi * 15e6)


@pytest.mark.parametrize("order", ["slow first", "fast first"])
def test_step(tmp_path, order):
    print(f"20 pF: one slow and one fast step, {order}; 100 pF: a lightly damped ring at 15 MHz both ways")
    first, second = (SLOW, FAST) if order == "slow first" else (FAST, SLOW)
    step_record(tmp_path / "step_20p.dat", first, second)
    step_record(tmp_path / "step_100p.dat", RINGY, FAST)
    code, figures, _ = run("step", tmp_path)
    assert code == 0
    assert figures["t_settle_20p_us"] == pytest.approx(settle_time(*SLOW) * 1e6, rel=0.01)
    assert figures["overshoot_20p_pct"] == pytest.approx(100 * math.exp(-math.pi * SLOW[0] / SLOW[1]), rel=0.01)
    assert figures["t_settle_100p_us"] == pytest.approx(settle_time(*RINGY) * 1e6, rel=0.01)
    assert figures["overshoot_100p_pct"] == pytest.approx(100 * math.exp(-math.pi * RINGY[0] / RINGY[1]), rel=0.01)
    assert figures["ringing_20p_pct"] < 1e-3
    assert figures["ringing_100p_pct"] < 1e-3


def test_step_sustained_ringing(tmp_path):
    print("a ring at 24 MHz that never decays: ringing at half the step, settling as long as the hold")
    step_record(tmp_path / "step_20p.dat", FAST, FAST, ring=24e6)
    step_record(tmp_path / "step_100p.dat", FAST, FAST)
    code, figures, output = run("step", tmp_path)
    assert code == 0
    assert figures["ringing_20p_pct"] == pytest.approx(50.0, rel=0.02)
    assert figures["t_settle_20p_us"] == pytest.approx(2.5, rel=1e-3)
    assert figures["overshoot_20p_pct"] > 50
    assert "a lower bound" in output


def test_step_non_inverting_fails(tmp_path):
    step_record(tmp_path / "step_20p.dat", FAST, FAST, invert=False)
    step_record(tmp_path / "step_100p.dat", FAST, FAST)
    fails("step", tmp_path, "mV is expected")


def test_step_dead_output_fails(tmp_path):
    step_record(tmp_path / "step_20p.dat", FAST, FAST)
    time = irregular_grid(5.5e-6, 2e-9, seed=22, breakpoints=STEP_EDGES)
    fall_part = np.clip((time - 0.5e-6) / 1e-9, 0, 1) - np.clip((time - 3e-6) / 1e-9, 0, 1)
    write_wrdata(tmp_path / "step_100p.dat", ("time", time),
                 {"v(src)": 0.91 - 0.02 * fall_part, "v(vout)": np.full_like(time, 0.9)})
    fails("step", tmp_path, "the output steps 0 mV")


def test_step_one_edge_fails(tmp_path):
    step_record(tmp_path / "step_20p.dat", FAST, FAST)
    time = irregular_grid(5.5e-6, 2e-9, seed=23, breakpoints=STEP_EDGES)
    source = 0.91 - 0.02 * np.clip((time - 0.5e-6) / 1e-9, 0, 1)
    write_wrdata(tmp_path / "step_100p.dat", ("time", time), {"v(src)": source, "v(vout)": 1.8 - source})
    fails("step", tmp_path, "not one up and one down")


def test_step_missing_and_garbled(tmp_path):
    step_record(tmp_path / "step_20p.dat", FAST, FAST)
    fails("step", tmp_path, "step_100p.dat: missing")
    step_record(tmp_path / "step_100p.dat", FAST, FAST)
    garble(tmp_path / "step_100p.dat")
    fails("step", tmp_path, "non-numeric")
