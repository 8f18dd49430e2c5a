import hashlib
import json
import re
from types import SimpleNamespace

import pytest

from conftest import load_bench

reports = load_bench("corner_reports")

INV1, INV4 = "sg13g2_inv_1", "sg13g2_inv_4"
CELLS = (INV1, INV4)
LABELS = ("< -5 %", "-5 to 0 %", "0 to 5 %", ">= 5 %")
REASON = "raw checks missed: fit rise very_slow slew 1748.2 ps load 1.0 fF tout50 +2.0% (bound 2%)"
LISTED = "sg13g2:liberty:sg13g2_inv_4/typ_0p60V_25C/present"
MODEL = SimpleNamespace(input_capacitance=3.749e-15, max_capacitance=3e-13, max_transition=2.479e-9)
END = {"slew_s": 6.6305e-6, "scaled_kit_end_s": 5.6366e-5, "ratio": 0.1, "load_f": 1e-15, "cell": INV1}
# own and kit times, ps: |own - kit| / kit is 0.10, 0.05, 0.25 for inv_1 and 0.2, 0, 0.1, 0.3 for inv_4
REFERENCE = [(INV1, "cell_rise", "110", "100"), (INV1, "cell_fall", "95", "100"),
             (INV1, "rise_transition", "100", "80"), (INV4, "cell_rise", "120", "100"),
             (INV4, "cell_fall", "100", "100"), (INV4, "rise_transition", "90", "100"),
             (INV4, "fall_transition", "130", "100")]
# at fast_1p32V_m40C: 0 and 0.5 for inv_1, 0.12, 0.3 and 0.5 for inv_4
FAST = [(INV1, "cell_rise", "100", "100"), (INV1, "cell_fall", "150", "100"), (INV4, "cell_rise", "88", "100"),
        (INV4, "cell_fall", "130", "100"), (INV4, "rise_transition", "300", "200")]
TYPICAL, SHIPPED = "typ_1p20V_25C", "fast_1p32V_m40C"


def key(corner=TYPICAL):
    return f"kit_median_error_{corner}_plain_pct"


def grid_row(cell, table, errors):
    items = [{"slew_s": 1e-10 * (number + 1), "load_f": 1e-15, "ngspice_s": 1e-10, "table_s": 1e-10 * (1 + error),
              "error": error} for number, error in enumerate(errors)]
    bins = [sum(error < -0.05 for error in errors), sum(-0.05 <= error < 0 for error in errors),
            sum(0 <= error < 0.05 for error in errors), sum(error >= 0.05 for error in errors)]
    return {"cell": cell, "table": table, "entries": len(items),
            "misses": [item for item in items if abs(item["error"]) > 0.05],
            "worst": max(items, key=lambda item: abs(item["error"])),
            "histogram": [[label, count] for label, count in zip(LABELS, bins)]}


def unseen_items(cell, errors):
    return [{"cell": cell, "table": table, "slew": 1e-10, "load": 1e-15, "spice": 1e-10, "model": 1e-10 * (1 + error),
             "kind": kind, "error": error, "passed": abs(error) <= 0.05}
            for kind, error in zip(("random", "stratified"), errors) for table in reports.TABLES]


def outputs(root, corner, written=(INV1, INV4), left_out=(), grid=None, unseen=None, grid_left_out=None):
    """The outputs of make lib, make check and make fullgrid at one corner, under root."""
    grid = grid if grid is not None else {cell: [0.02, -0.07] for cell in written}
    unseen = unseen if unseen is not None else {cell: [0.01, -0.03] for cell in written}
    folder = root / "lib" / corner
    folder.mkdir(parents=True)
    raw = {"fit_tout50": 0.061, "approximation_tout50": -0.116, "approximation_delay": 0.037}
    build = {"corner": corner, "library": str(folder / f"niscale_sg13g2_{corner}.lib"), "cells": list(written),
             "left_out": {cell: REASON for cell in left_out},
             "calibrations": {cell: {"worst": raw, "runs": 8} for cell in [*written, *left_out]},
             "indexes": {cell: [12, 14] for cell in written}, "ends": {INV1: END},
             "axes": {"header_corner": "typ_1p20V_25C", "scale": 1.0}}
    (folder / "build.json").write_text(json.dumps(build))

    checks = root / "checks"
    checks.mkdir(exist_ok=True)
    found = {
        "fullgrid": {"command": f"python -m niscale.checks.fullgrid --corner {corner}", "steps": 160, "workers": 6,
                     "wall_s": 47.5, "bound": {"percent": 5.0, "seconds": 2e-12},
                     "left_out": {cell: REASON for cell in (left_out if grid_left_out is None else grid_left_out)},
                     "tables": [grid_row(cell, table, errors) for cell, errors in grid.items()
                                for table in reports.TABLES]},
        "unseen": {"corner": corner, "items": [item for cell, errors in unseen.items()
                                               for item in unseen_items(cell, errors)]},
        "paths": {"corner": corner, "bound": 0.1, "pin_loaded_bound": 0.2, "passed": True, "paths": [
            {"name": "paths_inv1_fo4", "timed": True, "missing": [], "past": [], "problem": "", "label": "case",
             "transition_s": 4e-11,
             "edges": [{"edge": "rise", "sta_s": 1.004e-10, "ngspice_s": 1e-10, "error": 0.004},
                       {"edge": "fall", "sta_s": 0.988e-10, "ngspice_s": 1e-10, "error": -0.012}]},
            {"name": "paths_inv1_fo4", "timed": True, "missing": [], "past": [], "problem": "", "label": "last",
             "transition_s": 2e-10,
             "edges": [{"edge": "rise", "sta_s": 0.97e-10, "ngspice_s": 1e-10, "error": -0.03},
                       {"edge": "fall", "sta_s": 0.991e-10, "ngspice_s": 1e-10, "error": -0.009}]},
            {"name": "paths_mixed", "timed": False, "missing": [f"sg13g2:liberty:sg13g2_inv_2/{corner}/present"],
             "past": [], "problem": "", "edges": [], "label": "", "transition_s": 0.0}]},
        "solver": {"tout50": {"worst": 0.001, "bound": 0.05}, "transition": {"worst": -0.0003, "bound": 0.01}},
        "playback": {cell: {"delay": {"median": 0.004, "worst": 0.019}} for cell in written},
    }
    for name, payload in found.items():
        (checks / f"{name}_{corner}.json").write_text(json.dumps(payload))


