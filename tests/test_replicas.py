"""Bench replicas against the sizing package"""

import pathlib
import re
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import sizing  # noqa: E402

BENCHES = ROOT / "benches"
NETLISTS = ROOT / "build" / "netlist"
CORE = ROOT / "spice" / "core.spice"
TOP = ROOT / "spice" / "beadriver.spice"
CASES = ROOT / "tests" / "cases" / "replica"
TOLERANCE_UM = 0.005
# Xreplica_CELL_DEVICE, or Xreplica_COMPOSITE_DEVICE_INSTANCE for a unit of a composite inside a stage
REPLICA = re.compile(r"^Xreplica_(comp_[np]|[a-z0-9]+)_(m[a-z0-9]*)(?:_(x[a-z0-9]+))?[ \t]+(?:\S+[ \t]+){4}"
                     r"sky130_fd_pr__(\w+)[ \t]+(.*)$", re.M | re.I)
SIZE = re.compile(r"\b([WLm])=(\S+)")

# Core devices that each bench copies
EXPECTED = {
    "headroom": {("stage3", "MSINK"), ("stage3", "MSOURCE"), ("stage1", "M1"), ("stage3", "MOUTP"), ("core", "MZ"),
           ("bias", "M2"), ("bias", "M5"),
           *((("comp_n", unit, composite) for unit in ("M1", "M2", "M3", "M4") for composite in ("XN1", "XN2"))),
           *((("stage1", f"MIN{site}") for site in ("0A", "0B", "1A", "1B")))},
    "settle": {("stage3", "MFLOATPS"), ("stage3", "MFLOATPD"), ("stage3", "MFLOATNS"), ("stage3", "MFLOATND")},
    "iq": {("stage3", "MOUTP")},
}

# A read of a device inside the driver, such as @m.xdut.x1.xcore.x3.xmsink...[vdsat]
DEVICE_READ = re.compile(r"@\w+\.x(?!replica_)\w*\.", re.I)


def replica_key(cell, device, instance):
    """(cell, device), or (composite, device, instance in stage1) for a composite's unit."""
    key = (cell.lower(), device.upper())
    return key + (instance.upper(),) if instance else key


def replicas(text, where):
    """Every replica of a deck as {key: (model, W, L)}, keyed as replica_key."""
    found = {}
    for cell, device, instance, model, rest in REPLICA.findall(text):
        sizes = dict(SIZE.findall(rest))
        key = replica_key(cell, device, instance)
        if key in found:
            raise ValueError(f"{where}: {cell} {device} copied twice")
        if sizes.get("m", "1") != "1":
            raise ValueError(f"{where}: {cell} {device} has m={sizes['m']}, a replica is one device")
        try:
            found[key] = (model, float(sizes["W"]), float(sizes["L"]))
        except (KeyError, ValueError) as error:
            raise ValueError(f"{where}: {cell} {device} has no numeric W and L") from error
    return found


def compare(found, sized):
    """Differences between replicas and sized devices, one line each."""
    by_key = {(device.cell, device.name): device for device in sized}
    problems = []
    for key, (model, width, length) in sorted(found.items()):
        want = by_key.get(key[:2])
        if want is None:
            problems.append(f"{key[0]} {key[1]}: copied, not sized")
            continue
        if model != want.model:
            problems.append(f"{key[0]} {key[1]}: model {model}, sized {want.model}")
        for label, got, expected in (("W", width, want.w), ("L", length, want.l)):
            if abs(got - expected) > TOLERANCE_UM:
                problems.append(f"{key[0]} {key[1]}: {label}={got:g}, sized {expected:g}")
    return problems


@pytest.mark.parametrize("bench", sorted(EXPECTED))
def test_replicas_match_sizing(bench):
    print(f"checking the replicas of {bench}.sp")
    path = BENCHES / f"{bench}.sp"
    found = replicas(path.read_text(), path.name)
    assert set(found) == EXPECTED[bench]
    problems = compare(found, sizing.all_devices())
    assert not problems, "\n".join(problems)


@pytest.mark.parametrize("bench", sorted(EXPECTED) + ["openloop"])
def test_bench_reads_no_driver_device(bench):
    print(f"{bench}.sp reads no device inside the driver")
    assert not DEVICE_READ.findall((BENCHES / f"{bench}.sp").read_text())


