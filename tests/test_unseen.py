import json

import numpy as np
import pytest

from niscale import calibrate, flow, kit, liberty, tables
from niscale.checks import unseen

CORNER = "typ_1p20V_25C"


LOW = ("typ_0p40V_m40C", "typ_0p40V_25C", "typ_0p40V_125C", "typ_0p20V_m40C", "typ_0p20V_25C", "typ_0p20V_125C")
TWELVE = ("typ_1p20V_m40C", "typ_1p20V_25C", "typ_1p20V_125C", "typ_0p60V_m40C", "typ_0p60V_25C", "typ_0p60V_125C") + LOW
# the first point stored as values before the points became positions
FIRST_POINT = (1.7940486074187935e-09, 2.925039179938105e-13)


def kit_axes(corner):
    index = flow.corner_index(corner.name)
    return index.slews, index.loads


def index_table(index_1, index_2):
    values = np.add.outer(np.arange(len(index_1)), 10 * np.arange(len(index_2))) + 1.0
    return tables.Table(np.asarray(index_1, dtype=float), np.asarray(index_2, dtype=float), values * 1e-12)


def inv1_table(path):
    return liberty.read_library(path)["sg13g2_inv_1"].arcs[0].cell_rise


def test_committed_random_points_equal_the_generator_and_keep_their_places(inv1_library):
    corner = kit.corner(CORNER)
    generated = unseen.generate(corner, *kit_axes(corner))
    table = inv1_table(inv1_library)
    points, kinds = unseen.resolve(unseen.read_cases(CORNER, "sg13g2_inv_1"), table, unseen.table_lattice(table))
    assert kinds == ["random"] * 16 + ["stratified"] * 16
    assert np.allclose(generated, points[:16], rtol=1e-12)
    assert points[0] == pytest.approx(FIRST_POINT, rel=1e-12)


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
    slews, loads = liberty.kit_index(kit.kit_liberty(CORNER), flow.DELAY_TEMPLATE)
    points = unseen.generate(corner, slews, loads)
    grid = calibrate.lattice((slews[0], slews[-1]), (loads[0], loads[-1]))
    slew, load = points[1]
    assert slew == pytest.approx(np.sqrt(grid.slews[-1] * grid.slews[-2]))
    assert load == pytest.approx(np.sqrt(grid.loads[0] * grid.loads[1]))
    assert not unseen.near_lattice(slew, load, grid)


@pytest.mark.parametrize("corner_name", TWELVE)
def test_every_corner_has_its_32_points_and_the_guard_point_at_low_supply(corner_name):
    cases = unseen.read_cases(corner_name, "sg13g2_inv_1")
    guard = (np.mean(calibrate.SLEW_POSITIONS[-2:]), np.mean(calibrate.LOAD_POSITIONS[:2]))
    if corner_name in LOW:
        assert cases["random"][1] == pytest.approx(guard, abs=1e-12)
    else:
        assert all(point != pytest.approx(guard, abs=1e-9) for point in cases["random"])


# POSITIONS

def test_positions_zero_and_one_are_the_ends_and_outside_fails():
    axis = np.array([1e-11, 3e-11, 1e-9])
    assert unseen.at_position(0.0, axis) == 1e-11
    assert unseen.at_position(1.0, axis) == pytest.approx(1e-9, rel=1e-15)
    assert unseen.at_position(0.5, axis) == pytest.approx(1e-10, rel=1e-12)
    assert unseen.nearest_entry(0.0, axis) == 1e-11 and unseen.nearest_entry(1.0, axis) == 1e-9
    assert unseen.nearest_entry(0.3, axis) == 3e-11
    for outside in (-1e-9, 1.0 + 1e-9, float("nan")):
        with pytest.raises(unseen.UnseenError, match="outside"):
            unseen.at_position(outside, axis)
        with pytest.raises(unseen.UnseenError, match="outside"):
            unseen.nearest_entry(outside, axis)