def signoff_outputs(folder, rows=REFERENCE, figure=10.0, header="cell,arc,timing_type,table,index,own_ps,kit_ps",
                    corner=TYPICAL):
    """Signoff's reference csv of one corner under folder, and its figure added to report.json."""
    (folder / "models").mkdir(parents=True, exist_ok=True)
    lines = [header] + [f"{cell},A-Y,combinational,{table},0 {number},{own},{kit}"
                        for number, (cell, table, own, kit) in enumerate(rows)]
    (folder / "models" / f"reference.{corner}.csv").write_text("\n".join(lines) + "\n")
    report = folder / "report.json"
    found = json.loads(report.read_text()) if report.exists() else {"figures": {}}
    found["figures"][key(corner)] = figure
    report.write_text(json.dumps(found))


@pytest.fixture
def root(tmp_path, monkeypatch):
    monkeypatch.setattr(reports, "LIB", tmp_path / "lib")
    monkeypatch.setattr(reports, "CHECKS", tmp_path / "checks")
    monkeypatch.setattr(reports, "FIGURES", tmp_path / "figures")
    monkeypatch.setattr(reports, "SIGNOFF", tmp_path / "signoff")
    (tmp_path / "figures").mkdir()
    for corner in reports.CORNERS:
        (tmp_path / "figures" / reports.figure_name(corner)).write_bytes(b"\x89PNG")
    signoff_outputs(tmp_path / "signoff")
    listed = tmp_path / "pending"
    listed.write_text(f"{LISTED}   left out by the fit check\n")
    monkeypatch.setattr(reports, "PENDING", listed)

    def library(corner):
        build = json.loads((tmp_path / "lib" / corner.name / "build.json").read_text())
        return {cell: MODEL for cell in build["cells"]}
    monkeypatch.setattr(reports, "read_library", library)
    return tmp_path


def report(root, *corners, on_demand=()):
    out = root / "corners.rst"
    arguments = ["--run", "make lib on the test's outputs", "--out", str(out), "--cell", INV1, "--cell", INV4]
    for corner in corners:
        arguments += ["--corner", corner]
    for corner in on_demand:
        arguments += ["--on-demand", corner]
    return reports.main(arguments), out


def gathered(*corners):
    rows = reports.pending.read_rows(reports.PENDING)
    return {corner: reports.gather(corner, CELLS, rows) for corner in corners}


def test_two_cells_and_a_left_out_cell_get_a_row_each(root):
    outputs(root, "typ_1p20V_25C", grid={INV1: [0.02, -0.07], INV4: [0.01, 0.03]},
            unseen={INV1: [0.01, -0.03], INV4: [0.06, 0.02]})
    outputs(root, "typ_0p60V_25C", written=(INV1,), left_out=(INV4,))
    one, four, kept, left = reports.summary_rows(gathered("typ_1p20V_25C", "typ_0p60V_25C"))

    assert one[:3] == ["typ_1p20V_25C", INV1, "2"] and one[3:7] == ["1, -7.00%"] * 4
    assert four[:3] == ["typ_1p20V_25C", INV4, "2"] and four[3:7] == ["0, +3.00%"] * 4
    # a point past the bound counts once per table
    assert one[7] == "0, -3.00%" and four[7] == "4, +6.00%"
    assert kept[:2] == ["typ_0p60V_25C", INV1] and len(kept) == 11
    assert left[:2] == ["typ_0p60V_25C", INV4] and len(left) == 3
    assert REASON in left[2] and f"``{LISTED}``" in left[2]


def test_axis_end_pin_capacitance_and_raw_checks_by_hand(root):
    outputs(root, "typ_1p20V_25C")
    one, four = reports.summary_rows(gathered("typ_1p20V_25C"))
    # 6.6305e-6 s is 6.631 us, 3.749e-15 F is 3.749 fF; the raw checks in the order fit, approximation, delay
    assert one[8:] == ["6.631 us", "3.749 fF", "+6.1%, -11.6%, +3.7%"]
    assert four[8] == "none"


@pytest.mark.parametrize("errors", [[0.02, -0.06], [-0.06, 0.02]])
def test_unseen_worst_of_either_order(root, errors):
    outputs(root, "typ_1p20V_25C", unseen={INV1: errors, INV4: errors[::-1]})
    one, four = reports.summary_rows(gathered("typ_1p20V_25C"))
    assert one[7] == four[7] == "4, -6.00%"


def test_histograms_sum_every_written_cell_at_the_supply(root):
    outputs(root, "typ_1p20V_25C", grid={INV1: [0.02, -0.07], INV4: [0.01, 0.03, 0.06]})
    outputs(root, "typ_1p20V_m40C", grid={INV1: [-0.01], INV4: [-0.02]})
    outputs(root, "typ_0p60V_25C", written=(INV1,), left_out=(INV4,), grid={INV1: [0.04]})
    lines = reports.supply_histograms(gathered("typ_1p20V_25C", "typ_1p20V_m40C", "typ_0p60V_25C"))
    rows = [line for line in lines if line.startswith("   | ")]
    # 1.2 V: -0.07 below -5 %, -0.01 and -0.02 in -5 to 0 %, 0.02, 0.01 and 0.03 in 0 to 5 %, 0.06 at 5 % and up
    assert [row.split("|")[2].strip() for row in rows[1:5]] == ["1", "2", "3", "1"]
    assert [row.split("|")[2].strip() for row in rows[6:10]] == ["0", "0", "1", "0"]
    assert "at typ_1p20V_25C and typ_1p20V_m40C" in lines[0]


