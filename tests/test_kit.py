import pytest

from niscale import kit


def test_corners_come_from_the_specification():
    names = [corner.name for corner in kit.corners()]
    assert len(names) == 23
    corner = kit.corner("typ_0p20V_m40C")
    assert (corner.process, corner.vdd, corner.temp, corner.section) == ("tt", 0.2, -40.0, "mos_tt")


def test_unknown_kit_names_what_exists():
    with pytest.raises(kit.KitError, match="nokit.*ihp-sg13g2"):
        kit.kit_root("nokit")


def test_missing_pdk_root_says_so(monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(kit.KitError, match="PDK_ROOT is not set"):
        kit.kit_root()


def test_unknown_corner_lists_the_known_ones():
    with pytest.raises(kit.KitError, match="typ_1p20V_25C"):
        kit.corner("typical_0p55V_85C_nokit")


def test_corner_off_the_list_resolves_from_its_name():
    found = kit.corner("typ_0p55V_85C")
    assert (found.name, found.process, found.vdd, found.temp) == ("typ_0p55V_85C", "tt", 0.55, 85.0)


def test_corner_without_shipped_liberty():
    with pytest.raises(kit.KitError, match="ships no Liberty"):
        kit.kit_liberty("typ_0p20V_25C")


def test_thermal_voltage_at_25c():
    assert kit.thermal_voltage(25.0) == pytest.approx(0.025693, rel=1e-4)