def logical_lines(text):
    """Lines of a SPICE text with continuations joined and comments dropped."""
    lines = []
    for line in text.split("\n"):
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            lines.append(line)
    return lines


def replica_terminals(text):
    """Core nets at the drain, gate, source and body of each replica, followed back through the bench's
    voltage-controlled sources and zero-volt sources."""
    lines = logical_lines(text)
    driven, joined = {}, {}
    for line in lines:
        words = line.split()
        if words[0][0] in "Ee" and len(words) == 6 and words[2] == "0" and words[4] == "0" and float(words[5]) == 1:
            driven[words[1].lower()] = words[3].lower()
        elif words[0][0] in "Vv" and len(words) == 4 and words[3] == "0":
            joined[words[1].lower()] = words[2].lower()
            joined[words[2].lower()] = words[1].lower()

    def core_net(node):
        seen = set()
        while node not in seen:
            seen.add(node)
            if node in driven:
                node = driven[node]
                break
            if node not in joined:
                break
            node = joined[node]
        for prefix in ("xdut.x1.xcore.", "xdut.x1."):
            if node.startswith(prefix):
                return node[len(prefix):].upper()
        # The driver feeds the core's INP from its VCM pin.
        return {"0": "VSS", "vdd": "VDD", "vout": "VOUT", "iref": "IREF", "xdut.gn": "GN", "vcm": "INP"}.get(
            node, f"bench node {node}")

    terminals = {}
    for line in lines:
        match = REPLICA.match(line)
        if match:
            nodes = line.split()[1:5]
            key = replica_key(match.group(1), match.group(2), match.group(3))
            terminals[key] = [core_net(node.lower()) for node in nodes]
    return terminals


def netlist_lines(cell):
    path = NETLISTS / f"{cell}.spice"
    assert path.exists(), f"{path} is missing: run make netlist"
    return logical_lines(path.read_text())


def port_map(cell, instance_words):
    """A subcircuit's ports against the nets of one instance line."""
    ports = next(line.split()[2:] for line in netlist_lines(cell) if line.lower().startswith(".subckt"))
    return dict(zip((port.upper() for port in ports), (net.upper() for net in instance_words[1:-1])))


def core_terminals(cell, device, instance=None):
    """Nets at the drain, gate, source and body of a device of the core, of a stage inside it, of a
    composite instance inside stage1, or of a cell of the top level; a net inside a stage reads as its
    path (X1.MIRROR, X1.XN1.INNER) and one inside a top-level cell by its instance (XBIAS.SINK). The top
    level joins INNER, the end of the Cm2 branch, to GN."""
    core = logical_lines(CORE.read_text())
    top = logical_lines(TOP.read_text())
    if cell == "core":
        lines, outer = core, {"INNER": "GN"}
    elif instance is None:
        lines = netlist_lines(cell)
        in_core = [line.split() for line in core if line.split()[-1] == cell]
        if in_core:
            outer = port_map(cell, in_core[0])
            for line in lines:
                for net in line.split()[1:5]:
                    outer.setdefault(net.upper(), f"{in_core[0][0].upper()}.{net.upper()}")
        else:
            placed = next(line.split() for line in top if line.split()[-1] == cell)
            outer = port_map(cell, placed)
            for line in lines:
                for net in line.split()[1:5]:
                    outer.setdefault(net.upper(), f"{placed[0].upper()}.{net.upper()}")
    else:
        lines = netlist_lines(cell)
        stage = next(line.split() for line in core if line.split()[-1] == "stage1")
        placed = next(line.split() for line in netlist_lines("stage1") if line.split()[0].upper() == instance)
        to_stage = port_map(cell, placed)
        to_core = port_map("stage1", stage)
        prefix = stage[0].upper()
        outer = {}
        for port, net in to_stage.items():
            outer[port] = to_core.get(net, f"{prefix}.{net}")
        for line in lines:
            for net in line.split()[1:5]:
                outer.setdefault(net.upper(), f"{prefix}.{instance}.{net.upper()}")
    words = next(line.split() for line in lines if line.split()[0].upper() == f"X{device}")
    nodes = [node.upper() for node in words[1:5]]
    if cell == "core":
        return [outer.get(node, node) for node in nodes]
    return [outer.get(node, f"{cell} inner {node}").upper() for node in nodes]


