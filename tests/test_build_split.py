import json

import pytest

from conftest import load_bench

split = load_bench("build_split")


def test_the_solvers_phase_comes_from_its_callers():
    assert split.phase(["solve", "ratio", "axis_end", "with_end", "build_cell"]) == "solver at the slew axis end"
    assert split.phase(["solve", "solve_points", "prefetch", "ahead", "refine", "build_cell"]) == split.BESIDE
    assert split.phase(["solve", "solved_classes", "calibrate", "build_cell"]) == "solver in the calibration"
    assert split.phase(["solve", "prefetch", "refine", "index_for", "cell_model_for", "build_cell"]) == \
        "solver in the refinement after the runs"


def found_by_hand():
    cell = {name: 0.5 for name in split.SOLVER}
    cell.update({split.OTHER: 0.25, split.LATTICE: 3.0, split.BATCHES: 4, split.POINTS: 900})
    corner = {split.IMPORTS: 3.0, split.SWEEPS: 6.0, split.FITS: 2.0, split.SCALE: 0.5, split.WRITTEN: 0.125}
    return {"corner": corner, "cells": {"sg13g2_inv_1": cell}, "own": 8.5, "ngspice": 9.5}


def test_rows_against_hand_values():
    rows = dict(split.rows(found_by_hand()))
    assert list(rows)[:4] == [split.IMPORTS, split.SWEEPS, split.FITS, split.SCALE]
    assert rows["sg13g2_inv_1: " + split.LATTICE] == 3.0
    # 8.5 + 9.5 - (3 + 6 + 2 + 0.5 + 4 * 0.5 + 0.25 + 3 + 0.125)
    assert rows[split.REST] == pytest.approx(1.125)
    figures = split.summary(found_by_hand())
    assert figures["own solver"] == 2.0 and figures["own, other"] == 6.5 and figures["solver points"] == 900
    assert "total" in split.report({"typ_1p20V_25C": found_by_hand()}, "2,3")


@pytest.mark.parametrize("output", ["", "building\n", json.dumps({"corner": {}, "own": 1.0}) + "\n"])
def test_a_missing_or_garbled_report_of_the_child_fails(output):
    with pytest.raises(split.BenchError, match="cannot be read"):
        split.read_child(output, "typ_1p20V_25C")


def test_a_child_without_a_cell_fails(monkeypatch):
    monkeypatch.setattr(split, "own_copy", lambda: None)
    assert split.main(["measure", "typ_1p20V_25C"]) == 2
