"""Bench replicas against the sizing package"""

import pathlib
import re
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import sizing  # noqa: E402

BENCHES = ROOT / "benches"
CASES = ROOT / "tests" / "cases" / "replica"
TOLERANCE_UM = 0.005
REPLICA = re.compile(r"^Xreplica_([a-z0-9]+)_(\w+)[ \t]+(?:\S+[ \t]+){4}sky130_fd_pr__(\w+)[ \t]+(.*)$", re.M | re.I)
SIZE = re.compile(r"\b([WLm])=(\S+)")

# Core devices that each bench copies
EXPECTED = {
    "dc": {("stage3", "MSINK"), ("stage3", "MSOURCE"), ("stage1", "M1"), ("stage3", "MOUTP"), ("core", "MZ")},
    "settle": {("stage3", "MFLOATP"), ("stage3", "MFLOATN")},
}

# A read of a device inside the driver, such as @m.xdut.x1.xcore.x3.xmsink...[vdsat]
DEVICE_READ = re.compile(r"@\w+\.x(?!replica_)\w*\.", re.I)


def replicas(text, where):
    """Every replica of a deck as {(cell, device): (model, W, L)}."""
    found = {}
    for cell, device, model, rest in REPLICA.findall(text):
        sizes = dict(SIZE.findall(rest))
        key = (cell.lower(), device.upper())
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
        want = by_key.get(key)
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


@pytest.mark.parametrize("bench", sorted(EXPECTED))
def test_bench_reads_no_driver_device(bench):
    print(f"{bench}.sp reads no device inside the driver")
    assert not DEVICE_READ.findall((BENCHES / f"{bench}.sp").read_text())


def test_case_caught():
    print("a wrong width, a wrong model, an unsized device and a device read are caught")
    text = (CASES / "wrong_size.sp").read_text()
    with pytest.raises(ValueError, match="m=2"):
        replicas(text, "wrong_size.sp")
    found = replicas(text.replace(" m=2", ""), "wrong_size.sp")
    assert set(found) == {("stage3", "MSINK"), ("stage3", "MSOURCE"), ("stage3", "MTAIL"), ("core", "MZ")}
    assert compare(found, sizing.all_devices()) == [
        "stage3 MSINK: W=1.86, sized 1.68",
        "stage3 MSOURCE: model pfet_01v8_lvt, sized pfet_01v8",
        "stage3 MTAIL: copied, not sized",
    ]
    assert DEVICE_READ.findall(text) == ["@m.xdut."]


def test_case_copied_twice_and_no_width():
    text = (CASES / "wrong_size.sp").read_text().replace(" m=2", "")
    doubled = text + text.split("\n")[5] + "\n"
    with pytest.raises(ValueError, match="copied twice"):
        replicas(doubled, "doubled")
    with pytest.raises(ValueError, match="numeric W and L"):
        replicas(text.replace("W=10 ", "W=wide "), "no width")


def test_replica_reads_pass():
    assert not DEVICE_READ.findall("let x = @m.xreplica_stage3_msink.msky130_fd_pr__nfet_01v8[vdsat]")