def test_supply_of_one_corner_gets_its_own_histogram_and_figure(root):
    outputs(root, "typ_1p20V_25C", grid={INV1: [0.02], INV4: [0.01]})
    outputs(root, "fast_1p32V_m40C", grid={INV1: [-0.06, 0.07], INV4: [0.03]})
    lines = reports.supply_histograms(gathered("fast_1p32V_m40C", "typ_1p20V_25C"))
    captions = [line for line in lines if line.startswith(".. ")]
    assert captions == [".. table:: Full grid at 1.32 V, entries per bin of every written cell at fast_1p32V_m40C",
                        ".. figure:: figures/fullgrid_fast_1p32V.png",
                        ".. table:: Full grid at 1.2 V, entries per bin of every written cell at typ_1p20V_25C",
                        ".. figure:: figures/fullgrid_typ_1p20V.png"]
    rows = [line for line in lines if line.startswith("   | ")]
    # 1.32 V: -0.06 below -5 %, 0.03 in 0 to 5 %, 0.07 at 5 % and up
    assert [row.split("|")[2].strip() for row in rows[1:5]] == ["1", "0", "1", "1"]


def test_document_begins_with_the_design_then_the_runs(root):
    outputs(root, "typ_1p20V_25C")
    outputs(root, "typ_0p60V_25C", written=(INV1,), left_out=(INV4,))
    status, out = report(root, "typ_1p20V_25C", "typ_0p60V_25C")
    assert status == 0
    paragraphs = out.read_text().split("\n\n")
    assert paragraphs[0].startswith(".. Generated by python bench/corner_reports.py")
    assert paragraphs[2].startswith(f"The libraries hold NLDM delay and output transition tables of {INV1} and {INV4}")
    assert paragraphs[3].startswith("Runs: make lib on the test's outputs.")
    assert "| sg13g2_inv_4 | Left out, see the summary." in out.read_text()
    assert ".. figure:: figures/fullgrid_typ_1p20V.png\n\n   The full-grid error of every written entry at 1.2 V, " \
           "drawn by ``python bench/histograms.py``" in out.read_text()
    assert "figures/fullgrid_typ_0p60V.png" in out.read_text()
    assert "Kit median at the shipped corners\n---------------------------------" in out.read_text()


def test_defaults_are_the_twenty_three_corners_of_the_makefile_and_six_cells():
    makefile = (reports.kit.ROOT / "Makefile").read_text()
    listed = re.search(r"^CORNERS \?=((?:.*\\\n)*.*)$", makefile, re.MULTILINE).group(1).replace("\\", " ").split()
    assert len(listed) == 23 and sorted(reports.CORNERS) == sorted(listed)
    typical = [f"typ_{supply}_{temp}" for supply in ("1p20V", "1p00V", "0p80V", "0p60V", "0p40V", "0p20V")
               for temp in ("m40C", "25C", "125C")]
    others = ["typ_1p50V_25C", "fast_1p32V_m40C", "fast_1p65V_m40C", "slow_1p08V_125C", "slow_1p35V_125C"]
    assert sorted(listed) == sorted(typical + others)
    shipped = [name for name in reports.CORNERS if reports.flow.shipped(reports.kit.corner(name))]
    assert sorted(shipped) == sorted(others + [TYPICAL])
    assert reports.CELLS == ("sg13g2_inv_1", "sg13g2_inv_2", "sg13g2_inv_4", "sg13g2_inv_8", "sg13g2_buf_1",
                             "sg13g2_buf_4")
    assert reports.figure_name("typ_0p80V_m40C") == "fullgrid_typ_0p80V.png"


def test_default_corners_make_one_report(root):
    for name in reports.CORNERS:
        outputs(root, name)
        if reports.flow.shipped(reports.kit.corner(name)):
            signoff_outputs(root / "signoff", corner=name)
    status, out = report(root)
    assert status == 0
    text = out.read_text()
    assert text.split("\n")[2] == (
        "Corner reports: sg13g2_inv_1 and sg13g2_inv_4 at typ 1.2, 1.0, 0.8, 0.6, 0.4 and 0.2 V at -40, 25 and 125 °C "
        "as well as typ_1p50V_25C, fast_1p65V_m40C, fast_1p32V_m40C, slow_1p35V_125C and slow_1p08V_125C")
    assert "of the IHP SG13G2 kit at 23 corners, typ 1.2, 1.0, 0.8" in text.replace("\n", " ")
    for title in ("typ_1p50V_25C: 1.5 V, 25 °C", "fast_1p65V_m40C: 1.65 V, -40 °C", "fast_1p32V_m40C: 1.32 V, -40 °C",
                  "slow_1p35V_125C: 1.35 V, 125 °C", "slow_1p08V_125C: 1.08 V, 125 °C"):
        assert f"\n{title}\n{'-' * len(title)}\n" in text
    for figure in ("typ_1p50V", "fast_1p65V", "fast_1p32V", "slow_1p35V", "slow_1p08V"):
        assert text.count(f".. figure:: figures/fullgrid_{figure}.png") == 1
    summary = text[text.index("\nSummary\n"):text.index("\nHistograms per supply\n")]
    for name in reports.CORNERS:
        assert len(re.findall(rf"^\| {name} +\| sg13g2_inv_\d +\| 2 ", summary, re.MULTILINE)) == 2
    section = text[text.index("Kit median at the shipped corners"):]
    for name in ("typ_1p20V_25C", "typ_1p50V_25C", "fast_1p32V_m40C", "fast_1p65V_m40C", "slow_1p08V_125C",
                 "slow_1p35V_125C"):
        assert re.search(rf"^\| {name} +\| all cells +\| 7 ", section, re.MULTILINE)
        assert re.search(rf"^\| {name} +\| 7 +\| 10.00000 % \|.*\| same figure", section, re.MULTILINE)
    assert "typ_0p60V_25C" not in section[:section.index("\n\n", section.index("+---"))]