def terminal_problems(found):
    """Replica terminals that differ from their devices' nets, one line each. A bench node may stand for a net
    inside a cell (the middle of a stacked device, or the inner node of a whole copy of a composite), when it
    does so for every replica and for one net only."""
    problems, inner = [], {}
    for key, nets in sorted(found.items()):
        expected = core_terminals(*key)
        print(f"{' '.join(key)}: d g s b on {' '.join(nets)}")
        for terminal, got, want in zip("dgsb", nets, expected):
            if got.startswith("bench node ") and "." in want:
                if inner.setdefault(got, want) != want:
                    problems.append(f"{' '.join(key)} {terminal}: {got} stands for {inner[got]} and {want}")
            elif got != want:
                problems.append(f"{' '.join(key)} {terminal}: on {got}, the device on {want}")
    stood = list(inner.values())
    for net in sorted(set(stood)):
        if stood.count(net) > 1:
            problems.append(f"{net}: copied by more than one bench node")
    return problems


@pytest.mark.parametrize("bench", sorted(EXPECTED))
def test_replicas_sit_on_the_devices_nets(bench):
    print(f"{bench}.sp: each replica's terminals follow its device's nets in the core")
    found = replica_terminals((BENCHES / f"{bench}.sp").read_text())
    assert set(found) == EXPECTED[bench]
    problems = terminal_problems(found)
    assert not problems, "\n".join(problems)


def test_stacked_replica_middle_nodes():
    print("a stacked copy's middle node is its own, and a swapped one is caught")
    text = (BENCHES / "settle.sp").read_text()
    assert not terminal_problems(replica_terminals(text))
    swapped = text.replace("Xreplica_stage3_mfloatnd floatn_d floatn_g floatn_m",
                           "Xreplica_stage3_mfloatnd floatn_d floatn_g floatp_m")
    problems = terminal_problems(replica_terminals(swapped))
    assert any("floatp_m stands for" in line and "FLOATPM" in line and "FLOATNM" in line for line in problems)
    shorted = text.replace("Xreplica_stage3_mfloatpd floatp_d floatp_g floatp_m",
                           "Xreplica_stage3_mfloatpd floatp_d floatp_g floatp_s")
    assert any("mfloatpd" in line.lower() and "on GP" in line for line in terminal_problems(replica_terminals(shorted)))


def test_case_terminals():
    print("a gate driven from the wrong net and a drain on a bench node read as such")
    text = (CASES / "wrong_size.sp").read_text()
    found = replica_terminals(text)
    assert found[("stage3", "MSINK")] == ["bench node sink_d", "NBIAS", "VSS", "VSS"]
    assert core_terminals("stage3", "MSINK") == ["BIASP", "NBIAS", "VSS", "VSS"]
    wrong = replica_terminals(text.replace("xdut.x1.nbias", "xdut.x1.pbias"))
    assert wrong[("stage3", "MSINK")][1] == "PBIAS"


def test_case_caught():
    print("a wrong width, a wrong model, an unsized device and a device read are caught")
    text = (CASES / "wrong_size.sp").read_text()
    with pytest.raises(ValueError, match="m=2"):
        replicas(text, "wrong_size.sp")
    found = replicas(text.replace(" m=2", ""), "wrong_size.sp")
    assert set(found) == {("stage3", "MSINK"), ("stage3", "MSOURCE"), ("stage3", "MTAIL"), ("core", "MZ")}
    assert compare(found, sizing.all_devices()) == [
        "stage3 MSINK: W=1.86, sized 1.68",
        "stage3 MSOURCE: model pfet_01v8, sized pfet_01v8_lvt",
        "stage3 MTAIL: copied, not sized",
    ]
    assert DEVICE_READ.findall(text) == ["@m.xdut."]


def test_case_copied_twice_and_no_width():
    text = (CASES / "wrong_size.sp").read_text().replace(" m=2", "")
    doubled = text + text.split("\n")[5] + "\n"
    with pytest.raises(ValueError, match="copied twice"):
        replicas(doubled, "doubled")
    with pytest.raises(ValueError, match="numeric W and L"):
        replicas(text.replace("W=3.2 ", "W=wide "), "no width")


def test_replica_reads_pass():
    assert not DEVICE_READ.findall("let x = @m.xreplica_stage3_msink.msky130_fd_pr__nfet_01v8[vdsat]")
