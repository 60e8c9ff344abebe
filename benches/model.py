"""beadriver model against its transistors"""

import math
import os
import pathlib
import re
import subprocess
import sys

import fit
import measure
from measure import MeasureError

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
HARNESS = ROOT / "benches" / "harness.sp"
OSDI = ROOT / "build" / "models" / "beadriver.osdi"
TOP = ROOT / "spice" / "beadriver.spice"
CORE_PORTS = "VDD VSS INP INN VOUT NBIAS NCAS PBIAS PCAS PD GN INNER IN0 IN1 DRAIN0B DRAIN1B"
SETTLE_TOLERANCE = 1e-3
KNEES = (1, 1.5, 2, 3, 4, 6)
REACH = 0.8
THD_FREQUENCY = 100e3
FH_START = 3e6

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set ngbehavior=hsa
osdi '{osdi}'
"""


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"{name} is not set: the bench runs under signoff")
    return value


def without_core(netlist):
    """The cells of a netlist with the core's subcircuit left out, for the model to take its place."""
    text = pathlib.Path(netlist).read_text()
    pattern = re.compile(r"^\.subckt core .*?^\.ends\b[^\n]*\n", re.S | re.M | re.I)
    if len(pattern.findall(text)) != 1:
        raise MeasureError(f"{netlist}: the core's subcircuit is not there exactly once")
    return pattern.sub("", text)


def model_card(parameters):
    """The core as the Verilog-A model, with the core's ports."""
    values = " ".join(f"{name}={value:.8g}" for name, value in parameters.items())
    return (f".model core_fit beadriver_core {values}\n"
            f".subckt core {CORE_PORTS}\n"
            "N1 VDD VSS INP INN VOUT core_fit\n"
            "* GN and the Cm2 branch's end carry nothing in the model; a resistor keeps their net defined\n"
            "* PCAS and the chopper phases end here: the bias cell and chopdrv drive them\n"
            "RGN GN VSS 1meg\n"
            ".ends core\n")


def simulate(deck, view, directory, header, cells, extra=""):
    """Run one deck of benches/model on the transistors or the model; returns the folder it wrote in."""
    folder = directory / f"{deck}_{view}"
    folder.mkdir(exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT.format(osdi=OSDI))
    source = folder / f"{deck}.sp"
    source.write_text(f"* beadriver model bench: {deck}, {view}\n"
                      f".include {header}\n"
                      f".include {HARNESS}\n"
                      f".include {cells}\n"
                      f".include {TOP}\n"
                      f".include {DECKS / (deck + '.sp')}\n"
                      f"{extra}"
                      ".end\n")
    print(f"running {deck} on the {view}", flush=True)
    run = subprocess.run(["ngspice", "-b", source.name], cwd=folder, capture_output=True, text=True)
    (folder / "ngspice.log").write_text(run.stdout + run.stderr)
    errors = [line for line in (run.stdout + run.stderr).splitlines() if re.match(r"\s*error\b", line, re.I)]
    if run.returncode != 0 or errors:
        raise MeasureError(f"ngspice failed on {deck} ({view}), exit {run.returncode}: "
                           f"{(errors or (run.stdout + run.stderr).splitlines()[-3:])}")
    return folder


def settle_times(folder):
    columns = measure.read_wrdata(folder / "settle.dat", ["v(src)", "v(vout)"], "time", min_rows=100)
    steps = measure.find_steps(columns["time"], columns["v(src)"])
    times = {}
    for result in measure.settling(columns["time"], columns["v(vout)"], steps, SETTLE_TOLERANCE):
        times["rise" if result.size > 0 else "fall"] = result.time
    if set(times) != {"rise", "fall"}:
        raise MeasureError("the output does not settle on one rising and one falling step")
    return times


def distortion(folder):
    """THD of the output, harmonics 2 to 5, over the record's last two periods."""
    columns = measure.read_wrdata(folder / "thd.dat", ["v(vcm)", "v(vout)"], "time", min_rows=100)
    start, stop = measure.last_periods(columns["time"], THD_FREQUENCY, 2)
    output = measure.fit_sine(columns["time"], columns["v(vout)"] - columns["v(vcm)"], THD_FREQUENCY, start, stop,
                              10)
    return measure.thd_dbc(output)


