import json

import numpy as np
import pytest

from niscale import calibrate, flow, kit, tables
from niscale.checks import unseen

CORNER = "typ_1p20V_25C"
SCALED = "typ_0p40V_25C"


def kit_axes(corner):
    index = flow.corner_index(corner.name)
    return index.slews, index.loads


def scaled_index(scale):
    slews, loads = tables.kit_index(kit.kit_liberty(CORNER), flow.DELAY_TEMPLATE)
    return flow.CornerIndex(SCALED, CORNER, slews * scale, loads, scale, {SCALED: scale * 1e-11, CORNER: 1e-11})


def test_committed_points_equal_the_generator():
    corner = kit.corner(CORNER)
    generated = unseen.generate(corner, *kit_axes(corner))
    committed = unseen.read_cases(CORNER, "sg13g2_inv_1")
    assert np.allclose(generated, committed, rtol=1e-12)


def test_points_keep_their_rules():
    corner = kit.corner(CORNER)
    slews, loads = kit_axes(corner)
    points = unseen.generate(corner, slews, loads)
    grid = calibrate.lattice((slews[0], slews[-1]), (loads[0], loads[-1]))
    assert len(points) == unseen.COUNT
    assert not any(unseen.near_lattice(s, c, grid) for s, c in points[1:])
    assert slews[-2] < points[0][0] < slews[-1] and loads[-2] < points[0][1] < loads[-1]
    assert all(slews[0] <= s <= slews[-1] and loads[0] <= c <= loads[-1] for s, c in points)


def test_low_supply_point_lies_midway_between_lattice_points():
    corner = kit.corner("typ_0p20V_m40C")
    slews, loads = tables.kit_index(kit.kit_liberty(CORNER), flow.DELAY_TEMPLATE)
    points = unseen.generate(corner, slews, loads)
    grid = calibrate.lattice((slews[0], slews[-1]), (loads[0], loads[-1]))
    slew, load = points[1]
    assert slew == pytest.approx(np.sqrt(grid.slews[-1] * grid.slews[-2]))
    assert load == pytest.approx(np.sqrt(grid.loads[0] * grid.loads[1]))
    assert not unseen.near_lattice(slew, load, grid)


def test_committed_points_keep_their_absolute_slews():
    payload = json.loads(unseen.case_path(CORNER, "sg13g2_inv_1").read_text())
    assert "scale" not in payload
    stored = [(item["slew_s"], item["load_f"]) for item in payload["points"]]
    assert unseen.read_cases(CORNER, "sg13g2_inv_1") == stored


def test_points_drawn_on_a_scaled_index_resolve_against_it(tmp_path, monkeypatch):
    monkeypatch.setattr(unseen, "CASES", tmp_path)
    monkeypatch.setattr(unseen, "corner_index", lambda name: scaled_index(200.0))
    unseen.write_cases(SCALED, "sg13g2_inv_1")
    assert json.loads(unseen.case_path(SCALED, "sg13g2_inv_1").read_text())["scale"] == 200.0
    index = scaled_index(200.0)
    points = unseen.read_cases(SCALED, "sg13g2_inv_1", index)
    assert all(index.slews[0] <= s <= index.slews[-1] and index.loads[0] <= c <= index.loads[-1] for s, c in points)
    table = tables.Table(index.slews, index.loads, np.ones((7, 7)))
    unseen.coverage("sg13g2_inv_1", points, table)

    # a later scale moves the slews with the index and leaves the loads
    moved = unseen.read_cases(SCALED, "sg13g2_inv_1", scaled_index(300.0))
    assert [s for s, _ in moved] == pytest.approx([1.5 * s for s, _ in points], rel=1e-12)
    assert [c for _, c in moved] == [c for _, c in points]
    unseen.coverage("sg13g2_inv_1", moved, tables.Table(index.slews * 1.5, index.loads, np.ones((7, 7))))


def test_points_without_a_scale_were_drawn_on_the_kit_index(tmp_path, monkeypatch):
    payload = json.loads(unseen.case_path(CORNER, "sg13g2_inv_1").read_text())
    monkeypatch.setattr(unseen, "CASES", tmp_path)
    unseen.case_path(SCALED, "sg13g2_inv_1").write_text(json.dumps(payload))
    points = unseen.read_cases(SCALED, "sg13g2_inv_1", scaled_index(40.0))
    stored = [(item["slew_s"], item["load_f"]) for item in payload["points"]]
    assert [s for s, _ in points] == pytest.approx([40.0 * s for s, _ in stored], rel=1e-12)
    assert [c for _, c in points] == [c for _, c in stored]


def test_points_refuse_the_index_of_another_corner():
    with pytest.raises(unseen.UnseenError, match="cannot resolve against the index of typ_0p40V_25C"):
        unseen.read_cases(CORNER, "sg13g2_inv_1", scaled_index(40.0))


def test_bound_just_inside_and_just_past():
    assert unseen.within(105.0e-12 * 0.9999, 100e-12)
    assert not unseen.within(105.1e-12, 100e-12)
    assert unseen.within(21.99e-12, 20e-12)
    assert not unseen.within(22.01e-12, 20e-12)
    assert unseen.within(-1.9e-12, 0.05e-12)


