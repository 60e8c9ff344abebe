"""ACM sizing tests"""

import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from sizing import acm, composite, kit  # noqa: E402
from sizing.cells import chain, chain16, chopdrv, comp_p, rangesw, stage1, stage2, stage3  # noqa: E402

CASES = ROOT / "tests" / "cases" / "sizing"
PHI_T = 0.0258649  # kT/q at 300.15 K


# ACM relations

def test_thermal_voltage():
    print("thermal voltage at 27 C and -40 C")
    assert acm.thermal_voltage(27.0) == pytest.approx(PHI_T, rel=1e-5)
    assert acm.thermal_voltage(-40.0) == pytest.approx(0.0200913, rel=1e-5)


def test_level_at_zero_is_three():
    print("i_f at Vp - Vs = 0")
    assert acm.inversion_level(0.0) == pytest.approx(3.0, abs=1e-12)


def test_level_at_100_mv():
    # i_f = 20 gives Vp - Vs = phi_t (sqrt(21) - 2 + ln(sqrt(21) - 1)) = 3.858662 phi_t = 99.80 mV
    print("i_f at Vp - Vs = 0.1 V")
    assert acm.pinch_off_offset(20.0) == pytest.approx(0.099804, abs=2e-6)
    assert acm.inversion_level(0.1) == pytest.approx(20.054, abs=0.005)


@pytest.mark.parametrize("offset", [-0.4, -0.1, 0.0, 0.05, 0.3, 1.0])
def test_level_round_trip(offset):
    print(f"round trip at {offset} V")
    assert acm.pinch_off_offset(acm.inversion_level(offset)) == pytest.approx(offset, abs=1e-9)


def test_level_rises_with_offset():
    print("i_f rises with Vp - Vs")
    levels = [acm.inversion_level(v) for v in (-0.2, -0.1, 0.0, 0.1, 0.2)]
    assert levels == sorted(levels)
    # weak inversion: i_f grows by e for each phi_t
    assert acm.inversion_level(-0.3) / acm.inversion_level(-0.3 - PHI_T) == pytest.approx(math.e, rel=0.01)


def test_pinch_off_offset_rejects_non_positive_level():
    with pytest.raises(ValueError):
        acm.pinch_off_offset(0.0)


def test_gm_over_id():
    print("gm/I_D at i_f = 3 and in weak inversion")
    # 2 / (1.25 x 25.865 mV x 3)
    assert acm.gm_over_id(3.0) == pytest.approx(20.620, rel=1e-4)
    # 1 / (1.25 x 25.865 mV)
    assert acm.gm_over_id(1e-6) == pytest.approx(30.930, rel=1e-4)
    assert acm.gm_over_id(3.0, n=1.5) == pytest.approx(17.183, rel=1e-4)


def test_aspect_ratio():
    print("W/L for 10 uA at i_f = 20 and 250 nA per square")
    assert acm.aspect_ratio(10e-6, 20.0, 250e-9) == pytest.approx(2.0, rel=1e-12)
    with pytest.raises(ValueError):
        acm.aspect_ratio(10e-6, 0.0, 250e-9)


def test_snap():
    assert acm.snap(12.5749) == 12.57
    assert acm.snap(12.5751) == 12.58
    assert acm.snap(3.0, grid=0.005) == 3.0


# Composite

def test_equivalent_aspect():
    print("(W/L)eq of 30 at the drain and 10 at the source")
    assert composite.equivalent_aspect(30.0, 10.0) == pytest.approx(7.5, rel=1e-12)
    assert composite.equivalent_aspect(10.0, 30.0) == pytest.approx(7.5, rel=1e-12)


def test_inner_level():
    print("inner node level of both orientations")
    assert composite.inner_level(3.0, drain=1.0, source=3.0) == pytest.approx(2.25)
    assert composite.inner_level(3.0, drain=3.0, source=1.0) == pytest.approx(0.75)
    assert composite.inner_offset(3.0, drain=3.0, source=1.0) == pytest.approx(acm.pinch_off_offset(0.75))
    assert composite.inner_offset(3.0, drain=3.0, source=1.0) < 0.0 < composite.inner_offset(12.0, 1.0, 3.0)


