import json

import numpy as np
import pytest

from conftest import load_bench
from niscale.checks import unseen

histograms = load_bench("histograms")
reports = load_bench("corner_reports")

CORNER = "typ_1p20V_25C"
INV1, INV4 = "sg13g2_inv_1", "sg13g2_inv_4"


def full_grid(folder, corner, errors, entries=None, left_out=()):
    """A fullgrid JSON whose four tables of each cell carry `errors` (fractions)."""
    rows = [{"cell": cell, "table": table, "entries": len(found) if entries is None else entries,
             "misses": [], "worst": {}, "histogram": [], "errors": found}
            for cell, found in errors.items() for table in histograms.TABLES]
    data = {"corner": corner, "bound": {"percent": 5.0, "seconds": 2e-12}, "left_out": dict.fromkeys(left_out, "fit"),
            "tables": rows}
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"fullgrid_{corner}.json").write_text(json.dumps(data))


@pytest.fixture
def checks(tmp_path, monkeypatch):
    monkeypatch.setattr(histograms, "CHECKS", tmp_path / "checks")
    monkeypatch.setattr(histograms, "FIGURES", tmp_path / "figures")
    return tmp_path / "checks"


# BINS

@pytest.mark.parametrize("value, number", [
    (-1e9, 0), (-6.0001, 0), (-6.0, 1), (-5.5, 2), (-5.0, 3), (-0.5, 12), (0.0, 13), (0.25, 13), (0.5, 14),
    (5.0, 23), (5.9999, 24), (6.0, 25), (7.0, 25), (1e9, 25)])
def test_each_entry_lands_in_one_bin(value, number):
    found = histograms.counts([value])
    assert found.sum() == 1 and found[number] == 1


def test_labels_name_the_overflow_bins():
    assert histograms.labels()[:2] == ["< -6 %", "-6 to -5.5 %"] and histograms.labels()[-1] == ">= 6 %"


def test_edges_and_beyond_sum_to_the_set():
    values = np.concatenate([histograms.EDGES, histograms.EDGES + 0.25, [-40.0, 40.0]])
    found = histograms.counts(values)
    assert len(found) == len(histograms.EDGES) + 1 == len(histograms.labels())
    assert found.sum() == len(values)
    # -40 below, 6, 6.25 and 40 above, an edge and its midpoint in every bin between
    assert found[0] == 1 and found[-1] == 3 and set(found[1:-1]) == {2}


def test_counts_by_hand():
    values = [-2.0, -1.0, -0.5, 0.0, 0.0, 0.99, 1.0, 3.0]
    assert histograms.counts(values, edges=[-1.0, 0.0, 1.0]).tolist() == [1, 2, 3, 2]
    assert histograms.counts(values[::-1], edges=[-1.0, 0.0, 1.0]).tolist() == [1, 2, 3, 2]


def test_the_full_grid_bins_agree():
    values = [-12.0, -10.0, -5.0, -1.5, 0.0, 1.0, 4.99, 5.0, 10.0, 11.0]
    assert histograms.counts(values, edges=unseen.HISTOGRAM).tolist() == \
        [count for _, count in unseen.histogram(np.array(values) / 100)]


@pytest.mark.parametrize("values, message", [
    ([], "no errors to bin"), ([0.1, float("nan")], "1 of 2 errors are not finite"),
    ([float("inf")], "not finite")])
def test_nan_infinity_and_empty_are_refused(values, message):
    with pytest.raises(histograms.HistogramError, match=message):
        histograms.counts(values)


# READING

