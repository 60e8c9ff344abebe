"""Schematic sizes against the sizing package"""

import pathlib
import re
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import sizing  # noqa: E402
from sizing.device import Device  # noqa: E402

SCHEMATICS = ROOT / "xschem"
SPICE = ROOT / "spice"
SPICE_DEVICE = re.compile(r"^X(\S+)[ \t]+(?:\S+[ \t]+)+?sky130_fd_pr__(\w+)[ \t]+(.*)$", re.M)
CASES = ROOT / "tests" / "cases" / "schematic"
TOLERANCE_UM = 0.005
KIT_PREFIX = "sky130_fd_pr/"
INSTANCE = re.compile(r"^C \{([^}]*)\}\s+\S+\s+\S+\s+\S+\s+\S+\s+\{(.*?)\}", re.M | re.S)
ATTRIBUTE = re.compile(r'(\w+)=("(?:[^"\\]|\\.)*"|\S+)')
RESISTOR_WIDTH = re.compile(r"^res_high_po_(\d+)p(\d+)$")


def attributes(text):
    return {key: value.strip('"') for key, value in ATTRIBUTE.findall(text)}


def number(attrs, key, where):
    if key not in attrs:
        raise ValueError(f"{where}: no {key}")
    try:
        return float(attrs[key])
    except ValueError as error:
        raise ValueError(f"{where}: {key}={attrs[key]} is not a number") from error


def schematic_devices(path):
    """Every kit device of a schematic, as Device with an empty reason."""
    cell = path.stem
    devices = []
    for symbol, body in INSTANCE.findall(path.read_text()):
        if not symbol.startswith(KIT_PREFIX):
            continue
        attrs = attributes(body)
        symbol_name = symbol[len(KIT_PREFIX):].removesuffix(".sym")
        model = attrs.get("model", symbol_name)
        where = f"{path.name} {attrs.get('name', '?')}"
        if any(attrs.get(key, "1") != "1" for key in ("mult", "nf", "MF")):
            raise ValueError(f"{where}: mult, nf and MF must be 1, repeat the instance instead")
        if model.startswith("res_high_po"):
            match = RESISTOR_WIDTH.match(symbol_name)
            width = float(f"{match.group(1)}.{match.group(2)}") if match else number(attrs, "W", where)
            length = number(attrs, "L", where)
        else:
            width, length = number(attrs, "W", where), number(attrs, "L", where)
        devices.append(Device(cell, attrs.get("name", "?"), model, width, length, ""))
    return devices


def compare(drawn, sized):
    """Differences between schematic devices and sized devices, one line each."""
    problems = []
    by_name = {(d.cell, d.name): d for d in sized}
    seen = set()
    for device in drawn:
        key = (device.cell, device.name)
        seen.add(key)
        want = by_name.get(key)
        if want is None:
            problems.append(f"{device.cell} {device.name}: in the schematic, not sized")
            continue
        if device.model != want.model:
            problems.append(f"{device.cell} {device.name}: model {device.model}, sized {want.model}")
        for label, got, expected in (("W", device.w, want.w), ("L", device.l, want.l)):
            if abs(got - expected) > TOLERANCE_UM:
                problems.append(f"{device.cell} {device.name}: {label}={got:g}, sized {expected:g}")
    for key in by_name:
        if key not in seen:
            problems.append(f"{key[0]} {key[1]}: sized, not in the schematic")
    return problems


def spice_devices(path):
    """Every kit device of a hand-written SPICE level, as Device with an empty reason."""
    devices = []
    for name, model, rest in SPICE_DEVICE.findall(path.read_text()):
        attrs = attributes(rest)
        where = f"{path.name} X{name}"
        if any(attrs.get(key, "1") != "1" for key in ("mult", "m", "MF")):
            raise ValueError(f"{where}: mult, m and MF must be 1, repeat the instance instead")
        devices.append(Device(path.stem, name, model, number(attrs, "W", where), number(attrs, "L", where), ""))
    return devices


def cells():
    drawn = {path.stem for path in SCHEMATICS.glob("*.sch")}
    return sorted(drawn | set(sizing.cell_modules()))


@pytest.mark.parametrize("cell", cells())
def test_cell_matches_sizing(cell):
    print(f"checking {cell}")
    if (SPICE / f"{cell}.spice").exists():
        sized = [d for d in sizing.all_devices() if d.cell == cell]
        problems = compare(spice_devices(SPICE / f"{cell}.spice"), sized)
        assert not problems, "\n".join(problems)
        return
    path = SCHEMATICS / f"{cell}.sch"
    assert path.exists(), f"sizing/cells/{cell}.py has no schematic"
    assert cell in sizing.cell_modules(), f"{cell}.sch has no sizing module"
    sized = [d for d in sizing.all_devices() if d.cell == cell]
    problems = compare(schematic_devices(path), sized)
    assert not problems, "\n".join(problems)


def case_sized():
    return [Device("wrong_size", "M1", "nfet_01v8", 3.36, 1.0, ""),
            Device("wrong_size", "M2", "pfet_01v8", 3.67, 1.0, ""),
            Device("wrong_size", "R1", "res_high_po_2p85", 2.85, 86.54, ""),
            Device("wrong_size", "C1", "cap_mim_m3_1", 30.0, 30.0, "")]


def test_case_parses():
    print("case schematic parses")
    drawn = {d.name: d for d in schematic_devices(CASES / "wrong_size.sch")}
    assert set(drawn) == {"M1", "M2", "R1", "C1", "R2"}
    assert (drawn["R1"].w, drawn["R1"].l) == (2.85, 86.54)
    assert (drawn["C1"].w, drawn["C1"].l) == (30.0, 30.0)
    assert drawn["M2"].model == "pfet_01v8"


