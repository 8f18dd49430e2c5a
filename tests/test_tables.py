import re
import shutil
import subprocess

import numpy as np
import pytest

from niscale import kit, liberty
from niscale.liberty import kit_index
from niscale.tables import RefineLimit, Table, TableError, interpolate, refine
from niscale.tables import mesh_points as tables_mesh_points

PS = 1e-12
FF = 1e-15
NS = 1e-9
PF = 1e-12
KIT_SLEWS = np.array([0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074]) * NS
KIT_LOADS = np.array([0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3]) * PF


@pytest.fixture
def small():
    # every corner of every cell differs
    return Table(np.array([10, 20, 40]) * PS, np.array([1, 3, 7]) * FF,
                 np.array([[1, 2, 4], [3, 5, 9], [6, 11, 20]]) * PS)


# INTERPOLATION

def test_off_grid_in_both_axes(small):
    # fractions 0.25 in slew and 0.75 in load, so a swapped axis gives another value
    expected = (0.75 * 0.25 * 1 + 0.25 * 0.25 * 3 + 0.25 * 0.75 * 5 + 0.75 * 0.75 * 2) * PS
    assert interpolate(small, 12.5 * PS, 2.5 * FF) == pytest.approx(expected, rel=1e-12)
    assert expected == pytest.approx(2.4375 * PS)


def test_last_interval_in_both_axes(small):
    expected = (0.5 * 0.25 * 5 + 0.5 * 0.25 * 11 + 0.5 * 0.75 * 20 + 0.5 * 0.75 * 9) * PS
    assert interpolate(small, 30 * PS, 6 * FF) == pytest.approx(expected, rel=1e-12)
    assert expected == pytest.approx(12.875 * PS)


def test_grid_points_read_exactly(small):
    for row, slew in enumerate(small.index_1):
        for column, load in enumerate(small.index_2):
            assert interpolate(small, slew, load) == pytest.approx(small.values[row, column], rel=1e-12)


def test_extrapolates_from_end_intervals(small):
    # above the slew index and below the load index: along slew at 1 fF 3 -> 7.5,
    # at 3 fF 5 -> 14, then along load at -0.25: 7.5 - 0.25 * 6.5
    assert interpolate(small, 50 * PS, 0.5 * FF) == pytest.approx(5.875 * PS, rel=1e-12)

    # below both: fractions -0.5 and -0.5 in the first intervals
    expected = (1.5 * 1.5 * 1 + -0.5 * 1.5 * 3 + -0.5 * -0.5 * 5 + 1.5 * -0.5 * 2) * PS
    assert interpolate(small, 5 * PS, 0 * FF) == pytest.approx(expected, rel=1e-12)


def test_table_refuses_bad_input():
    with pytest.raises(TableError, match="increasing"):
        Table(np.array([2, 1]) * PS, np.array([1, 2]) * FF, np.ones((2, 2)))
    with pytest.raises(TableError, match="shape"):
        Table(np.array([1, 2]) * PS, np.array([1, 2, 3]) * FF, np.ones((2, 2)))
    with pytest.raises(TableError, match="NaN"):
        Table(np.array([1, 2]) * PS, np.array([1, 2]) * FF, np.array([[1, 2], [np.nan, 4]]))


# OPENSTA AGREEMENT

def synthetic_table(first, slope_slew, slope_load, cross):
    slews = KIT_SLEWS[:, None]
    loads = KIT_LOADS[None, :] / PF
    return Table(KIT_SLEWS, KIT_LOADS, first + slope_slew * slews + slope_load * loads * NS
                 + cross * np.sqrt(slews * loads * NS))


def synthetic_inverter():
    arc = liberty.Arc("A", "negative_unate",
                      cell_rise=synthetic_table(5 * PS, 0.31, 2.1, 0.11),
                      cell_fall=synthetic_table(4 * PS, 0.26, 1.7, 0.13),
                      rise_transition=synthetic_table(3 * PS, 0.09, 3.1, 0.05),
                      fall_transition=synthetic_table(2 * PS, 0.07, 2.3, 0.06))
    return liberty.CellModel("sg13g2_inv_1", 5.4432, "A", 3.1 * FF, "Y", "!A", 0.3 * PF, 2.5e-9, [arc])