def test_missing_figure_stops_the_report(root, capsys):
    outputs(root, "typ_1p20V_25C")
    (root / "figures" / "fullgrid_typ_1p20V.png").unlink()
    status, out = report(root, "typ_1p20V_25C")
    assert status == 2 and not out.exists()
    assert "no figure" in capsys.readouterr().err


# KIT MEDIAN

def test_corners_text_names_the_typical_grid_and_the_others():
    corners = [reports.kit.corner(name) for name in reports.CORNERS]
    assert reports.corners_text(corners) == (
        "typ 1.2, 1.0, 0.8, 0.6, 0.4 and 0.2 V at -40, 25 and 125 °C as well as typ_1p50V_25C, fast_1p65V_m40C, "
        "fast_1p32V_m40C, slow_1p35V_125C and slow_1p08V_125C")
    pair = [reports.kit.corner(name) for name in (TYPICAL, "typ_0p60V_25C")]
    assert reports.corners_text(pair) == "typ_1p20V_25C and typ_0p60V_25C"


@pytest.mark.parametrize("rows", [REFERENCE, REFERENCE[::-1]])
def test_kit_medians_per_cell_by_hand(root, rows):
    signoff_outputs(root / "signoff", rows)
    found = reports.kit_figures(TYPICAL, CELLS)
    # inv_1: 0.05, 0.10, 0.25, odd, the middle one; inv_4: 0, 0.1, 0.2, 0.3, even, the mean of 0.1 and 0.2
    assert found["cells"][INV1] == (3, pytest.approx(0.10))
    assert found["cells"][INV4] == (4, pytest.approx(0.15))
    # all seven: 0, 0.05, 0.1, 0.1, 0.2, 0.25, 0.3
    assert found["count"] == 7 and found["median"] == pytest.approx(0.10)
    # whole picoseconds, so each time moves by 0.5 ps: the least errors have 90 against 100 ps in the middle, the
    # greatest 110 against 100 ps
    assert found["span"] == (pytest.approx(1 - 90.5 / 99.5), pytest.approx(110.5 / 99.5 - 1))


@pytest.mark.parametrize("figure, row, said", [
    (10.0, "| 10.00000 % | same figure         |", ""),
    (10.5, "| 10.50000 % | within rounding     |",
     "At typ_1p20V_25C the csv agrees with signoff to within its rounding, but it does not give"),
    (12.0, "| 12.00000 % | outside rounding    |",
     "At typ_1p20V_25C signoff's figure lies outside the span that the rounding of the csv's times allows")])
def test_kit_median_says_how_it_meets_signoff(root, figure, row, said):
    signoff_outputs(root / "signoff", figure=figure)
    lines = reports.kit_section([reports.kit_figures(TYPICAL, CELLS)])
    text = " ".join(lines)
    # the least errors have 90 against 100 ps in the middle, the greatest 110 against 100 ps
    assert f"| typ_1p20V_25C | 7    | 10.00000 % | 9.04523 to 11.05528 % {row}" in text
    assert said in text and ("rounding, but" in text) == (figure == 10.5) and ("outside the span" in text) == (
        figure == 12.0)
    assert "| typ_1p20V_25C | sg13g2_inv_1 | 3       | 10.00%       |" in text
    assert "| typ_1p20V_25C | all cells    | 7       | 10.00%       |" in text


@pytest.mark.parametrize("change, message", [
    ("absent", "cannot read .*reference.typ_1p20V_25C.csv"),
    ("column", "has no column kit_ps"),
    ("number", "row 2: cannot read own_ps '9.5x'"),
    ("cell", "has no rows of sg13g2_inv_4"),
    ("figure", "cannot read .*report.json: KeyError"),
])
def test_garbled_signoff_outputs_fail(root, change, message):
    folder = root / "signoff"
    if change == "absent":
        (folder / "models" / "reference.typ_1p20V_25C.csv").unlink()
    elif change == "column":
        signoff_outputs(folder, header="cell,arc,timing_type,table,index,own_ps,kit")
    elif change == "number":
        signoff_outputs(folder, [REFERENCE[0], (INV1, "cell_fall", "9.5x", "100")] + REFERENCE[2:])
    elif change == "cell":
        signoff_outputs(folder, REFERENCE[:3])
    else:
        (folder / "report.json").write_text(json.dumps({"figures": {}}))
    with pytest.raises(reports.ReportError, match=message):
        reports.kit_figures(TYPICAL, CELLS)


@pytest.mark.parametrize("figure", ["10.0", None, True, float("nan"), float("inf")])
def test_garbled_signoff_figure_fails(root, figure):
    signoff_outputs(root / "signoff", figure=figure)
    with pytest.raises(reports.ReportError, match=f"cannot read .*report.json: .*{key()} is"):
        reports.kit_figures(TYPICAL, CELLS)


def test_reference_cells_are_those_written_at_each_shipped_corner(root):
    outputs(root, TYPICAL, written=(INV1,), left_out=(INV4,))
    outputs(root, SHIPPED)
    outputs(root, "typ_0p60V_25C")
    assert reports.reference_cells(gathered(TYPICAL, "typ_0p60V_25C", SHIPPED)) == {TYPICAL: [INV1],
                                                                                  SHIPPED: [INV1, INV4]}
    assert reports.reference_cells(gathered("typ_0p60V_25C")) == {}