def test_case_wrong_size_caught():
    print("a wrong width, a stray device and a missing one are caught")
    sized = case_sized() + [Device("wrong_size", "M3", "nfet_01v8", 1.0, 1.0, "")]
    problems = compare(schematic_devices(CASES / "wrong_size.sch"), sized)
    assert "wrong_size M1: W=3.37, sized 3.36" in problems
    assert "wrong_size R2: in the schematic, not sized" in problems
    assert "wrong_size M3: sized, not in the schematic" in problems
    assert len(problems) == 3


def test_case_within_tolerance():
    sized = case_sized() + [Device("wrong_size", "R2", "res_high_po_0p69", 0.69, 4.0, "")]
    sized[0] = Device("wrong_size", "M1", "nfet_01v8", 3.366, 1.0, "")
    assert compare(schematic_devices(CASES / "wrong_size.sch"), sized) == []


def test_case_model_caught():
    sized = case_sized() + [Device("wrong_size", "R2", "res_high_po_1p41", 1.41, 4.0, "")]
    sized[0] = Device("wrong_size", "M1", "nfet_01v8", 3.37, 1.0, "")
    problems = compare(schematic_devices(CASES / "wrong_size.sch"), sized)
    assert problems == ["wrong_size R2: model res_high_po_0p69, sized res_high_po_1p41",
                        "wrong_size R2: W=0.69, sized 1.41"]


def test_case_multiplier_refused(tmp_path):
    text = (CASES / "wrong_size.sch").read_text().replace("name=M2 L=1 W=3.67 nf=1 mult=1",
                                                          "name=M2 L=1 W=3.67 nf=1 mult=2")
    path = tmp_path / "multiplied.sch"
    path.write_text(text)
    with pytest.raises(ValueError):
        schematic_devices(path)


def test_spice_level_parses():
    print("the core's SPICE devices parse")
    drawn = {d.name: d for d in spice_devices(SPICE / "core.spice")}
    assert set(drawn) == {"C1A", "C1B", "C1C", "C1D", "C2A", "C2B", "MZ", "MINVP", "MINVN", "MGPOFF",
                          "MBIASPOFF", "MOUT1OFF", "MGNOFF", "MBIASNOFF"}
    assert drawn["MZ"].model == "nfet_01v8_lvt"


def test_composite_bench_units():
    print("the composite bench's typed-in units equal the composite cells'")
    from sizing.cells import comp_n, comp_p
    text = (ROOT / "benches" / "composite.sp").read_text()
    typed = {}
    for group, length, width in re.findall(r"^X(n|p|plvt)_\S+ .* L=(\S+) W=(\S+)", text, re.M):
        typed.setdefault(group, set()).add((float(width), float(length)))
    assert typed == {"n": {comp_n.unit()}, "p": {comp_p.specified_unit()}, "plvt": {comp_p.unit()}}
    assert len(re.findall(r"^X(n|p|plvt)_", text, re.M)) == 19


def netlist_instances(cell):
    path = ROOT / "build" / "netlist" / f"{cell}.spice"
    assert path.exists(), f"{path} is missing: run make netlist"
    return [line.split() for line in path.read_text().splitlines() if line.startswith("X")]


def test_stage2_input_is_the_load_composite():
    print("stage2's input is built from the load's composite cells, each under a cascode on PCAS as the load")
    from sizing.cells import stage2
    lines = netlist_instances("stage2")
    composites = [words[1:-1] for words in lines if words[-1] == "comp_p"]
    cascodes = {words[3]: (words[1], words[2]) for words in lines if words[0].startswith("XMCAS")}
    assert len(composites) == stage2.INPUT_COMPOSITES
    for drain, gate, source, body in composites:
        assert (gate, source, body) == ("OUT1", "VDD", "VDD")
        assert cascodes[drain] == ("SIGNAL", "PCAS")


def test_chain16_is_sixteen_units_to_one():
    print("chain16's netlist: one unit from VIN to TAPC, sixteen from TAPC to VOUT, bodies at VIN and VOUT")
    path = ROOT / "build" / "netlist" / "chain16.spice"
    assert path.exists(), f"{path} is missing: run make netlist"
    units = [line.split()[1:4] for line in path.read_text().splitlines() if line.startswith("XR")]
    assert len(units) == 17

    # Walk the ladder from VIN, counting units between the named nodes
    node, counts, bodies, count = "VIN", [], [], 0
    remaining = list(units)
    while remaining:
        step = [unit for unit in remaining if node in unit[:2]]
        assert len(step) == 1, f"{len(step)} units leave {node}"
        unit = step[0]
        remaining.remove(unit)
        node = unit[1] if unit[0] == node else unit[0]
        bodies.append(unit[2])
        count += 1
        if node in ("TAPC", "VOUT"):
            counts.append((node, count))
            count = 0
    assert counts == [("TAPC", 1), ("VOUT", 16)]
    assert bodies == ["VIN"] + ["VOUT"] * 16



def test_load_composites_are_cascoded_alike():
    print("stage1's load composites each sit under a cascode on PCAS, of the size of stage2's")
    load = netlist_instances("stage1")
    composites = [words[1:-1] for words in load if words[-1] == "comp_p"]
    cascodes = {words[3]: words for words in load if words[0].startswith("XMCAS")}
    assert len(composites) == 2
    for drain, gate, source, body in composites:
        assert (gate, source, body) == ("MIRROR", "VDD", "VDD")
        assert cascodes[drain][2] == "PCAS"
    sized = {(d.cell, d.name): d for d in sizing.all_devices()}
    assert (sized[("stage1", "MCASA")].w, sized[("stage1", "MCASA")].l) == \
        (sized[("stage2", "MCAS1")].w, sized[("stage2", "MCAS1")].l)