def test_positions_move_with_the_axis_end():
    """A random point keeps its position when the axis ends earlier; a stratified one keeps its entry."""
    cases = {"random": [(0.5, 0.5)], "stratified": [(0.3, 0.7)]}
    long = index_table([1e-9, 1e-8, 1e-7, 1e-6], [1e-15, 1e-14, 1e-13])
    short = index_table([1e-9, 1e-8, 1e-7], [1e-15, 1e-14, 1e-13])
    grid = calibrate.lattice((1e-9, 1e-6), (1e-15, 1e-13))
    points, kinds = unseen.resolve(cases, long, grid)
    assert points[0] == pytest.approx((np.sqrt(1e-9 * 1e-6), 1e-14), rel=1e-12)
    assert points[1] == pytest.approx((1e-8, 1e-14), rel=1e-12) and kinds == ["random", "stratified"]
    points, _ = unseen.resolve(cases, short, calibrate.lattice((1e-9, 1e-7), (1e-15, 1e-13)))
    assert points[0] == pytest.approx((1e-8, 1e-14), rel=1e-12)
    assert points[1] == pytest.approx((1e-8, 1e-14), rel=1e-12)


def test_stratified_entry_snaps_to_the_nearest_written_entry_after_refinement():
    cases = {"random": [], "stratified": [(0.5, 0.5)]}
    table = index_table([1e-9, 1.2e-8, 1e-7, 1e-6], [1e-15, 1e-14, 1e-13])
    points, _ = unseen.resolve(cases, table, calibrate.lattice((1e-9, 1e-6), (1e-15, 1e-13)))
    assert points == [(1.2e-8, 1e-14)]


def test_a_point_that_resolves_onto_a_calibration_point_fails():
    grid = calibrate.lattice((1e-9, 1e-6), (1e-15, 1e-13))
    table = index_table([1e-9, 1e-8, 1e-7, 1e-6], [1e-15, 1e-14, 1e-13])
    on_lattice = (calibrate.SLEW_POSITIONS[1], calibrate.LOAD_POSITIONS[0])
    with pytest.raises(unseen.UnseenError, match="random point 0 .* within 1 % of a calibration point"):
        unseen.resolve({"random": [on_lattice], "stratified": []}, table, grid)
    with pytest.raises(unseen.UnseenError, match="stratified point 0"):
        unseen.resolve({"random": [], "stratified": [(0.0, 0.0)]}, table, grid)


# STRATIFIED PICKER

def test_stratified_picker_takes_one_entry_in_each_cell_nearest_its_centre():
    index_1 = 1e-11 * 2.0 ** np.arange(12)
    index_2 = 1e-15 * 3.0 ** np.arange(12)
    grid = calibrate.lattice((index_1[0] * 1.3, index_1[-1] * 1.3), (index_2[0] * 1.3, index_2[-1] * 1.3))
    picks = unseen.stratified(index_1, index_2, grid)
    # runs of three values per axis, evenly spaced in log: each cell's centre is its middle entry
    assert picks == [(i, j) for i in (1, 4, 7, 10) for j in (1, 4, 7, 10)]


def test_stratified_picker_leaves_out_a_calibration_point_in_a_cell():
    index_1 = 1e-11 * 2.0 ** np.arange(12)
    index_2 = 1e-15 * 3.0 ** np.arange(12)
    # the lattice's first point sits on entry (1, 1), the centre of the first partition cell
    grid = calibrate.lattice((index_1[1], index_1[-1] * 4), (index_2[1], index_2[-1] * 9))
    assert unseen.near_lattice(index_1[1], index_2[1], grid)
    picks = unseen.stratified(index_1, index_2, grid)
    assert picks[0] in [(0, 1), (1, 0), (1, 2), (2, 1)]
    assert picks[1:] == [(i, j) for i in (1, 4, 7, 10) for j in (1, 4, 7, 10)][1:]
    assert not any(unseen.near_lattice(index_1[i], index_2[j], grid) for i, j in picks)
    assert len(picks) == 16