# KIT MEDIAN AT TWO SHIPPED CORNERS

def two_shipped(root, typical_rows=REFERENCE, fast_rows=FAST):
    outputs(root, TYPICAL)
    outputs(root, SHIPPED)
    signoff_outputs(root / "signoff", typical_rows)
    signoff_outputs(root / "signoff", fast_rows, figure=29.0, corner=SHIPPED)


@pytest.mark.parametrize("order", [(TYPICAL, SHIPPED), (SHIPPED, TYPICAL)])
@pytest.mark.parametrize("reverse", [False, True])
def test_kit_medians_by_hand_at_two_shipped_corners(root, order, reverse):
    two_shipped(root, REFERENCE[::-1] if reverse else REFERENCE, FAST[::-1] if reverse else FAST)
    found = {item["corner"]: item for item in (reports.kit_figures(name, CELLS) for name in order)}

    # typ_1p20V_25C as in the case of one corner
    assert found[TYPICAL]["cells"] == {INV1: (3, pytest.approx(0.10)), INV4: (4, pytest.approx(0.15))}
    assert found[TYPICAL]["signoff_pct"] == 10.0 and reports.agreement(found[TYPICAL]) == "same"
    # fast_1p32V_m40C: inv_1 0 and 0.5, even, 0.25; inv_4 0.12, 0.3, 0.5, odd, 0.3; all five 0, 0.12, 0.3, 0.5, 0.5
    assert found[SHIPPED]["cells"] == {INV1: (2, pytest.approx(0.25)), INV4: (3, pytest.approx(0.30))}
    assert found[SHIPPED]["count"] == 5 and found[SHIPPED]["median"] == pytest.approx(0.30)
    # the middle row with each time moved by 0.5 ps is 130 against 100 ps on either side
    assert found[SHIPPED]["span"] == (pytest.approx(129.5 / 100.5 - 1), pytest.approx(130.5 / 99.5 - 1))
    assert found[SHIPPED]["signoff_pct"] == 29.0 and reports.agreement(found[SHIPPED]) == "within"
    assert found[SHIPPED]["csv"].name == "reference.fast_1p32V_m40C.csv"
    assert found[SHIPPED]["key"] == "kit_median_error_fast_1p32V_m40C_plain_pct"

    status, out = report(root, *order)
    assert status == 0
    text = out.read_text()
    section = text[text.index("Kit median at the shipped corners"):]
    assert f"The kit ships Liberty tables at {order[0]} and {order[1]}." in section
    for line in ("| fast_1p32V_m40C | sg13g2_inv_1 | 2       | 25.00%       |",
                 "| fast_1p32V_m40C | sg13g2_inv_4 | 3       | 30.00%       |",
                 "| fast_1p32V_m40C | all cells    | 5       | 30.00%       |",
                 "| typ_1p20V_25C   | sg13g2_inv_4 | 4       | 15.00%       |",
                 "| typ_1p20V_25C   | all cells    | 7       | 10.00%       |",
                 "| fast_1p32V_m40C | 5    | 30.00000 % | 28.85572 to 31.15578 % | 29.00000 % | within rounding     |",
                 "| typ_1p20V_25C   | 7    | 10.00000 % | 9.04523 to 11.05528 %  | 10.00000 % | same figure         |"):
        assert line in section
    assert "At fast_1p32V_m40C the csv agrees with signoff to within its rounding" in section
    assert section.index(f"| {order[0]} ") < section.index(f"| {order[1]} ")


def test_missing_reference_csv_at_one_shipped_corner_stops_the_report(root, capsys):
    two_shipped(root)
    (root / "signoff" / "models" / "reference.fast_1p32V_m40C.csv").unlink()
    status, out = report(root, TYPICAL, SHIPPED)
    assert status == 2 and not out.exists()
    assert re.search(r"cannot read .*reference\.fast_1p32V_m40C\.csv", capsys.readouterr().err)


def test_missing_figure_at_one_shipped_corner_stops_the_report(root, capsys):
    two_shipped(root)
    report_json = root / "signoff" / "report.json"
    report_json.write_text(json.dumps({"figures": {key(): 10.0}}))
    assert report(root, TYPICAL, SHIPPED)[0] == 2
    assert f"KeyError('{key(SHIPPED)}')" in capsys.readouterr().err


def test_shipped_corner_without_a_written_cell_says_so(root):
    outputs(root, TYPICAL)
    whole_corner(root, SHIPPED)
    reports.PENDING.write_text(f"sg13g2:liberty:{SHIPPED}/present   every cell left out\n")
    status, out = report(root, TYPICAL, SHIPPED)
    assert status == 0
    section = out.read_text()[out.read_text().index("Kit median at the shipped corners"):]
    spanning = [line for line in section.split("\n") if line.startswith("| fast_1p32V_m40C ")
                or line.startswith("|                 | ")]
    said = " ".join(line.split("|")[2].strip() for line in spanning)
    assert said == "No cell is written here, so signoff has no tables to compare with the kit's."
    assert "reference.fast_1p32V_m40C.csv" not in section and "| typ_1p20V_25C   | all cells" in section


def test_report_without_a_shipped_corner_says_so(root):
    outputs(root, "typ_0p60V_25C")
    status, out = report(root, "typ_0p60V_25C")
    assert status == 0
    assert "The kit ships no Liberty at any of these corners" in out.read_text()


def test_left_out_cell_without_a_list_row_says_so(root):
    outputs(root, "typ_0p60V_m40C", written=(INV1,), left_out=(INV4,))
    _, left = reports.summary_rows(gathered("typ_0p60V_m40C"))
    assert REASON in left[2] and "No row of ``signoff/pending`` lists it." in left[2]