@pytest.mark.parametrize("first, second", [(0.02, -0.07), (-0.07, 0.02)])
def test_worst_in_either_order(first, second):
    items = [unseen.Item("a", "cell_rise", 1e-11, 1e-15, 1e-10, 1e-10 * (1 + first)),
             unseen.Item("a", "cell_fall", 1e-11, 1e-15, 1e-10, 1e-10 * (1 + second))]
    assert unseen.worst(items).error == pytest.approx(-0.07)
    assert unseen.worst(list(reversed(items))).error == pytest.approx(-0.07)


def test_missing_and_garbled_cases(tmp_path, monkeypatch):
    monkeypatch.setattr(unseen, "CASES", tmp_path)
    with pytest.raises(unseen.UnseenError, match="missing"):
        unseen.read_cases(CORNER, "sg13g2_inv_1")
    unseen.case_path(CORNER, "sg13g2_inv_1").write_text(json.dumps({"points": [{"slew_s": "x"}]}))
    with pytest.raises(unseen.UnseenError, match="cannot read"):
        unseen.read_cases(CORNER, "sg13g2_inv_1")
    unseen.case_path(CORNER, "sg13g2_inv_1").write_text(json.dumps({"points": [{"slew_s": 1e-11, "load_f": 1e-15}]}))
    with pytest.raises(unseen.UnseenError, match="expected 16"):
        unseen.read_cases(CORNER, "sg13g2_inv_1")
    unseen.case_path(CORNER, "sg13g2_inv_1").write_text(json.dumps([1e-11, 1e-15]))
    with pytest.raises(unseen.UnseenError, match="cannot read"):
        unseen.read_cases(CORNER, "sg13g2_inv_1")

    points = [{"slew_s": 1e-11, "load_f": 1e-15}] * unseen.COUNT
    unseen.case_path(CORNER, "sg13g2_inv_1").write_text(json.dumps({"scale": "x", "points": points}))
    with pytest.raises(unseen.UnseenError, match="cannot read"):
        unseen.read_cases(CORNER, "sg13g2_inv_1")
    for scale in (0, -2.0):
        unseen.case_path(CORNER, "sg13g2_inv_1").write_text(json.dumps({"scale": scale, "points": points}))
        with pytest.raises(unseen.UnseenError, match="not a positive number"):
            unseen.read_cases(CORNER, "sg13g2_inv_1")


def test_missing_library(tmp_path):
    with pytest.raises(unseen.UnseenError, match="no library"):
        unseen.check(CORNER, tmp_path / "none.lib")


def test_histogram_counts_every_error():
    counts = unseen.histogram([-0.2, -0.03, 0.0, 0.004, 0.3])
    assert sum(count for _, count in counts) == 5
    assert counts[0][1] == 1 and counts[-1][1] == 1


def test_points_must_reach_the_last_interval_of_the_written_table():
    table = tables.Table(np.array([1e-11, 1e-10, 1e-9]), np.array([1e-15, 1e-14, 1e-13]), np.ones((3, 3)))
    unseen.coverage("sg13g2_inv_1", [(5e-10, 5e-14), (2e-11, 2e-15)], table)
    with pytest.raises(unseen.UnseenError, match="last interval"):
        unseen.coverage("sg13g2_inv_1", [(5e-10, 5e-15), (2e-11, 2e-15)], table)
    with pytest.raises(unseen.UnseenError, match="last interval"):
        unseen.coverage("sg13g2_inv_1", [(1e-9, 5e-14), (2e-11, 2e-15)], table)


def written_table(index_1, index_2):
    values = np.add.outer(np.arange(len(index_1)), np.arange(len(index_2))) + 1.0
    return tables.Table(np.array(index_1), np.array(index_2), values * 1e-12)


def test_last_interval_point_added_when_refinement_split_it():
    grid = calibrate.lattice((10e-12, 2.5e-9), (1e-15, 300e-15))
    table = written_table([10e-12, 100e-12, 1.8e-9, 2.1e-9, 2.5e-9], [1e-15, 20e-15, 180e-15, 300e-15])
    stored = [(1.79e-9, 250e-15), (50e-12, 5e-15)]
    points = unseen.with_last_interval(stored, table, grid)
    assert points[:2] == stored and len(points) == 3
    slew, load = points[2]
    assert slew == pytest.approx(np.sqrt(2.1e-9 * 2.5e-9)) and load == pytest.approx(np.sqrt(180e-15 * 300e-15))
    unseen.coverage("cell", points, table)


def test_last_interval_point_not_added_when_a_stored_point_lies_there():
    grid = calibrate.lattice((10e-12, 2.5e-9), (1e-15, 300e-15))
    table = written_table([10e-12, 100e-12, 1.8e-9, 2.5e-9], [1e-15, 20e-15, 180e-15, 300e-15])
    stored = [(1.9e-9, 250e-15), (50e-12, 5e-15)]
    assert unseen.with_last_interval(stored, table, grid) == stored


def test_last_interval_point_next_to_a_calibration_point_fails():
    grid = calibrate.lattice((10e-12, 2.5e-9), (1e-15, 300e-15))
    table = written_table([10e-12, 100e-12, 2.48e-9, 2.5e-9], [1e-15, 20e-15, 297e-15, 300e-15])
    with pytest.raises(unseen.UnseenError, match="within 1 % of a calibration point"):
        unseen.with_last_interval([(50e-12, 5e-15)], table, grid)