def slew_record(folder):
    columns = measure.read_wrdata(folder / "slew.dat", ["v(src)", "v(vout)"], "time", min_rows=100)
    return columns["time"], columns["v(src)"], columns["v(vout)"]


def main():
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    directory = pathlib.Path(environment("SIGNOFF_DIR"))
    vdd = float(environment("SIGNOFF_VDD"))
    if not OSDI.is_file():
        raise MeasureError(f"{OSDI} is missing: make builds it from models/beadriver.va")
    model_cells = directory / "cells_model.spice"
    model_cells.write_text(without_core(netlist))
    card = directory / "core_model.spice"

    def run_model(deck, parameters, extra=""):
        card.write_text(model_card(parameters))
        return simulate(deck, "model", directory, header, model_cells, f".include {card}\n{extra}")

    # Loop gain of the transistors, range -4
    folder = simulate("loop", "transistors", directory, header, netlist)
    columns = measure.read_wrdata(folder / "loop.dat", ["t"], "frequency", min_rows=100)
    frequency, loop_transistors = columns["frequency"], columns["t"]

    # Feedback network as the model sees it: its loop gain over its own gain, for any set of poles
    reference = fit.OpenLoop(a0=1e5, f1=100.0, fn=30e6, qn=0.7, f3=100e6)
    folder = run_model("loop", {"a0": reference.a0, "f1": reference.f1, "fn": reference.fn, "qn": reference.qn,
                                "f3": reference.f3})
    columns = measure.read_wrdata(folder / "loop.dat", ["t"], "frequency", min_rows=100)
    if len(columns["frequency"]) != len(frequency) or max(abs(columns["frequency"] / frequency - 1)) > 1e-9:
        raise MeasureError("the two loop-gain runs have different frequencies")
    feedback = columns["t"] / reference.response(frequency)

    # Gain and poles that give the transistors' loop gain
    loop, rms = fit.open_loop(frequency, loop_transistors / feedback)
    print(f"open loop: a0 {loop.a0:.5g}, f1 {loop.f1:.5g} Hz, fn {loop.fn:.5g} Hz, qn {loop.qn:.4f}, "
          f"f3 {loop.f3:.5g} Hz, rms log error {rms:.4f}")
    parameters = {"a0": loop.a0, "f1": loop.f1, "fn": loop.fn, "qn": loop.qn, "f3": loop.f3}

    # Output polynomial, offset and supply current
    folder = simulate("dc", "transistors", directory, header, netlist,
                      ".control\nwrdata driver.dat v(xdut.gn)\n.endc\n")
    columns = measure.read_wrdata(folder / "dc.dat", ["v(vcm)", "v(vout)", "v(xdut.x1.inn)", "supply"], "v-sweep",
                                  min_rows=50)
    driver = measure.read_wrdata(folder / "driver.dat", ["v(xdut.gn)"], "v-sweep", min_rows=50)
    middle = vdd / 2
    _, k2, k3 = fit.output_polynomial(driver["v(xdut.gn)"], columns["v(vout)"], middle)
    centre = int(abs(columns["v-sweep"]).argmin())
    if abs(columns["v-sweep"][centre]) > 1e-9:
        raise MeasureError("the DC sweep misses VIN = VCM")
    vos = (columns["v(xdut.x1.inn)"][centre] - columns["v(vcm)"][centre]
           + (columns["v(vout)"][centre] - middle) / loop.a0)
    supply = float(columns["supply"][centre])
    print(f"output stage: k2 {k2:.5g} /V, k3 {k3:.5g} /V2; offset {vos * 1e3:.4f} mV; "
          f"supply {supply * 1e6:.2f} uA")
    for deviation in (-REACH, REACH):
        if 1 + 2 * k2 * deviation + 3 * k3 * deviation ** 2 < 0.2:
            raise MeasureError(f"the output polynomial flattens within {deviation:+g} V of mid-supply")
    parameters.update(k2=k2, k3=k3, reach=REACH, vos=vos, iq=0.0)

    # Supply current left to the bias and chain, then the core's share
    folder = run_model("dc", parameters)
    rest = measure.read_wrdata(folder / "dc.dat", ["supply"], "v-sweep", min_rows=50)["supply"][centre]
    parameters["iq"] = supply - float(rest)

    # Slew of the transistors, then the limit's knee whose step fits theirs best
    record = slew_record(simulate("slew", "transistors", directory, header, netlist))
    slew_rise, slew_fall = fit.slew_rates(*record)
    print(f"slew: rising {slew_rise * 1e-6:.4g} V/us, falling {slew_fall * 1e-6:.4g} V/us")
    best = None
    for knee in KNEES:
        trial = dict(parameters, knee=knee, slew_rise=slew_rise, slew_fall=slew_fall)
        for _ in range(2):
            model_rise, model_fall = fit.slew_rates(*slew_record(run_model("slew", trial)))
            trial["slew_rise"] *= slew_rise / model_rise
            trial["slew_fall"] *= slew_fall / model_fall
        distance = fit.record_distance(record, slew_record(run_model("slew", trial)))
        print(f"knee {knee:g}: limits {trial['slew_rise'] * 1e-6:.4g} and {trial['slew_fall'] * 1e-6:.4g} V/us, "
              f"rms distance {distance * 1e3:.3f} mV")
        if best is None or distance < best[0]:
            best = distance, trial
    parameters = best[1]

    # Corner of the output stage's local loops, from the transistors' distortion at 100 kHz
    # Below fh the model's distortion grows as f / fh, so each step scales fh by the distance in dB.
    thd_transistors = distortion(simulate("thd", "transistors", directory, header, netlist))
    parameters["fh"] = FH_START
    for _ in range(3):
        thd_model = distortion(run_model("thd", parameters))
        print(f"fh {parameters['fh'] * 1e-6:.4g} MHz: THD at 100 kHz, model {thd_model:.2f} dBc, "
              f"transistors {thd_transistors:.2f} dBc")
        parameters["fh"] = min(max(parameters["fh"] * 10 ** ((thd_model - thd_transistors) / 20), 1e4), 1e12)
    thd_model = distortion(run_model("thd", parameters))
    card.write_text(model_card(parameters))

    # Settling in range -4, both views
    transistor_times = settle_times(simulate("settle", "transistors", directory, header, netlist))
    model_times = settle_times(run_model("settle", parameters))
    for edge in ("rise", "fall"):
        print(f"settling {edge}: transistors {transistor_times[edge] * 1e6:.4f} us, "
              f"model {model_times[edge] * 1e6:.4f} us")
    error = fit.settle_error_pct(model_times, transistor_times)

    # Figures
    figures = [("settle_err_pct", error),
               ("t_settle_transistor_us", max(transistor_times.values()) * 1e6),
               ("t_settle_model_us", max(model_times.values()) * 1e6),
               ("a0_db", 20 * math.log10(loop.a0)),
               ("f1_hz", loop.f1),
               ("gbw_mhz", loop.a0 * loop.f1 * 1e-6),
               ("ugf_mhz", loop.unity_frequency() * 1e-6),
               ("fn_mhz", loop.fn * 1e-6),
               ("qn", loop.qn),
               ("f3_mhz", loop.f3 * 1e-6),
               ("fit_rms", rms),
               ("slew_rise_v_us", slew_rise * 1e-6),
               ("slew_fall_v_us", slew_fall * 1e-6),
               ("knee", parameters["knee"]),
               ("fh_mhz", parameters["fh"] * 1e-6),
               ("thd_100k_transistor_dbc", thd_transistors),
               ("thd_100k_model_dbc", thd_model),
               ("k2_per_v", k2),
               ("k3_per_v2", k3),
               ("vos_mv", vos * 1e3),
               ("iq_core_ua", parameters["iq"] * 1e6)]
    for name, value in figures:
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