def test_cell_neither_written_nor_left_out_stops_the_report(root, capsys):
    outputs(root, "typ_1p20V_25C", written=(INV1,))
    status, out = report(root, "typ_1p20V_25C")
    assert status == 2 and not out.exists()
    assert f"{INV4} is neither written nor left out" in capsys.readouterr().err


def test_written_cell_without_full_grid_figures_stops_the_report(root, capsys):
    outputs(root, "typ_1p20V_25C", grid={INV1: [0.01]})
    status, out = report(root, "typ_1p20V_25C")
    assert status == 2 and not out.exists()
    assert f"the full grid lacks {INV4}" in capsys.readouterr().err


def test_full_grid_of_another_build_stops_the_report(root, capsys):
    outputs(root, "typ_1p20V_25C", grid={INV1: [0.01]}, grid_left_out=(INV4,))
    assert report(root, "typ_1p20V_25C")[0] == 2
    assert f"the full grid takes {INV4} as left out, but the build wrote it" in capsys.readouterr().err


def test_missing_output_stops_the_report(root, capsys):
    outputs(root, "typ_1p20V_25C")
    (root / "checks" / "unseen_typ_1p20V_25C.json").unlink()
    status, out = report(root, "typ_1p20V_25C")
    assert status == 2 and not out.exists()
    assert "cannot read" in capsys.readouterr().err


def test_garbled_output_stops_the_report(root, capsys):
    outputs(root, "typ_1p20V_25C")
    (root / "checks" / "solver_typ_1p20V_25C.json").write_text("{")
    assert report(root, "typ_1p20V_25C")[0] == 2
    path = root / "checks" / "paths_typ_1p20V_25C.json"
    path.write_text(json.dumps({"bound": 0.1, "paths": [{"name": "paths_inv1_fo4"}]}))
    with pytest.raises(reports.ReportError, match="cannot read .*paths_typ_1p20V_25C.json"):
        reports.read(path, reports.path_figures)


def test_spanning_row_keeps_the_grid_square():
    lines = reports.table_rst(["corner", "cell", "entries", "worst"],
                              [["typ_1p20V_25C", INV1, "2", "-7.00%"], ["typ_0p60V_25C", INV4, REASON]])
    table = [line for line in lines if line]
    assert len({len(line) for line in table}) == 1
    spanning = table[table.index(next(line for line in table if "typ_0p60V_25C" in line)):-1]
    assert len(spanning) > 1 and all(line.count("|") == 4 for line in spanning)
    assert " ".join(line.split("|")[3].strip() for line in spanning) == REASON


def test_time_text_picks_its_unit():
    assert reports.ps(12.5e-12) == "12.5 ps" and reports.ps(3.2e-9) == "3.2 ns" and reports.ps(0.2e-3) == "200 us"


# A CORNER WHOSE EVERY CELL IS LEFT OUT

def whole_corner(root, corner):
    outputs(root, corner, written=(), left_out=CELLS)
    for name in ("fullgrid", "unseen", "paths", "solver", "playback"):
        (root / "checks" / f"{name}_{corner}.json").unlink()


def test_corner_left_out_whole_needs_no_gate_outputs_but_its_row(root):
    outputs(root, "typ_1p20V_25C")
    whole_corner(root, "typ_1p00V_m40C")
    reports.PENDING.write_text(f"{LISTED}   left out\nsg13g2:liberty:typ_1p00V_m40C/present   every cell left out\n")
    status, out = report(root, "typ_1p20V_25C", "typ_1p00V_m40C")
    assert status == 0
    text = out.read_text()
    assert "Every cell is left out here, so the library holds none and no gate runs" in text
    assert "| typ_1p00V_m40C | corner left out" in text
    data = gathered("typ_1p20V_25C", "typ_1p00V_m40C")
    assert [row[:2] for row in reports.summary_rows(data)][2:] == [["typ_1p00V_m40C (listed)", INV1],
                                                                  ["typ_1p00V_m40C (listed)", INV4]]


def test_corner_left_out_whole_off_the_list_stops_the_report(root, capsys):
    outputs(root, "typ_1p20V_25C")
    whole_corner(root, "typ_1p00V_m40C")
    assert report(root, "typ_1p20V_25C", "typ_1p00V_m40C")[0] == 2
    assert "sg13g2:liberty:typ_1p00V_m40C/present is not on the list" in capsys.readouterr().err


def test_buffer_end_lines_name_each_buffer_end_and_leave_out_inverters_and_high_supplies():
    def corner(vdd):
        return SimpleNamespace(vdd=vdd)
    end = dict(END, slew_s=6.6e-7, scaled_kit_end_s=2.4e-6, cell="sg13g2_buf_1")
    data = {
        "typ_0p20V_125C": {"corner": corner(0.2), "cells": {"sg13g2_buf_1": {"end": end}, INV1: {"end": END},
                                                            "sg13g2_buf_4": {"reason": "left out", "listed": ""}}},
        "typ_0p40V_25C": {"corner": corner(0.4), "cells": {"sg13g2_buf_4": {"end": None}}},
        "typ_0p60V_25C": {"corner": corner(0.6), "cells": {"sg13g2_buf_1": {"end": None}}},
    }
    text, blank = reports.buffer_end_lines(data)
    assert blank == ""
    assert "It gives sg13g2_buf_1 660 ns at typ_0p20V_125C (scaled kit end 2.4 us)." in text
    assert "It gives no end for sg13g2_buf_4 at typ_0p40V_25C." in text
    assert INV1 not in text and "typ_0p60V_25C" not in text and "sg13g2_buf_4 at typ_0p20V_125C" not in text


