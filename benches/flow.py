"""Control logic through the kit's stock OpenROAD flow: slack at both Liberty corners and routing violations"""

import os
import pathlib
import re
import shutil
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
WORK = pathlib.Path("build/flow")
CONFIG = "../../flow/config.mk"
STAGE = "sky130hd/control/base"
KIT_LIB = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/lib"

# The kit has no views at the driver's own supply ends, so both corners are the nearest ones that it has
CORNERS = {
    "slow": ("sky130_fd_sc_hd__ss_100C_1v60.lib", "ss, 1.60 V, 100 C: below the driver's 1.62 V, so pessimistic"),
    "fast": ("sky130_fd_sc_hd__ff_n40C_1v95.lib", "ff, 1.95 V, -40 C: short of the driver's 1.98 V, so hold is read at 1.95 V"),
}

LOGS = ["1_2_yosys", "2_1_floorplan", "2_3_floorplan_tapcell", "2_4_floorplan_pdn", "3_3_place_gp", "3_5_place_dp",
        "4_1_cts", "5_1_grt", "5_2_route", "6_report"]
RESULTS = ["6_final.odb", "6_final.gds", "6_final.sdc", "6_final.spef", "6_final.v"]

VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\S+)\.")
ANTENNA = re.compile(r"\[INFO ANT-0002\] Found (\S+) net violations\.")
NUMBER = re.compile(r"^-?\d+(\.\d+)?$")


class FlowError(Exception):
    """A flow step or report that is missing or can't be read."""


def route_violations(log):
    """Violations left by the detailed router: the last count in its log."""
    counts = VIOLATIONS.findall(log)
    if not counts:
        raise FlowError("the router's log has no violation count")
    if not counts[-1].isdigit():
        raise FlowError(f"the router's violation count is {counts[-1]!r}")
    return int(counts[-1])


def drc_report_entries(text):
    """Violations listed in the router's DRC report (empty when clean)."""
    return sum(1 for line in text.split("\n") if line.strip().startswith("violation type:"))


def sections(text):
    """{name: lines} of the timing script's output, cut at its '== name' markers."""
    found = {}
    name = None
    for line in text.split("\n"):
        if line.startswith("== "):
            name = line[3:].strip()
            if name in found:
                raise FlowError(f"the section {name!r} appears twice")
            found[name] = []
        elif name is not None and line.strip():
            found[name].append(line.strip())
    for name in ("setup checks", "setup", "hold", "antenna", "end"):
        if name not in found:
            raise FlowError(f"the timing report has no section {name!r}")
    return found


def worst_slack(lines, check):
    """The least slack in OpenSTA's slack-only table of path groups."""
    if len(lines) < 3 or lines[0].split() != ["Group", "Slack"] or set(lines[1]) != {"-"}:
        raise FlowError(f"{check}: no table of path groups")
    slacks = {}
    for line in lines[2:]:
        fields = line.split()
        if len(fields) != 2 or not NUMBER.match(fields[1]):
            raise FlowError(f"{check}: garbled row {line!r}")
        if fields[0] in slacks:
            raise FlowError(f"{check}: group {fields[0]} listed twice")
        slacks[fields[0]] = float(fields[1])
    return min(slacks.values()), slacks


def read_timing(text):
    """Worst setup and hold slack, antenna violations, and the groups, from the timing script's output."""
    found = sections(text)
    if found["setup checks"]:
        raise FlowError("the constraints leave something untimed: " + " ".join(found["setup checks"]))
    setup, setup_groups = worst_slack(found["setup"], "setup")
    hold, hold_groups = worst_slack(found["hold"], "hold")
    antenna = ANTENNA.findall("\n".join(found["antenna"]))
    if len(antenna) != 1 or not antenna[0].isdigit():
        raise FlowError("the antenna check gives no count of violating nets")
    return {"setup": setup, "hold": hold, "antenna": int(antenna[0]), "setup_groups": setup_groups,
            "hold_groups": hold_groups}


