import json

import numpy as np
import pytest

from niscale import calibrate, liberty, measure, tables
from niscale.checks import fullgrid

CORNER = "typ_1p20V_25C"
SLEWS = np.array([10e-12, 40e-12, 100e-12, 400e-12])
LOADS = np.array([1e-15, 3e-15, 9e-15])


def point(slew, load, delay=50e-12, transition=40e-12):
    edge = measure.Edge(delay + slew / measure.SLEW_SPAN / 2, delay, transition)
    return measure.Point(slew, load, edge, edge, 1e-15, 1e-15)


def arc_of(values):
    """One arc whose four tables carry `values` on SLEWS x LOADS."""
    table = tables.Table(SLEWS, LOADS, values)
    return liberty.Arc("A", "negative_unate", table, table, table, table)


def arc_edge(arc, edge, i, j, scale):
    delay = getattr(arc, f"cell_{edge}").values[i, j]
    transition = getattr(arc, f"{edge}_transition").values[i, j]
    return measure.Edge(delay, delay * scale, transition * scale)


# ENTRIES

def test_lattice_points_dropped_and_nothing_else():
    # lattice slews 10, 30, 90 ps and loads 1, 9, 81 fF: two of its points lie on the index
    grid = calibrate.Lattice(np.array([10e-12, 30e-12, 90e-12]), np.array([1e-15, 9e-15, 81e-15]))
    found = fullgrid.entries(SLEWS, LOADS, grid)
    kept = [(i, j) for i, j, _, _ in found]
    assert kept == [(i, j) for i in range(4) for j in range(3) if (i, j) not in ((0, 0), (0, 2))]
    assert all(SLEWS[i] == s and LOADS[j] == c for i, j, s, c in found)


def test_lattice_points_match_as_the_library_writes_them():
    grid = calibrate.lattice((2.7928873576e-10, 3.7649923443e-08), (1e-15, 3e-13))
    slews = np.array([0.27928874e-9, 1e-9, 37.649923e-9])
    loads = np.array([1e-15, 3e-13])
    assert len(fullgrid.entries(slews, loads, grid)) == 6
    written = fullgrid.as_written(grid, 1e-9, 1e-12)
    assert [(i, j) for i, j, _, _ in fullgrid.entries(slews, loads, written)] == [(1, 0), (1, 1)]


def test_lattice_match_is_relative_one_in_a_billion():
    grid = calibrate.lattice((SLEWS[0], SLEWS[-1]), (LOADS[0], LOADS[-1]))
    assert fullgrid.on_lattice(SLEWS[0] * (1 + 5e-10), LOADS[0], grid)
    assert not fullgrid.on_lattice(SLEWS[0] * (1 + 2e-9), LOADS[0], grid)


def test_tables_must_share_the_index():
    arc = arc_of(np.ones((4, 3)))
    arc.fall_transition = tables.Table(SLEWS * 1.01, LOADS, np.ones((4, 3)))
    with pytest.raises(fullgrid.FullgridError, match="fall_transition index_1 differs"):
        fullgrid.shared_index("sg13g2_inv_1", arc)


# RUNS

def test_chunks_cover_every_point_once():
    points = list(range(41))
    chunks = fullgrid.split(points)
    assert sorted(sum(chunks, [])) == points
    assert all(12 <= len(chunk) <= 20 for chunk in chunks)


def test_results_map_back_to_their_points():
    points = [(s, c) for s in SLEWS for c in LOADS]
    chunks = fullgrid.split(points, size=5)
    outcomes = [([point(*points[position]) for position in chunk], None) for chunk in chunks]
    placed = fullgrid.gather(points, chunks, outcomes)
    assert [(item.slew, item.load) for item in placed] == points


def test_wrong_length_or_failed_chunk_fails():
    points = [(s, c) for s in SLEWS for c in LOADS]
    chunks = fullgrid.split(points, size=6)
    outcomes = [([point(*points[position]) for position in chunk], None) for chunk in chunks]

    short = list(outcomes)
    short[1] = (outcomes[1][0][:-1], None)
    with pytest.raises(fullgrid.FullgridError, match="chunk 1: 5 results for 6 points"):
        fullgrid.gather(points, chunks, short)

    failed = list(outcomes)
    failed[0] = (None, measure.MeasureError("ngspice stopped"))
    with pytest.raises(fullgrid.FullgridError, match=r"1 of 2 ngspice runs failed:\nchunk 0 \(6 points\): ngspice"):
        fullgrid.gather(points, chunks, failed)

    swapped = list(outcomes)
    swapped[0] = (list(reversed(outcomes[0][0])), None)
    with pytest.raises(fullgrid.FullgridError, match="was asked"):
        fullgrid.gather(points, chunks, swapped)


# JUDGING

@pytest.mark.parametrize("errors", [(-0.06, 0.04), (0.04, -0.06)])
def test_worst_keeps_its_sign_in_either_order(errors):
    values = np.full((4, 3), 100e-12)
    values[3, 0] *= 1 + errors[0]
    values[3, 1] *= 1 + errors[1]
    found = [(3, 0, SLEWS[3], LOADS[0]), (3, 1, SLEWS[3], LOADS[1])]
    results = [point(s, c, 100e-12, 100e-12) for _, _, s, c in found]
    for result in fullgrid.judge("sg13g2_inv_1", arc_of(values), found, results):
        assert result.worst.error == pytest.approx(-0.06)
        assert result.worst.load == LOADS[errors.index(-0.06)]
        assert len(result.misses) == 1