def test_buffer_end_lines_are_empty_without_a_buffer_at_low_supply():
    data = {"typ_0p20V_125C": {"corner": SimpleNamespace(vdd=0.2), "cells": {INV1: {"end": END}}}}
    assert reports.buffer_end_lines(data) == []


# CORNERS ON DEMAND

DEMAND = "typ_0p45V_125C"
INV2 = "sg13g2_inv_2"
MISSED = "unseen points missed: sg13g2_inv_4: 1 of 4 unseen figures miss"


@pytest.fixture
def demand(root, monkeypatch):
    monkeypatch.setattr(reports, "ON_DEMAND", root / "demand")
    # main's kit.corner resolves names off the specification's list; until it is merged, this one is resolved here
    resolve = reports.kit.corner
    monkeypatch.setattr(reports.kit, "corner", lambda name, *rest: reports.kit.Corner(name, "tt", 0.45, 125.0)
                        if name == DEMAND else resolve(name, *rest))
    return root


def demand_items(cell, figures):
    """One unseen figure per (table, error), each at its own slew and load."""
    return [{"cell": cell, "table": table, "slew": 1e-10 * (number + 1), "load": 1e-15 * (number + 1),
             "spice": 1e-10, "model": 1e-10 * (1 + error), "kind": "random", "error": error,
             "passed": abs(error) <= 0.05} for number, (table, error) in enumerate(figures)]


def demand_outputs(root, written=(INV1,), left_out=None, unseen=None, grid=None):
    """The outputs of niscale lib on demand, the full grid and signoff at DEMAND, under root."""
    left_out = left_out if left_out is not None else {INV4: MISSED}
    unseen = unseen if unseen is not None else {
        INV1: list(zip(reports.TABLES, [0.01, -0.02, 0.03, 0.004])),
        INV4: list(zip(reports.TABLES, [0.01, 0.07, -0.02, 0.0]))}
    grid = grid if grid is not None else {INV1: [0.02, -0.07, 0.01]}
    folder = root / "lib" / DEMAND
    folder.mkdir(parents=True)
    library = folder / f"niscale_sg13g2_{DEMAND}.lib"
    library.write_text(f"library (niscale_sg13g2_{DEMAND}) {{ }}\n")
    raw = {"fit_tout50": 0.01, "approximation_tout50": -0.1, "approximation_delay": 0.05}
    build = {"corner": DEMAND, "library": str(library), "cells": list(written), "left_out": left_out,
             "calibrations": {cell: {"worst": raw} for cell in [*written, *left_out]},
             "indexes": {cell: [12, 14] for cell in written}, "ends": {INV1: END},
             "axes": {"header_corner": "typ_1p20V_25C", "scale": 22.05}}
    (folder / "build.json").write_text(json.dumps(build))
    (folder / "unseen.json").write_text(json.dumps({
        cell: {"passed": all(abs(error) <= 0.05 for _, error in figures), "text": f"{cell}: judged",
               "items": demand_items(cell, figures)} for cell, figures in unseen.items()}))

    checks = root / "checks"
    checks.mkdir(exist_ok=True)
    (checks / f"fullgrid_{DEMAND}.json").write_text(json.dumps({
        "command": f"python -m niscale.checks.fullgrid --corner {DEMAND} --cell {INV1} --workers 2", "steps": 160,
        "workers": 2, "wall_s": 55.2, "bound": {"percent": 5.0, "seconds": 2e-12}, "left_out": {},
        "tables": [grid_row(cell, table, errors) for cell, errors in grid.items() for table in reports.TABLES]}))

    signoff = root / "demand" / DEMAND
    signoff.mkdir(parents=True)
    checks = {"lock": "pass", "liberty": "pass", "arcs": "pass", "reference": "n/a", "faults": "n/a"}
    (signoff / "report.json").write_text(json.dumps({
        "name": DEMAND, "verdict": "PASS", "not_run": [], "figures": {},
        "checks": {name: {"status": status, "items": []} for name, status in checks.items()},
        "inputs": {str(library): hashlib.sha256(library.read_bytes()).hexdigest()}}))


def test_on_demand_section_gives_each_cell_its_verdict(demand):
    demand_outputs(demand, left_out={INV4: MISSED, INV2: REASON})
    lines = reports.on_demand_section([reports.gather_on_demand(DEMAND, (INV1, INV2, INV4))])
    text = "\n".join(lines)
    assert lines[:2] == ["Corners on demand", "-----------------"]
    assert "16 points drawn with seed 1 over the built index, 16 stratified entries" in text
    assert "within 5 % or 2 ps, and only the cells that pass are written" in text
    rows = [line.split("|")[1:-1] for line in lines if line.startswith(f"| {DEMAND} ")]
    rows = [[cell.strip() for cell in row] for row in rows]
    # inv_1: worst +3 % on the third figure, at 300 ps into 3 fF; full grid -7 % misses in every table
    assert rows[0] == [DEMAND, INV1, "written", "4, 0", "rise_transition +3.00% at 300 ps, 3 fF", "6.631 us", "3",
                       "1, -7.00%", "1, -7.00%", "1, -7.00%", "1, -7.00%"]
    assert rows[1][:3] == [DEMAND, INV2, "left out"]
    assert rows[1][3].startswith("Left out before its unseen points")
    assert rows[2][:6] == [DEMAND, INV4, "left out", "4, 1", "cell_fall +7.00% at 200 ps, 2 fF", "none"]
    assert rows[2][6].startswith("Not written.")
    assert f"* {INV4} at {DEMAND}: {MISSED}." in lines and f"* {INV2} at {DEMAND}: {REASON}." in lines
    assert (f"* {DEMAND} (``signoff run build/ondemand/{DEMAND}.toml``): ``SIGNOFF PASS``, with lock, liberty and "
            "arcs passed and reference and faults not applicable.") in lines
    assert f"At {DEMAND} the full grid was run as ``python -m niscale.checks.fullgrid --corner {DEMAND}" in text