def run_flow(environment):
    """Run the stock flow from a clean folder; its log goes to build/flow/flow.log."""
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(WORK / folder, ignore_errors=True)
    WORK.mkdir(parents=True, exist_ok=True)
    command = ["make", "-f", os.path.join(environment["FLOW_HOME"], "Makefile"), f"DESIGN_CONFIG={CONFIG}",
               "WORK_HOME=.", "NUM_CORES=2", "finish"]
    start = time.monotonic()
    with open(WORK / "flow.log", "w") as log:
        done = subprocess.run(command, cwd=WORK, env=environment, stdout=log, stderr=subprocess.STDOUT,
                              timeout=1800)
    minutes = (time.monotonic() - start) / 60
    if done.returncode != 0:
        tail = (WORK / "flow.log").read_text().split("\n")[-30:]
        raise FlowError("the flow failed:\n" + "\n".join(tail))
    return minutes


def read_file(path):
    if not path.is_file():
        raise FlowError(f"{path}: missing")
    return path.read_text(errors="replace")


def timing_at(corner, environment):
    """Run the timing script with one corner's Liberty loaded."""
    liberty, _ = CORNERS[corner]
    results = pathlib.Path("results") / STAGE
    local = dict(environment, FLOW_ODB=str(results / "6_final.odb"), FLOW_LIBERTY=str(KIT_LIB / liberty),
                 FLOW_SDC=str(results / "6_final.sdc"), FLOW_SPEF=str(results / "6_final.spef"))
    if not (KIT_LIB / liberty).is_file():
        raise FlowError(f"{KIT_LIB / liberty}: missing")
    command = ["openroad", "-no_init", "-no_splash", "-exit", "../../flow/timing.tcl"]
    done = subprocess.run(command, cwd=WORK, env=local, capture_output=True, text=True, timeout=600)
    output = done.stdout + done.stderr
    (WORK / f"timing_{corner}.log").write_text(output)
    if done.returncode != 0:
        raise FlowError(f"timing at {corner} failed:\n{output[-2000:]}")
    return read_timing(output)


def main():
    environment = dict(os.environ)
    if "FLOW_HOME" not in environment or not pathlib.Path(environment["FLOW_HOME"], "Makefile").is_file():
        raise FlowError("FLOW_HOME does not name the stock flow")
    for tool in ("make", "openroad", "yosys"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not on PATH")
    os.chdir(ROOT)

    # Place, route and report
    print("running the stock flow in build/flow", flush=True)
    minutes = run_flow(environment)
    print(f"flow finished in {minutes:.1f} minutes", flush=True)
    for name in LOGS:
        read_file(WORK / "logs" / STAGE / f"{name}.log")
    for name in RESULTS:
        read_file(WORK / "results" / STAGE / name)

    # Routing DRC from the router's log and its report
    drc = route_violations(read_file(WORK / "logs" / STAGE / "5_2_route.log"))
    listed = drc_report_entries(read_file(WORK / "reports" / STAGE / "5_route_drc.rpt"))
    if listed != drc:
        raise FlowError(f"the router counts {drc} violations and its report lists {listed}")
    print(f"routing DRC: {drc} violations", flush=True)

    # Slack at each corner, one Liberty loaded at a time
    figures = []
    antenna = None
    for corner, (liberty, note) in CORNERS.items():
        timing = timing_at(corner, environment)
        groups = ", ".join(f"{group} {timing['setup_groups'][group]:.3f}/{timing['hold_groups'].get(group, float('nan')):.3f}"
                           for group in sorted(timing["setup_groups"]))
        print(f"{corner} corner, {note}", flush=True)
        print(f"  setup/hold slack by group (ns): {groups}", flush=True)
        figures += [(f"setup_slack_{corner}_ns", timing["setup"]), (f"hold_slack_{corner}_ns", timing["hold"])]
        if antenna is not None and timing["antenna"] != antenna:
            raise FlowError("the antenna check differs between corners")
        antenna = timing["antenna"]
    print(f"antenna: {antenna} nets in violation", flush=True)
    figures.append(("route_violations", drc + antenna))
    return figures


if __name__ == "__main__":
    try:
        results = main()
    except (FlowError, OSError, subprocess.TimeoutExpired) as error:
        print(f"error: {error}", flush=True)
        sys.exit(1)
    for name, value in results:
        print(f"{name} = {value:.4g}")