def test_unit_width():
    print("unit width of a 3 + 1 trapezoid")
    # (W/L)eq = 10 uA / (3 x 250 nA) = 13.33; unit = 4/3 of it; L = 0.5 um
    assert composite.unit_width(10e-6, 3.0, 250e-9, 0.5, 3, 1) == pytest.approx(8.89, abs=1e-9)


def area_law_sigma(pieces, i_f, i_r=0.0, series=True):
    """A channel of unit area split into equal pieces, Avt = 1."""
    if series:
        sections = [[1.0]] * pieces
        areas = [[1.0 / pieces]] * pieces
    else:
        sections = [[1.0] * pieces]
        areas = [[1.0 / pieces] * pieces]
    return composite.threshold_sigma(sections, areas, 1.0, i_f, i_r)


@pytest.mark.parametrize("pieces", [2, 4, 7])
def test_uniform_channel_area_law(pieces):
    print(f"uniform channel in {pieces} pieces returns Avt / sqrt(area)")
    # side by side, at any level
    assert area_law_sigma(pieces, 3.0, series=False) == pytest.approx(1.0, rel=1e-12)
    # in series: weak inversion, and the linear region at any level
    assert area_law_sigma(pieces, 1e-7) == pytest.approx(1.0, rel=1e-4)
    assert area_law_sigma(pieces, 3.0, 3.0 * (1 - 1e-7)) == pytest.approx(1.0, rel=1e-4)
    assert area_law_sigma(pieces, 30.0, 29.9999) == pytest.approx(1.0, rel=1e-4)


def test_uniform_channel_in_saturation():
    # In saturation at moderate inversion the drain end weighs more; many pieces approach
    # sqrt(i_f ln(1 + i_f)) / (2 (sqrt(1 + i_f) - 1)), 1.0197 at i_f = 3.
    print("uniform saturated channel against its continuous limit")
    limit = math.sqrt(3.0 * math.log(4.0)) / 2.0
    assert limit == pytest.approx(1.01967, abs=1e-5)
    assert area_law_sigma(400, 3.0) == pytest.approx(limit, rel=1e-5)
    assert 1.0 < area_law_sigma(2, 3.0) < limit


def test_weights_sum_to_one():
    for drain, source in [(1, 3), (3, 1), (2, 5)]:
        weights = composite.threshold_weights(composite.trapezoid(drain, source), 3.0)
        assert sum(sum(section) for section in weights) == pytest.approx(1.0, rel=1e-12)


def test_weights_one_at_drain():
    # drain unit: g(2.25) / g(3) = (sqrt(3.25) - 1) / (sqrt(4) - 1)
    print("weights, one unit at the drain and three at the source")
    drain, source = composite.trapezoid_weights(1, 3, 3.0)
    assert drain == pytest.approx(0.802776, abs=1e-6)
    assert source == pytest.approx((1 - 0.802776) / 3, abs=1e-6)
    assert composite.area_factor(1, 3, 3.0) == pytest.approx(1.6216, abs=1e-4)


def test_weights_three_at_drain():
    # source unit: 1 - g(0.75) / g(3) = 1 - (sqrt(1.75) - 1)
    print("weights, three units at the drain and one at the source")
    drain, source = composite.trapezoid_weights(3, 1, 3.0)
    assert source == pytest.approx(0.677124, abs=1e-6)
    assert drain == pytest.approx((1 - 0.677124) / 3, abs=1e-6)
    assert composite.area_factor(3, 1, 3.0) == pytest.approx(1.4046, abs=1e-4)


def test_heaviest_unit_both_orders():
    print("heaviest unit picked in both orders")
    assert composite.heaviest_unit(1, 3, 3.0) == (pytest.approx(0.802776, abs=1e-6), "drain")
    assert composite.heaviest_unit(3, 1, 3.0) == (pytest.approx(0.677124, abs=1e-6), "source")


def test_unequal_units_in_a_section():
    # a section's weight splits by W/L: units of 1 and 3 beside each other at the drain
    weights = composite.threshold_weights([[2.0], [1.0, 3.0]], 3.0)
    assert weights[1][1] == pytest.approx(3 * weights[1][0], rel=1e-12)


