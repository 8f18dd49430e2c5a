import numpy as np
import pytest

from niscale import calibrate, measure
from niscale.checks import solver as check
from niscale.model import Timing

POINTS = [(1e-11, 1e-15), (1e-10, 1e-14)]


def played(values):
    """Playback results whose every figure is `values[i]` at point i."""
    results = []
    for (slew, load), value in zip(POINTS, values):
        edge = measure.Edge(value, value, value)
        results.append(measure.Point(slew, load, edge, edge, 1e-15, 1e-15))
    return results


def solved(values):
    array = np.array(values, dtype=float)
    return {edge: Timing(array, array, array) for edge in calibrate.EDGES}


def test_errors_are_solver_over_playback():
    found = check.compare("inv", POINTS, ["lattice", "unseen"], played([100e-12, 200e-12]),
                          solved([101e-12, 196e-12]))
    delays = [item for item in found if item.figure == "delay" and item.edge == "fall"]
    assert [item.error for item in delays] == pytest.approx([0.01, -0.02])


@pytest.mark.parametrize("solver_values", [[94e-12, 210e-12], [106e-12, 190e-12]])
def test_worst_keeps_its_sign_in_either_order(solver_values):
    found = check.compare("inv", POINTS, ["lattice", "unseen"], played([100e-12, 200e-12]), solved(solver_values))
    item = check.worst(found, "delay")
    assert abs(item.error) == pytest.approx(0.06)
    assert item.error == pytest.approx(solver_values[0] / 100e-12 - 1.0)


@pytest.mark.parametrize("figure, bound", [("delay", check.DELAY_BOUND), ("transition", check.TRANSITION_BOUND)])
def test_bound_just_inside_and_just_past(figure, bound):
    inside = check.compare("inv", POINTS, ["lattice"] * 2, played([1.0, 1.0]),
                           solved([1.0 + 0.999 * bound, 1.0 - 0.999 * bound]))
    past = check.compare("inv", POINTS, ["lattice"] * 2, played([1.0, 1.0]),
                         solved([1.0, 1.0 - 1.001 * bound]))
    assert all(item.passed for item in inside if item.figure == figure)
    assert not all(item.passed for item in past if item.figure == figure)


def test_a_solver_value_that_is_not_finite_misses():
    found = check.compare("inv", POINTS, ["lattice"] * 2, played([1.0, 1.0]), solved([1.0, np.nan]))
    assert not all(item.passed for item in found)
    assert np.isnan(check.worst(found, "delay").error)


def test_counts_that_disagree_fail():
    with pytest.raises(check.SolverCheckError, match="playback results"):
        check.compare("inv", POINTS, ["lattice"] * 2, played([1.0]), solved([1.0, 1.0]))
    with pytest.raises(check.SolverCheckError, match="solver values"):
        check.compare("inv", POINTS, ["lattice"] * 2, played([1.0, 1.0]), solved([1.0]))


def test_no_figures_to_judge_fails():
    with pytest.raises(check.SolverCheckError, match="no delay figures"):
        check.worst([], "delay")


def test_missing_library_fails(tmp_path):
    with pytest.raises(check.SolverCheckError, match="cannot read the library"):
        check.check("typ_1p20V_25C", tmp_path / "none.lib")


def test_missing_cell_fails(library_without):
    path = library_without("sg13g2_inv_1")
    with pytest.raises(check.SolverCheckError, match="lacks sg13g2_inv_1"):
        check.check("typ_1p20V_25C", path, ["sg13g2_inv_1"])


def test_main_exits_two_on_a_missing_library(tmp_path, capsys):
    assert check.main(["--corner", "typ_1p20V_25C", "--lib", str(tmp_path / "none.lib")]) == 2
    assert "cannot read the library" in capsys.readouterr().err


def test_points_are_the_lattice_and_the_stored_unseen_points_and_missing_ones_fail(monkeypatch, tmp_path,
                                                                                    inv1_library):
    from niscale import kit, liberty
    from niscale.checks import unseen

    corner = kit.corner("typ_1p20V_25C")
    table = liberty.read_library(inv1_library)["sg13g2_inv_1"].arcs[0].cell_rise
    lattice, points, kinds = check.cell_points(corner, "sg13g2_inv_1", table)
    assert len(lattice) == 8 and kinds.count("random") == 16 and kinds.count("stratified") == 16
    assert (points, kinds) == unseen.gate_points(corner.name, "sg13g2_inv_1", table)
    monkeypatch.setattr(unseen, "CASES", tmp_path)
    with pytest.raises(unseen.UnseenError, match="is missing"):
        check.cell_points(corner, "sg13g2_inv_1", table)