def test_supply_gathers_its_corners(checks):
    full_grid(checks, "typ_1p20V_m40C", {INV1: [0.01, -0.02], INV4: [0.07]})
    full_grid(checks, CORNER, {INV1: [-0.065, 0.0]}, left_out=(INV4,))
    full_grid(checks, "typ_0p60V_25C", {INV1: [0.03]}, left_out=(INV4,))
    figures = histograms.gather(["typ_1p20V_m40C", CORNER, "typ_0p60V_25C"], [INV1, INV4])
    assert list(figures) == ["fullgrid_typ_1p20V.png", "fullgrid_typ_0p60V.png"]
    high = figures["fullgrid_typ_1p20V.png"]
    assert high["corners"] == ["typ_1p20V_m40C", CORNER] and high["cells"] == [INV1, INV4]
    assert high["left_out"] == [(INV4, CORNER)]
    # -6.5 % below, -2 % in [-2, -1.5), 0 in [0, 0.5), 1 % in [1, 1.5), 7 % above
    for table in histograms.TABLES:
        found = high["counts"][table]
        assert found.sum() == 5 and found[0] == found[-1] == 1 and found[9] == found[13] == found[15] == 1
    assert figure_text(high).startswith("Cells: sg13g2_inv_1 and sg13g2_inv_4. Corners: typ_1p20V_m40C and "
                                        "typ_1p20V_25C.\n20 entries in all")
    assert "Left out by the build: sg13g2_inv_4 at typ_1p20V_25C." in figure_text(high)


def figure_text(figure):
    return "\n".join(histograms.caption(figure))


def test_missing_or_garbled_output_fails(checks, capsys):
    full_grid(checks, "typ_1p20V_m40C", {INV1: [0.01]})
    assert histograms.main(["--corner", "typ_1p20V_m40C", "--corner", CORNER]) == 2
    assert f"cannot read {checks / f'fullgrid_{CORNER}.json'}" in capsys.readouterr().err
    (checks / f"fullgrid_{CORNER}.json").write_text('{"corner": "typ_1p20V_25C", "tables": [')
    assert histograms.main(["--corner", CORNER]) == 2
    assert "cannot read" in capsys.readouterr().err
    full_grid(checks, CORNER, {INV1: [0.01, float("nan")]})
    assert histograms.main(["--corner", CORNER]) == 2
    assert "cell_rise holds an error that is not a finite number" in capsys.readouterr().err
    assert not (checks.parent / "figures").exists()


def test_errors_unequal_to_entries_fail(checks):
    full_grid(checks, CORNER, {INV1: [0.01, 0.02]}, entries=3)
    with pytest.raises(histograms.HistogramError, match="sg13g2_inv_1 cell_rise holds 2 errors for 3 entries"):
        histograms.gather([CORNER])


def test_output_without_errors_fails(checks):
    full_grid(checks, CORNER, {INV1: [0.01]})
    path = checks / f"fullgrid_{CORNER}.json"
    data = json.loads(path.read_text())
    del data["tables"][2]["errors"]
    path.write_text(json.dumps(data))
    with pytest.raises(histograms.HistogramError, match="rise_transition has no errors; run make fullgrid again"):
        histograms.gather([CORNER])


def test_supply_without_a_corner_or_a_cell_fails(checks):
    full_grid(checks, CORNER, {INV1: [0.01]}, left_out=(INV4,))
    with pytest.raises(histograms.HistogramError, match="no corner at 0.8 V among typ_1p20V_25C"):
        histograms.gather([CORNER], supplies=[0.8])
    with pytest.raises(histograms.HistogramError, match="no full grid of sg13g2_inv_2"):
        histograms.gather([CORNER], [INV1, "sg13g2_inv_2"])
    with pytest.raises(histograms.HistogramError, match="every cell is left out"):
        histograms.gather([CORNER], [INV4])


# DRAWING

def test_one_small_png_per_supply(checks):
    full_grid(checks, CORNER, {INV1: list(np.linspace(-0.08, 0.08, 41)), INV4: [0.0]})
    full_grid(checks, "typ_0p20V_25C", {INV1: [0.01]})
    assert histograms.main(["--corner", CORNER, "--corner", "typ_0p20V_25C", "--supply", "1.2"]) == 0
    drawn = sorted((checks.parent / "figures").iterdir())
    assert [path.name for path in drawn] == ["fullgrid_typ_1p20V.png"]
    assert drawn[0].read_bytes()[:8] == b"\x89PNG\r\n\x1a\n" and drawn[0].stat().st_size < 100_000
    assert reports.figure_name(CORNER) == drawn[0].name