def test_stage_offset_sigma():
    print("stage offset from two pair and two load composites")
    assert composite.stage_offset_sigma(1.0, 1.0, 1.0) == pytest.approx(2.0, rel=1e-12)
    assert composite.stage_offset_sigma(1.0, 2.0, 0.5) == pytest.approx(2.0, rel=1e-12)
    assert composite.stage_offset_sigma(2.0, 1.0, 0.5) == pytest.approx(math.sqrt(8.5), rel=1e-12)


def test_avt_from_the_kit():
    print("Avt of each composite model against the kit's matching constants")
    import os
    import re
    path = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/continuous/models_global.spice"
    if not path.exists():
        pytest.skip("needs the kit")
    text = path.read_text()
    for model, avt in stage1.AVT_MV_UM.items():
        found = re.search(rf"sw_mm_vth0_sky130_fd_pr__{model}\s*=\s*(\S+)", text)
        assert found, model
        assert avt == pytest.approx(1000 * float(found.group(1)), rel=0.01), model


def test_load_model_and_length():
    # The load and stage2's input are the same cell, so only the cell's own choices are checked here.
    print("mirror load: lvt units inside one of the kit's length bins")
    assert comp_p.MODEL == "pfet_01v8_lvt" and comp_p.SPECIFIED_MODEL == "pfet_01v8"
    assert 0.5 < comp_p.LENGTH_UM < 1.0
    width, length = comp_p.unit()
    assert (width, length) == (pytest.approx(33.44), 0.8)
    assert comp_p.specified_unit() == (pytest.approx(17.59), 0.5)


def test_offset_budget_sets_the_load_length():
    print("0.5 um lvt units would break the offset budget, 0.8 um keeps it")
    saved = comp_p.LENGTH_UM
    try:
        comp_p.LENGTH_UM = 0.5
        assert stage1.offset_3sigma_mv() > stage1.OFFSET_3SIGMA_BUDGET_MV
    finally:
        comp_p.LENGTH_UM = saved
    assert stage1.offset_3sigma_mv() < 5.5


def test_sink_repeats_the_feed_unit():
    print("stage2's sink is whole units of the feed's size")
    devices = {d.name: d for d in stage2.devices()}
    sinks = [d for name, d in devices.items() if name.startswith("MSINK") and name != "MSINKCAS"]
    assert len(sinks) == stage2.SINK_UNITS == 2
    assert all((d.model, d.w, d.l) == (devices["MFEED"].model, devices["MFEED"].w, devices["MFEED"].l)
               for d in sinks)
    assert "MINPUT" not in devices


def test_stage1_offset_in_budget():
    offset = stage1.offset_3sigma_mv()
    print(f"stage1 offset 3 sigma {offset:.2f} mV")
    assert 3.0 < offset <= stage1.OFFSET_3SIGMA_BUDGET_MV


# Choppers

def test_input_switches_within_budget():
    print("input chopper: the closed switches' sum sets the noise, the INN side the larger, each under 1.3 kOhm")
    inn = stage1.input_switch_ohm(stage1.INN_SWITCH_OHM)
    inp = stage1.input_switch_ohm(stage1.INP_SWITCH_OHM)
    assert inn == pytest.approx(stage1.INN_SWITCH_OHM, rel=0.01)
    assert inp == pytest.approx(stage1.INP_SWITCH_OHM, rel=0.01)
    assert inp < inn < 1300
    assert inn + inp <= 2 * 650 * 1.01


def test_input_switch_known_width():
    print("a 1 kOhm switch of 11,169 Ohm um is 11.2 um wide, 500 Ohm twice that")
    assert stage1.input_switch_width(1000.0) == pytest.approx(11.2)
    assert stage1.input_switch_width(500.0) == pytest.approx(22.3)
    assert stage1.input_switch_ohm(1000.0) == pytest.approx(11169.0 / 11.2)


