import numpy as np
import pytest

from niscale import flow, kit, tables

NS = 1e-9
PF = 1e-12
KIT_SLEWS = np.array([0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074]) * NS
KIT_LOADS = np.array([0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3]) * PF
SUPPLIES = ("typ_1p20V_25C", "typ_0p60V_25C", "typ_0p40V_25C", "typ_0p20V_25C")


# SHIPPED CORNERS

@pytest.mark.parametrize("name", ["typ_1p20V_25C", "slow_1p08V_125C"])
def test_shipped_corner_keeps_the_kit_index(name, monkeypatch):
    def no_model(corner):
        raise AssertionError("a shipped corner needs no FO4 delay")
    monkeypatch.setattr(flow, "fo4_delay", no_model)
    index = flow.corner_index(name)
    slews, loads = tables.kit_index(kit.kit_liberty(name), flow.DELAY_TEMPLATE)
    assert index.scale == 1.0 and index.header == name and index.fo4 == {}
    assert np.array_equal(index.slews, slews) and np.array_equal(index.loads, loads)
    assert index.slews == pytest.approx(KIT_SLEWS, rel=1e-12)


def test_header_corner_of_a_typical_corner_off_the_kit():
    assert flow.header_name(kit.corner("typ_0p40V_m40C")) == "typ_1p20V_25C"
    assert flow.header_name(kit.corner("fast_1p32V_m40C")) == "fast_1p32V_m40C"


# SCALED CORNERS

@pytest.mark.spice
def test_scale_grows_as_the_supply_falls():
    indexes = [flow.corner_index(name) for name in SUPPLIES]
    scales = [index.scale for index in indexes]
    assert scales[0] == 1.0
    assert scales[1] > 1.0
    assert all(lower < higher for lower, higher in zip(scales, scales[1:])), scales
    for index in indexes[1:]:
        assert index.header == "typ_1p20V_25C"
        assert index.scale == pytest.approx(index.fo4[index.corner] / index.fo4[index.header], rel=1e-12)
        assert index.slews == pytest.approx(KIT_SLEWS * index.scale, rel=1e-12)
        assert np.array_equal(index.loads, indexes[0].loads)
    assert indexes[0].loads == pytest.approx(KIT_LOADS, rel=1e-12)


def test_scale_is_the_ratio_of_the_fo4_delays(monkeypatch):
    delays = {"typ_0p40V_25C": 3e-9, "typ_1p20V_25C": 5e-11}
    monkeypatch.setattr(flow, "fo4_delay", lambda corner: delays[corner.name])
    index = flow.corner_index("typ_0p40V_25C")
    assert index.scale == pytest.approx(60.0, rel=1e-12)
    assert index.slews == pytest.approx(KIT_SLEWS * 60.0, rel=1e-12)
    assert np.array_equal(index.loads, flow.corner_index("typ_1p20V_25C").loads)
    assert index.report()["scale"] == index.scale and index.report()["fo4_s"] == delays

    lines = flow.comment_lines(kit.corner("typ_0p40V_25C"), flow.CornerBuild("typ_0p40V_25C", "x.lib"), index)
    assert any(line.startswith("Slew scale 60: FO4 delay") for line in lines)


def test_fo4_input_slew_is_its_own_output_transition(monkeypatch):
    from niscale import model
    slews = []
    original = model.evaluate

    def recorded(inverter, vdd, tin, cload, edge):
        slews.append(tin)
        return original(inverter, vdd, tin, cload, edge)
    monkeypatch.setattr(model, "evaluate", recorded)
    corner = kit.corner("typ_1p20V_25C")
    flow.fo4_delay(corner)
    assert len(slews) == 2 * flow.FO4_ROUNDS
    assert slews[-1] == pytest.approx(slews[-3], rel=1e-6)


# WRONG NAMES

def test_corner_off_the_specification_fails():
    with pytest.raises(kit.KitError, match="unknown corner 'nokit'"):
        flow.corner_index("nokit")


def test_missing_kit_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError, match="not found under PDK_ROOT"):
        flow.corner_index("typ_0p40V_25C")
