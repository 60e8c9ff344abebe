"""Control logic bench in Icarus, on the RTL and on the synthesised gates"""

import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
KIT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
BENCH = ROOT / "benches/logic_tb.sv"
NETLISTS = {"rtl": ROOT / "rtl/control.sv", "gates": ROOT / "build/netlist/control.v"}
SEED = 1
CYCLES = 60000
TESTS = ("random", "reset")

# Least stimulus that a run must have applied, so that a passing run has exercised the logic
COVERAGE = {
    "random": {"checks": 4 * CYCLES, "toggles": 20, "resets": 10, "holds": 10, "pulses": 20},
    "reset": {"checks": 3000, "toggles": 2, "resets": 1},
}

RESULT = re.compile(r"^logic_tb: test=(?P<test>\S+)((?: \w+=\S+)*)$")
FIELDS = ("checks", "failures", "unknown", "toggles", "resets", "holds", "pulses")


class LogicError(Exception):
    """A testbench run that can't be read or did not run as it must."""


def parse_result(text, test):
    """Counts of the testbench's result line for one test; the run must have reached its end."""
    lines = [line.strip() for line in text.split("\n") if line.strip().startswith("logic_tb: test=")]
    if not lines:
        raise LogicError(f"{test}: no result line in the testbench's output")
    if len(lines) > 1:
        raise LogicError(f"{test}: {len(lines)} result lines in the testbench's output")
    match = RESULT.match(lines[0])
    if not match:
        raise LogicError(f"{test}: garbled result line: {lines[0]}")
    if match["test"] != test:
        raise LogicError(f"{test}: the result line is of test {match['test']}")
    counts = {}
    for field in match.group(2).split():
        name, _, value = field.partition("=")
        if name in counts:
            raise LogicError(f"{test}: {name} given twice")
        if not value.isdigit():
            raise LogicError(f"{test}: {name} is {value!r}, not a count")
        counts[name] = int(value)
    missing = [name for name in FIELDS if name not in counts]
    if missing:
        raise LogicError(f"{test}: no {' '.join(missing)} in the result line")
    if "$finish called" not in text:
        raise LogicError(f"{test}: the testbench did not reach $finish")
    return counts


def check_coverage(counts, test):
    for name, least in COVERAGE[test].items():
        if counts[name] < least:
            raise LogicError(f"{test}: {name} = {counts[name]}, fewer than the {least} the bench must apply")


def compile_bench(name, netlist, folder):
    """Compile the testbench around one netlist, with the kit's models of the cells it instantiates."""
    for path in (BENCH, netlist, KIT / "primitives.v", KIT / "sky130_fd_sc_hd.v"):
        if not path.is_file():
            raise LogicError(f"{path}: missing" + (" (make netlist writes it)" if path == netlist else ""))
    image = folder / f"{name}.vvp"
    command = ["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-s", "logic_tb", "-o", str(image),
               str(BENCH), str(netlist), str(KIT / "primitives.v"), str(KIT / "sky130_fd_sc_hd.v")]
    done = subprocess.run(command, capture_output=True, text=True, timeout=300)
    (folder / f"{name}.compile.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not image.is_file():
        raise LogicError(f"{name}: iverilog failed:\n{done.stdout}{done.stderr}")
    return image


def run_test(name, image, test, folder):
    command = ["vvp", "-n", str(image), f"+test={test}", f"+seed={SEED}", f"+cycles={CYCLES}"]
    done = subprocess.run(command, capture_output=True, text=True, timeout=600)
    output = done.stdout + done.stderr
    (folder / f"{name}.{test}.log").write_text(output)
    if done.returncode != 0:
        raise LogicError(f"{name} {test}: vvp exited with {done.returncode}:\n{output[-2000:]}")
    for line in output.split("\n"):
        if line.startswith("logic_tb: mismatch") or line.startswith("logic_tb: unknown"):
            print(f"  {line}")
    counts = parse_result(output, test)
    check_coverage(counts, test)
    return counts


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/logic"))
    folder.mkdir(parents=True, exist_ok=True)
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise LogicError(f"{tool} is not on PATH")

    # Run both tests on both netlists
    failures = 0
    unknowns = 0
    for name, netlist in NETLISTS.items():
        print(f"compiling the testbench around {netlist.relative_to(ROOT)}", flush=True)
        image = compile_bench(name, netlist, folder)
        for test in TESTS:
            counts = run_test(name, image, test, folder)
            print(f"{name} {test}: {counts['checks']} checks, {counts['failures']} failed, "
                  f"{counts['unknown']} unknown outputs, {counts['toggles']} toggles, {counts['resets']} resets, "
                  f"{counts['holds']} clock holds, {counts['pulses']} AUTO pulses", flush=True)
            failures += counts["failures"]
            unknowns += counts["unknown"]
    return failures, unknowns


if __name__ == "__main__":
    try:
        failures, unknowns = main()
    except (LogicError, OSError, subprocess.TimeoutExpired) as error:
        print(f"error: {error}", flush=True)
        sys.exit(1)
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknowns}")