def test_drain_switch_drop_in_budget():
    width = stage1.drain_switch_width()
    drop = stage1.DRAIN_OHM_UM / width * stage1.BRANCH_CURRENT_A
    print(f"drain switch {width} um drops {drop * 1e3:.2f} mV at 10 uA")
    assert drop == pytest.approx(stage1.DRAIN_DROP_V, rel=0.01)
    assert drop <= 0.75 * 0.020


def test_cascode_at_the_composite_level():
    print("load cascode: 10 uA at i_f = 3 from the kit's sheet current at its length")
    device = kit.parameters(stage1.CASCODE_MODEL, stage1.CASCODE_LENGTH_UM)
    expected = 10e-6 / (3.0 * device.i_sh) * stage1.CASCODE_LENGTH_UM
    assert stage1.cascode_width() == pytest.approx(expected, abs=0.006)
    assert stage1.CASCODE_LEVEL == pytest.approx(3.0, abs=1e-9)


def test_chopdrv_gates_widened_by_their_stacks():
    print("chopper driver: four-input gates widen their series half fourfold, the NAND2s twofold")
    devices = {d.name: d for d in chopdrv.devices()}
    for place in range(1, 5):
        assert devices[f"MCLOSE1N{place}"].w == pytest.approx(4 * chopdrv.LOGIC_N_UM)
        assert devices[f"MCLOSE0P{place}"].w == pytest.approx(4 * chopdrv.LOGIC_P_UM)
        assert devices[f"MCLOSE1P{place}"].w == devices[f"MCLOSE0N{place}"].w * 2
    assert devices["MNAND0N1"].w == pytest.approx(2 * chopdrv.LOGIC_N_UM)
    stages = [name for name in devices if name.startswith("C")]
    assert stages == ["C1", "C2", "C3"]
    assert all(devices[f"MDEL{k}P"].l == devices[f"MDEL{k}N"].l == chopdrv.DELAY_LENGTH_UM for k in (1, 2, 3))


# Feedback chain

def test_chain_unit_is_10k():
    print("chain unit length gives 10 kOhm with its head")
    length = chain.unit_length()
    assert chain.HEAD_OHM + chain.BODY_OHM_PER_UM * length == pytest.approx(10e3, abs=1.0)
    assert chain.unit_length(143.22, 113.9005) == pytest.approx(86.54, abs=1e-9)


def test_chain_ratio_sigma_of_the_first_unit():
    # 2.85 x 86.54 um: body 0.98568 x 2.06% / sqrt(246.6), head 0.01432 x 6.3% / sqrt(2.85),
    # unit 0.1399%, ratio sqrt(1/2 + 1/8) of it; 30 samples on the dc bench read 0.112%
    print("ratio sigma of 2.85 um units")
    assert chain.ratio_sigma_pct(2.85, 143.22, 113.9005) == pytest.approx(0.11060, abs=2e-4)


def test_chain_ratio_sigma_area_law():
    print("ratio sigma without heads follows the body's area")
    width, ohm_per_um = 5.73, 56.6421
    length = chain.unit_length(0.0, ohm_per_um)
    expected = 100 * 0.0206 / math.sqrt(width * length) * math.sqrt(0.625)
    assert chain.ratio_sigma_pct(width, 0.0, ohm_per_um) == pytest.approx(expected, rel=1e-9)
    assert chain.ratio_sigma_pct(width / 2, 0.0, 2 * ohm_per_um) == pytest.approx(2 * expected, rel=1e-3)


def test_chain_ratio_in_budget():
    spread = 3 * chain.ratio_sigma_pct()
    print(f"chain ratio 3 sigma {spread:.3f}%")
    assert 0.1 < spread <= chain.GAIN_ERROR_BUDGET_PCT / 2


# -16 ladder

def test_chain16_unit_is_20k():
    print("chain16 unit length gives 20 kOhm with its head")
    length = chain16.unit_length()
    assert chain16.HEAD_OHM + chain16.BODY_OHM_PER_UM * length == pytest.approx(20e3, abs=1.0)
    assert length == pytest.approx(174.33, abs=1e-9)