def test_stratified_picker_fails_on_a_short_axis_and_on_a_cell_of_lattice_points():
    with pytest.raises(unseen.UnseenError, match="cannot be cut in 4"):
        unseen.stratified(np.array([1e-11, 1e-10, 1e-9]), 1e-15 * 3.0 ** np.arange(8),
                          calibrate.lattice((1e-11, 1e-9), (1e-15, 3e-12)))
    index_1 = np.array([1e-11, 1e-10, 5e-10, 1e-9])
    index_2 = np.array([1e-15, 1e-14, 1e-13, 1e-12])
    grid = calibrate.lattice((1e-11, 1e-9), (1e-15, 1e-12))
    with pytest.raises(unseen.UnseenError, match="lies on a calibration point"):
        unseen.stratified(index_1, index_2, grid)


def test_generation_refuses_a_library_of_another_index(tmp_path, monkeypatch, inv1_library):
    monkeypatch.setattr(unseen, "CASES", tmp_path)
    text = inv1_library.read_text().replace("2.5074", "2.6")
    path = tmp_path / "other.lib"
    path.write_text(text)
    with pytest.raises(unseen.UnseenError, match="rebuild the library"):
        unseen.write_cases(CORNER, "sg13g2_inv_1", path)
    with pytest.raises(unseen.UnseenError, match="no library"):
        unseen.write_cases(CORNER, "sg13g2_inv_1", tmp_path / "none.lib")


def test_generation_writes_what_the_reader_reads(tmp_path, monkeypatch, inv1_library):
    monkeypatch.setattr(unseen, "CASES", tmp_path)
    unseen.write_cases(CORNER, "sg13g2_inv_1", inv1_library)
    committed = json.loads(unseen.case_path(CORNER, "sg13g2_inv_1").read_text())
    assert committed["axes"] == unseen.AXES
    assert unseen.read_cases(CORNER, "sg13g2_inv_1") == \
        {kind: [(item["slew"], item["load"]) for item in committed[kind]] for kind in unseen.KINDS}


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
    good = json.loads(unseen.case_path(CORNER, "sg13g2_inv_1").read_text())
    monkeypatch.setattr(unseen, "CASES", tmp_path)
    path = unseen.case_path(CORNER, "sg13g2_inv_1")
    with pytest.raises(unseen.UnseenError, match="missing"):
        unseen.read_cases(CORNER, "sg13g2_inv_1")

    def write(payload):
        path.write_text(payload if isinstance(payload, str) else json.dumps(payload))

    write(good)
    assert len(unseen.read_cases(CORNER, "sg13g2_inv_1")["stratified"]) == 16
    for garbled in ("{", json.dumps([1e-11, 1e-15]), json.dumps({"points": [{"slew_s": 1e-11, "load_f": 1e-15}]})):
        write(garbled)
        with pytest.raises(unseen.UnseenError, match="cannot read"):
            unseen.read_cases(CORNER, "sg13g2_inv_1")
    write({**good, "random": [{"slew": "x", "load": 0.5}] * 16})
    with pytest.raises(unseen.UnseenError, match="cannot read"):
        unseen.read_cases(CORNER, "sg13g2_inv_1")
    write({**good, "stratified": good["stratified"][:15]})
    with pytest.raises(unseen.UnseenError, match="15 stratified points, expected 16"):
        unseen.read_cases(CORNER, "sg13g2_inv_1")
    for outside in (-0.01, 1.01):
        write({**good, "random": [{"slew": 0.5, "load": outside}] + good["random"][1:]})
        with pytest.raises(unseen.UnseenError, match="random point 0, load position .* outside"):
            unseen.read_cases(CORNER, "sg13g2_inv_1")
    write({**good, "corner": "typ_0p40V_25C"})
    with pytest.raises(unseen.UnseenError, match="holds the points of sg13g2_inv_1 at typ_0p40V_25C"):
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