@pytest.mark.parametrize("reverse", [False, True])
def test_on_demand_worst_is_the_greatest_magnitude_in_either_order(demand, reverse):
    figures = [("cell_rise", 0.03), ("cell_fall", -0.04), ("rise_transition", 0.01), ("fall_transition", 0.035)]
    demand_outputs(demand, left_out={}, unseen={INV1: figures[::-1] if reverse else figures})
    row = reports.on_demand_rows(reports.gather_on_demand(DEMAND, CELLS))[0]
    slew = 300 if reverse else 200
    assert row[3:5] == ["4, 0", f"cell_fall -4.00% at {slew} ps, {slew // 100:d} fF"]


def test_on_demand_corner_goes_after_the_grid_corners(demand):
    outputs(demand, TYPICAL)
    demand_outputs(demand)
    status, out = report(demand, TYPICAL, on_demand=[DEMAND])
    assert status == 0
    text = out.read_text()
    assert text.index(f"\n{TYPICAL}: 1.2 V, 25 °C\n") < text.index("\nCorners on demand\n")
    assert re.search(rf"^\| {DEMAND} +\| {INV1} +\| written ", text, re.MULTILINE)


def test_on_demand_corner_without_unseen_figures_stops_the_report(demand, capsys):
    outputs(demand, TYPICAL)
    demand_outputs(demand)
    (demand / "lib" / DEMAND / "unseen.json").unlink()
    status, out = report(demand, TYPICAL, on_demand=[DEMAND])
    assert status == 2 and not out.exists()
    assert re.search(rf"cannot read .*{DEMAND}/unseen\.json", capsys.readouterr().err)


@pytest.mark.parametrize("change, message", [
    ("json", "cannot read .*report.json"),
    ("verdict", "cannot read .*report.json: ValueError\\(\"verdict 'MAYBE'\"\\)"),
    ("library", "did not judge .* as it stands"),
])
def test_garbled_signoff_report_on_demand_stops_the_report(demand, capsys, change, message):
    outputs(demand, TYPICAL)
    demand_outputs(demand)
    path = demand / "demand" / DEMAND / "report.json"
    if change == "json":
        path.write_text(path.read_text()[:40])
    elif change == "verdict":
        path.write_text(path.read_text().replace('"PASS"', '"MAYBE"'))
    else:
        (demand / "lib" / DEMAND / f"niscale_sg13g2_{DEMAND}.lib").write_text("library (rebuilt) { }\n")
    status, out = report(demand, TYPICAL, on_demand=[DEMAND])
    assert status == 2 and not out.exists()
    assert re.search(message, capsys.readouterr().err)


def test_corner_of_the_specification_is_no_corner_on_demand(demand):
    with pytest.raises(reports.ReportError, match="give it with --corner"):
        reports.gather_on_demand(TYPICAL, CELLS)


@pytest.mark.parametrize("first, second, worst", [(0.004, -0.03, -0.03), (-0.03, 0.004, -0.03), (0.05, -0.03, 0.05)])
def test_a_chains_worst_error_over_its_transitions_in_either_order(first, second, worst):
    paths = [{"name": "paths_inv1_fo4", "edges": [{"edge": "rise", "error": error}, {"edge": "fall", "error": 0.0}]}
             for error in (first, second)]
    assert reports.worst_error(paths, "rise") == worst
    assert reports.worst_error(paths, "fall") == 0.0


def test_a_chain_without_the_edge_fails():
    with pytest.raises(reports.ReportError, match="no rise input timed on paths_inv1_fo4"):
        reports.worst_error([{"name": "paths_inv1_fo4", "edges": [{"edge": "fall", "error": 0.0}]}], "rise")


def test_the_summary_gives_each_chains_worst_transition():
    data = {"typ_1p20V_25C": {"paths": {"paths": [
        {"name": "paths_inv1_fo4", "timed": True, "label": "case", "edges": [{"edge": "rise", "error": 0.004},
                                                                             {"edge": "fall", "error": -0.012}]},
        {"name": "paths_inv1_fo4", "timed": True, "label": "last", "edges": [{"edge": "rise", "error": -0.03},
                                                                             {"edge": "fall", "error": -0.009}]},
        {"name": "paths_mixed", "timed": False, "label": "", "edges": []}]}}}
    names, rows = reports.path_rows(data)
    assert names == ["paths_inv1_fo4", "paths_mixed"]
    assert rows == [["typ_1p20V_25C", "rise -3.0%, fall -1.2%", "not timed"]]


def untimed_paths(passed, missing):
    return {"bound": 0.1, "pin_loaded_bound": 0.2, "passed": passed, "paths": [
        {"name": "paths_inv1_fo4", "timed": False, "missing": missing, "past": [], "problem": "", "label": "",
         "transition_s": 0.0, "edges": []}]}


def test_a_corner_whose_chains_all_hold_a_listed_cell_is_reported_as_failing(tmp_path):
    path = tmp_path / "paths.json"
    path.write_text(json.dumps(untimed_paths(False, ["sg13g2:liberty:sg13g2_inv_1/fast_1p65V_m40C/present"])))
    assert reports.read(path, reports.path_figures)["passed"] is False


@pytest.mark.parametrize("passed, missing", [(True, ["sg13g2:liberty:sg13g2_inv_1/fast_1p65V_m40C/present"]),
                                             (False, [])])
def test_no_timed_path_otherwise_stops_the_report(tmp_path, passed, missing):
    path = tmp_path / "paths.json"
    path.write_text(json.dumps(untimed_paths(passed, missing)))
    with pytest.raises(reports.ReportError, match="no timed path"):
        reports.read(path, reports.path_figures)