def test_chain16_ratio_is_sixteen_units_to_one():
    print("one input unit, sixteen feedback units, all of one size, bodies at VIN and VOUT")
    units = chain16.devices()
    assert [unit.name for unit in units] == [f"R{n}" for n in range(1, 18)]
    assert {(unit.model, unit.w, unit.l) for unit in units} == {("res_high_po_2p85", 2.85, 174.33)}
    assert "n-well at VIN" in units[0].reason
    assert all("n-well at VOUT" in unit.reason for unit in units[1:])
    assert chain16.FEEDBACK_UNITS / chain16.INPUT_UNITS == 16


def test_chain16_ratio_sigma():
    # 2.85 x 174.33 um: body 0.99284 x 2.06% / sqrt(496.8), head 0.00716 x 6.3% / sqrt(2.85),
    # unit 0.09557%, ratio sqrt(1 + 1/16) of it
    print("16:1 ratio sigma of 2.85 um units")
    assert chain16.ratio_sigma_pct() == pytest.approx(0.09851, abs=2e-4)
    assert chain16.ratio_sigma_pct(2.85, 0.0, 113.9005, 40e3) == pytest.approx(0.09851 / math.sqrt(2), rel=0.05)


def test_chain16_ratio_in_budget():
    spread = 3 * chain16.ratio_sigma_pct()
    print(f"chain16 ratio 3 sigma {spread:.3f}% against {chain16.GAIN_ERROR_ROW_PCT}%")
    assert 0.2 < spread <= chain16.RATIO_SHARE * chain16.GAIN_ERROR_ROW_PCT


def test_chain16_loading_of_the_m4_range():
    # 340k across VIN and VOUT draws as 68k to VCM in range -4: 20k || 68k = 15.4545k behind 50 Ohm
    print("chain16 across VIN and VOUT lowers the -4 gain from the source")
    assert chain16.m4_loading_pct() == pytest.approx(-0.07329, abs=1e-4)
    assert chain16.m4_loading_pct(40e3) == pytest.approx(-0.0368, abs=2e-4)
    total = 3 * chain.ratio_sigma_pct() - chain16.m4_loading_pct()
    print(f"-4 range: chain ratio 3 sigma and chain16's loading {total:.3f}% against {chain.GAIN_ERROR_BUDGET_PCT}%")
    assert total <= chain.GAIN_ERROR_BUDGET_PCT


def test_chain16_area():
    print("2.85 um units fit the block's area, 5.73 um units do not")
    assert chain16.poly_area_um2() <= chain16.POLY_AREA_SHARE * chain16.AREA_BUDGET_UM2
    wide = chain16.poly_area_um2(5.73, chain16.unit_length(72.76, 56.6421))
    assert wide > chain16.AREA_BUDGET_UM2


# Range switch

def test_rangesw_gates_alike():
    print("the three transmission gates are of one size")
    devices = {device.name: device for device in rangesw.devices()}
    halves = [(devices[f"M{2 * n + 1}"], devices[f"M{2 * n + 2}"]) for n in range(3)]
    assert {(n.model, n.w, n.l, p.model, p.w, p.l) for n, p in halves} == {
        ("nfet_01v8_lvt", 2.0, 0.5, "pfet_01v8_lvt", 6.2, 0.5)}
    assert len(devices) == 24


# Kit extraction and table

def acm_sweep(n, vt0, i_sh, width=5.0, length=1.0):
    gate = np.arange(-0.3, 1.8, 0.002)
    current = np.array([i_sh * width / length * acm.inversion_level((v - vt0) / n) for v in gate])
    return gate, current


@pytest.mark.parametrize("n, vt0, i_sh", [(1.3, 0.45, 250e-9), (1.9, 1.05, 120e-9)])
def test_extract_known_device(n, vt0, i_sh):
    print(f"extraction recovers n {n}, VT0 {vt0} V, I_SH {i_sh * 1e9:.0f} nA")
    gate, current = acm_sweep(n, vt0, i_sh)
    found_n, found_vt0, found_i_sh, worst = kit.extract(1.0, gate, current)
    assert found_n == pytest.approx(n, rel=1e-3)
    assert found_vt0 == pytest.approx(vt0, abs=1e-3)
    assert found_i_sh == pytest.approx(i_sh, rel=1e-3)
    assert worst < 1e-3