def sta_delays(folder, library, slew_ns, load_pf):
    if shutil.which("sta") is None:
        pytest.fail("OpenSTA (sta) is not on PATH")
    (folder / "top.v").write_text(
        "module top (in, out);\n  input in;\n  output out;\n"
        "  sg13g2_inv_1 u1 (.A(in), .Y(out));\nendmodule\n")
    (folder / "run.tcl").write_text(
        f"read_liberty {library}\nread_verilog top.v\nlink_design top\n"
        f"set_input_transition {slew_ns} [get_ports in]\nset_load {load_pf} [get_ports out]\n"
        "report_checks -unconstrained -rise_to [get_ports out] -digits 6 -fields {slew cap}\n"
        "report_checks -unconstrained -fall_to [get_ports out] -digits 6 -fields {slew cap}\n")
    process = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", "run.tcl"], cwd=folder,
                             capture_output=True, text=True)
    output = process.stdout + process.stderr
    assert process.returncode == 0, output
    assert "warning" not in output.lower() and "error" not in output.lower(), output
    delays = {}
    for line in output.splitlines():
        match = re.match(r"^\s*(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+([\^v])\s+u1/Y\b", line)
        if match:
            delays["rise" if match.group(5) == "^" else "fall"] = float(match.group(3))
    if set(delays) != {"rise", "fall"}:
        pytest.fail(f"no cell delay of u1 for both edges in the OpenSTA report:\n{output}")
    return delays


@pytest.mark.parametrize("slew_ns, load_pf", [
    (0.05, 0.012),            # off the grid in both axes
    (1.9, 0.25),              # last interval of both axes
    (3.1, 0.0004),            # outside the index
])
def test_interpolate_agrees_with_opensta(tmp_path, slew_ns, load_pf):
    header = liberty.read_header(kit.kit_liberty("typ_1p20V_25C"))
    cell = synthetic_inverter()
    library = liberty.write_library(tmp_path / "synthetic.lib", "synthetic", header, kit.corner("typ_1p20V_25C"),
                                    [cell], ["synthetic tables for the OpenSTA lookup test"])
    delays = sta_delays(tmp_path, library, slew_ns, load_pf)

    arc = cell.arcs[0]
    ours = {"rise": interpolate(arc.cell_rise, slew_ns * NS, load_pf * PF) / NS,
            "fall": interpolate(arc.cell_fall, slew_ns * NS, load_pf * PF) / NS}
    assert ours["rise"] != pytest.approx(ours["fall"], abs=1e-3)
    for edge in ("rise", "fall"):
        assert delays[edge] == pytest.approx(ours[edge], abs=1e-4)


# GRID REFINEMENT

def bend_in_slew(knee, width):
    def surrogate(slews, loads):
        bend = 0.8 * width * np.logaddexp(0.0, (slews[:, None] - knee) / width)
        return 20 * PS + 0.3 * slews[:, None] + 2e3 * loads[None, :] + bend
    return surrogate


def test_refine_adds_points_at_the_bend_only():
    knee = 0.25 * NS
    slews, loads = refine(KIT_SLEWS, KIT_LOADS, bend_in_slew(knee, 2 * PS), 2 * PS, 5, 20)

    assert np.array_equal(loads, KIT_LOADS)
    assert set(KIT_SLEWS) <= set(slews)
    added = np.setdiff1d(slews, KIT_SLEWS)
    assert added.size > 0
    assert np.all((added > KIT_SLEWS[2]) & (added < KIT_SLEWS[3]))

    # the refined table now follows the surrogate at the knee
    table = Table(slews, loads, bend_in_slew(knee, 2 * PS)(slews, loads))
    model = bend_in_slew(knee, 2 * PS)(np.array([knee]), np.array([0.05 * PF]))[0, 0]
    assert abs(interpolate(table, knee, 0.05 * PF) - model) <= max(0.05 * model, 2 * PS) / 3


def test_refine_adds_load_points_at_a_load_bend():
    def surrogate(slews, loads):
        knee = 0.1 * PF
        bend = 1e3 * 2 * FF * np.logaddexp(0.0, (loads[None, :] - knee) / (2 * FF))
        return 15 * PS + 0.2 * slews[:, None] + 1.5e3 * loads[None, :] + bend
    slews, loads = refine(KIT_SLEWS, KIT_LOADS, surrogate, 2 * PS, 5, 20)
    assert np.array_equal(slews, KIT_SLEWS)
    added = np.setdiff1d(loads, KIT_LOADS)
    assert added.size > 0
    assert np.all((added > KIT_LOADS[3]) & (added < KIT_LOADS[4]))


