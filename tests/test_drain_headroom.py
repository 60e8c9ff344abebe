"""Pair drain headroom and stage2 input level of the dc bench"""

import os
import pathlib
import re
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "replica"
PDK = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"
SETTINGS = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nset numdgt=10\n"
MODELS = [f"continuous/parameters_{name}.spice" for name in ("fet_tt", "res_nom", "cap_nom")] + \
         [f"continuous/models_{name}.spice" for name in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")] + \
         ["corners/tt.spice", "corners/tt/specialized_cells.spice", "rescap/res_typical__cap_typical.spice",
          "rescap/res_typical__cap_typical__lin.spice"]
VDSAT = "@m.xreplica_comp_n_m1_{instance}.msky130_fd_pr__nfet_01v8_lvt[vdsat]"


def block(text, label):
    """The lines from a label comment up to the next blank line."""
    start = text.index(label)
    end = text.find("\n\n", start)
    return text[start:] if end < 0 else text[start:end]


def run(tmp_path, draina, drainb, out1=0.9, mirror=0.9, drop=None):
    """The dc bench's drain replicas and figures on held nodes; {name: value or None}."""
    bench = (ROOT / "benches" / "headroom.sp").read_text()
    nodes = (CASES / "drain_nodes.sp").read_text()
    if drop:
        nodes = "\n".join(line for line in nodes.splitlines() if not line.startswith(drop))
    deck = ["drain headroom case", ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1",
            ".param process_mc_factor=1 mismatch_factor=1"]
    deck += [f".include {PDK / path}" for path in MODELS]
    deck += [".temp 27", f".param draina={draina} drainb={drainb} out1={out1} mirror={mirror}", nodes,
             block(bench, "* stage1 pair composites"),
             ".control", "op", block(bench, "* pair drain units, the lesser side")]
    for side, instance in (("a", "xn1"), ("b", "xn2")):
        deck += [f"let vdsat_{side}_mv = 1000 * {VDSAT.format(instance=instance)}",
                 f'echo "vdsat_{side}_mv = $&vdsat_{side}_mv"',
                 f"let inner_{side}_mv = 1000 * v(pair_{side}_inner)", f'echo "inner_{side}_mv = $&inner_{side}_mv"']
    deck += [".endc", ".end"]
    (tmp_path / "case.sp").write_text("\n".join(deck) + "\n")
    (tmp_path / ".spiceinit").write_text(SETTINGS)
    result = subprocess.run(["ngspice", "-b", "case.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    figures = {}
    for name, value in re.findall(r"^(\w+) = (\S*)$", result.stdout, re.M):
        try:
            figures[name] = float(value)
        except ValueError:
            figures[name] = None
    return figures


@pytest.mark.parametrize("draina, drainb", [(0.9, 0.7), (0.7, 0.9)])
def test_lesser_side_in_both_orders(tmp_path, draina, drainb):
    print(f"pair drains at {draina} and {drainb} V: the side at 0.7 V sets the figure")
    figures = run(tmp_path, draina, drainb)
    side = "b" if drainb < draina else "a"
    vdsat, inner = figures[f"vdsat_{side}_mv"], figures[f"inner_{side}_mv"]
    assert 20 < vdsat < 150
    assert 380 < inner < 700
    assert figures["headroom_drain_mv"] == pytest.approx(700 - inner - vdsat, abs=0.5)


@pytest.mark.parametrize("out1, mirror", [(0.905, 0.9), (0.9, 0.905)])
def test_stage2_input_level_signed(tmp_path, out1, mirror):
    print(f"OUT1 {out1} V, MIRROR {mirror} V: the level is OUT1 - MIRROR")
    figures = run(tmp_path, 0.8, 0.8, out1, mirror)
    assert figures["out1_level_mv"] == pytest.approx(1000 * (out1 - mirror), abs=1e-3)


def test_missing_node_prints_no_figure(tmp_path):
    print("an unlabelled pair drain leaves no operating point and no figure")
    figures = run(tmp_path, 0.9, 0.7, drop="Vdrainb")
    assert figures.get("headroom_drain_mv") is None
    assert figures.get("out1_level_mv") is None