def test_extract_rejects_bad_sweep():
    gate, current = acm_sweep(1.3, 0.45, 250e-9)
    current[100] = -1e-12
    with pytest.raises(ValueError):
        kit.extract(1.0, gate, current)
    with pytest.raises(ValueError):
        kit.extract(1.0, gate[:10], current[:10])
    with pytest.raises(ValueError):
        kit.extract(1.0, gate, np.full_like(gate, 1e-9))


def test_committed_table():
    print("committed table reads")
    table = kit.read_table()
    for model in kit.MODELS:
        for length in (0.5, 1.0):
            device = kit.parameters(model, length)
            assert device.model == model and device.l == length
            assert 1e-8 < device.i_sh < 1e-6 and 1.0 < device.n < 3.0 and 0.2 < device.vt0 < 1.3
    assert len(table) >= 8


def test_table_round_trip(tmp_path):
    rows = [("nfet_01v8", 1.0, 1.4, 0.65, 3e-7), ("pfet_01v8", 0.5, 1.9, 1.05, 1.25e-7)]
    path = tmp_path / "table.csv"
    kit.write_table(rows, path)
    device = kit.parameters("pfet_01v8", 0.5, path)
    assert (device.n, device.vt0, device.i_sh) == (1.9, 1.05, 1.25e-7)
    assert kit.parameters("nfet_01v8", 1.0, CASES / "kit_one_row.csv").i_sh == 3e-7


@pytest.mark.parametrize("case", ["kit_garbled.csv", "kit_truncated.csv", "kit_not_a_number.csv", "absent.csv"])
def test_bad_table_fails(case):
    print(f"{case} must fail")
    with pytest.raises(kit.TableError):
        kit.parameters("nfet_01v8_lvt", 1.0, CASES / case)


def test_length_not_extracted():
    with pytest.raises(KeyError):
        kit.parameters("nfet_01v8", 0.77)
    with pytest.raises(KeyError):
        kit.parameters("nfet_03v3_nvt", 1.0)


# Output stage

def stage3_sizes():
    return {device.name: device for device in stage3.devices()}


def test_stage3_stacks_are_two_equal_segments():
    print("each floating device and its diode: two equal segments at the output's length")
    sizes = stage3_sizes()
    for name, output in (("MFLOATP", "MOUTP"), ("MREFP2", "MOUTP"), ("MFLOATN", "MOUTN"), ("MREFN2", "MOUTN")):
        source, drain = sizes[f"{name}S"], sizes[f"{name}D"]
        assert (source.model, source.w, source.l) == (drain.model, drain.w, drain.l)
        assert source.model == sizes[output].model
        assert source.l == sizes[output].l
        assert name not in sizes


def test_stage3_translinear_ratios():
    print("output 25x, floating 2x its diode, stacks at twice the width of one device")
    sizes = stage3_sizes()
    assert sizes["MOUTP"].w == pytest.approx(stage3.OUTPUT_RATIO * sizes["MREFP1"].w, abs=0.01)
    assert sizes["MOUTN"].w == pytest.approx(stage3.OUTPUT_RATIO * sizes["MREFN1"].w, abs=0.01)
    assert sizes["MFLOATPS"].w == pytest.approx(stage3.FLOATING_RATIO * sizes["MREFP2S"].w, abs=0.01)
    assert sizes["MFLOATNS"].w == pytest.approx(stage3.FLOATING_RATIO * sizes["MREFN2S"].w, abs=0.01)
    assert sizes["MREFP2S"].w == pytest.approx(
        stage3.SEGMENTS * stage3.P_FLOATING_WIDENING * sizes["MREFP1"].w, abs=0.01)
    assert sizes["MREFN2S"].w == pytest.approx(stage3.SEGMENTS * sizes["MREFN1"].w, abs=0.01)


def test_stage3_known_widths():
    sizes = stage3_sizes()
    assert (sizes["MFLOATPS"].w, sizes["MREFP2S"].w, sizes["MFLOATNS"].w, sizes["MREFN2S"].w) == \
        pytest.approx((55.84, 27.92, 22.52, 11.26), abs=0.005)