def test_refine_leaves_a_bilinear_surrogate_alone():
    def surrogate(slews, loads):
        return 10 * PS + 0.4 * slews[:, None] + 3e3 * loads[None, :] + 5e11 * slews[:, None] * loads[None, :] / PF * PS
    slews, loads = refine(KIT_SLEWS, KIT_LOADS, surrogate, 2 * PS, 5, 20)
    assert np.array_equal(slews, KIT_SLEWS)
    assert np.array_equal(loads, KIT_LOADS)


@pytest.mark.parametrize("ratio, splits", [(1.01, True), (0.99, False)])
def test_refine_third_of_absolute_bound(ratio, splits):
    # a parabola in slew departs most at the linear midpoint, by curvature * (h / 2)^2
    slews = np.array([10, 40]) * PS
    loads = np.array([1, 2]) * FF
    bound = 2 * PS
    curvature = ratio * bound / 3 / (15 * PS) ** 2

    def surrogate(slew, load):
        return 50 * PS + curvature * ((slew - 10 * PS) * (slew - 40 * PS))[:, None] + 0 * load[None, :]
    refined, _ = refine(slews, loads, surrogate, bound, 0, 5)
    if splits:
        assert refined == pytest.approx(np.array([10, 20, 40]) * PS)
    else:
        assert np.array_equal(refined, slews)


@pytest.mark.parametrize("ratio, splits", [(1.01, True), (0.99, False)])
def test_refine_third_of_relative_bound(ratio, splits):
    slews = np.array([10, 40]) * PS
    loads = np.array([1, 2]) * FF
    base = 400 * PS
    share = ratio * 5 / 100 / 3
    # departure d at the linear midpoint, where the surrogate is base - d, meets share * (base - d)
    departure = share * base / (1 + share)
    curvature = departure / (15 * PS) ** 2

    def surrogate(slew, load):
        return base + curvature * ((slew - 10 * PS) * (slew - 40 * PS))[:, None] + 0 * load[None, :]
    refined, _ = refine(slews, loads, surrogate, 0.1 * PS, 5, 5)
    assert (refined.size == 3) is splits


def test_refine_limit_is_reported():
    surrogate = bend_in_slew(0.25 * NS, 2 * PS)
    slews, _ = refine(KIT_SLEWS, KIT_LOADS, surrogate, 2 * PS, 5, 50)
    needed = slews.size - KIT_SLEWS.size

    # exactly the count needed passes, one fewer raises with the grid reached
    refine(KIT_SLEWS, KIT_LOADS, surrogate, 2 * PS, 5, needed)
    with pytest.raises(RefineLimit) as caught:
        refine(KIT_SLEWS, KIT_LOADS, surrogate, 2 * PS, 5, needed - 1)
    assert caught.value.index_1.size == KIT_SLEWS.size + needed - 1
    assert set(KIT_SLEWS) <= set(caught.value.index_1)
    assert caught.value.worst["ratio"] > 1
    assert "limit" in str(caught.value)


@pytest.mark.parametrize("low, high", [(0.4, 1.2), (1.2, 0.4)])
def test_refine_limit_spends_points_on_the_worst_bend_first(low, high):
    # bends in the second and the fifth slew interval, the larger one gets the only point
    def surrogate(slews, loads):
        first = low * 2 * PS * np.logaddexp(0.0, (slews[:, None] - 0.13 * NS) / (2 * PS))
        second = high * 2 * PS * np.logaddexp(0.0, (slews[:, None] - 0.9 * NS) / (2 * PS))
        return 20 * PS + 0.2 * slews[:, None] + first + second + 1e3 * loads[None, :]
    with pytest.raises(RefineLimit) as caught:
        refine(KIT_SLEWS, KIT_LOADS, surrogate, 2 * PS, 5, 1)
    added = np.setdiff1d(caught.value.index_1, KIT_SLEWS)
    assert added.size == 1
    if low > high:
        assert KIT_SLEWS[1] < added[0] < KIT_SLEWS[2]
    else:
        assert KIT_SLEWS[4] < added[0] < KIT_SLEWS[5]
    assert np.array_equal(caught.value.index_2, KIT_LOADS)