@pytest.mark.parametrize("table, spice, missed", [
    (105.0e-12 * 0.9999, 100e-12, False),
    (105.1e-12, 100e-12, True),
    (21.99e-12, 20e-12, False),
    (22.01e-12, 20e-12, True),
])
def test_bound_just_inside_and_just_past(table, spice, missed):
    found = [(0, 1, SLEWS[0], LOADS[1])]
    values = np.full((4, 3), table)
    judged = fullgrid.judge("sg13g2_inv_1", arc_of(values), found, [point(SLEWS[0], LOADS[1], spice, spice)])
    assert all(len(result.misses) == int(missed) for result in judged)


def test_a_result_without_a_figure_fails():
    found = [(0, 1, SLEWS[0], LOADS[1])]
    for value in (float("nan"), 0.0):
        with pytest.raises(fullgrid.FullgridError, match="undecided"):
            fullgrid.judge("sg13g2_inv_1", arc_of(np.ones((4, 3))), found, [point(SLEWS[0], LOADS[1], value)])


# FAILURES BEFORE ANY RUN

def test_missing_library_fails(tmp_path):
    with pytest.raises(fullgrid.FullgridError, match="no library at"):
        fullgrid.check(CORNER, tmp_path / "absent.lib")


def test_cell_the_library_lacks_fails(library_without):
    with pytest.raises(fullgrid.FullgridError, match="lacks sg13g2_inv_1, which the build did not leave out"):
        fullgrid.check(CORNER, library_without("sg13g2_inv_1"), ["sg13g2_inv_1"])


def test_a_cell_the_build_left_out_is_reported_and_not_judged(library_without):
    import json
    path = library_without("sg13g2_inv_1")
    (path.parent / "build.json").write_text(json.dumps({"left_out": {"sg13g2_inv_1": "raw checks missed: fit"}}))
    with pytest.raises(fullgrid.FullgridError, match="holds no cell to judge"):
        fullgrid.check(CORNER, path, ["sg13g2_inv_1"])
    (path.parent / "build.json").write_text("{")
    with pytest.raises(fullgrid.FullgridError, match="cannot read the cells left out"):
        fullgrid.check(CORNER, path, ["sg13g2_inv_1"])


def test_the_report_names_a_left_out_cell():
    data = fullgrid.summary(CORNER, "x.lib", {}, [], "python -m niscale.checks.fullgrid", 1, 1.0,
                            {"sg13g2_inv_4": "raw checks missed: fit rise very_slow +2.0%"})
    assert data["left_out"] == {"sg13g2_inv_4": "raw checks missed: fit rise very_slow +2.0%"}
    assert "sg13g2_inv_4   left out by the build, not judged: raw checks missed" in fullgrid.report(data)


def test_errors_exit_two_and_leave_no_report(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(fullgrid, "CHECKS", tmp_path)
    stale = tmp_path / f"fullgrid_{CORNER}.json"
    stale.write_text("{}")
    assert fullgrid.main(["--corner", CORNER, "--lib", str(tmp_path / "absent.lib")]) == 2
    assert "no library at" in capsys.readouterr().err
    assert not stale.exists()
    assert fullgrid.main(["--corner", "nokit", "--lib", str(tmp_path / "absent.lib")]) == 2


# REPORT

def test_report_from_stand_in_runs(tmp_path, monkeypatch, library_without, capsys):
    """The whole check on the synthetic library, ngspice replaced by its own table values off by 3 % and 8 %."""
    path = library_without("sg13g2_inv_2", "sg13g2_buf_1")
    arc = liberty.read_library(path)["sg13g2_inv_1"].arcs[0]
    positions = {float(s): i for i, s in enumerate(arc.cell_rise.index_1)}, \
        {float(c): j for j, c in enumerate(arc.cell_rise.index_2)}

    def stand_in(function, jobs, max_workers=None):
        outcomes = []
        for _, _, points, _ in jobs:
            found = []
            for slew, load in points:
                i, j = positions[0][slew], positions[1][load]
                scale = 1.08 if (i, j) == (1, 1) else 1.03
                edge = {name: arc_edge(arc, name, i, j, scale) for name in ("rise", "fall")}
                found.append(measure.Point(slew, load, edge["rise"], edge["fall"], 1e-15, 1e-15))
            outcomes.append((found, None))
        return outcomes

    monkeypatch.setattr(fullgrid.runner, "run_all", stand_in)
    monkeypatch.setattr(fullgrid, "CHECKS", tmp_path)
    assert fullgrid.main(["--corner", CORNER, "--lib", str(path), "--workers", "2"]) == 1

    data = json.loads((tmp_path / f"fullgrid_{CORNER}.json").read_text())
    assert [row["table"] for row in data["tables"]] == ["cell_rise", "cell_fall", "rise_transition", "fall_transition"]
    for row in data["tables"]:
        assert row["entries"] == 25
        assert len(row["misses"]) == 1
        assert row["worst"]["error"] == pytest.approx(1 / 1.08 - 1)
        assert sum(count for _, count in row["histogram"]) == row["entries"]
        # every judged entry in row order, the one at (1, 1) sixth
        expected = [1 / 1.03 - 1] * 25
        expected[6] = 1 / 1.08 - 1
        assert row["errors"] == pytest.approx(expected)
    text = (tmp_path / f"fullgrid_{CORNER}.txt").read_text()
    assert text.startswith(f"Full grid at {CORNER}: {path}, cells sg13g2_inv_1, bound 5 % or 2 ps, "
                           f"python -m niscale.checks.fullgrid --corner {CORNER}")
    assert "entries   25 (0 lattice points dropped)" in text
    assert "Misses:" in text and "4 of 100 entries miss" in text
    assert text == capsys.readouterr().out