def test_refine_step_never_converges():
    def surrogate(slews, loads):
        return 10 * PS + 50 * PS * (slews[:, None] > 0.2 * NS) + 0 * loads[None, :]
    with pytest.raises(RefineLimit):
        refine(KIT_SLEWS, KIT_LOADS, surrogate, 2 * PS, 5, 30)


def test_refine_refuses_a_broken_surrogate():
    with pytest.raises(TableError, match="NaN"):
        refine(KIT_SLEWS, KIT_LOADS, lambda slews, loads: np.full((slews.size, loads.size), np.nan), 2 * PS, 5, 5)
    with pytest.raises(TableError, match="shape"):
        refine(KIT_SLEWS, KIT_LOADS, lambda slews, loads: np.zeros(slews.size), 2 * PS, 5, 5)
    with pytest.raises(TableError, match="count"):
        refine(KIT_SLEWS, KIT_LOADS, bend_in_slew(0.25 * NS, 2 * PS), 2 * PS, 5, 2.5)


# KIT INDEX

def test_kit_index_in_si():
    slews, loads = kit_index(kit.kit_liberty("typ_1p20V_25C"), "TIMING_DELAY_7x7ds1")
    assert slews == pytest.approx(KIT_SLEWS, rel=1e-12)
    assert loads == pytest.approx(KIT_LOADS, rel=1e-12)


def test_kit_index_refuses_other_templates():
    with pytest.raises(liberty.LibertyError, match="constrained_pin_transition"):
        kit_index(kit.kit_liberty("typ_1p20V_25C"), "CONSTRAINT_4x4")
    with pytest.raises(liberty.LibertyError, match="no lu_table_template"):
        kit_index(kit.kit_liberty("typ_1p20V_25C"), "TIMING_DELAY_9x9")


# REFINING SEVERAL TABLES TOGETHER

def test_refine_joins_the_bends_of_two_tables_on_one_grid():
    knee = 0.5 * NS
    in_slew = bend_in_slew(knee, 2 * PS)
    in_load = lambda s, c: 10 * PS + 1e3 * s[:, None] * 0 + 2e4 * np.abs(c[None, :] - 0.05 * PF)
    alone_1, _ = refine(KIT_SLEWS, KIT_LOADS, in_slew, 2 * PS, 5, 20)
    _, alone_2 = refine(KIT_SLEWS, KIT_LOADS, in_load, 2 * PS, 5, 20)
    for order in ((in_slew, in_load), (in_load, in_slew)):
        slews, loads = refine(KIT_SLEWS, KIT_LOADS, list(order), 2 * PS, 5, 20)
        assert set(alone_1) <= set(slews) and set(alone_2) <= set(loads)
        assert slews.size > KIT_SLEWS.size and loads.size > KIT_LOADS.size


def test_refine_prefetches_every_point_it_reads_once_a_round():
    knee = 0.5 * NS
    shape = bend_in_slew(knee, 2 * PS)
    fetched, rounds = set(), []

    def prefetch(slews, loads):
        assert slews.shape == loads.shape
        rounds.append(slews.size)
        fetched.update(zip(slews.tolist(), loads.tolist()))

    def surrogate(slews, loads):
        for slew in slews:
            for load in loads:
                assert (float(slew), float(load)) in fetched, (slew, load)
        return shape(slews, loads)

    slews, _ = refine(KIT_SLEWS, KIT_LOADS, [surrogate, surrogate], 2 * PS, 5, 20, prefetch=prefetch)
    assert len(rounds) >= 2 and slews.size > KIT_SLEWS.size


def test_mesh_points_are_the_first_round_once_each():
    read = []

    def recording(slews, loads):
        read.extend((float(s), float(c)) for s in slews for c in loads)
        return np.ones((len(slews), len(loads))) * PS

    refine(KIT_SLEWS, KIT_LOADS, recording, 2 * PS, 5, 20)
    points = tables_mesh_points(KIT_SLEWS, KIT_LOADS)
    assert len(points) == len(set(points))
    assert set(points) == set(read)


def test_refine_needs_a_surrogate():
    with pytest.raises(TableError, match="needs a surrogate"):
        refine(KIT_SLEWS, KIT_LOADS, [], 2 * PS, 5, 20)
